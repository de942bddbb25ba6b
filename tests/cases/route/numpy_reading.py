#!/usr/bin/env python3
"""Routing figures of the route.txt in one run folder, read with numpy alone."""

import os
import sys

import numpy as np

FULL_SCALE = 2e-6
SAME_INPUT = 1e-12
TARGETS = [
    (-2e-6, "m2u"),
    (-1e-6, "m1u"),
    (-1e-7, "m0u1"),
    (1e-7, "p0u1"),
    (1e-6, "p1u"),
    (2e-6, "p2u"),
]

path = os.path.join(sys.argv[1], "route.txt")
with open(path) as f:
    names = f.readline().split()
data = np.loadtxt(path, skiprows=1, ndmin=2)
column = {name: data[:, k] for k, name in enumerate(names)}
iin, ioutp, ioutn = column["iin"], column["ioutp"], column["ioutn"]

# error at the six inputs
errors = []
for target, label in TARGETS:
    k = int(np.argmin(np.abs(iin - target)))
    if abs(iin[k] - target) > SAME_INPUT:
        sys.exit(f"no row within 1 pA of {target}")
    routed = ioutp[k] if target > 0 else ioutn[k]
    errors.append((label, target, 100 * abs(routed - abs(iin[k])) / abs(iin[k])))
worst = max(errors, key=lambda e: e[2])

# deviation from a straight line, each side on its own
def deviation(inside, routed):
    x = np.abs(iin[inside])
    y = routed[inside]
    slope, intercept = np.polyfit(x, y, 1)
    return 100 * np.max(np.abs(y - (slope * x + intercept))) / FULL_SCALE

positive = (iin >= -SAME_INPUT) & (iin <= FULL_SCALE + SAME_INPUT)
negative = (iin <= SAME_INPUT) & (iin >= -FULL_SCALE - SAME_INPUT)
deviation_positive = deviation(positive, ioutp)
deviation_negative = deviation(negative, ioutn)

# current at the wrong terminal or flowing the wrong way
up = iin >= SAME_INPUT
down = iin <= -SAME_INPUT
wrong = np.concatenate([
    np.maximum(np.abs(ioutn[up]), np.maximum(0.0, -ioutp[up])),
    np.maximum(np.abs(ioutp[down]), np.maximum(0.0, -ioutn[down])),
])

figures = [
    ("route_error_pct", worst[2]),
    ("route_error_worst_iin_ua", worst[1] * 1e6),
]
figures += [(f"route_error_{label}_pct", error) for label, _, error in errors]
figures += [
    ("route_error_positive_pct", max(error for _, target, error in errors if target > 0)),
    ("route_error_negative_pct", max(error for _, target, error in errors if target < 0)),
]
figures += [
    ("route_deviation_pct", max(deviation_positive, deviation_negative)),
    ("route_deviation_positive_pct", deviation_positive),
    ("route_deviation_negative_pct", deviation_negative),
    ("wrong_sign_na", np.max(wrong) * 1e9),
]
for name, value in figures:
    print(f"{name} = {value:.12g}")
