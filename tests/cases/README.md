# Test cases

`sign_ss_m40` and `sign_ff_125` are the tables of one run of the sign bench on the schematic of
the valve form of `current_switch_feedback`, before its repair (ss at -40 C and ff at 125 C, no
mismatch). They were written by an earlier form of `tb/switch_sign.sp` whose control script also
judged every point itself and printed the figures kept in `control_script.txt`, and whose steps
all started from the opposite 1 uA. `tests/sign_cases.rs` reads the same tables with `thera`'s
measurement and compares the two readings.

`route` and `sign` hold routed-current and sign cases of the current benches with their numpy
readings (see their own READMEs).

`supply_hand_sum` is one operating point of the repaired switch's schematic at tt 27 C with
-1 uA in and both terminals at 0.9 V, with an ammeter between VDD and every pfet finger.
`generate.py` writes `deck.sp` from `build/spice/current_switch_feedback.spice` (run it from the
project root after `make cells`), and `ngspice -b deck.sp` in the folder writes `table.txt` and
`branches.txt`. `tests/supply_cases.rs` compares the supply-less-signal reading of `table.txt`
with the sum of the branch currents.

`amplifier_compliance` is one run of `tb/amp_compliance.sp` on the schematic of
`current_amplifier` at tt 27 C. `generate.py` writes `deck.sp`, the bench behind a header with the
tt models, 27 C, a 1.8 V supply and an include of `build/spice/current_amplifier.spice` (run it
from the project root after `make cells`), and `ngspice -b deck.sp` in the folder writes the three
`comp_*.txt` tables. `numpy_reading.py` reads them with numpy alone and printed
`numpy_reading.txt` (run as `python3 numpy_reading.py > numpy_reading.txt` in the folder), and
`tests/compliance_cases.rs` checks that `thera measure compliance` agrees with it to 1e-9 relative.

`amplifier_idle` is one operating point of the same schematic at tt 27 C in the conditions of
the idle figure of `tb/amp_supply.sp`: VC at 0.5 V, EN at 0 V, VS at the supply, no input, 1 uA
into IBQ from a supply of its own, 0.5 uA drawn from IBP, ITRIM left to its zero-current source
and OUT held at 0.9 V. `generate.py` writes `deck.sp`, in which every device terminal on VDD is
fed through its own zero-volt source, and `bench.sp`, the supply bench behind the same header.
`ngspice -b deck.sp` writes `supply.txt` (the current from the supply) and `branches.txt` (the
current of each terminal), and `ngspice -b bench.sp > bench.txt` keeps the bench's printout.
`tests/idle_cases.rs` checks that the total is the sum of the branches within 1e-12 A and that
it is within 1 % of the bench's `idd_idle_ua`. The bench prints the larger of both VS levels; the
two agree to the digits it prints.

`targets` holds the target curves of the fit. `triangle_to_sine.toml` and `trapezoid.toml` are
the two targets of the fit comparison, `odd_sine.toml` is the odd target of review finding R7,
and `two_segments.toml` is a sampled target that two segments meet exactly. Its points were
printed by

```
python3 -c "xs = [round(-1 + 0.1 * k, 10) for k in range(21)]; print([round(min(0.3 + (x + 1), 1.5 - 1.125 * (x - 0.2)), 12) for x in xs])"
```

`numpy_error.py` evaluates a `thera fit` settings file on a dense grid with numpy alone, from the
knots and weights and again from the cells' IKNOT, IPEAK, AL, AR and WSIGN, and
`tests/fit_cases.rs` runs it on a fresh fit of the sine with four segments.

`amplifier_step` is one run of `tb/amp_step.sp` on the schematics of `current_amplifier` and
`bias` at tt 27 C. `generate.py` (through `tests/cases/bench_deck.py`, which the trim case shares) writes `deck.sp`, the bench behind the model lines of `thera
header tt`, 27 C, a 1.8 V supply and includes of `build/spice/current_amplifier.spice` and
`build/spice/bias.spice`, and `.spiceinit`, the start-up lines that signoff gives ngspice for
sky130 (run it from the project root after `make cells`; `generate.py CORNER TEMP FOLDER` writes
the same deck for another point). `ngspice -b deck.sp` in the folder writes the sixteen
`step_*.txt` tables, and `thin.py` keeps the first 20 rows of each, every eighth row after them
and the last, so that the case stays small. The tables here were written with the amplifier of
six replica-stack units and two replica units and then thinned; `numpy_reading.py` reads them with numpy alone and printed
`numpy_reading.txt` (run as `python3 numpy_reading.py > numpy_reading.txt` in the folder with
the project's venv on the path), and `tests/step_cases.rs` checks that `thera measure step`
agrees with it to 1e-9 relative, event by event.

`amplifier_trim` is made in the same way from `tb/amp_trim.sp`: six `trim_*.txt` sweeps at tt
27 C, read by `numpy_reading.py` into `numpy_reading.txt` and compared in `tests/trim_cases.rs`.
