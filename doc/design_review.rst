Design review
=============

Faults found in the LBF plan before it was built are kept here, with the test or run that
covers each one. Findings R1 to R9 come from the first review of the plan. R10 and
R11 come from a second reading of the plan and the specification, in which nothing was
simulated. R12 was found while the first switch was built. R17 and R18 were found while the amplifier was
built, and R19 to R25 come from a review of the amplifier as built, given with the requirements
and the plan to one reviewer who had no part in it and who worked every case in ngspice on the
schematic (ideal bias currents). "Not built yet" means that the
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
     - ``thera size`` checks the pass device's headroom at nine points (0.232 V at ss -40 C,
       the least); ``tests/sizing.rs`` runs the tt 27 C point. Iq is the bias input through a
       1:1 mirror, and the sizing refuses a bias outside 1 to 1.5 uA; the mirror's own error is
       not modelled. The rail is
       regulated at its lower end here (see R17). The amplifier rows run on the schematic at nine
       points.
   * - R2
     - A follower of the current switch conducts backwards when its far terminal sits on the
       wrong side of X. Downward sweeps then flip VS at -17 nA to -3.5 uA, while upward sweeps
       look clean.
     - high
     - A common-gate valve on each follower drain, with its gate biased from a replica, clamps
       the drain on its own side of X.
     - For S0: the rows ``switch_sign_resolution`` and ``switch_sign_resolution_r2_dc`` of
       ``signoff/lbf.toml`` on the extracted ``current_switch_feedback`` (sweeps both ways,
       steps from the opposite full scale, and DC sweeps both ways with both outputs at 0.9 V),
       at nine points and ten mismatch samples. For S1 and S2: not built yet.
   * - R3
     - The untrimmed input-referred offset of the amplifier is 0.6 to 2.5 uA (one sigma)
       against a range of +/-1 uA.
     - high
     - Matched, interdigitated stacks, and a trim current per amplifier solved by the
       calibration.
     - 40-sample Monte Carlo in ``doc/studies/gain_prediction.md``: sigma 0.53 uA, worst
       1.61 uA untrimmed at tt 27 C. The ten mismatch samples of the nonlinearity row run on the
       schematic. ITRIM is a port of ``current_amplifier``; its trim range is not measured yet,
       and the breakpoint row is not built.
   * - R4
     - With the gain spread of 8 to 1, one VC range needs about 180 uA per output pair.
     - high
     - The regulated resistor of R1, VC referred to a replica of the output device, and
       2 x 15 uA in the budget. The output pair is current-limited beyond +/-1 uA.
     - The gain rows on the schematic of ``current_amplifier`` at nine points (met), the fault
       ``output_pair_w_halved`` (caught by ``gain_max``), and the project row
       ``amplifier_supply_current`` (missed, see R18). The current limit is not built
       (``thera:row:amplifier_current_limit``).
   * - R5
     - With the follower gates tied to a fixed bias, DC sweeps still flip VS within picoamps, so
       a DC-only bench cannot see the feedback.
     - high
     - Sign resolution is also judged 10 us after a step from the opposite full scale.
     - The step part of the ``switch_sign`` bench exists and is judged by
       ``switch_sign_resolution``. The fault ``switch_feedback_removed`` is not built yet.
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
     - Not built yet (fit unit cases).
   * - R8
     - The supply bench swept IIN with IKNOT at zero, missing ``e`` of 2 uA.
     - medium
     - The supply bench sweeps IIN with IKNOT at both ends of its range.
     - Not built yet (the LBF supply row). The amplifier's own supply bench holds its input at
       zero; no amplifier bench drives 2 uA yet (``thera:row:amplifier_current_limit``).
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
     - Not built yet (the bias and the LBF do not exist). Listed as ``thera:row:power_up``.
   * - R11
     - The amplifier benches could feed ``current_amplifier`` from an ideal 1 uA reference,
       while inside the LBF its currents come from the res_xhigh_po bias, whose current moves
       with the resistor (about 0.69 uA for a resistor 20 % high). Gain and nonlinearity could
       then pass on the bench and fail in the cell.
     - medium
     - The gain and nonlinearity benches feed the extracted ``current_amplifier`` from the
       extracted bias cell at the same corner, temperature and seed, with the mirror
       connections of the LBF.
     - Not built yet (the amplifier and the bias do not exist). Listed as
       ``thera:row:amplifier_on_bias``.
   * - R12
     - A follower can only pass current downhill. The positive path of a switch ends below X,
       and a load held at 0.9 V takes no current from it: the valve then blocks instead of
       conducting. The plan's amplifier input node sits near 0.9 V. In ``make
       study-load-level`` (ngspice, tt 27 C, schematic of ``current_switch_feedback``, +1 uA
       in) OUTP at 0.9 V took -1.8 pA while X rose to 2.43 V, and OUTP at 0 V took 1.000 uA
       with X at 0.81 V.
     - high
     - Open. The switch bench holds OUTP at 0 V and OUTN at VDD. The amplifier's input for the
       positive path must sit below the valve's clamp, or the positive path must be folded.
       This changes the LBF architecture, which must go through a review of its own before the
       amplifier is built.
     - Not built yet. Listed as ``thera:review:switch_load_levels``.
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
       -40 C. This departs from the plan and stands as ``thera:review:amplifier_architecture``.
     - ``thera size`` (headroom 0.232 V at ss -40 C); the amplifier rows on the schematic.
   * - R18
     - In weak inversion the output pair's gain is about its current over Iq, so a top gain of
       8 or more with Iq of 1 uA needs 2 x 9 to 10 uA in the pair against the plan's 15 uA, and
       the amplifier draws 29.9 to 52.0 uA against 24 uA. With both amplifiers the LBF cannot
       stay inside 80 uA (reviewer: 91 uA at best with the plan's other items).
     - high
     - Open. Iq of 0.75 uA or less would hold the budget but breaks R1's window; the budget and
       R1 must be redone together.
     - The row ``amplifier_supply_current`` (missed); ``thera size`` reports the pair's current
       against its budget. Listed as ``lbf:spec:amplifier_supply_current*`` and
       ``thera:budget:amplifier_output_pair``.
   * - R19
     - The flipped-follower loop that holds VF rings at 14 to 21 MHz at the top of VC (tt 27,
       ss -40 and ff 125 C, from the DC point with no input), swinging the output from -5.8 to
       +42.8 uA at tt 27 C. No DC bench sees it.
     - high
     - An NMOS gate capacitor of 8/8 um (about 0.5 pF) on node N. Quiet transients of 10 us at
       the top of VC at tt 27, tt -40, ss -40, ss 125, ff -40 and ff 125 C then showed no
       ringing.
     - The quiet transients above, run once outside CI. No step bench or loop-gain check exists
       yet: ``thera:row:amplifier_stability``.
   * - R20
     - With OUT at 0.5 V the output device runs in reverse at the cold corners, where VF sits
       at 0.50 to 0.64 V (-434 uA out at ss -40 C). Between OUT at 0.9 and 1.07 V the output at
       zero input moves by 1.5 to 4 uA, and gain_max falls to 7.68 at ff -40 C with OUT at
       1.07 V. With OUT at VDD the output mirror fails.
     - high
     - Open. VF must sit below about 0.3 V, or the output pair be cascoded, and the benches
       must hold OUT at 0.5 and 1.07 V as well as at 0.9 V.
     - Not built yet: ``thera:row:amplifier_output_compliance``.
   * - R21
     - Nonlinearity misses 2 % at 8 of 9 points without mismatch (worst 3.70 %) and reaches
       6.86 % with mismatch (tt -40 C, sample 9, CI sign-off run). The reviewer suspects drain-induced barrier
       lowering in the short copy devices MCU and MCC and in the short output mirror, which
       see other drain voltages than the devices they copy; this was not isolated.
     - high
     - Open.
     - The row ``nonlinearity`` on the schematic (missed), listed as ``lbf:spec:nonlinearity*``.
   * - R22
     - Mismatch spreads the top gain from 3.0 to 19.9 over 40 samples at tt 27 C (9 under 8)
       because the output pair and its replica run in weak inversion. The reviewer's estimate
       puts most of it in the 1/0.15 um level shifters.
     - high
     - Open. Larger shifters and replica; the gain rows should also sample mismatch.
     - ``make study-amplifier-offset``; listed as ``thera:row:amplifier_gain_mismatch``.
   * - R23
     - ITRIM can only pull the offset one way without spoiling linearity: pulling more than
       about 0.5 uA out of it (1.0 uA at ff 125 C) raises nonlinearity to 6 to 10 %, and 5 of 20
       samples at tt 27 C need more. At ff 125 C the systematic offset is +1.16 uA at the top of
       VC and +1.85 uA at the bottom, where the output has the wrong sign from 0 to 1.85 uA.
     - high
     - Open. Remove the systematic part (copy and mirror ratios), then make the trim bipolar.
     - Not built yet: ``thera:row:amplifier_trim_range``.
   * - R24
     - The lower rail moves from 0.24 to 1.37 V over the corners, so the error amplifier's PMOS
       tail runs in triode at tt 27 C and carries 1 nA at ff 125 C. A step there settles in
       13.6 us against 0.5 to 0.9 us elsewhere.
     - medium
     - Open. A complementary input pair, and a sizing check of the error amplifier's input
       range.
     - Not built yet: ``thera:row:amplifier_stability`` covers the step bench.
   * - R25
     - The margins are thin: gain_min 0.189 against 0.2 at ff 125 C and gain_max 8.6 against 8
       at ff -40 C, on the schematic with ideal bias. The output is not current-limited: at 2 uA
       it reaches 33.6 uA.
     - low
     - Open.
     - The gain rows on the schematic; ``thera:row:amplifier_current_limit``.

Rules for blocks not built yet
------------------------------

These rules come from R10 and R11 and hold when the blocks are built.

* The bias cell has a start-up branch that is shown to start the reference from VDD ramps of
  1 us and 1 ms with every node at zero, at every corner and temperature, on the extracted LBF.
* The amplifier rows are never signed off with an ideal reference. The amplifier's benches take
  their currents from the extracted bias cell of the same corner, temperature and seed.
