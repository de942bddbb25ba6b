# Test cases

`sign_ss_m40` and `sign_ff_125` are the tables of one run of the sign bench on the schematic of
`current_switch_feedback` (ss at -40 C and ff at 125 C, no mismatch). They were written by an
earlier form of `tb/switch_sign.sp` whose control script also judged every point itself and
printed the figures kept in `control_script.txt`. `tests/sign_cases.rs` reads the same tables
with `thera`'s measurement and compares the two readings.
