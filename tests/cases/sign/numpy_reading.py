"""Sign resolution of one run of the sign bench, read with numpy alone.

A point fails when VS is not a valid level of the input's sign (at least 0.8 VDD for a positive
input, at most 0.2 VDD for a negative one); inputs under 1 pA are not judged. A DC sweep reads the
largest failing magnitude, or its smallest magnitude where nothing fails. The steps are grouped by
the magnitude they start from; a group whose largest step of either sign fails reads that start
magnitude, and the worst group counts.

    python3 numpy_reading.py RUN_FOLDER
"""

import sys
from pathlib import Path

import numpy as np


def table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: rows do not match the header")
    return {name: data[:, k] for k, name in enumerate(names)}


def wrong(current, vs, vdd):
    return np.where(current > 0, vs < 0.8 * vdd, vs > 0.2 * vdd)


def sweep_reading(columns):
    current, vs, vdd = columns["iin"], columns["vs"], columns["vdd"]
    judged = np.abs(current) >= 1e-12
    failing = judged & wrong(current, vs, vdd)
    if failing.any():
        return np.abs(current[failing]).max()
    return np.abs(current[judged]).min()


def step_reading(columns):
    level, start = columns["m"], np.abs(columns["from"])
    bad = wrong(level, columns["vs"], columns["vdd"])
    worst = 0.0
    for magnitude in np.unique(np.round(start, 15)):
        group = np.isclose(start, magnitude, rtol=0, atol=1e-12) & (np.abs(level) >= 1e-12)
        figure = None
        for sign in (1, -1):
            side = group & (np.sign(level) == sign)
            largest = np.argmax(np.where(side, np.abs(level), -1.0))
            if bad[largest]:
                figure = magnitude
        if figure is None:
            failing = group & bad
            figure = np.abs(level[failing]).max() if failing.any() else np.abs(level[group]).min()
        worst = max(worst, figure)
    return worst


folder = Path(sys.argv[1])
up = sweep_reading(table(folder / "sign_dc_up.txt"))
down = sweep_reading(table(folder / "sign_dc_down.txt"))
step = step_reading(table(folder / "sign_step.txt"))
low = max(sweep_reading(table(folder / "sign_dc_up_low.txt")), sweep_reading(table(folder / "sign_dc_down_low.txt")))
for name, value in [
    ("dc_up_resolution_na", up),
    ("dc_down_resolution_na", down),
    ("step_resolution_na", step),
    ("resolution_na", max(up, down, step)),
    ("low_dc_resolution_na", low),
]:
    print(f"{name} = {value * 1e9:.6f}")
