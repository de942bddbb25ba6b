#!/usr/bin/env python3
"""Thins the step tables of this folder in place so that the case stays small: the first 20 rows
after the header, every eighth row after them and the last row. numpy_reading.py is then run again
on the thinned tables, which the tests read."""

import glob
import os

folder = os.path.dirname(os.path.abspath(__file__))
for path in sorted(glob.glob(os.path.join(folder, "step_*.txt"))):
    with open(path) as f:
        header, *rows = f.read().splitlines()
    kept = rows[:20] + rows[20:-1:8] + rows[-1:]
    with open(path, "w") as f:
        f.write("\n".join([header] + kept) + "\n")
