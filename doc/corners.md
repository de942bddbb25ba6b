# Corner cases run outside CI

## Sign decision of the feedback switch at sf and fs, -40 C (review finding R14)

The slowest decision of `current_switch_feedback` is the step back from a large positive input.
At +2 uA the PMOS follower pushes its current into the NMOS mirror's diode, so X sits well above
Inv1's trip point. When the input steps to a small negative value, X first falls quickly while
the follower still conducts, and then has only the input current to pull it the rest of the way.
That last part was longest at sf -40 C in every run so far. The rows in `signoff/lbf.toml` run
the steps at tt, ss and ff only, so this case runs outside CI with the command below.

The run uses the sign bench `tb/switch_sign.sp` unchanged (DC sweeps both ways, and steps from the
opposite +/-1 uA and +/-2 uA with 20 fF at X, terminals at 0.9 V) on the netlist that `signoff`
extracted from the 2172.3 um2 layout, with the kit's `sf_mm` and `fs_mm` sections and mismatch
seeds 1 to 10. The command is

    signoff run signoff/lbf.toml        # extracts the switch
    make study-switch-crossing JOBS=6   # 20 runs, 76 s on 6 cores

and its figures are those of `thera measure sign` on each run folder.

| Corner | Seeds | Resolution (worst part) | Worst seed |
|---|---|---|---|
| sf, -40 C | 1 to 7, 9, 10 | 0.7 nA (steps) | |
| sf, -40 C | 8 | 1.0 nA (steps) | VS is 0.84 V 10 us after stepping from +1 uA to -1 nA, and 0.96 V from +2 uA; it is valid at -1.5 nA |
| fs, -40 C | 1 to 10 | 0.1 to 0.2 nA (steps) | |

The DC sweeps resolve 10 pA in every run, at 0.9 V and at 0.5 V. The figure counts the largest
input at which VS is not yet valid, so seed 8 sits exactly at the 1 nA limit: it meets the row as
written, but it does not resolve a 1 nA step back from full scale. We therefore count sf -40 C as
a corner without margin. The same case on the first layout of the repaired switch (2455 um2, X
carrying 34 fF of wiring) failed in every one of twenty samples (review finding R29).

The switch-variant study (`doc/studies/switch_variants.md`) ran the same bench at sf -40 C on
mismatch seeds 1 to 40 for both switches. The feedback switch read 0.7 nA on 35 seeds and exactly
1.0 nA on 5 (worst seed 7), and the mirror variant 1.0 nA on 4 seeds. That study sets up the
models as `signoff` does for its samples (the continuous models with mismatch switched on) rather
than through the kit's `sf_mm` section, so a seed there does not draw the same sample as the same
seed above (seed 8 reads 0.7 nA there).
