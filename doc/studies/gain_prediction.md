# Predicted against simulated gain

The gain of `current_amplifier` is predicted by equation (5) of "Current-Mode Piecewise-Linear
Function Generators" in its single-rail, weak-inversion form, as `thera` evaluates it
(`src/sizing.rs`):

    A = N (W_O / W_R) (I_R / I_ref)

N is the output mirror ratio (32 units over 2), W_O / W_R the pair's four core units over the
replica's one, and I_ref the reference diode's current, IBQ plus one 0.1 uA shifter feed. I_R is
the replica current that VC sets: VC is forced on the top of R_d, whose bottom sits on R_b fed
one 0.1 uA unit, so

    I_R = max(0, VC - R_b I_b) / (R_d + R_b) + I_b / 64

where the last term (1/32 of a unit in the run below) is the floor that keeps a small gain at VC = 0. The only figures that the
model takes from the kit are R_d and R_b, which `thera` measures in a single-resistor ngspice run
at the corner, with the resistor corner that the specification pairs with it. The gain is then a
straight line in VC above about 20 mV, and it moves with the corner only through the resistors
(ss pairs with high resistance, ff with low).

## Figures

The figures below were run on the amplifier as it stood before it moved onto its own bias: a
replica of two units, R_d of 123 um, R_b of 26 um, a floor of 1/32 and a replica stack of four
units. The amplifier now has a replica of one unit, R_d of 246 um, R_b of 52 um, a floor of 1/64
and a replica stack of five. The model gives the same gains for both but for R_b, which now drops
twice the voltage, so the predicted top gain is about 3 % lower; the study has not been run again
on the new sizes.

All figures below are at 27 C on the schematic, with ideal bias currents (1 uA into IBQ and
0.5 uA out of IBP), VS high and the enable high. The simulated figure is the least-squares slope
of the output over a +/-1 uA input. The error is the simulated minus the predicted gain, as a
share of the predicted gain at the top of VC.

| VC (V) | tt sim | tt pred | ss sim | ss pred | ff sim | ff pred |
|---|---|---|---|---|---|---|
| 0 | 0.112 | 0.091 | 0.111 | 0.091 | 0.112 | 0.091 |
| 0.05 | 1.013 | 0.908 | 0.831 | 0.735 | 1.258 | 1.141 |
| 0.1 | 2.322 | 2.232 | 1.976 | 1.886 | 2.784 | 2.699 |
| 0.2 | 4.899 | 4.880 | 4.232 | 4.189 | 5.792 | 5.814 |
| 0.3 | 7.444 | 7.528 | 6.459 | 6.492 | 8.762 | 8.930 |
| 0.4 | 9.968 | 10.176 | 8.667 | 8.794 | 11.707 | 12.045 |
| 0.5 | 12.475 | 12.824 | 10.861 | 11.097 | 14.632 | 15.160 |

Over all eleven VC points of the run (0 to 0.5 V in steps of 50 mV) the largest error is 2.7 %
at tt, 2.1 % at ss and 3.5 % at ff, each at the top of VC, against the stated 10 %. The model
runs a few percent high at the top, and at VC = 0 it gives 0.091 where the circuit gives 0.112,
so the floor carries about a fifth more than 1/32 of a unit. Neither difference was traced to a
device in this study.

## Commands

    make study-gain-prediction

This builds the cells, writes the corner's model lines with `thera header`, runs
`doc/studies/gain_over_vc.sp` at tt, ss and ff (one ngspice process each), and prints `thera
predict --corner C --temp 27 --points 11` beside each run. The table above was read from one run
of that target on the current netlist.

## Untrimmed offset, top gain and nonlinearity over 40 samples

The offset is the input at which the least-squares line of the output crosses zero, at the top
of VC (0.5 V) with VS high, tt 27 C on the schematic, over 40 mismatch samples (seeds 1 to 40,
`.option seed` in the netlist, device mismatch on).

| Figure | Value |
|---|---|
| offset, mean | -3.9 nA |
| offset, sigma | 52 nA |
| offset, least (seed 16) | -126 nA |
| offset, greatest (seed 33) | 153 nA |
| samples past the 100 nA of the offset row | 2 of 40 |
| top gain, mean and sigma | 12.47 and 0.59 |
| top gain, least (seed 22) and greatest (seed 17) | 11.40 and 13.95 |
| nonlinearity at the top of VC, worst (seed 25) | 0.48 % |

No sample falls under the top gain of 8. ITRIM feeds the root diode of the upper current, so it
can pull the offset one way only. The two samples past 100 nA stand under
`thera:row:amplifier_trim_range`, which the bipolar trim is to close.

    make study-amplifier-offset JOBS=6

This writes one deck for each seed from `doc/studies/amplifier_offset.sp`, runs them `JOBS` at a
time and prints one line for each seed with its gain, offset and nonlinearity.
