#!/usr/bin/env python3
"""Compliance figures of one run folder, read with numpy alone."""

import glob
import os
import sys

import numpy as np

folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
tables = []
for path in sorted(glob.glob(os.path.join(folder, "comp_*.txt"))):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, k] for k, name in enumerate(names)}
    tables.append(column)
assert len(tables) == 3, f"{len(tables)} tables"

tables.sort(key=lambda t: t["iin"][0])
inputs = np.array([t["iin"][0] for t in tables])
assert np.allclose(inputs, [-1e-6, 0.0, 1e-6], rtol=0, atol=1e-9), inputs

changes = np.array([np.ptp(t["iout"]) for t in tables])
middle = [t["iout"][np.argmin(np.abs(t["vout"] - 0.9))] for t in tables]
span = abs(middle[2] - middle[0])
worst = int(np.argmax(changes))

print(f"compliance_pct = {100 * changes[worst] / span:.17g}")
print(f"compliance_worst_iin_ua = {inputs[worst] * 1e6:.17g}")
print(f"compliance_span_ua = {span * 1e6:.17g}")
