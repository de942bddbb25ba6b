#!/usr/bin/env python3
"""Step figures of one run folder, read with numpy alone."""

import os
import sys

import numpy as np

folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
names = [f"{end}_{sign}_{event}" for end in ("top", "bottom") for sign in ("high", "low")
         for event in ("rise", "fall", "flip", "wake")]

settles, overshoots, moving = {}, {}, 0
for name in names:
    path = os.path.join(folder, f"step_{name}.txt")
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    t = data[:, header.index("time")]
    y = data[:, header.index("iout")]
    final = y[-1]
    step = final - y[0]
    band = 0.01 * abs(step)

    # last row outside the band, and the crossing into it
    k = np.flatnonzero(np.abs(y - final) > band)[-1]
    before, after = y[k] - final, y[k + 1] - final
    edge = band if before > 0 else -band
    settle = t[k] + (t[k + 1] - t[k]) * (before - edge) / (before - after)

    # movement over the last tenth of the window
    start = 0.9 * t[-1]
    tail = np.concatenate(([np.interp(start, t, y)], y[t >= start]))
    if np.ptp(tail) > 0.1 * band:
        settle = t[-1]
        moving += 1

    settles[name] = settle
    overshoots[name] = max(0.0, np.max((y - final) * np.sign(step))) / abs(step) * 100

print(f"settle_us = {max(settles.values()) * 1e6:.17g}")
print(f"overshoot_pct = {max(overshoots.values()):.17g}")
print(f"unsettled_events = {moving}")
for name in names:
    print(f"settle_{name}_us = {settles[name] * 1e6:.17g}")
for name in names:
    print(f"overshoot_{name}_pct = {overshoots[name]:.17g}")
