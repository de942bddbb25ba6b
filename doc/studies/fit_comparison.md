# Fit comparison

`thera fit` places the knots of a target by multi-molecule simulated annealing followed by
steepest descent, as "An SA-Based Nonlinear Function Synthesizer for Linear Analog Integrated
Circuits" (section 2.2) describes, and solves the weights of every candidate exactly as a minimax
linear program. To see whether the annealing finds good knots, we fitted the same targets with a
second fit written from scratch in Python: scipy's differential evolution for the knots and
`scipy.optimize.linprog` (HiGHS) for the weights. The two share nothing but the target file.

## The problem both fits solve

A fit with N segments has N + 1 knots. The first and last sit on the target's first and last
input, and the N - 1 interior knots are free. The fitted function is the sum of LBFs of
equation (4) of "Current-Mode Piecewise-Linear Function Generators", so each weight is the value
at its knot. Every LBF must be buildable by one cell:

| Limit | Value |
|---|---|
| Slope `|c| / spacing`, each side | 0.2 to 8 (the amplifier's gain range) |
| Height `|c|` | at most 2 uA |
| Knots | within the target's inputs, so within +/-1 uA |
| Least weight | 0.01 uA, or 0.2 times the wider spacing if that is more |

An end LBF takes its inner spacing on both sides. The weights on a set of knots are solved as a
minimax program with every weight between minus and plus its greatest. A weight that comes out
under its least is dropped (set to zero, no cell) if it is under half of that, and otherwise held
at its sign and at least its least weight, and the program is solved again. The error is the
largest difference over the target's points and the knots, in % of the target's peak. The knots
are included because the residual has its corners there, and between two grid points a corner
hid up to 0.1 % of error in the first runs.

The Rust fit runs 8 molecules through 40 temperatures of 25 moves each (cooling by 0.8, seed 1),
then three descents of at most 2500 evaluations each, from the centre of the better half of the
molecules (equation (5) of the SA paper), from the best molecule and from the best point
visited. The scipy fit runs `differential_evolution` with seed 1, a population of 15 per knot,
at most 200 generations and its own polish. Both run on one core, one after the other.

## Results

The table comes from one run of `make study-fit-comparison` (`doc/studies/fit_comparison.sh`) at
the commit that adds this study. For target T and N segments, the Rust figures are printed by
`thera fit tests/cases/targets/T.toml --segments N` and the scipy figures by
`python3 doc/studies/fit_comparison.py tests/cases/targets/T.toml N` (scipy 1.17.1, numpy 2.4.6,
Python 3.11.7). The ratios are Rust over scipy. The times are the fits alone, without starting
the process or loading the target.

| Target | N | Rust error (%) | scipy error (%) | Error ratio | Rust time (s) | scipy time (s) | Time ratio |
|---|---|---|---|---|---|---|---|
| triangle_to_sine | 4 | 2.7457224 | 2.7457194 | 1.0000 | 21.74 | 72.54 | 0.300 |
| triangle_to_sine | 5 | 1.6844382 | 1.6842823 | 1.0001 | 21.12 | 95.36 | 0.221 |
| triangle_to_sine | 6 | 1.1389420 | 1.1376026 | 1.0012 | 24.70 | 125.73 | 0.196 |
| triangle_to_sine | 7 | 0.8208599 | 0.9252866 | 0.8871 | 34.19 | 135.61 | 0.252 |
| triangle_to_sine | 8 | 0.6881775 | 0.7052000 | 0.9759 | 39.12 | 145.29 | 0.269 |
| trapezoid | 4 | 11.7472911 | 11.7467830 | 1.0000 | 11.07 | 79.27 | 0.140 |
| trapezoid | 5 | 0.0000000 | 0.0000000 | - | 11.82 | 117.41 | 0.101 |
| trapezoid | 6 | 0.0000000 | 0.5375968 | 0.0000 | 11.76 | 107.32 | 0.110 |
| trapezoid | 7 | 0.0000000 | 1.0000000 | 0.0000 | 11.46 | 145.60 | 0.079 |
| trapezoid | 8 | 0.0000000 | 1.4937973 | 0.0000 | 12.51 | 167.36 | 0.075 |

The Rust fit is within 2 % of the scipy fit or better at every segment count of both targets, so
no row is missed. Its largest ratio is 1.0012, on the sine with six segments. On the sine with
seven and eight segments, and on the trapezoid from six segments on, the scipy fit stops in a
worse valley than the annealing. The Rust fit took 11 to 39 s, a tenth to a third of the scipy
fit's time.

The trapezoid with five segments is met by both fits to round-off (2.2e-16 uA for Rust, 5.6e-16
uA for scipy), so its ratio is left out. From six segments on the Rust fit still meets it to
round-off, while the scipy fit leaves 0.54 to 1.49 %.

`tests/fit_cases.rs` repeats the scipy fit on the sine with four segments, with a smaller search
(`--maxiter 30 --popsize 10`), and holds the Rust fit to at most 2 % above it. The same file checks
one Rust fit against a numpy evaluation on a grid 50 times finer than the target's
(`tests/cases/targets/numpy_error.py`). The two errors agree within 0.1 %.

## What was not run

Every figure is for seed 1 of both fits. Other search lengths of the Rust fit were tried only on
the sine with five to eight segments while the search was set up. A first run of this study with
30 temperatures of 12 moves and one descent reached 1.194 % against scipy's 1.138 % at six
segments, 5 % above it, so the default search was made longer and given three descents. No other
targets or segment counts were compared.
