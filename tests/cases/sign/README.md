# Sign cases

Each folder holds the five tables of one run of `tb/switch_sign.sp` by `signoff` on an extracted
switch, copied unchanged from the run folder, and the printout of `numpy_reading.py` on them.
`tests/sign_cases.rs` checks that `thera measure sign --dc low=_low` agrees with that printout.

| Folder | Switch | Corner | Reading |
|---|---|---|---|
| `extracted_ss_m40` | `current_switch_feedback` (2172.3 um2 layout) | ss, -40 C, no mismatch | 0.5 nA, from the steps back from full scale |
| `extracted_mirror_ff_125` | `current_switch_mirror` (1194.2 um2 layout) | ff, 125 C, no mismatch | 0.1 nA, in DC as in the steps |

Both come from one `signoff run signoff/lbf.toml` made while the mirror variant was built. The
printouts were made with Python 3.11.7 and numpy 2.4.6:

```
cd tests/cases/sign
python3 numpy_reading.py extracted_ss_m40 > extracted_ss_m40/numpy_reading.txt
python3 numpy_reading.py extracted_mirror_ff_125 > extracted_mirror_ff_125/numpy_reading.txt
```
