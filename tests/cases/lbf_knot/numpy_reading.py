#!/usr/bin/env python3
"""Knot figures of one run folder's two knot sweeps, read with numpy alone."""

import os
import sys

import numpy as np

folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
sweeps = []
for file in ["sign_knot_up.txt", "sign_knot_down.txt"]:
    path = os.path.join(folder, file)
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, k] for k, name in enumerate(names)}
    e, iout, ipeak = column["iin"], column["iout"], column["ipeak"]
    assert np.ptp(ipeak) == 0, f"{file}: IPEAK moves"

    sweep = {"peak": ipeak[0]}
    for side, window in [("left", (-40e-9, -5e-9)), ("right", (5e-9, 40e-9))]:
        inside = (e >= window[0]) & (e <= window[1])
        assert inside.sum() >= 20, f"{file}: {inside.sum()} points {side}"
        assert np.diff(np.sort(e[inside])).max() <= 1.05e-9, f"{file}: coarse {side}"
        slope, intercept = np.polyfit(e[inside], iout[inside], 1)
        sweep[side] = (slope, intercept)
    assert sweep["left"][0] > 0 and sweep["right"][0] < 0, f"{file}: slopes of the wrong sign"
    sweep["step"] = sweep["right"][1] - sweep["left"][1]
    sweeps.append(sweep)

low, high = sorted(sweeps, key=lambda s: s["peak"])
assert high["peak"] - low["peak"] >= 0.5e-6
proportional = (high["step"] - low["step"]) / (high["peak"] - low["peak"])
offset = low["step"] - proportional * low["peak"]
gains = abs(high["left"][0]) + abs(high["right"][0])
knot_step = abs(proportional) * 2e-6

print(f"knot_step_na = {knot_step * 1e9:.17g}")
print(f"knot_shift_na = {knot_step / gains * 1e9:.17g}")
print(f"knot_offset_step_na = {offset * 1e9:.17g}")
print(f"untrimmed_knot_shift_na = {abs(high['step']) / gains * 1e9:.17g}")
for name, sweep in [("low", low), ("high", high)]:
    print(f"{name}_peak_ua = {sweep['peak'] * 1e6:.17g}")
    for side in ["left", "right"]:
        print(f"{name}_{side}_slope = {sweep[side][0]:.17g}")
        print(f"{name}_{side}_intercept_ua = {sweep[side][1] * 1e6:.17g}")
