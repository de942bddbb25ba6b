# Thera

Thera sizes, draws and calibrates current-mode piecewise-linear (PWL) function generators on
SKY130 at 1.8 V. Its central block is the linear basis function (LBF) cell: three current
switches, two programmable current amplifiers, four output switches and a bias. A target curve is
fitted as a sum of LBFs, and every LBF becomes one instance of the cell.

The Rust tool `thera` holds the typed cells, draws their layouts and writes their netlists. The
verification half is a set of ngspice testbenches in `tb/` and the sign-off configurations in
`signoff/`.

## Status

Built so far: the inverter-feedback current switch (`current_switch_feedback`), drawn by the
generator and checked by `signoff` in DRC, LVS and extraction, with its own rows for sign
resolution and supply current. Everything that is not met or not built yet is listed, with its
reason, in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds `thera` and writes every cell to `build/spice` and `build/gds` |
| `make check` | What CI runs: the cells, `cargo test`, then `signoff run` on every configuration |

`bash .ci/run` runs `make check` after installing what it needs, and prints `signoff/pending`.
`make study-load-level` repeats the run behind review finding R12 in `doc/design_review.rst`.
`thera build --help` and `thera measure --help` list the tool's options.

## Tools the project needs

| Tool | Use |
|---|---|
| Rust (cargo) | The `thera` tool and its tests |
| ngspice | Every simulation, with `libs.tech/combined/sky130.lib.spice` from the kit |
| Magic, netgen, KLayout | Run by `signoff` for DRC, LVS and extraction |
| `signoff` | The project's sign-off. Its last line must read `SIGNOFF PASS` for anything to count as signed off; `SIGNOFF OPEN` means that every failure is on the pending list |
| SKY130A | The process kit, found through `PDK_ROOT` |

The crates are gds21 0.2.0 and lef21 0.2.0 (the newest releases that are not pre-releases),
clap 4, serde, serde_json and toml.
