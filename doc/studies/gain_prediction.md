# Predicted against simulated gain

The gain of `current_amplifier` is predicted by equation (5) of "Current-Mode Piecewise-Linear
Function Generators" in the single-rail form that `thera` uses (`src/sizing.rs`):

    A = 2 (beta_out / beta_res) sqrt(beta_res / beta_root) Vov_out / (Vrail - 2 |VTp|)

Here Vrail is the voltage across the grounded resistor, which follows from Iq by equation (6),
beta_root belongs to the NMOS devices that turn each diode current back into a gate voltage, and
Vov_out is the output pair's overdrive. That overdrive is set by the replica current, which VC
steers. Each beta and VT is fitted by `thera` from two single-device ngspice runs at the current
that the device carries in the cell, at the corner in question. Because the fit is local, the
formula reproduces the small-signal gain gm_out / gm_root wherever the devices sit at those
currents, even in weak inversion, where the whole chain runs.

## Figures

All figures below are at 27 C on the schematic, with ideal bias currents (1 uA into IBQ and
0.5 uA out of IBP) and VS high. The simulated figure is the least-squares slope of the output
over a +/-1 uA input.

| VC (V) | tt sim | tt pred | ss sim | ss pred | ff sim | ff pred |
|---|---|---|---|---|---|---|
| 0.2 | 0.109 | 0.508 | 0.089 | 0.508 | 0.137 | 0.507 |
| 0.5 | 0.595 | 6.67 | 0.401 | 6.14 | 0.888 | 7.18 |
| 0.6 | 3.11 | 9.30 | 2.30 | 8.98 | 4.06 | 9.56 |
| 0.7 | 7.91 | 9.92 | 7.24 | 9.92 | 8.29 | 9.92 |
| 0.8 | 9.35 | 9.92 | 9.59 | 9.92 | 9.13 | 9.92 |
| 1.0 | 9.78 | 9.92 | 10.13 | 9.92 | 9.49 | 9.92 |
| 1.2 | 10.05 | 9.92 | 10.42 | 9.92 | 9.75 | 9.92 |

At the top of VC (1.2 V) the model error is 1.3 % at tt, 4.8 % at ss and 1.8 % at ff, each as a
share of the predicted gain. The stated 10 % is therefore met at all three corners.

Below the top the model runs ahead of the circuit. It steers the tail with a square-law pair,
whose transition is narrower than the weak-inversion pair in the cell. It also gives the output
pair a square-law transconductance, which at a few nanoamperes reads several times the real
one, so the bottom of VC is predicted at 0.51 where the circuit gives 0.09 to 0.14. The model
is only stated for the top of VC.

## Commands

    make study-gain-prediction

This builds the cells, runs `doc/studies/gain_over_vc.sp` at tt, ss and ff (one ngspice process
each), and prints `thera predict --corner C --temp 27 --points 11` beside each run. The table
above was read from one run of that target on the current netlist.

## Untrimmed input-referred offset

The offset is the input at which the least-squares line of the output crosses zero, at the top
of VC with VS high, tt 27 C on the schematic, over 40 mismatch samples (seeds 1 to 40, `.option
seed` in the netlist, `tt_mm`).

| Figure | Value |
|---|---|
| mean | 0.17 uA |
| sigma | 0.53 uA |
| least, seed 20 | -1.22 uA |
| greatest, seed 36 | 1.61 uA |

The same 40 samples show how much the gain itself moves with mismatch. It has a mean of 10.2 and
a sigma of 3.6, with a range from 3.0 (seed 27) to 19.9 (seed 24), and 9 of the 40 samples fall
under 8. The output pair and its replica MOR run in weak inversion, so a threshold mismatch
between them scales the output current exponentially. The locked gain rows run no mismatch
samples, so no sign-off row sees this, and it is listed in `signoff/pending` as
`thera:row:amplifier_gain_mismatch`. ITRIM feeds the root device of the upper diode copy, so a
current there moves the offset, but the trim range has not been measured against these figures.

    make study-amplifier-offset

This writes one deck for each seed from `doc/studies/amplifier_offset.sp`, runs them four at a
time (`JOBS` sets the count) and prints one line for each seed with its gain and offset.
