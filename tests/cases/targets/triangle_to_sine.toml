# Triangle-to-sine conversion: the input sweeps -1 to +1 uA, the output is one half period of a
# sine with a 1 uA peak at zero input.
name = "triangle_to_sine"

[grid]
start = -1.0
stop = 1.0
points = 401
expression = "sin(pi * (x + 1) / 2)"
