# Thera

Thera sizes, draws and calibrates current-mode piecewise-linear (PWL) function generators on
SKY130 at 1.8 V. Its central block is the linear basis function (LBF) cell: three current
switches, two programmable current amplifiers, four output switches and a bias. A target curve is
fitted as a sum of LBFs, and every LBF becomes one instance of the cell.

The Rust tool `thera` holds the typed cells, draws their layouts and writes their netlists. The
verification half is a set of ngspice testbenches in `tb/` and the sign-off configurations in
`signoff/`.

## Status

Built so far:

| Cell | State |
|---|---|
| `current_switch_feedback` | Drawn by the generator, checked by `signoff` in DRC, LVS and extraction. Its followers feed diode-connected mirrors whose outputs are the terminals (OUTP sinks the positive part of the input, OUTN sources the negative part). Own rows on the extracted switch for sign resolution, routed-current error, wrong-sign current and supply current, with the terminals at 0.9 V and 0.5 V, and the routed-current error also at 1.6 V, the highest level of the amplifier input that S0 feeds in the LBF |
| `current_switch_mirror` | The rival switch of the plan's comparison: the same decision core with self-cascode NMOS and PMOS mirrors sized for the area budget instead of for the routed error. Drawn, checked and extracted like the feedback switch, with the same rows. `doc/studies/switch_variants.md` compares the two over 40 mismatch seeds |
| `bias` | The sum of a beta multiplier (PTAT) and a VGS over R core (CTAT), weighted so that the temperature slopes cancel, on own-drawn res_xhigh_po chains (0.35 um wide, 47.5 and 160.6 um in equal segments), with a start-up branch and typed outputs (name, source or sink, ratio): IBQL and IBQR source the amplifiers' Iq, IBPL and IBPR sink their tail currents through self-cascodes, and IBL sinks the current of the LBF's PMOS line. Drawn, checked and extracted. Own rows on the extracted bias for the output currents (with mismatch), their window of 1.0 to 1.5 uA, its own supply current, the IBP sinks' compliance and power-up from zero supply; its area (7,219 um2) is twice the plan's |
| `current_amplifier` | Schematic only, about 2,680 um2 of gate area. A translinear loop in weak inversion with its copies held at the drain voltage of the devices they copy, NMOS level shifters with their bulk on their source, a cascoded pair referred to a replica that a resistor-degenerated VC converter feeds, 1:16 cascoded unit mirrors and an enable pin. The locked gain and nonlinearity rows and own rows for supply, idle supply, the top gain in every mismatch sample, offset, output compliance, settling after steps and the bipolar trim's range run on the schematic at nine points, with IBQ and IBP from the extracted bias; settling misses at the bottom of VC |
| `rectifier` | S1 and S2 of the LBF: the switch's decision core without mirrors, its NMOS follower fed from VDD through a PMOS current limit of about 1.1 uA, its PMOS follower carrying the rectified current. Schematic only |
| `output_switch` | The four output switches on VS and VSB, the shared NMOS output mirror and a dump diode of the same size, both self-cascodes, and WSIGN, which passes the mirror's gate to the upper device of IOUTP or of IOUTN and holds the other at VSS. Schematic only |
| `lbf` | The whole cell: S0 (`current_switch_feedback`), two amplifiers (the left one enabled by VSB, the right one by VS, both sign pins on VSB), S1 and S2, the output stage, the bias and the input mirrors (IKNOT folded into S0's node X, IPEAK copied into X of S1 and S2, all cascoded; the rectifiers' current limits and IPEAK's cascodes take bias lines of their own, none shared with S0's fold). Written by `thera build` as a netlist that instantiates the other cells; not drawn. Its benches (`tb/lbf_*.sp`) hold the locked supply and sign rows and own rows for the knot's continuity, the DC transfer (knot, peak, slopes against a reference amplifier, feet, the output beyond them and the other output), output compliance and power-up, on its schematic at nine points, and for VS and the output while IIN is held just off the knot at tt and ff 125 C. The sign rows hold with IIN driven by a current source with at most 50 fF to ground |

Everything that is not met or not built yet is listed, with its reason, in `signoff/pending`.

The fit, which needs no circuit, is built too. `thera fit` places the knots of a target curve by
multi-molecule simulated annealing and steepest descent, solves the weights of every candidate as
a minimax linear program, and keeps every LBF inside the gain range, the 2 uA height and the
+/-1 uA input range (review finding R7). `doc/studies/fit_comparison.md` compares it with an
independent scipy fit.

The amplifier's gain follows equation (5) of "Current-Mode Piecewise-Linear Function Generators"
in its single-rail, weak-inversion form, A = N (W_O / W_R) (I_R / I_ref), where N is the output
mirror ratio, W_O / W_R the pair's units over the replica's and I_R the replica current that VC
sets through two res_xhigh_po resistors (`src/sizing.rs`). The only figures it takes from the
kit are those two resistances, which `thera` measures at the corner in a single-resistor ngspice
run. The stated VC range is 0 to 0.5 V at every corner. The model against the simulated gain is in
`doc/studies/gain_prediction.md`.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds `thera` and writes every cell to `build/spice` and `build/gds` |
| `make check` | What CI runs: the cells, `cargo test`, then `signoff run` on every configuration |

`bash .ci/run` runs `make check` after installing what it needs, and prints `signoff/pending`.
`make study-load-level` repeats the run behind review finding R12 in `doc/design_review.rst`, and
`make study-switch-crossing` the sign decision of the extracted switch at sf and fs, -40 C, with
mismatch (`doc/corners.md`); it needs the netlist that a `signoff run` has extracted.
`make study-switch-variants JOBS=6` runs both switch variants over mismatch seeds 1 to 40 on the
extracted netlists and prints each group's mean, sigma and worst through `thera summary`
(`doc/studies/switch_variants.md`).
`make study-gain-prediction` and `make study-amplifier-offset` repeat the two amplifier studies.
`thera fit TARGET --segments N` fits a target file (`tests/cases/targets/`) with N segments
between its first and last input, prints every knot and weight and the minimax error in % of the
target's peak, and writes IKNOT, IPEAK, AL, AR and WSIGN of every cell that remains to
`build/fit/TARGET_nN.toml` (or `--out`). `--gain LEAST GREATEST` sets the gain range (0.2 to 8 by
default), `--drop-below` the weight under which an LBF is dropped (0.01 uA) and `--seed` the seed.
`make study-fit-comparison` repeats the scipy comparison.
`thera predict --corner C --temp T` prints the predicted gain over the VC range, and `thera size`
prints the top and bottom gain, the pair's current and the active and idle supply that the model
gives at the nine points, checks the top gain at the weakest point (8 to 16, aim 10) and both
supply budgets (24 and 6 uA), prints the gate area, and exits non-zero while a check fails.
`thera header CORNER [--mismatch]` prints the model lines of a corner, with the resistors and
capacitors that the specification pairs with it, for the study decks. `thera build --help` and `thera measure
--help` list the tool's options.

## Tools the project needs

| Tool | Use |
|---|---|
| Rust (cargo) | The `thera` tool and its tests |
| ngspice | Every simulation, with `libs.tech/combined/sky130.lib.spice` from the kit |
| Python 3 with numpy | The independent readings in `tests/cases/` (`numpy_reading.py`, `equation5.py`); their printouts are committed beside them. `numpy_error.py` reads a fit on a dense grid inside the tests |
| scipy 1.17.1 | The independent fit of the fit comparison, also run by one short test. `.ci/run` installs numpy 2.4.6 and scipy 1.17.1 with pip into a venv of its own (`build/venv`), because the system's python3 takes no packages from pip |
| Magic, netgen, KLayout | Run by `signoff` for DRC, LVS and extraction |
| `signoff` | The project's sign-off. Its last line must read `SIGNOFF PASS` for anything to count as signed off; `SIGNOFF OPEN` means that every failure is on the pending list |
| SKY130A | The process kit, found through `PDK_ROOT` |

The crates are gds21 0.2.0 and lef21 0.2.0 (the newest releases that are not pre-releases),
clap 4, serde, serde_json, toml, microlp 0.7 and indicatif 0.18. microlp solves the fit's minimax
programs. It is a maintained simplex solver in pure Rust, so nothing outside Cargo has to be
installed, and each weight's gain limits go in as that variable's bounds.
indicatif draws the fit's progress bar, and only on a terminal.
