#!/usr/bin/env python3
"""LBF output compliance figures of one run folder, read with numpy alone."""

import os
import sys

import numpy as np

folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
figures = {}
other = 0.0
for pin in ["ioutp", "ioutn"]:
    path = os.path.join(folder, f"compliance_{pin}.txt")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name: data[:, k] for k, name in enumerate(names)}
    vpin, iout = column["vpin"], column["iout"]
    assert len(vpin) >= 11 and np.all(np.diff(vpin) > 0), path
    assert abs(vpin[0] - 0.5) <= 1e-3 and abs(vpin[-1] - column["vdd"][-1]) <= 1e-3, path

    nearest = int(np.argmin(np.abs(vpin - column["vdd"][-1] / 2)))
    middle = iout[nearest]
    figures[f"{pin}_compliance_pct"] = 100 * np.max(np.abs(iout - middle)) / middle
    figures[f"{pin}_mid_ua"] = middle * 1e6
    other = max(other, np.max(np.abs(column["other"])))

print(f"output_compliance_pct = {max(figures['ioutp_compliance_pct'], figures['ioutn_compliance_pct']):.17g}")
for name in ["ioutp_compliance_pct", "ioutn_compliance_pct", "ioutp_mid_ua", "ioutn_mid_ua"]:
    print(f"{name} = {figures[name]:.17g}")
print(f"other_na = {other * 1e9:.17g}")
