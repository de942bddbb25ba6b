# Trapezoidal membership function: zero below -0.75 uA, rising at 2.5 to a flat 1 uA top from
# -0.35 to 0.25 uA, falling at 1/0.6 to zero at 0.85 uA.
name = "trapezoid"

[grid]
start = -1.0
stop = 1.0
points = 401
expression = "max(0, min(1, min((x + 0.75) / 0.4, (0.85 - x) / 0.6)))"
