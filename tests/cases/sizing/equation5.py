#!/usr/bin/env python3
"""Equation (5) in its single-rail, weak-inversion form, evaluated with numpy at one point of the
amplifier as built. Writes the inputs and the figures as name = value lines; tests/sizing.rs reads
its printout (equation5.txt) and compares thera's evaluation with it."""
import numpy as np

# the bias the benches give and the converter's two resistors at one corner
iq, ip = 1.0e-6, 0.5e-6
converter, bottom = 1807.0e3, 380.4e3
vc = 0.5

# counts of units in the cell
bias_units, reference_units, pair_units, replica_units = 5, 4, 4, 1
mirror_in, mirror_out, floor_units = 2, 32, 64

unit = ip / bias_units
reference = iq + unit
# VC over R_d and R_b, R_b fed one unit from below, and the floor beside it
replica = max(0.0, (vc - bottom * unit) / (converter + bottom)) + unit / floor_units

# the pair's two currents differ by the input times I_R / I_ref and its width over the replica's
width_ratio = pair_units / replica_units
per_input = width_ratio * replica / reference
gain = (mirror_out / mirror_in) * per_input

# the same the long way: both sides of the pair at +/-1 uA, in weak inversion, through the mirrors
q = 0.8e-6
for x in (1e-6, -1e-6):
    down = x / 2 + np.sqrt(x * x / 4 + q * q)
    up = down - x
    side_down = width_ratio * replica * (down + unit) / reference
    side_up = width_ratio * replica * (up + unit) / reference
    if x > 0:
        out_plus = (mirror_out / mirror_in) * (side_down - side_up)
    else:
        out_minus = (mirror_out / mirror_in) * (side_down - side_up)
gain_long_way = (out_plus - out_minus) / 2e-6

for name, value in [
    ("iq", iq), ("ip", ip), ("converter", converter), ("bottom", bottom), ("vc", vc),
    ("replica", replica), ("gain", gain), ("gain_long_way", gain_long_way),
]:
    print(f"{name} = {value:.12e}")
