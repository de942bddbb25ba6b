# Routing cases

`synthetic` holds one `route.txt` in the layout of ngspice's `wrdata`, written by
`synthetic/generate.py` and not by a simulation. It is a made-up switch over the bench's grid
(-2 uA to +2 uA in 20 nA steps) with a gain error, a bowed transfer on each side, a few picoamperes
at the terminal of the wrong sign and an offset at zero input. `numpy_reading.py` reads the table
with numpy alone, and `tests/route_cases.rs` checks that `thera measure route` agrees with its
printout to 1e-6 relative.

The table and the printout were made with Python 3.11.7 and numpy 2.4.6:

```
cd tests/cases/route/synthetic && python3 generate.py
cd .. && python3 numpy_reading.py synthetic > synthetic/numpy_reading.txt
```

`extracted_tt_125_sample_2` is the `route.txt` of one run of `tb/switch_route.sp` by `signoff` on
the extracted `current_switch_feedback` (2172.3 um2 layout) at tt, 125 C, mismatch sample 2, the
worst sample of the routed-error row in that run. Its printout was made the same way:

```
cd tests/cases/route && python3 numpy_reading.py extracted_tt_125_sample_2 > extracted_tt_125_sample_2/numpy_reading.txt
```
