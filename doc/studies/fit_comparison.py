#!/usr/bin/env python3
"""Independent LBF fit of a thera target file with scipy: differential evolution for the
interior knots, scipy.optimize.linprog for the minimax weights.

usage: fit_comparison.py TARGET.toml SEGMENTS [--maxiter N] [--popsize N]
Prints knots_ua, weights_ua, error_ua, error_pct and seconds as `name = value` lines.
"""

import argparse
import sys
import time
import tomllib

import numpy as np
from scipy.optimize import differential_evolution, linprog

GAIN = (0.2, 8.0)
HEIGHT = 2.0
DROP_BELOW = 0.01
INPUT_RANGE = (-1.0, 1.0)


def read_target(path):
    """Points of the target and a function giving it anywhere in its range."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if "grid" in data:
        grid = data["grid"]
        names = {
            "pi": np.pi, "sin": np.sin, "cos": np.cos, "exp": np.exp, "sqrt": np.sqrt,
            "abs": np.abs, "min": np.minimum, "max": np.maximum,
        }

        def value(x):
            result = eval(grid["expression"], {"__builtins__": {}}, dict(names, x=x))
            return np.broadcast_to(result, np.shape(x)).astype(float)

        x = np.linspace(grid["start"], grid["stop"], grid["points"])
        y = value(x)
    else:
        x = np.asarray(data["samples"]["x"], float)
        y = np.asarray(data["samples"]["y"], float)

        def value(v):
            return np.interp(v, x, y)

    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.diff(x) > 0)):
        sys.exit(f"{path}: not a usable target")
    if x[0] < INPUT_RANGE[0] or x[-1] > INPUT_RANGE[1]:
        sys.exit(f"{path}: input outside the cell's range")
    return x, y, value


def hats(x, knots):
    """Column i is the interpolant of the unit vector on knot i, which is the LBF there."""
    eye = np.eye(len(knots))
    return np.column_stack([np.interp(x, knots, eye[i]) for i in range(len(knots))])


def bounds_of(knots):
    gaps = np.diff(knots)
    left = np.concatenate(([gaps[0]], gaps))
    right = np.concatenate((gaps, [gaps[-1]]))
    low = np.maximum(GAIN[0] * np.maximum(left, right), DROP_BELOW)
    high = np.minimum(GAIN[1] * np.minimum(left, right), HEIGHT)
    return low, high


def minimax(target, knots):
    """Weights within the gain range and height limit, and the largest error over the target's
    points and the knots. A weight under its least is dropped when under half of it and held at
    its sign otherwise, then solved again."""
    x0, y0, value = target
    inner = knots[1:-1]
    extra = inner[~np.isin(inner, x0)]
    x = np.concatenate([x0, extra])
    y = np.concatenate([y0, value(extra)])
    phi = hats(x, knots)
    count = len(knots)
    low, high = bounds_of(knots)
    state = np.where(low > high, "drop", "free").astype(object)
    ones = np.ones((len(x), 1))
    a_ub = np.vstack([np.hstack([phi, -ones]), np.hstack([-phi, -ones])])
    b_ub = np.concatenate([y, -y])
    cost = np.zeros(count + 1)
    cost[-1] = 1.0
    while True:
        bounds = []
        for i in range(count):
            bounds.append({
                "free": (-high[i], high[i]), "plus": (low[i], high[i]),
                "minus": (-high[i], -low[i]), "drop": (0.0, 0.0),
            }[state[i]])
        bounds.append((0.0, None))
        result = linprog(cost, A_ub=a_ub, b_ub=b_ub, bounds=bounds, method="highs")
        if result.status != 0:
            raise RuntimeError(f"linprog: {result.message}")
        weights = result.x[:count]
        changed = False
        for i in range(count):
            if state[i] == "free" and abs(weights[i]) < low[i]:
                state[i] = "drop" if abs(weights[i]) < low[i] / 2 else ("plus" if weights[i] > 0 else "minus")
                changed = True
        if not changed:
            weights = np.where(state == "drop", 0.0, weights)
            return weights, float(np.max(np.abs(y - phi @ weights)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    parser.add_argument("segments", type=int)
    parser.add_argument("--maxiter", type=int, default=200)
    parser.add_argument("--popsize", type=int, default=15)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    target = read_target(args.target)
    x, y, _ = target
    start, stop = x[0], x[-1]
    gap = 1e-6 * (stop - start)
    peak = np.max(np.abs(y))

    def knots_of(inner):
        return np.concatenate(([start], np.sort(inner), [stop]))

    def energy(inner):
        knots = knots_of(inner)
        if np.min(np.diff(knots)) < gap:
            return 10.0 * peak
        return minimax(target, knots)[1]

    began = time.perf_counter()
    if args.segments > 1:
        result = differential_evolution(
            energy, [(start, stop)] * (args.segments - 1), seed=args.seed, maxiter=args.maxiter,
            popsize=args.popsize, tol=1e-10, polish=True, workers=1, updating="immediate",
        )
        knots = knots_of(result.x)
    else:
        knots = np.array([start, stop])
    weights, error = minimax(target, knots)
    seconds = time.perf_counter() - began

    print("knots_ua = " + ", ".join(f"{v:.9f}" for v in knots))
    print("weights_ua = " + ", ".join(f"{v:.9f}" for v in weights))
    print(f"error_ua = {error:.6e}")
    print(f"error_pct = {100 * error / peak:.7f}")
    print(f"seconds = {seconds:.3f}")


if __name__ == "__main__":
    main()
