#!/usr/bin/env python3
"""Trim figures of one run folder, read with numpy alone."""

import glob
import os
import sys

import numpy as np

folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
offsets, nonlinearity = {}, {}
for path in sorted(glob.glob(os.path.join(folder, "trim_*.txt"))):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, k] for k, name in enumerate(names)}
    x, y = column["iin"], column["iout"]
    slope, intercept = np.polyfit(x, y, 1)
    sign = "high" if column["vs"][0] > 0.9 else "low"
    level = int(round(column["itrim"][0] * 4e6))  # -1, 0 or +1
    offsets[sign, level] = -intercept / slope
    nonlinearity[sign, level] = np.max(np.abs(y - (slope * x + intercept))) / np.ptp(y) * 100
assert sorted(offsets) == sorted((s, l) for s in ("high", "low") for l in (-1, 0, 1)), sorted(offsets)

shifts = {(s, l): offsets[s, l] - offsets[s, 0] for s in ("high", "low") for l in (-1, 1)}
reach = []
for sign in ("high", "low"):
    pair = np.array([shifts[sign, -1], shifts[sign, 1]])
    reach += [max(pair.max(), 0.0), max(-pair.min(), 0.0)]

print(f"trim_range_na = {min(reach) * 1e9:.17g}")
print(f"trim_nonlinearity_pct = {max(nonlinearity[key] for key in shifts):.17g}")
for sign in ("high", "low"):
    for level, end in ((-1, "minus"), (1, "plus")):
        print(f"trim_shift_{sign}_{end}_na = {shifts[sign, level] * 1e9:.17g}")
for sign in ("high", "low"):
    print(f"trim_offset_{sign}_na = {offsets[sign, 0] * 1e9:.17g}")
