# Switch variants

The plan builds two current switches and lets the LBF take the better one. In this process the
only working form of the mirror switch of Fig. 4(c) of "Current-Mode Piecewise-Linear Function
Generators" is the decision core feeding mirror diodes, which is what the feedback switch became
when its terminals were repaired (review findings R12 and R31). The two variants therefore share
Inv1, the follower pair and the VS buffer, and differ in their mirrors.

| | `current_switch_feedback` | `current_switch_mirror` |
|---|---|---|
| Sized for | routed error under mismatch | the area budget of one switch |
| NMOS mirror, lower devices | 2 x 5/10 um a side | 2 x 1.5/8 um a side |
| NMOS mirror, cascodes | 2 x 6/0.75 um a side | 2 x 3/0.75 um a side |
| PMOS mirror | 16 x 12/1 um a side | 4 x 8/1 um a side |
| NMOS follower | 0.42/1.5 um | 0.42/4 um, for the diode margin of the smaller PMOS mirror (R33) |
| Layout (signoff lvs figure) | 2172.3 um2 | 1194.2 um2 |

Both mirrors of each variant are common-centroid strips with a dummy at each end.

## How it was run

Each variant runs the three switch benches on the netlist that `signoff` extracted from its
layout, over mismatch seeds 1 to 40, at tt 27 C and at the corner where its figures were worst
so far. For the sign resolution that is sf -40 C, where the step back from full scale is
slowest (R14 and `doc/corners.md`). For the routed error and the supply it is ff 125 C, where
the feedback switch's nominal rows read their worst figures. Both terminals sit at 0.9 V. The
header of each run (`doc/studies/switch_variants_header.sp`) sets the models as `signoff` does,
with the kit's mismatch switched on and `.option seed` set to the seed. Seeds 1 to 4 of the
route and sign runs at tt 27 C gave exactly the figures of `signoff`'s samples 1 to 4 for both
variants.

    signoff run signoff/lbf.toml          # extracts both switches
    make study-switch-variants JOBS=6     # 480 runs, 18 min on 6 cores

The second command writes `figures.txt` in every run folder with `thera measure` and prints each
group through `thera summary`. The figures below come from one run of it on the layouts above.

## Results

Worst of 40 seeds, with the mean and sigma, and the number of seeds past the row's limit.

| Figure (limit) | Corner | Feedback: worst | mean / sigma | past | Mirror: worst | mean / sigma | past |
|---|---|---|---|---|---|---|---|
| Sign resolution (1 nA) | tt 27 C | 0.1 nA | 0.09 / 0.02 | 0 | 0.1 nA | 0.065 / 0.023 | 0 |
| Sign resolution (1 nA) | sf -40 C | 1.0 nA (seed 7) | 0.74 / 0.10 | 0 | 1.0 nA (seed 9) | 0.73 / 0.09 | 0 |
| Routed error of I+ (5 %) | tt 27 C | 3.53 % | 1.52 / 0.97 | 0 | 4.96 % | 1.70 / 1.15 | 0 |
| Routed error of I- (5 %) | tt 27 C | 4.26 % | 1.45 / 0.83 | 0 | 7.93 % (seed 18) | 2.41 / 1.60 | 3 |
| Routed error of I+ (5 %) | ff 125 C | 2.70 % | 1.26 / 0.77 | 0 | 4.08 % | 1.39 / 0.94 | 0 |
| Routed error of I- (5 %) | ff 125 C | 4.78 % (seed 25) | 1.92 / 1.08 | 0 | 8.40 % (seed 18) | 2.46 / 1.88 | 4 |
| Wrong-sign current (0.2 nA) | ff 125 C | 0.146 nA | 0.141 / 0.001 | 0 | 0.068 nA | 0.066 / 0.001 | 0 |
| Supply less signal (1.3 uA) | tt 27 C | 0.373 uA | 0.352 / 0.008 | 0 | 0.373 uA | 0.351 / 0.009 | 0 |
| Supply less signal (1.3 uA) | ff 125 C | 0.807 uA | 0.780 / 0.011 | 0 | 0.809 uA | 0.781 / 0.011 | 0 |

Both variants hold the sign resolution row, because the decision core decides it and the two
cores differ only in the NMOS follower's length. At sf -40 C both reach exactly 1.0 nA on a few
seeds (feedback 5 of 40, mirror 4 of 40): VS is not yet valid 10 us after stepping from +1 or
+2 uA to -1 nA, and it is valid at -1.5 nA. The row counts the largest input that fails, so a
failure at 1 nA meets a 1 nA row, but it leaves no margin at this corner.

The routed error separates them. Every failing seed of the mirror variant fails on the negative
side, at -0.1 uA, where the small PMOS mirror's mismatch shows most (seed 18 at ff 125 C: 6.0,
6.5 and 8.4 % at -2, -1 and -0.1 uA). Its error is therefore not a pure gain error either, so the
slope calibration would not remove it (R34). The feedback switch holds 5 % on all 80 runs, with
4.78 % as its closest. The mirror variant's lower wrong-sign current comes from its smaller OUTP
junction, and it is well inside the row for both. Supply is the decision core's and equal.

## Decision

The feedback switch holds every row over the 40 seeds at both corners, and the mirror variant
misses the routed error of I- on 3 and 4 of 40 seeds. The LBF takes `current_switch_feedback`,
and pays about 1000 um2 per switch for it. Both switches stay drawn and signed off in
`signoff/lbf.toml` so that the comparison can be repeated.

A mirror variant that holds the routed error would need more PMOS gate area, about 100 um2 a
side by the reviewer's estimate (not run), which brings it close to the feedback switch again.
