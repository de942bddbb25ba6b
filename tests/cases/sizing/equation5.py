#!/usr/bin/env python3
"""Equation (5) and (6) in their single-rail forms, evaluated with numpy at one point.

Writes the inputs and the figures as name = value lines; tests/sizing.rs reads the file
that this script wrote (equation5.txt) and compares thera's evaluation with it.
"""
import numpy as np

# one point: resistor pfet, root nfet, output nfet (beta in A/V^2, VT in V)
beta_res, vt_res = 3.1e-4, 0.52
beta_root, vt_root = 6.4e-4, 0.41
beta_out, vt_out = 5.2e-3, 0.43
quiescent = 1.0e-6
overdrive = 0.061

# rail from the quiescent current, then equation (6)
rail = 2.0 * (vt_res + np.sqrt(2.0 * quiescent / beta_res))
resistance = 1.0 / (beta_res * (rail - 2.0 * vt_res))

# equation (5): node swing through the root devices into the output pair
gain = 2.0 * (beta_out / beta_res) * np.sqrt(beta_res / beta_root) * overdrive / (rail - 2.0 * vt_res)

# the same gain the long way: current to node swing, gate swing, output current
swing = 1e-6 * resistance * np.sqrt(beta_res / beta_root)
i_plus = beta_out / 2.0 * (overdrive + swing) ** 2
i_minus = beta_out / 2.0 * (overdrive - swing) ** 2
gain_long_way = (i_plus - i_minus) / 1e-6

for name, value in [
    ("beta_res", beta_res), ("vt_res", vt_res), ("beta_root", beta_root), ("vt_root", vt_root),
    ("beta_out", beta_out), ("vt_out", vt_out), ("quiescent", quiescent), ("overdrive", overdrive),
    ("rail", rail), ("resistance", resistance), ("gain", gain), ("gain_long_way", gain_long_way),
]:
    print(f"{name} = {value:.12e}")
