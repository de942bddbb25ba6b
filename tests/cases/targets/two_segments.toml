# Two segments meeting at 0.2 uA: 0.3 uA at -1 uA rising at 1 to 1.5 uA, then falling at 1.125
# to 0.6 uA at +1 uA, sampled every 0.1 uA. Its LBFs need gains of 0.25 to 1.875.
name = "two_segments"

[samples]
x = [-1.0, -0.9, -0.8, -0.7, -0.6, -0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
y = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.3875, 1.275, 1.1625, 1.05, 0.9375, 0.825, 0.7125, 0.6]
