# Amplifier cases

`three_vc` holds six synthetic sweeps in the layout of ngspice's `wrdata`, one per VS level at VC
of 0, 0.9 and 1.8 V. Each is a line over 41 points from -1 uA to +1 uA with an offset and small
square and cubic terms, and no simulation is involved. `numpy_reading.py` reads the same tables
with numpy alone, and `tests/amplifier_cases.rs` checks that `thera` agrees with its printout to
1e-6 relative.

The script was run as `/usr/bin/python3 tests/cases/amplifier/numpy_reading.py tests/cases/amplifier/three_vc`
(numpy 2.2.4) and printed:

| Figure                  | numpy          |
|-------------------------|----------------|
| `gain_max`              | 8.22187        |
| `gain_min`              | 0.167836329895 |
| `nonlinearity_pct`      | 0.490856622114 |
| `gain_top_vs_high`      | 8.300395       |
| `gain_top_vs_low`       | -8.22187       |
| `gain_bottom_vs_high`   | 0.1428741      |
| `gain_bottom_vs_low`    | -0.167836329895 |
| `nonlinearity_worst_vc` | 1.8            |
