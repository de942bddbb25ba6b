"""Reference current of the bias at tt 27 C from the beta-multiplier equation I R = VGS1(I) - VGS2(I),
with VGS1 and VGS2 read off the single-device sweeps of generate.py and R from the kit's model
formula for the extracted resistor (rs 2000 ohm/sq at tt, heads 188.2 ohm um). MN2's source sits
at I R, so its sweep is read at that source voltage.

    python3 numpy_reading.py > numpy_reading.txt
"""

import re

import numpy as np


def table(path):
    lines = open(path).read().split("\n")
    data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    return data[:, 0], data[:, 1]


line = open("extracted_resistor.txt").read()
match = re.search(r"res_xhigh_po_0p35 .*l=([0-9.]+)", line)
if not match:
    raise SystemExit("no res_xhigh_po_0p35 line with l= in extracted_resistor.txt")
length = float(match.group(1))
width = 0.35
core = width - 0.056 - 0.0672 * max(0.69 - width, 0)
resistance = 2000 * (length - 0.0592) / core + 2 * 188.2 / (core + 1.41)

gate1, current1 = table("mn1.txt")
sources = [float(v) for v in open("sources.txt").read().split()]
sweeps = [table(f"mn2_{k}.txt") for k in range(len(sources))]


def vgs1(current):
    return np.interp(np.log(current), np.log(current1), gate1)


def current2(gate, source):
    logs = [np.interp(gate, g, np.log(i)) for g, i in sweeps]
    return np.exp(np.interp(source, sources, logs))


def mismatch(current):
    return np.log(current2(vgs1(current), current * resistance)) - np.log(current)


# Bisection in log current: MN2 carries more than MN1 below the reference and less above it.
# The upper end keeps I R inside the swept source voltages.
low, high = 1e-8, 0.95 * sources[-1] / resistance
if not (mismatch(low) > 0 > mismatch(high)):
    raise SystemExit("the reference is not bracketed between 10 nA and the largest swept source")
for _ in range(100):
    middle = np.sqrt(low * high)
    low, high = (middle, high) if mismatch(middle) > 0 else (low, middle)
reference = np.sqrt(low * high)
print(f"resistor_kohm = {resistance / 1e3:.4f}")
print(f"source_mv = {reference * resistance * 1e3:.4f}")
print(f"reference_ua = {reference * 1e6:.6f}")
