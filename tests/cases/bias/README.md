# Bias reference against the beta-multiplier equation

`generate.py` writes `deck.sp` and runs it: the two NMOS devices of the bias reference alone at tt
27 C, MN1 swept as a diode (`mn1.txt`) and MN2 swept in gate voltage at the source voltages of
`sources.txt` (`mn2_*.txt`). `extracted_resistor.txt` is the resistor line of the bias that
`signoff` extracted (7.2 um of 0.35 um res_xhigh_po). `numpy_reading.py` solves
I R = VGS1(I) - VGS2(I) from those sweeps, with R from the kit's model formula, and prints the
reference in `numpy_reading.txt`. `signoff_tt27.txt` holds the figures that `tb/bias_dc.sp`
printed for the extracted bias at tt 27 C in `signoff sim signoff/lbf.toml bias_dc`.
`tests/bias_cases.rs` compares the two.

The files were made with ngspice-45, Python 3.11.7 and numpy 2.4.6:

```
cd tests/cases/bias
python3 generate.py
python3 numpy_reading.py > numpy_reading.txt
```
