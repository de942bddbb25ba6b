#!/usr/bin/env python3
"""Error of a thera fit against its target on a dense grid, with numpy alone.

usage: numpy_error.py TARGET.toml FIT.toml [POINTS]
The knots and weights are interpolated, and the cells' settings summed as
sign * max(0, IPEAK - A |x - IKNOT|), and both are compared with the target's expression.
"""

import sys
import tomllib

import numpy as np


def main():
    target_path, fit_path = sys.argv[1], sys.argv[2]
    points = int(sys.argv[3]) if len(sys.argv) > 3 else 20001
    with open(target_path, "rb") as handle:
        grid = tomllib.load(handle)["grid"]
    with open(fit_path, "rb") as handle:
        fit = tomllib.load(handle)

    x = np.linspace(grid["start"], grid["stop"], points)
    names = {
        "x": x, "pi": np.pi, "sin": np.sin, "cos": np.cos, "exp": np.exp, "sqrt": np.sqrt,
        "abs": np.abs, "min": np.minimum, "max": np.maximum,
    }
    target = np.broadcast_to(eval(grid["expression"], {"__builtins__": {}}, names), x.shape)
    peak = np.max(np.abs(target))

    interpolated = np.interp(x, fit["knots_ua"], fit["weights_ua"])
    cells = np.zeros_like(x)
    for cell in fit.get("lbf", []):
        e = x - cell["iknot_ua"]
        gain = np.where(e < 0, cell["al"], cell["ar"])
        sign = 1.0 if cell["wsign"] == 1 else -1.0
        cells += sign * np.maximum(0.0, cell["ipeak_ua"] - gain * np.abs(e))

    print(f"points = {points}")
    print(f"error_pct = {100 * np.max(np.abs(target - interpolated)) / peak:.9f}")
    print(f"cells_error_pct = {100 * np.max(np.abs(target - cells)) / peak:.9f}")


if __name__ == "__main__":
    main()
