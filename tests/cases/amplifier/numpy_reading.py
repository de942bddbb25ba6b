#!/usr/bin/env python3
"""Amplifier figures of one run folder, read with numpy alone."""

import glob
import os
import sys

import numpy as np

folder = sys.argv[1]
sweeps = []
for path in sorted(glob.glob(os.path.join(folder, "amp_*.txt"))):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, k] for k, name in enumerate(names)}
    iin, iout = column["iin"], column["iout"]
    slope, intercept = np.polyfit(iin, iout, 1)
    deviation = np.max(np.abs(iout - (slope * iin + intercept)))
    span = np.max(iout) - np.min(iout)
    vdd = column["vdd"][0]
    sweeps.append({
        "vc": column["vc"][0],
        "high": column["vs"][0] >= 0.8 * vdd,
        "slope": slope,
        "nonlinearity": 100 * deviation / span,
    })

vcs = np.array([s["vc"] for s in sweeps])
top = [s for s in sweeps if abs(s["vc"] - vcs.max()) < 1e-3]
bottom = [s for s in sweeps if abs(s["vc"] - vcs.min()) < 1e-3]
top_high = [s["slope"] for s in top if s["high"]][0]
top_low = [s["slope"] for s in top if not s["high"]][0]
bottom_high = [s["slope"] for s in bottom if s["high"]][0]
bottom_low = [s["slope"] for s in bottom if not s["high"]][0]
worst = max(sweeps, key=lambda s: s["nonlinearity"])

figures = [
    ("gain_max", min(top_high, -top_low)),
    ("gain_min", max(abs(bottom_high), abs(bottom_low))),
    ("nonlinearity_pct", worst["nonlinearity"]),
    ("gain_top_vs_high", top_high),
    ("gain_top_vs_low", top_low),
    ("gain_bottom_vs_high", bottom_high),
    ("gain_bottom_vs_low", bottom_low),
    ("nonlinearity_worst_vc", worst["vc"]),
]
for name, value in figures:
    print(f"{name} = {value:.12g}")
