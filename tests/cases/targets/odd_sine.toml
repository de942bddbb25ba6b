# An odd target, a quarter period of a sine each side of zero with a 1 uA peak at +1 uA. On
# knots symmetric about zero its minimax weight at the middle knot is zero.
name = "odd_sine"

[grid]
start = -1.0
stop = 1.0
points = 201
expression = "sin(pi * x / 2)"
