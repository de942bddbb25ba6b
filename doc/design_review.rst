Design review
=============

Faults found in the LBF plan before it was built are kept here, with the test or run that
covers each one. Findings R1 to R9 come from the first review of the plan. R10 and
R11 come from a second reading of the plan and the specification, in which nothing was
simulated. R12 was found while the first switch was built. "Not built yet" means that the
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
     - ``thera size`` checks Iq (1.000 uA) and the pass device's headroom at nine points
       (0.232 V at ss -40 C, the least); ``tests/sizing.rs`` runs the tt 27 C point. The rail is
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
     - 40-sample Monte Carlo in ``doc/studies/gain_prediction.md``: sigma 0.55 uA, worst
       1.52 uA untrimmed at tt 27 C. The ten mismatch samples of the nonlinearity row run on the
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

Rules for blocks not built yet
------------------------------

These rules come from R10 and R11 and hold when the blocks are built.

* The bias cell has a start-up branch that is shown to start the reference from VDD ramps of
  1 us and 1 ms with every node at zero, at every corner and temperature, on the extracted LBF.
* The amplifier rows are never signed off with an ideal reference. The amplifier's benches take
  their currents from the extracted bias cell of the same corner, temperature and seed.
