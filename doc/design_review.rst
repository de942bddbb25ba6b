Design review
=============

Faults found in the LBF plan before it was built are kept here, with the test or run that
covers each one. Findings R1 to R9 come from the first review of the plan. R10 and
R11 come from a second reading of the plan and the specification, in which nothing was
simulated. R12 was found while the first switch was built. R13 to R16 come from the review of
the changed plan for the switch terminals, in which the reviewer ran ngspice on a sketch of the
mirror-fed switch. R17 and R18 were found while the amplifier was
built, and R19 to R25 come from a review of the amplifier as built, given with the requirements
and the plan to one reviewer who had no part in it and who worked every case in ngspice on the
schematic (ideal bias currents). R26 to R30 were found while the switch was repaired (R12): R26,
R27 and R30 while it was sized on a schematic sketch, and R28, R29 and the leakage part of R27 by
one reviewer who had no part in it, given the requirements, the plan and the sketch, and who ran
ngspice on the sketch with and without diffusion areas and on the extracted switch of that time
(2455 um2 layout). R31 to R35 were found while the mirror switch was built: R31 on schematic
sketches of switches without followers, and R32 to R35 by one reviewer who had no part in it,
given the requirements, the plan and a sketch of a plain-mirror variant, and who ran ngspice on
sketches with diffusion areas. R36 was found while the bias was built, on its extracted layout
and on schematic sketches, and R37 to R40 by one reviewer who had no part in it, given the plan,
the sizing's window, the bias as built and R36, and who ran ngspice on schematic sketches.
R41 to R52 come from the review of the amplifier as built and of the changed plan, recorded in
the plan's own review, and are entered here with the rows of the repaired amplifier. R53 to
R60 come from one reviewer who had no part in the repair, given the requirements, the plan and
a schematic sketch of it (the sizes before R53 and R55), and who ran ngspice on that sketch at
the corners, with mismatch, from zero supply and with steps and pulses; it did not run the
real bias, extracted parasitics, MIM capacitors, a VS toggle or the 40-sample offset study.
R61 was found when the amplifier rows first ran under signoff. The amplifier figures in R11, R19,
R23, R24, R50 and R54 come from the signoff run of 24 December 2026 on the extracted bias. R62 to R70 come from one
reviewer who had no part in the bias, given its requirements, the plan and a schematic sketch
of the PTAT plus CTAT reference (MC1 of 2/8 um, MPC and MPD of 8/2 um, a 0.77 pF capacitor and
a 0.42/8 um injection), who ran ngspice on it at the nine points, with mismatch, from zero
supply, from forced states and with the loops broken; it did not run the sizes as built, a
layout or extraction.
R71 to R75 and R79 to R81 were found while the LBF cell was built on its schematic. R76 to R78 come from one
reviewer who had no part in the cell, given the requirements, the plan and the cell's netlists
with the builders' deviations from the plan, who ran ngspice on the schematics at tt, ss and ff,
from zero supply and with five mismatch seeds at tt 27 C; it did not run the sign bench's
steps, the sf and fs crossings, mismatch at other corners, extraction or the calibration.
"Not built yet" means that the
covering test does not exist yet; each such case also stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The PMOS-diode resistor across VDD spreads Iq by 29 to 58 to 1 over the corners, so no
       width meets both the Iq floor at ss -40 C and the current budget at ff 125 C.
     - high
     - The pair is fed from a rail regulated to a replica pair that carries a fixed 1 to 1.5 uA.
       The pass device keeps at least 0.2 V of headroom at ss -40 C.
     - In the repaired amplifier the lower end is a pass diode under a PMOS whose gate a
       replica stack sets in a loop of its own, so the resistor carries about 0.83 uA at zero
       input at every corner (R41, R50); the sizing refuses a bias outside 1 to 1.5 uA. The
       amplifier rows run on the schematic at nine points; no row reads the resistor's own
       current.
   * - R2
     - A follower of the current switch conducts backwards when its far terminal sits on the
       wrong side of X. Downward sweeps then flip VS at -17 nA to -3.5 uA, while upward sweeps
       look clean.
     - high
     - A common-gate valve on each follower drain, with its gate biased from a replica, clamps
       the drain on its own side of X.
     - For S0: the rows ``switch_sign_resolution``, ``switch_sign_resolution_r2_dc`` and
       ``switch_sign_resolution_low_dc`` of ``signoff/lbf.toml`` on both extracted variants
       (sweeps both ways, steps from the opposite full scale, DC sweeps both ways with both
       outputs at 0.9 V and at 0.5 V), at nine points and ten mismatch samples, and the
       diode-fed terminals of R12, which pass no current of the wrong sign. The reading of both
       sweep directions in either order is tested in ``src/spice/sign.rs``. For S1 and S2: not
       built yet.
   * - R3
     - The untrimmed input-referred offset of the amplifier is 0.6 to 2.5 uA (one sigma)
       against a range of +/-1 uA.
     - high
     - Matched, interdigitated stacks, and a trim current per amplifier solved by the
       calibration.
     - 40-sample Monte Carlo of the repaired amplifier in ``doc/studies/gain_prediction.md``:
       sigma 52 nA, worst 153 nA untrimmed at tt 27 C, referred to the input. The row
       ``amplifier_offset`` holds the zero-input output to 100 nA at nine points; the trim's
       range is not measured yet (``thera:row:amplifier_trim_range``), and the breakpoint row is
       not built.
   * - R4
     - With the gain spread of 8 to 1, one VC range needs about 180 uA per output pair.
     - high
     - The regulated resistor of R1, VC referred to a replica of the output device, and
       2 x 15 uA in the budget. The output pair is current-limited beyond +/-1 uA.
     - The gain rows on the schematic of ``current_amplifier`` at nine points (met), the fault
       ``output_pair_w_halved`` (caught by ``gain_max``), and the project row
       ``amplifier_supply_current`` (met on the schematic, see R18). The plan dropped the
       current limit (R48); the waste beyond +/-1 uA is bounded by the limits of S1 and S2.
   * - R5
     - With the follower gates tied to a fixed bias, DC sweeps still flip VS within picoamps, so
       a DC-only bench cannot see the feedback.
     - high
     - Sign resolution is also judged 10 us after a step from the opposite full scale.
     - ``switch_sign_resolution_nominal`` and its mirror-variant twin judge the steps. The
       fault ``switch_feedback_removed`` (follower gates on an inverter biased at its own trip
       point) must fail ``switch_sign_resolution_nominal`` in every signoff run.
   * - R6
     - Through the LBF pins, S1 and S2 clip the amplified current at ``h``, so no LBF bench can
       measure gain or linearity over +/-1 uA.
     - medium
     - The gain and nonlinearity rows are held on the extracted ``current_amplifier``.
     - ``tb/amp_gain.sp`` and ``tb/amp_linearity.sp`` on ``current_amplifier``, read by ``thera
       measure amplifier``. They run on the schematic until the amplifier is drawn.
   * - R7
     - The fit can ask for a zero weight or a slope outside the gain range.
     - medium
     - The fit keeps every slope inside the gain range at every corner, drops small weights and
       refits.
     - ``tests/fit_cases.rs``: on an odd target with knots symmetric about zero the middle
       weight is dropped and the error does not rise; a tip that needs a gain of 8.1 and a flat
       line that needs 0.199 are refitted inside the range, while 7.9 and 0.201 are met exactly;
       the cell settings refuse a gain of 8.01 or 0.199 and a height of 2.0025 uA. The
       breakpoint row over the LBFs that remain is not built yet (no LBF cell).
   * - R8
     - The supply bench swept IIN with IKNOT at zero, missing ``e`` of 2 uA.
     - medium
     - The supply bench sweeps IIN with IKNOT at both ends of its range.
     - Not built yet (the LBF supply row). The amplifier's own supply bench holds its input at
       zero for its row, and prints the largest supply over a +/-2 uA sweep beside it.
   * - R9
     - A seed set in the control section does not hold a mismatch sample across ``reset``.
     - medium
     - The seed is a netlist option.
     - ``tests/seed.rs``: an nfet pair's offset is equal after ``alterparam`` and ``reset`` and
       in a second process with the same seed, and differs with another seed.
   * - R10
     - No bench starts the cell from zero supply. The beta multiplier has a stable state at zero
       current, and a DC or AC bench can settle on the live state even where the start-up
       branch is too weak, so a bias that never starts could pass every row. No bench shows
       whether the rail regulator and the VF follower settle after power-up either.
     - high
     - A project row on the extracted LBF: VDD ramped from 0 V, fast and slow, with every node
       starting at zero, at every corner and temperature. The reference, the regulated rails,
       VF and the output must settle to their DC values.
     - For the bias: ``bias_power_up`` in ``signoff/lbf.toml`` on the extracted bias alone
       (every output within 2 % of its DC value 20 us after ramps of 1 us and 1 ms, nine points),
       and the fault ``bias_startup_removed``, which must fail it. For the LBF (rails, VF, the
       output): not built yet, listed as ``thera:row:power_up``.
   * - R11
     - The amplifier benches could feed ``current_amplifier`` from an ideal 1 uA reference,
       while inside the LBF its currents come from the res_xhigh_po bias, whose current moves
       with the resistor (about 0.69 uA for a resistor 20 % high). Gain and nonlinearity could
       then pass on the bench and fail in the cell.
     - medium
     - The gain and nonlinearity benches feed the extracted ``current_amplifier`` from the
       extracted bias cell at the same corner, temperature and seed, with the mirror
       connections of the LBF.
     - The gain, linearity, supply, compliance, step and trim benches take IBQ and IBP from the
       bias cell (extracted, since it is drawn) at the same corner, temperature and seed; the
       amplifier itself is still its schematic. The top gain on the bias reads 9.39 (ss 27 C) to 10.07 (ff -40 C) at nine
       points.
   * - R12
     - A follower can only pass current downhill. The positive path of a switch ends below X,
       and a load held at 0.9 V takes no current from it: the valve then blocks instead of
       conducting. The plan's amplifier input node sits near 0.9 V. In ``make
       study-load-level`` on the valve switch (ngspice, tt 27 C, schematic, +1 uA in) OUTP at
       0.9 V took -1.8 pA while X rose to 2.43 V, and OUTP at 0 V took 1.000 uA with X at
       0.81 V.
     - high
     - Fixed. The valves and their bias replicas are gone. The PMOS follower drains into a
       diode-connected NMOS mirror whose output is OUTP, and the NMOS follower is fed from a
       diode-connected PMOS mirror whose output is OUTN, so neither path can pass current of the
       wrong sign whatever the terminal levels. The same study on the repaired schematic:
       OUTP at 0.9 V sinks 1.008 uA with X at 0.76 V. At 0 V the mirror output has no headroom
       and passes nothing, which lies outside the terminals' range of 0.5 to 0.9 V.
     - The rows of ``current_switch_feedback`` in ``signoff/lbf.toml`` on the extracted switch
       at nine points, with both terminals at 0.9 V: sign resolution from DC sweeps and from
       steps of +/-1 and +/-2 uA (ten samples), DC sweeps alone, routed-current error at
       +/-0.1, +/-1 and +/-2 uA (ten samples), deviation from the least-squares line, wrong-sign
       current and supply less signal; and DC sweeps with both terminals at 0.5 V, and the change
       of the routed current between 0.9 V and 0.5 V.
   * - R13
     - At the knot both rectifiers carry ``h``, and the output changes over from S1's mirror to
       S2's. Twenty S1/S2 pairs with separate mirrors at tt with mismatch (``h`` = 2 uA, outputs
       at 0.9 V) stepped by 103 nA one sigma and 203 nA worst.
     - high
     - S1 and S2 have no mirrors of their own. VS steers the active side's follower current into
       one shared output mirror and the other side's into a dump diode.
     - Built: ``output_switch`` steers both rectifiers through four switches into one mirror
       and a dump of the same size, and S1 and S2 (``rectifier``) take the switch's
       ``DecisionCore`` without mirrors. ``lbf_knot_continuity`` (ten samples) and its nominal
       row read the output in steps of 1 nA or less on both sides of the knot at IPEAK of 1
       and 2 uA and
       judge the part of the step that scales with IPEAK, over the sum of both slopes, against
       the breakpoint row's 20 nA; the offsets' part, which the trims take out, is printed. The
       breakpoint row itself is not built yet.
   * - R14
     - The NMOS diode lifts the PMOS follower's drain to about 0.65 V at full scale, so X
       climbs further above the trip point and the step back from +2 uA takes longer at sf
       -40 C (9.5 us to valid at -1 nA in the sketch of the plan review).
     - medium
     - A wide PMOS follower (4 x 6/0.15 um here, on one gate bar).
     - The crossing case, run outside CI: ``make study-switch-crossing`` (sf and fs at -40 C,
       ten mismatch samples, steps from +/-1 and +/-2 uA, extracted switch), reported in
       ``doc/corners.md``. The step rows at tt, ss and ff run in CI.
   * - R15
     - A plain output mirror makes IOUT depend on the pin voltage: through an NMOS output switch
       the delivered ratio at 1 uA went from 0.977 to 0.982 at 0.5 V to 1.036 to 1.053 at
       1.79 V.
     - medium
     - The shared output mirror is cascoded, and WSIGN switches the cascodes.
     - ``lbf_output_compliance``: IOUTP and IOUTN, each swept from 0.5 V to VDD at about
       1.8 uA, within 1 % of their value at VDD/2 (R74).
   * - R16
     - The S0 cell used as S1, with its OUTN returned to VSS, drew 12.0 uA at -6 uA, so S1 and
       S2 would draw their discarded current twice.
     - medium
     - The NMOS follower drains of S1 and S2 are tied to VDD, and the signal line is recounted
       with the amplifier output limited at 12 uA.
     - ``supply_current`` on the LBF's schematic, with both VC at the top, IPEAK at 2 uA and
       ``|e|`` reaching 2 uA. Each rectifier's NMOS follower is fed through a PMOS limit of four
       units of the LBF's PMOS line (about 1.1 uA at tt 27 C).
   * - R17
     - pfet_01v8 of 0.15 um needs 0.78 V at 1 uA at ss -40 C even at W = 24 um, so two resistor
       diodes in series leave a pass device at most about 0.24 V, and the resistor runs in weak
       or moderate inversion at most corners. The plan's NMOS input pair and cascode mirrors
       assume square-law devices.
     - high
     - The rail is regulated at its lower end by an NMOS pass device. The pass device's gate
       and a root device fed by a copy of the upper diode give two gate voltages that move
       apart around one level, and a weak-inversion output pair turns them into a current, a
       translinear chain. VC steers a tail into the output pair's replica. The sign switches
       sit at the output pair's gates, because NMOS switches in the drains barely conduct at
       -40 C. The plan took this loop up after the review of R41 to R52.
     - The repaired amplifier (R41 to R46) keeps the translinear loop but replaces the
       regulated rail by a pass diode under a lower device on a replica-set gate, and the
       steering by a resistor converter (R51); its review is R53 to R60. The amplifier rows on
       the schematic.
   * - R18
     - In weak inversion the output pair's gain is about its current over Iq, so a top gain of
       8 or more with Iq of 1 uA needs 2 x 9 to 10 uA in the pair against the plan's 15 uA, and
       the amplifier draws 29.9 to 52.0 uA against 24 uA. With both amplifiers the LBF cannot
       stay inside 80 uA (reviewer: 91 uA at best with the plan's other items).
     - high
     - Closed by R44 and R50: the pair runs at 1/16 of the output current and the budget was
       redone. The amplifier draws 16.4 to 21.5 uA at the top of VC at nine points, most at ff 125 C
       (signoff run of the schematic, 24 December 2026).
     - ``amplifier_supply_current`` (met on the schematic); ``thera size`` checks the model's
       supply against 24 uA and its idle supply against 6 uA at nine points.
   * - R19
     - The flipped-follower loop that holds VF rings at 14 to 21 MHz at the top of VC (tt 27,
       ss -40 and ff 125 C, from the DC point with no input), swinging the output from -5.8 to
       +42.8 uA at tt 27 C. No DC bench sees it.
     - high
     - An NMOS gate capacitor of 8/8 um (about 0.5 pF) on node N. Quiet transients of 10 us at
       the top of VC at tt 27, tt -40, ss -40, ss 125, ff -40 and ff 125 C then showed no
       ringing.
     - ``amplifier_settling``: at the top of VC every step, flip and wake-up settles to 1 % in
       at most 4.59 us (ss -40 C, VS low, input falling), with no ringing past the band. No loop-gain check exists.
   * - R20
     - With OUT at 0.5 V the output device runs in reverse at the cold corners, where VF sits
       at 0.50 to 0.64 V (-434 uA out at ss -40 C). Between OUT at 0.9 and 1.07 V the output at
       zero input moves by 1.5 to 4 uA, and gain_max falls to 7.68 at ff -40 C with OUT at
       1.07 V. With OUT at VDD the output mirror fails.
     - high
     - Closed by R42 and R44: OUT sits on cascoded mirrors, off VF. The output moves at most
       0.30 % (ff -40 C) of its span from OUT = 0.5 to 1.3 V at the top of VC.
     - ``amplifier_compliance`` at nine points (met on the schematic).
   * - R21
     - Nonlinearity misses 2 % at 8 of 9 points without mismatch (worst 3.70 %) and reaches
       6.86 % with mismatch (tt -40 C, sample 9, CI sign-off run). The reviewer suspects drain-induced barrier
       lowering in the short copy devices MCU and MCC and in the short output mirror, which
       see other drain voltages than the devices they copy; this was not isolated.
     - high
     - Closed by R41, R42 and R53: 0.50 % at nine points (ss -40 C) and 1.33 % with ten samples
       (tt -40 C sample 7) on the schematic (signoff run of the schematic, 24 December 2026).
     - ``nonlinearity`` (met on the schematic); ``lbf:spec:nonlinearity*`` stands for the
       missing layout.
   * - R22
     - Mismatch spreads the top gain from 3.0 to 19.9 over 40 samples at tt 27 C (9 under 8)
       because the output pair and its replica run in weak inversion. The reviewer's estimate
       puts most of it in the 1/0.15 um level shifters.
     - high
     - Closed by R45 and R57: over 40 samples at tt 27 C the top gain runs 11.40 to 13.95
       (sigma 0.59, ``make study-amplifier-offset``).
     - ``amplifier_gain_max_mismatch`` (ten samples, least 11.27 at tt -40 C sample 2).
   * - R23
     - ITRIM can only pull the offset one way without spoiling linearity: pulling more than
       about 0.5 uA out of it (1.0 uA at ff 125 C) raises nonlinearity to 6 to 10 %, and 5 of 20
       samples at tt 27 C need more. At ff 125 C the systematic offset is +1.16 uA at the top of
       VC and +1.85 uA at the bottom, where the output has the wrong sign from 0 to 1.85 uA.
     - high
     - Closed for the repaired amplifier. ITRIM adds to or takes from the root diode's current,
       which the loop carries linearly, so a bipolar source at the pin moves the offset either
       way: +/-0.25 uA moves it by at least 249.6 nA (ss -40 C) referred to the input at nine points, with the
       nonlinearity at the trim's ends at most 0.079 % (ss -40 C). The systematic offset is 2.54 nA (ff 125 C) at most.
     - ``amplifier_trim_range``, ``amplifier_trim_nonlinearity``, ``amplifier_offset``.
   * - R24
     - The lower rail moves from 0.24 to 1.37 V over the corners, so the error amplifier's PMOS
       tail runs in triode at tt 27 C and carries 1 nA at ff 125 C. A step there settles in
       13.6 us against 0.5 to 0.9 us elsewhere.
     - medium
     - Closed with the repaired amplifier, whose replica amplifier has a PMOS input held at
       V(IBQ): at ff 125 C the steps at the top of VC settle in at most 2.59 us.
     - ``amplifier_settling``.
   * - R25
     - The margins are thin: gain_min 0.189 against 0.2 at ff 125 C and gain_max 8.6 against 8
       at ff -40 C, on the schematic with ideal bias. The output is not current-limited: at 2 uA
       it reaches 33.6 uA.
     - low
     - Closed for the gains: gain_min is at most 0.141 (ff 125 C) and gain_max at least 10.83
       (ss 125 C) at nine points on the schematic. The output is still not limited (R48 no longer asks for it); at 2 uA it
       reaches about 22 to 29 uA.
     - The gain rows on the schematic; the LBF supply row for the waste (R60).

   * - R26
     - A plain diode-connected NMOS mirror routes +0.1 uA with an error of 4 to 5 % when OUTP
       sits at 0.9 V, because its diode sits near 0.55 V and the output's drain voltage
       modulates it (schematic sketch, nine points plus sf and fs).
     - high
     - Each side of the NMOS mirror is a self-cascode: long lower devices on a strong upper
       pair with the same gate, so that both lower drains sit at the same level.
     - ``switch_route_error`` and ``switch_route_error_nominal``, and ``switch_route_error_low``
       with both terminals at 0.5 V and ten samples (4.96 % at tt 125 C sample 2 in
       ``signoff sim``, close to the limit).
   * - R27
     - Junction leakage of the diffusion on OUTP at 125 C passes as wrong-sign current. With
       four cascode fingers on OUTP the extracted switch sank 0.29 to 0.32 nA at OUTP for
       every negative input at 125 C (0.36 nA at sf), against 0.2 nA. A sketch without
       diffusion areas read about a quarter of that.
     - high
     - The output cascode has two fingers on one drain column, and the lower mirror devices
       are kept near W/L = 1 for their off current. The reviewer's alternative, a small NMOS
       switch gated by VS in series with OUTP, is not built. Figures are quoted only from
       extracted runs or from sketches with diffusion areas.
     - ``switch_wrong_sign_current``.
   * - R28
     - On the extracted switch the decision node X carried 34 fF of wiring: the 8 um gate of
       Inv1's pfet ran as poly over 12 um of well to the row's shared contact line (X to VDD
       15 fF), and X and G straps ran side by side (5.7 fF, which G's swing of about 1 V
       multiplies). The step from +2 uA to -1 nA at ss -40 C then took 9.9 us, and six of
       twenty samples missed 10 us.
     - high
     - The generator places each transistor's gate contacts just above its own diffusion and
       lines the rows up on their channel side, so narrow devices reach the channel on short
       met1; the decision core is placed first and together. X now carries about 11 fF of
       wiring.
     - ``switch_sign_resolution`` and ``switch_sign_resolution_nominal`` (steps from +/-1 and
       +/-2 uA at nine points, ten samples at tt).
   * - R29
     - With the extracted parasitics the R14 crossing case fails at sf -40 C: from +2 uA to
       -1 nA, VS was valid only after 14.2 us, and every one of twenty samples missed 10 us.
     - medium
     - Partly R28. What remains is in ``doc/corners.md``.
     - ``make study-switch-crossing``, outside CI; a miss there stays listed.
   * - R30
     - With Inv1's trip point lowered for the PMOS diode's headroom (1/2 and 0.42/16 um in the
       sketch), G reached only 0.84 V at -1 nA at ff 125 C, below the 0.93 V at which the valve
       design's VS buffer (0.42/16 and 2 x 2/2 um) trips, so small negative inputs read as
       positive. With Inv1 as built (0.42/3 and 0.42/8 um) that buffer would leave 32 mV there.
     - high
     - A buffer of 0.42/8 and 0.42/2 um, which trips at 0.79 V at 125 C (tt, ss and ff), 84 mV
       above G at +1 nA and 177 mV below G at -1 nA at ff 125 C (schematic sketch).
     - The sign rows at 125 C, DC and steps.

   * - R31
     - The plan reads Fig. 4(c) as a switch whose followers are replaced by mirrors steered by
       inverters. Without a follower, X has no conductance of its own. Three such loops were
       sketched at tt 27 C: mirrors driven through two skewed inverters oscillate (X swings from
       -0.6 to 2.4 V, tens of uA at the terminals, with and without capacitors to X); diodes
       switched onto X by VS relax between states at +/-1 nA; and a class-AB pair of diodes at
       X reaches 2.3 V at +2 uA, misreads -1 nA in DC and passes 2.7 nA at zero input at ff
       125 C. The reviewer found the same for two loops of its own, and showed that a damping
       capacitor would have to stay under about 10 fF for the 10 us decision at 1 nA.
     - high
     - The working form of Fig. 4(c) here is the decision core feeding mirror diodes, which is
       what the feedback switch became in its repair (R12). The two variants therefore share the
       decision core and differ in their mirrors: ``current_switch_feedback`` has mirrors sized
       for the routed error under mismatch, ``current_switch_mirror`` mirrors sized for the
       area budget.
     - The sketches are not kept as tests. Both variants hold the same rows in
       ``signoff/lbf.toml``, and ``doc/studies/switch_variants.md`` compares them.
   * - R32
     - A plain NMOS mirror sized for the area budget (no cascode) changed its routed current by
       2.6 to 3.2 % when the terminals moved from 0.9 to 0.5 V, mostly at +0.1 uA, against 2 %.
       A plain mirror of 4/16 um devices, built and extracted, also failed the row (3.65 % at ff
       -40 C) and took 2270 um2, more than the feedback switch.
     - high
     - The mirror variant keeps a small self-cascode (lower devices 2 x 1.5/8 um a side,
       cascodes 2 x 3/0.75 um).
     - ``switch_route_level_mirror``.
   * - R33
     - With the smaller PMOS mirror the diode sits closer to X: 72 to 97 mV between the diode
       and X at -2 uA at -40 C, against the 100 mV that the NMOS follower needs.
     - high
     - The mirror variant's NMOS follower is 0.42/4 um in place of 0.42/1.5 um, which raises its
       VGS rather than the PMOS area.
     - ``switch_diode_margin_mirror``.
   * - R34
     - Mirrors at the area budget carry more mismatch: the reviewer's sizing reached 6.57 %
       routed error in ten seeds at tt 27 C, and the error is not a pure gain error (one seed
       erred +5.8 % at 0.1 uA and +1.8 % at 2 uA), so the slope calibration cannot remove all
       of it.
     - high
     - Not fixed in the mirror variant. Over 40 seeds its routed error of I- passed 5 % on 3
       seeds at tt 27 C and 4 at ff 125 C (8.40 % worst), while the feedback switch held 4.78 %,
       so the LBF takes the feedback switch.
     - ``switch_route_error_mirror`` (ten samples, met) and ``doc/studies/switch_variants.md``
       (40 seeds at tt 27 C and ff 125 C).
   * - R35
     - ``thera build`` writes schematic netlists without junction areas and perimeters, so
       schematic runs leave out junction leakage and capacitance. On the feedback switch's
       schematic, adding them raised the wrong-sign current at ff 125 C from 84 to 114 pA.
     - low
     - Not built yet. The switch rows run on extracted netlists, but the amplifier rows still
       run on its schematic.
     - Not built yet (``thera:view:schematic_junctions`` in ``signoff/pending``).

   * - R36
     - The beta multiplier's reference goes with n UT / R, so it rises with temperature and
       falls with the resistor's sheet resistance (1700 to 2300 ohm/sq over the corners). On the
       extracted bias it spans 1.04 uA (ss -40 C) to 2.01 uA (ff 125 C), about 1.9 to 1, against
       the amplifier's window of 1.0 to 1.5 uA, which is 1.5 to 1. The resistor sets the cold
       end at 1 uA, so the hot corners run over.
     - medium
     - Closed by R39 as built: the extracted bias gives 1.082 (ss 125 C) to 1.424 uA (ff 125 C)
       at the nine points and 1.158 to 1.320 uA over 30 samples at tt, with a sigma of 3.0 to
       3.7 % (``signoff sim`` of bias_dc and bias_power_up on the extracted bias, 24 December 2026). An lvt beta multiplier was sketched first and cannot hold the window
       (R38).
     - ``bias_iq_min``, ``bias_iq_max`` and their mismatch rows.

   * - R37
     - The resistor's sheet resistance alone spans 2300 to 1700 ohm/sq, 1.35 to 1, of the
       window's 1.5 to 1, which leaves about +/-5 % for temperature, devices and mismatch. The
       specification pairs ss with the high resistor and ff with the low one; with the pairs
       crossed (not a corner of the specification) the reviewer's best design spanned 0.988 to
       1.512 uA. The model also gives the resistor body a temperature coefficient of -2470
       ppm/K; whether ngspice applies it to the body was not settled (an earlier run saw only the
       heads move between 25 and 27 C).
     - high
     - Still the largest part of the spread: the bias as built spans 1.32 to 1 over the nine
       points, flat within 2 % over temperature at each corner, which leaves 8 % at the bottom
       of the window and 5 % at the top. The window is not widened and no trim is built.
     - ``bias_iq_min`` and ``bias_iq_max`` at the specification's corners;
       ``thera:review:bias_reference_spread``.
   * - R38
     - The beta multiplier with nfet_01v8_lvt as its wide device (R36), tuned by the reviewer
       for a flat temperature slope, spanned 1.009 to 1.470 uA over the nine points, about 1 %
       inside the window on each side, with a sigma of 2.6 to 3.7 % at tt.
     - medium
     - Not built.
     - Schematic sketches of the review only.
   * - R39
     - A sum of a beta multiplier (PTAT) and a VGS/R core (CTAT) with regular devices, R of
       0.35 x 14.6 um and 0.69 x 230 um, spanned 1.070 to 1.398 uA over the nine points on the
       schematic, 7 % inside the window on each side, with a sigma of 1.8 to 3.4 % at tt and
       samples from 1.041 to 1.451 uA at the extremes. Its costs: the VGS/R core oscillated
       (IBQ spiking to 10 uA for 200 us after a 1 us ramp at ss -40 C) until 2 pF was put on
       its drain node, its first start-up latched into a false state, and the reviewer's IBP
       sinks (16/2 um) moved by 4 % between 0.8 and 1.4 V. It drew 2.96 uA at ff 125 C and
       started from zero supply at all nine points.
     - medium
     - Built, after its own review (R62 to R70). The CTAT core is MC1's VGS over R2 (0.35 x
       160.6 um in 13 segments), held by the follower MC2 and fed back by MPD, with a 192 um2
       NMOS capacitor on MC1's drain and a permanent injection of some tens of nanoamperes from
       the PTAT mirror into it, so that it has no state without current. About one part of the
       beta multiplier (R1 0.35 x 47.5 um) to four of the CTAT core are summed in the PMOS diode
       PS. The resistors are drawn as chains of equal segments.
     - ``bias_iq_min``, ``bias_iq_max``, their mismatch rows, ``bias_ip_min``, ``bias_ip_max``,
       ``bias_supply_current`` (at most 4.25 uA) and ``bias_power_up`` (at most 0.006 %) on the
       extracted bias.
   * - R40
     - The bias's doc comment gave the window's low end as the point where four times Iq no
       longer covers 2 uA, which happens only at 0.5 uA.
     - low
     - The comment now gives the plan's window and its margin. If the amplifier's real floor is
       lower than 1.0 uA, the window widens at no cost (R37).
     - Read, not tested.

   * - R41
     - The copy of the upper diode (24/0.15 um) ran at 0.34 V against the diode's 0.21 V and
       carried 0.88 to 1.52 times its current, which held most of the nonlinearity at the top of
       VC and put up to 12 uA on the output at zero input at ff 125 C.
     - high
     - Built. The copy MCU (twelve units of 13/0.25 um, as the diode MRU) has its drain held at
       IN by a two-stage amplifier driving a PMOS follower. The pass device is an NMOS diode, so
       all three log devices (pass, root, reference) sit at their own gate voltage, and the
       lower PMOS of the resistor runs on a gate that a replica stack sets in a loop of its own.
       No copy, copied device or mirror is shorter than 0.2 um (a unit test over the device
       list).
     - ``nonlinearity`` on the schematic: 0.50 % at nine points, 1.33 % with ten samples; the own row
       ``amplifier_offset`` (zero-input output referred to the input, at most 2.28 nA at nine points).
   * - R42
     - The uncascoded 32/0.18 um output mirror ran its ratio from 1.39 to 2.29 with current
       and corner.
     - high
     - Built. Wide-swing cascoded unit mirrors (PMOS 24/0.5 um under 8/0.5 um cascodes, NMOS
       8/2 um under 8/0.5 um), their cascode gates from long narrow diodes fed 0.1 uA.
     - ``nonlinearity``; ``amplifier_compliance`` (OUT from 0.5 to 1.3 V, at most 0.30 % at nine points).
   * - R43
     - Ratios drawn as unequal widths were off by up to 29 % (narrow-width effect).
     - medium
     - Built. Every ratio is a count of one unit; the sketch of this repair saw a 1:16 mirror of
       one wide device copy 15.2 instead of 16 before it was redrawn from units.
     - Unit tests ``every_ratio_is_a_count_of_one_unit``,
       ``a_ratio_drawn_as_a_wider_device_is_refused`` and
       ``a_copy_of_a_diode_with_another_unit_is_refused`` in ``src/cells/current_amplifier.rs``.
   * - R44
     - The output pair carried the whole output current (12 to 25 uA a device), the amplifier
       drew 27.6 to 51.2 uA, and OUT sat on VF.
     - high
     - Built. The pair (four core units a side) runs at 1/16 of the output current behind
       cascodes, and 1:16 cascoded unit mirrors scale it up, so OUT is off VF. The enable turns
       the pair's cascodes and the output mirrors off and leaves the bias branches on.
     - ``amplifier_supply_current`` (at most 21.5 uA at the top of VC), ``amplifier_idle_supply_current``
       (at most 4.99 uA), ``amplifier_compliance``; the LBF supply row is not built.
   * - R45
     - Mismatch in the loop moved the top gain from 4.2 to 13.5 over ten samples, and unequal
       branch gains gave up to 4.71 % nonlinearity.
     - high
     - Built. Shifters of eight 6/1 um units, core and pair units of 10/2 um, each shifter fed
       from a 4/4 um unit, and the mirrors' input units sized for the side-to-side match (R53).
     - ``amplifier_gain_max_mismatch`` (ten samples at -40, 27 and 125 C, least 11.27);
       ``make study-amplifier-offset`` (40 samples at tt 27 C: top gain 11.40 to 13.95, sigma
       0.59); ``nonlinearity`` with ten samples.
   * - R46
     - The top gain rose with temperature (1.32 to 1 over nine points) because the pair's source
       sat at VF with its bulk at VSS and the shifters' gain was 0.86 to 0.92.
     - medium
     - Built. The shifters are NMOS diodes with their bulk on their source, fed a constant
       current, so they pass the log voltage at unit gain; the pair and its replica have their
       bulk on VF (isolated p-well); all loop devices run in weak inversion. The pair and the
       replica sit behind cascodes with one gate, so both see the same drain voltage; without
       them the top gain moved 13 % from -40 to 125 C in a sketch.
     - ``gain_max`` at nine points (10.83 to 14.65, weakest at ss, where the resistor is high); the
       prediction study.
   * - R47
     - The switch terminals sit at the amplifier input's level, up to 1.6 V, not at 0.5 to
       0.9 V.
     - medium
     - The switch's routed-error reading also runs with both terminals at 1.6 V, and the LBF
       reads its slopes in place (``lbf_slope_error``), where the calibration takes out the
       level's gain error.
     - ``switch_route_error_high`` (ten samples) and ``switch_route_error_high_nominal`` on the
       extracted switch. The repaired amplifier's IN sits at 0.90 V (ss -40 C) to 1.34 V
       (ff 125 C) at zero input.
   * - R48
     - An output limit at 12 uA clipped the amplifier inside its linear range.
     - high
     - The amplifier has no limit: at +/-2 uA its output reaches about +/-22 to +/-29 uA
       (``amplifier_supply`` prints it), and S1 and S2 bound the waste: each NMOS follower's
       drain is fed through a PMOS limit of about 1.1 uA, past which X falls and that side's
       amplifier leaves its compliance while its side's output is zero.
     - ``nonlinearity`` over +/-1 uA at gains up to 14.6; in the LBF, the waste is bounded by
       the rectifiers' limits (``supply_current``), and ``lbf_foot_error`` finds each foot at
       IPEAK over the gain with ``e`` swept over +/-2 uA at the top and the bottom of VC.
   * - R49
     - One VS pin could not both set the sign and turn the idle amplifier down.
     - high
     - Built. An enable pin EN beside VS; every amplifier bench runs with EN high at both VS
       signs, and the idle supply with EN low.
     - ``amplifier_idle_supply_current``; in the LBF the right amplifier's EN is VS and the
       left one's VSB (both sign pins are on VSB, R72), and ``lbf_foot_error`` and
       ``lbf_tail`` judge each foot on its own side with ``e`` over +/-2 uA at the top and the
       bottom of VC.
   * - R50
     - The amplifier lines of the budget did not hold as written.
     - medium
     - Built. The loop's quiescent current is one reference unit (IBQ and one 0.1 uA feed over
       four units) times the resistor's twelve units over the replica stack's five, 0.6 of IBQ.
       Four stack units left the idle amplifier at 6.67 uA on the bias at ff 125 C (1.42 uA into
       IBQ); five, with the converter's current halved (R51), bring it to 5.55 uA, and six, which held 5.93 uA, took the nonlinearity with
       mismatch to 2.0 %. On the bias the top gain no longer carries the resistor's spread (R46,
       R51).
     - ``amplifier_supply_current`` (at most 18.5 uA) and ``amplifier_idle_supply_current`` at nine
       points on the extracted bias; ``supply_current`` on the LBF. The LBF's own devices (the
       fold's two I0 sources, the PB line, IPEAK's PMOS diode and copies, the cascodes' bias and
       the VSB inverter) drew 11.0 uA of 38.6 uA at the supply's worst point at tt 27 C, over the
       plan's 8 uA line for input copies (``tests/cases/lbf_supply_sum``).
   * - R51
     - The steering pair made the gain an S-curve in VC that moved with the corner.
     - medium
     - Built as an amplifier that forces VC on the source of a follower over two res_xhigh_po
       (R_d 246 um, R_b 52 um, doubled from 123 and 26 um with the replica halved to one unit
       so that the converter draws half), R_b fed 0.1 uA from IBP, so
       I_R = (VC - R_b I_b) / (R_d + R_b) above about 30 mV, and a floor of 1/64 of 0.1 uA below. This is a voltage-to-current
       converter referred to the bias's voltage R_b I_b rather than the plan's degenerated
       steering pair. The VC range is 0 to 0.5 V at every corner.
     - The prediction study (``doc/studies/gain_prediction.md``: the straight line within
       2.7 %, 2.1 % and 3.5 % of the predicted top gain at every VC point at tt, ss and ff,
       27 C, run on the sizes before the halving); ``gain_min`` (at most 0.127 on the bias).
   * - R52
     - The review sketch that held the rows took 7,690 um2 of gate area.
     - high
     - About 2,650 um2 of gate area (``thera size``), with the MIM capacitors (800 um2 of plate,
       which can sit over the devices) and 400 um of resistor beside it.
     - The drawn area against the 5,000 um2 line when the amplifier is drawn
       (``thera:cell:current_amplifier``).

   * - R53
     - With mismatch, the two sides' branch gains differed (sample 5 at tt -40 C: pair currents
       0.80 to 1, shifter feeds 106.1 and 90.9 nA, a 2.87 uA zero-input output), so nonlinearity
       reached 2.18 % (tt -40 C) and 2.27 % (ss -40 C); the side-to-side shift had a sigma of
       2.72 mV against R45's 1 mV.
     - high
     - The IBP unit grew from 2/2 to 4/4 um, the PMOS mirror unit to 24/0.5 um, the shifters to
       eight units and the upper diode and its copy to twelve. Thirty samples at tt -40 C of
       the sketch then read at most 1.64 % and a mean of 0.85 %.
     - ``nonlinearity`` with ten samples (at most 1.33 %).
   * - R54
     - At the bottom of VC the output settles to 1 % in 38 to 74 us after a step at ss -40 C
       and ff 125 C, and the enable wakes it in 201 to 407 us there (5.2 us at the top of VC at
       ss -40 C), because only the pair's few nanoamperes charge the mirror gates.
     - high
     - Open. On the amplifier's own bias the bottom of VC settles in 44 to 87 us after the input steps and 163 to 406 us after
       the enable's wake-up (406 us at ss -40 C). A standing
       current in each mirror input that cancels at OUT, and the disabled mirror nodes held near
       their working level, are the fix; at about 50 nA a mirror gate of some 3 pF still needs
       about 11 us, so the output mirrors must shrink as well.
     - ``amplifier_settling`` (missed, ``lbf:spec:amplifier_settling*``).
   * - R55
     - At ff 125 C the loaded pair device kept 85 mV at +/-1 uA against about 137 mV for weak
       inversion, and the output at +/-2 uA ran 6 to 8 % off the +/-1 uA line.
     - medium
     - The resistor that lifts the cascode gate grew from 150 to 250 um, which leaves the pair
       137 to 178 mV and its cascode at least 117 mV at ss -40 C (sketch, four points).
     - ``nonlinearity``; the +/-2 uA outputs that ``amplifier_supply`` prints.
   * - R56
     - ngspice 45 gives the body of res_xhigh_po no temperature coefficient (907.0 kOhm at -40,
       27 and 125 C), while the model card carries -2.47e-3/K. With that coefficient and an
       ideal IBQ the top gain would run from 9.10 (ss -40 C) to 17.98 (ff 125 C); at IBQ of
       1.4 uA it falls to 7.95 at ss -40 C.
     - medium
     - Open in simulation. The bias as built gives IBQ as voltages over res_xhigh_po, so the
       resistor's temperature coefficient cancels in the gain by design, but ngspice does not
       apply the coefficient and no run shows the cancellation.
     - ``thera:review:resistor_temperature``.
   * - R57
     - The top gain spread 11.20 to 15.27 over ten samples at tt -40 C (16.46 at ff 125 C), most
       of it from the replica's shifter feed and the 8 um2 converter mirror.
     - medium
     - The larger IBP unit of R53 also builds the converter mirror.
     - ``amplifier_gain_max_mismatch``; 40 samples at tt 27 C: sigma 0.59, 11.40 to 13.95.
   * - R58
     - The flipped-follower loop on VF rings at about 3.3 MHz with a damping ratio near 0.2
       after a current pulse into VF.
     - medium
     - Open. A resistor in series with the 0.5 pF on N was tried at 200 kOhm and made the cold
       corner worse; more follower current is the other way.
     - ``amplifier_settling`` covers the steps; no pulse into VF is run.
   * - R59
     - At ss -40 C and -2 uA the copy amplifier's output CG sits at 8 mV, its sink at 8 mV; at
       ff 125 C and +2 uA it sits 128 mV under VDD. The copy still holds CU within 0.64 mV of
       IN.
     - low
     - Open; only outside the +/-1 uA range.
     - Read from the reviewer's runs; no row.
   * - R60
     - At +/-2 uA the amplifier draws 41.9 uA (ff -40 C), 25.8 uA more than at zero input,
       against a signal line of 16 uA for the whole cell.
     - medium
     - Belongs to the LBF step: S1 and S2 bound the discard, and the LBF supply row counts it.
     - Not built yet: ``lbf:spec:supply_current*``.
   * - R61
     - Under signoff, ngspice runs with ``ngbehavior=hsa``, and in that mode a dc sweep solves
       every point from a cold start. This amplifier's cold operating point needs gmin stepping,
       so each sweep point took some 0.6 s: one linearity run at tt -40 C with mismatch took
       13 minutes against 27 s outside signoff, which put the amplifier rows alone past the
       hour of CI.
     - medium
     - Each amplifier bench holds one digital buffer joined to no node of the circuit; with an
       event-driven instance present, ngspice-45 starts each sweep point from the last one and
       falls back to the full ladder only when that fails. The two sweeps at the top of VC at
       tt -40 C without mismatch took 126 s without it and 3 s with it, under the same
       ``.spiceinit``, and agreed within 5.4 pA on a 12 uA output. A cold operating point that
       converges without gmin stepping is the other way and is not tried yet.
     - The amplifier rows' run time in the CI log; the comparison was run once by hand and is
       not a test.
   * - R62
     - At -40 C the CTAT core had no headroom: MC2's drain-source voltage was 3 mV at ss -40 C
       (saturation needs about 80 mV), its loop gain fell to 15.8 dB there against about 45 dB
       elsewhere, and IBQ fell 2 % at a supply of 1.798 V (0.821 uA at 1.78 V).
     - high
     - MC1 and its copy became 8/2 um fingers, so that VGS sits near the threshold (0.57 V at
       ss -40 C), and MPC and MPD 8/2 um, four fingers each. In the sketch of the built sizes
       MC2 then keeps 138 mV at ss -40 C, and IBQ falls 1.9 % when the supply drops to 1.72 V.
     - ``bias_iq_min`` at ss -40 C; the supply sweep was run once on the sketch and is no row.
   * - R63
     - The IBP sinks (2/8 um fingers) moved by up to 1.42 % between 0.8 and 1.4 V at their pin
       (ss -40 C), against 1 %.
     - high
     - An 8/2 um upper device over each sink and over their diode, a self-cascode. The extracted
       bias then holds 0.62 % at most (ff -40 C), and 1.07 % at a pin of 0.6 V.
     - ``bias_ip_compliance``; ``ip_low_pin_pct`` is printed beside it.
   * - R64
     - The reviewer estimated the drawn bias at about 7,000 um2 against the plan's 3,500 um2.
     - high
     - Open. The bias as drawn is 7,212.8 um2. The channel generator gives every diffusion
       column of the block its own x, so about 90 columns set a width of 193 um while the nfet
       rows stand half empty. Fewer, wider fingers, a MIM capacitor over the block and rows
       that share columns are the ways out.
     - Not built yet: ``thera:area:bias``.
   * - R65
     - With 0.77 pF on B the CTAT loop had a phase margin of 48.8 to 50.2 degrees and a gain
       margin of about 8.3 dB; without the capacitor it oscillated at 8 of the nine points.
     - medium
     - The capacitor grew to 192 um2 (about 1.5 pF); the reviewer's loop gain with a 14 x 14 um
       capacitor read 67 degrees. The loop gain of the built cell was not run.
     - ``bias_power_up`` at nine points; no loop-gain check exists.
   * - R66
     - The injection device MPI (0.42/8 um) carried 49 to 86 nA, 14 % of MC1's current, set
       partly by its narrow-width threshold, and never turned off.
     - medium
     - MPI became 0.42/20 um and the sum was weighted again. It is kept on as part of the
       design, not as a start-up device; ``bias_startup_off`` judges the beta multiplier's kick.
       Its current in the built cell was not read out.
     - ``bias_iq_min`` and ``bias_iq_max`` over temperature.
   * - R67
     - In the sketch the start-up pull-up and the PTAT part of the sum had the same name.
     - low
     - The generator names them MSP and MSUMP; LVS runs on every build.
     - ``lvs`` of the bias.
   * - R68
     - The sketch's harness printed IBQ with the wrong sign and a supply with the IBQ currents
       added, and used 0.9 V loads.
     - low
     - The figures in this review come from the project's benches (IBQ at 0.6 V, IBP at 1.1 V).
     - ``bias_dc``.
   * - R69
     - Starting a bench from forced internal states with trapezoidal integration gave load
       currents that swung at every time step.
     - low
     - The power-up bench starts from zero, where this was not seen. A bench that forces
       states must use gear integration.
     - Read, no bench forces states yet.
   * - R70
     - Mismatch at ff 125 C, outside the specification's samples at tt, took 6 of 30 samples
       past a limit (IBP 0.792 uA, IBQ 1.547 uA) on the reviewed sizing.
     - low
     - Open; the rows sample at tt as the specification asks. Not rerun on the built sizes.
     - No row.

   * - R71
     - IKNOT reaches S0's node X through a mirror fold, whose offset puts the knot 1.2 nA from
       IKNOT at tt 27 C without mismatch and -53 to +72 nA away over the ten samples at -40, 27 and 125 C (signoff run of 24 December
       2026). A
       sign bench that judged VS against IIN less IKNOT read 1.05 nA at tt 27 C, the fold's
       offset and not the decision.
     - medium
     - The calibration sets IKNOT, so the knot's offset is a breakpoint error. The sign bench
       finds the knot that the cell shows (the mean of the IIN at which VS crosses mid-rail in
       an upward and a downward sweep at the top of VC) and judges VS against it; it prints the offset as ``knot_offset_na``.
       The transfer bench's knot row judges the offset without mismatch.
     - ``sign_resolution`` (ten samples) and ``sign_resolution_nominal``; ``lbf_knot_error``.
   * - R72
     - The plan puts both amplifiers' sign pins on VS. With this amplifier a high sign pin makes
       OUT sink what IN takes in, and S0 sources ``|e|`` into the left amplifier and sinks it
       from the right one, so on VS both would source ``A*|e|`` into their rectifier.
     - high
     - Both sign pins take VSB, from an inverter in the LBF. The enables stay as the plan has
       them (the right one on VS, the left one on VSB).
     - ``lbf_slope_error`` and ``lbf_foot_error`` on both sides of the transfer sweeps, and the
       hand evaluation in ``tests/transfer_cases.rs``.
   * - R73
     - The fold's two devices on X carry about 1.6 uA each, and X rises by some 0.3 V once S0
       passes a positive input. With plain copies the fold took up to 22 nA of a 100 nA input at
       tt -40 C, and the right side's slope near the knot read 6.0 to 6.7 against 9.4 to 9.7 on
       the left at -40 C (knot sweeps without mismatch). IPEAK's plain copies put the peak 5 %
       high at 50 nA at tt 27 C.
     - high
     - Every device of the fold and of IPEAK's mirrors has a cascode, with gates on VCN and VCP
       from a small branch off the PMOS line. At tt -40 C the fold then moved by 0.8 nA from 0 to
       100 nA of input.
     - ``lbf_slope_error``, ``lbf_peak_error`` and the knot rows at nine points.
   * - R74
     - The output stage's first self-cascodes (6/1 um over 4/8 um) moved the output 2.05 % from
       VDD/2 to VDD at 1.8 uA, tt 27 C.
     - medium
     - Upper devices of 2 x 24/4 um over lower devices of 2 x 4/16 um (0.49 % at tt 27 C). They
       take more area than the output stage's 800 um2 line.
     - ``lbf_output_compliance``.
   * - R75
     - Under signoff's hsa mode, each dc point where S0, S1 or S2 changes state, or where a
       sweep starts from a far state, falls back to the full operating-point ladder, some 5 to
       20 s on the LBF. A sign bench that swept from full scale at the top of VC took 5.5 min
       a run at tt 27 C, and the first transfer bench 8 min.
     - low
     - The benches sweep only where they read, the sign sweeps run at VC = 0.05 V (gains near
       1, where S1 and S2 keep their state; at VC = 0 some samples found no operating point),
       the six steps of the sign bench share one transient, and the reference amplifier's
       settings are walked in one sweep. KLU is the solver.
     - The run times of ``signoff run``.
   * - R76
     - The bias's two pfets of 0.42/20 um (MPI and MSP) stop ngspice at ss on the schematic:
       BSIM4 reads a negative Pclm for that geometry, at -40 and 27 C. Every other device size
       of the cell passes, and the runs of signoff, which take the extracted bias, go through.
     - medium
     - Open. The reviewer's fix draws each as two 0.42/10 um devices in series, which moved PB
       by under 0.2 mV and the supply by under 0.1 uA at tt 27 C and ff 125 C in its sketch.
     - No row; listed as ``thera:review:bias_schematic_ss``.
   * - R77
     - At ss -40 C the LBF's operating point on the schematic bias found no solution by gmin or
       source stepping, and ngspice's transient fallback stopped before the bias's CTAT core had
       started: the left amplifier sat dead and the output read 2.07 uA where a settled
       transient read 1.04 uA. Some mismatch samples at tt -40 C failed the whole ladder in the
       sign bench (the run ended in an error, so no figure was read).
     - high
     - A shunt of 1e13 ohm on every node in the LBF benches (under 0.2 pA at VDD); 1e15 ohm
       mended one failing sample at tt -40 C and not another. A bench whose log shows the transient fallback is not yet refused by
       the readings; listed as ``thera:check:transient_op``.
     - The sign rows with ten samples at -40 C; the nine points of every LBF bench.
   * - R78
     - After VDD ramps from 0 V in 1 us, the bias's CTAT core (node A) stays near zero for 11.6
       to 17 us, because only MPI's trickle charges the capacitor on node B. The LBF's output is
       within 2 % only 19.9 to 26 us after the ramp and overshoots to 4.2 to 6.5 uA meanwhile
       (the reviewer's runs); the bias's own row, which judges its outputs, passes.
     - medium
     - Open. A start-up branch that drives node B until A is up, or a stronger MPI, and then a
       smaller capacitor as far as R65's loop check allows.
     - ``lbf_power_up``.
   * - R79
     - With IPEAK at 50 nA and both VC at the bottom, the peak reads 8.9 to 12.7 % under IPEAK at
       125 C (ss, tt and ff) before calibration, against 5 % in ``lbf_peak_error``. At tt
       125 C, 100 nA into the right amplifier at VC = 0 gave 17.9 nA at its output where its
       gain of 0.11 gives 11 nA: its two output mirrors carry some 100 nA each there, and their
       difference leaves about 7 nA at zero input, which the peak loses.
     - medium
     - Open. If the trim's range of over 160 nA at the input, read at the top of VC, holds at
       the bottom, it reaches some 17 nA at the output there; that was not run. The calibration
       has to null each amplifier at its own VC, not only at the top.
     - ``lbf_peak_error`` (missed at 125 C); the breakpoint row once the calibration is built.
   * - R80
     - In one mismatch sample (tt -40 C, sample 5) the upward sign sweep at VC = 0.05 V kept VS
       low until IIN had passed the knot by about 40 nA, while the downward sweep, both knot
       sweeps at the top of VC and the transient steps placed the knot at the downward
       crossing. The bench as committed reads 30 nA there from the upward sweep.
     - high
     - Did not recur. With gmin at ngspice's default of 1e-12 S instead of 1e-15 S (and the
       knot sweeps in 0.25 nA steps near the knot), the same sample's upward sweep crossed
       0.05 nA from the knot and the ten samples at tt -40 C read at most 0.11 nA in either DC
       sweep (``signoff sim`` of 25 December 2026). The late crossing is taken to be a DC
       solution on another branch at the smaller gmin; that was not shown, and no path for a
       positive input with VS low was found by reading the netlist.
     - ``sign_resolution`` with ten samples at -40, 27 and 125 C.
   * - R81
     - With gmin at ngspice's default of 1e-12 S, the 1 ms ramp of ``lbf_power_up`` at ss 27 C
       left the enabled (right) amplifier's VF at 0.093 V where its DC value is 0.425 V, and
       the output at 2.73 uA against 0.52 uA, to the end of the run 30 us after the ramp: an
       error of 430 % (signoff run of 25 December 2026), while both VL, the bias line and VS
       came up. With gmin at 1e-15 S the same ramp came up
       within 0.00002 % (signoff run of 24 December 2026). A start that turns on a leakage of
       1 pA per volt is a second operating state of the amplifier that nothing in it rules out.
     - high
     - Open. The amplifier needs a start-up path of its own, or a proof that its loop has one
       state only; neither was tried.
     - ``lbf_power_up`` (the 1 ms ramp, ss 27 C); listed as ``thera:review:amplifier_start``.
   * - R82
     - Each VS transition swung S1's and S2's LIM and X; through PB and VCP this reached S0's
       node X, and VS toggled near the knot at 125 C.
     - high
     - Mended: own lines PL, VCNH, VCPH.
     - ``lbf_hold_crossings``, ``lbf_hold_output``.
   * - R83
     - No source was stated for IIN; at ss -40 C the 10 us sign decision failed with 100 fF on
       IIN.
     - medium
     - The README bounds IIN's source at 50 fF; the sign bench carries it.
     - ``sign_resolution``, ``sign_resolution_nominal``.

Rules for blocks not built yet
------------------------------

These rules come from R10 and R11 and hold when the blocks are built.

* The bias cell has a start-up branch that is shown to start the reference from VDD ramps of
  1 us and 1 ms with every node at zero, at every corner and temperature, on the extracted LBF.
  The bias alone holds this now (``bias_power_up``); the LBF's row, ``lbf_power_up``, runs on
  its schematic and is missed after the 1 us ramp (R78).
* The amplifier rows are never signed off with an ideal reference. The amplifier's benches take
  their currents from the extracted bias cell of the same corner, temperature and seed.
