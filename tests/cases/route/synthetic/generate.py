#!/usr/bin/env python3
"""Writes route.txt: a made-up switch over the bench's grid, in the layout of ngspice's wrdata."""

import math

rows = []
for k in range(201):
    iin = (k - 100) * 20e-9
    x = abs(iin) / 2e-6
    if iin > 0:
        ioutp = 0.993 * iin + 25e-9 * math.sin(math.pi * x) - 0.4e-9
        ioutn = 40e-12 * math.exp(-iin / 50e-9)
    elif iin < 0:
        ioutp = -15e-12 * math.exp(iin / 80e-9) + 3e-12 * x
        ioutn = 1.004 * -iin - 9e-9 * x ** 3 + 0.2e-9
    else:
        ioutp = -0.3e-9
        ioutn = 0.2e-9
    vdd = 1.8 - 1e-4 * x
    rows.append((k - 100, iin, ioutp, ioutn, vdd))

with open("route.txt", "w") as f:
    f.write("".join(f" {name:<15}" for name in ("v-sweep", "iin", "ioutp", "ioutn", "vdd")) + "\n")
    for row in rows:
        f.write("".join(f"{value: .8e} " for value in row) + "\n")
