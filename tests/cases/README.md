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

`lbf_knot` holds the two knot sweeps (`sign_knot_up.txt` at 1 uA IPEAK and
`sign_knot_down.txt` at 2 uA) of one run of an earlier form of `tb/lbf_sign.sp` (no node shunt,
sign sweeps at VC = 0) on the schematic of `lbf` before its input mirrors were cascoded
(design review R73), at tt 27 C, copied unchanged from `build/signoff/lbf.sim.sign/spec/sign/tt_temp_27.0/` after
`signoff sim signoff/lbf.toml sign --corner tt --samples 0 --at temp=27 -j 1`. That run put the
knot 1.18 nA above zero IIN, so e runs from -41.18 nA to +38.82 nA. `numpy_reading.py` fits the
two side lines of each sweep with `numpy.polyfit` and printed `numpy_reading.txt` (run as
`python3 numpy_reading.py > numpy_reading.txt` in the folder, Python 3.11.7 and numpy 2.4.6),
and `tests/knot_cases.rs` checks that `thera::spice::knot` agrees with every line of it to 1e-6
relative.

`lbf_compliance` is one run of `tb/lbf_compliance.sp` (before the node shunt was added) on the
schematic of `lbf` at tt 27 C, before its input mirrors were cascoded (R73), made by `signoff sim signoff/lbf.toml lbf_compliance --corner tt --samples 0 --at temp=27 -j 1`
after `make cells`. Its two tables `compliance_ioutp.txt` and `compliance_ioutn.txt` were copied
from `build/signoff/lbf.sim.lbf_compliance/spec/lbf_compliance/tt_temp_27.0/`.
`numpy_reading.py` reads them with numpy alone and printed `numpy_reading.txt` (run as
`python3 numpy_reading.py > numpy_reading.txt` in the folder, Python 3.11.7 and numpy 2.4.6),
and `tests/output_compliance_cases.rs` checks that `thera measure output-compliance` agrees with
every line of it to 1e-9 relative.

`lbf_supply_sum` is one operating point of the flattened schematic of `lbf` at tt 27 C, at the
point where a run of `tb/lbf_supply.sp` drew the most current. The run was made by `signoff sim
signoff/lbf.toml supply --corner tt --samples 0 --at temp=27 -j 1` after `make cells`, and
`generate.py` copies its `supply_knot_low.txt` and `supply_knot_high.txt` into the folder, picks
the row of the largest idd and writes `deck.sp` and `.spiceinit` (run it from the project root;
it takes another run folder as its argument). In the deck every device terminal on VDD is fed
through its own zero-volt source, numbered block by block, so `vs2_3` feeds `fs2_3`, the fourth
such terminal of S2. The other levels are those of the bench: IPEAK 2 uA, both VC at 0.5 V,
WSIGN high, IOUTP and IOUTN at 0.9 V and zero-current sources on ITRIML and ITRIMR.
`ngspice -b deck.sp` in the folder writes `supply.txt` (the current from the supply and the
point) and one `branches_BLOCK.txt` for each block:

| block | instances |
| --- | --- |
| `lbf` | the LBF's own devices: the input mirrors and the VS inverter |
| `s0` | XS0, the current switch |
| `al`, `ar` | XAL and XAR, the left and right amplifiers |
| `s1`, `s2` | XS1 and XS2, the rectifiers |
| `os` | XOS, the output stage |
| `b` | XB, the bias |

The deck holds gmin at 1e-15 S, as the bench did when the run was made; the LBF benches now
leave gmin at ngspice's default of 1e-12 S.
`tests/lbf_supply_sum_cases.rs` checks that the total is the sum of the branches within
1e-12 A, that it is within 1 % of the largest idd that `thera measure cell-supply` reads from the
two tables, at the same IIN and IKNOT, and that every block draws current.

`lbf_transfer` is one run of an earlier form of `tb/lbf_transfer.sp` (5 nA steps in the top
sweep, 50 nA over all of the bottom one, no node shunt) at tt 27 C, no mismatch, made on 24
December 2026 by `signoff sim signoff/lbf.toml lbf_transfer --corner tt --samples 0 --at
temp=27 -j 1` from the project root, on the schematics of `lbf` and `current_amplifier` that
`make cells` built from this tree before the input mirrors were cascoded (design review R73);
signoff took the drawn cells extracted. The three `transfer_*.txt`
sweeps (top, skew and bottom) and `reference.txt` are copied unchanged from
`build/signoff/lbf.sim.lbf_transfer/spec/lbf_transfer/tt_temp_27.0/`, and `run.sp` is the deck
that signoff wrote there, the bench behind the tt model lines. It includes the run's
`cells.spice`, which is not kept. `tests/transfer_cases.rs` evaluates y = max(0, IPEAK - A |e|)
in closed form in the skew sweep from the reference gains and compares it with the simulated output,
and runs `thera measure transfer` on the folder.
