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
