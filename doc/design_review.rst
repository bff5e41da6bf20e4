Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They
worked concrete cases through it (headroom, range, stability and start-up at the worst
corner, mode sequences, the CPU time of the longest run) and reported only faults that
they could show. A second reading added cases N1 and N2. The first transistor cut was
then measured at every corner, and R13 to R16 are the faults that drove the revision of
the plan; R17 to R19 came from one fresh reading of the revised plan. R20 to R33 came from
a review of the built design and a reading of the plan's second revision; the table holds
those that the design answers so far (R20, R21, R24, R28 and R29). N3 came from a bench
run of the built design, N4 from a one-off power-up run of it. The table keeps each
finding, its fix in this design, and the run or test that covers it. Runs are named as
configuration, bench and corner; the figures themselves are in the README and in
``spec/values.csv`` of the run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Node S on the gate of a wide x10 unit sits at V_GS(1 nA), 0.02 to 0.09 V hot, so
       the dark flip and x10 cascodes lose their headroom and the residual reaches
       +2.2 nA at fast_hot.
     - An NMOS follower (1 uA) drives the x10 gates from S, so S sits one follower V_GS
       above them. x10 units are W/L 0.25 stacks.
     - ``block_path`` prints S and every diode voltage at 10 pA, 1 nA and 1 uA; rows
       ``dark_residual`` and ``function``.
   * - R2
     - serious
     - A 600 um2 pedestal sink at W/L 6 conducts 1 nA at V_GS = 0 at fast_hot, so the
       pedestal is 1.2 nA instead of 250 pA and sigma grows to 19.6 pA.
     - Pedestal sinks and their reference are stacks of eight at W/L 0.097, fed 1 nA by
       the bias block for four sinks' worth.
     - ``block_path`` (pedestal), row ``dark_residual``.
   * - R3
     - serious
     - In low gain the 110 idle PMOS units leak up to 30 nA into IOUT at fast_hot, and
       drive the load in power-down.
     - The first cut steered idle segments at their cascodes, which made R13 and R17.
       Segments are now selected at their unit gates behind one shared cascode (R13).
     - ``block_out`` prints IOUT in each mode with no signal; rows ``function`` and
       ``idd_off``.
   * - R4
     - serious
     - In power-down the cathodes float, light forward-biases them, and the bench's
       square-root dark law aborts ngspice.
     - The bench dark law passes smoothly through zero. In power-down the cathodes are
       clamped to VSS (see N1).
     - ``system`` prints the lowest cathode voltage; rows ``function_typical`` and
       ``function``.
   * - R5
     - moderate
     - A 01 to 10 change with the bits 1 us apart passes through 00, powers the IP down
       and costs a 47 to 110 ms wake-up.
     - 00 is decoded from the pins and only the assertion of PD waits about 10 us (see
       N2).
     - ``system`` applies the skew and prints the largest PD excursion; ``block_bias``.
   * - R6
     - moderate
     - The IBIAS input is a diode, so clamping bias gates shorts the pin and the bench's
       1 uA keeps flowing in power-down.
     - The bench feeds IBIAS from a kit PMOS on VDD, and the IP opens its input in
       power-down.
     - ``power`` and ``block_bias``; rows ``idd_off`` and ``idd_dark``.
   * - R7
     - moderate
     - With a residual near zero, half of all parts have a negative net current at S in
       the dark, S collapses and the first reading after dark takes 10 to 15 ms.
     - 50 pA of keep-alive into S, returned as 500 pA at the array input, both from
       matched units of one reference line.
     - ``system`` prints ``dark_to_light_ms``; row ``dark_residual``.
   * - R8
     - moderate
     - A model fitted on gain alone misses the hot-corner offset by 10% of the model
       row's allowance.
     - The model takes an offset term from the core at zero light at each corner.
     - ``model`` fits the offset out of S at zero light on the extracted core at each
       corner; row ``model_agreement``.
   * - R9
     - moderate
     - An equaliser with a 100 nA tail on 0.2 pF crosses near 0.95 Mrad/s with 9 degrees
       of margin against the cascode source pole at 251 pA.
     - Equaliser tail of a few nA with its own compensation, unity gain between 1 and 8
       krad/s; every equaliser loop is opened in the loops bench.
     - ``loops`` at the least and the greatest current; row ``phase_margin``.
   * - R10
     - moderate
     - A slow cathode OTA slews for 48 to 142 ms from a clamped gate.
     - For about 1 ms after PD falls the follower gates are held at a live replica of
       their working voltage, then released.
     - ``system`` prints ``wake_ms``; ``block_bias`` prints the hold window and the gate
       error at its end.
   * - R11
     - minor
     - After a 10 nA to 1 nA step at slow_cold the output reaches 1% after about 4 ms,
       and release from overload takes 8 to 11 ms.
     - Recorded in the step bench and stated in the datasheet.
     - ``step`` prints ``fall_settle_ms`` and ``overload_ms``.
   * - R12
     - minor
     - The settling budget used cold-corner numbers; at slow_hot the x10 node and the
       array node take longer than their lines.
     - Budget restated as a cascade with the array input at most 120 pF.
     - ``step``; row ``settling``.
   * - N1
     - serious
     - Holding the cathodes at VREF in power-down draws the photocurrent from VDD (1 uA
       of daylight against 50 nA), and the parked follower gates have no bias to hold
       them once IBIAS is open.
     - In power-down the cathodes and follower gates are clamped to VSS, so light
       circulates through the clamp. On wake-up the gates are held at the live replica
       for a fixed window before the OTAs take over.
     - ``power`` measures power-down current with 1 uA of light; our own row
       ``idd_off_light`` (open: 97 nA at fast_hot from drain leakage, not from the
       light) and row ``idd_off``.
   * - N2
     - moderate
     - An RC on each GS bit delays the false 00 of a skewed 01 to 10 change but does not
       remove it, so PD still asserts.
     - 00 is decoded from the unfiltered pins; a Schmitt trigger on a slow charge delays
       only the assertion of PD by about 10 us, and leaving 00 resets it at once.
     - Our own row ``pd_skew`` holds PD under 0.1 V during the skewed change in the
       ``system`` bench (0.22 to 0.34 mV); ``block_bias`` prints ``pd_glitch_v``.
   * - R13
     - serious
     - At fast_hot in low gain in the dark the two idle array cascodes (gate and well at
       3.6 V, drain at IOUT) put 0.69 nA of GIDL into IOUT, and in power-down the idle
       units (gates at the floating rail, drains at VSS) draw 93 of the IP's 98 nA.
     - Segments are selected at their unit gates. Every unit drain sits on one shared
       node that reaches IOUT through one always-on cascode in its own well. Idle gates
       rest at VDD, 0.3 to 0.54 V above the array rail, which a diode header holds below
       VDD. In power-down the header opens and the rail, gate lines, shared node and
       cascode gate go to VSS.
     - ``block_out`` prints IOUT with no signal in each mode and the supply current of
       each mode at every corner; rows ``function``, ``idd_off`` and ``idd_off_light``
       at fast_hot (``system`` and ``power``).
   * - R14
     - serious
     - At 1 uA and 3.0 V the light cascode (well on VDD) needs 0.91 to 1.01 V of V_SG,
       which equaliser A cannot give from above its tail, so its loop gain falls to 0.06
       (slow_cold) and 0.33 (slow_hot) and the loops bench reads no crossing.
     - Both P cascodes, and the keep-alive pair into S, sit in their own wells on their
       sources. A loop with a low-frequency gain under 10 counts as failed.
     - ``loops`` prints eq A's distance from its floor at 1 uA and from its ceiling at
       the least current, and each loop's low-frequency gain; row ``phase_margin`` at
       every corner.
   * - R15
     - serious
     - At slow_cold the equaliser outputs slew from their rails, the pedestal line is
       still at 0.15 of its 0.49 V when the hold window ends, and S starts 0.30 V below
       its level, so the wake-up takes over 16 ms and the system bench reads none of
       its rows there.
     - A pulse at the wake-up edge adds 100 nA to IBPED and gives the equalisers
       41 times their tail for about 0.8 ms, so each equaliser finds its own chain's
       level; GA and GB rest at VSS in power-down; S is held at IBLS through the window,
       about 0.18 V above its level at 1 nA (typical).
     - ``system`` prints ``wake_ms`` at every corner (target 5 ms, not yet met; listed in
       ``signoff/pending``); rows ``function`` and ``pd_skew`` at every corner, slow_cold
       among them.
   * - R16
     - moderate
     - The bench IBIAS source turns a 100 mV supply step into a 121 % bias step, and at
       slow_cold the benches start from ngspice's transient fallback, the start of a
       wake-up, so the step bench runs 23 minutes and reads nothing.
     - The bench source's rail follows VDD. Every bench with an operating point turns
       the fallback off and prints no figure with a cathode off VREF; full starting
       guesses for three supplies come from ``make nodesets``.
     - Rows ``settling`` and ``supply_step`` (stretch) at every corner; the CI time.
   * - R17
     - serious
     - Idle unit drains held at the rail leave the idle cascode holding off 3.6 V
       between rail and IOUT, 0.68 nA of GIDL into IOUT at fast_hot.
     - No idle device faces IOUT (R13).
     - ``block_out``; row ``function`` at fast_hot.
   * - R18
     - moderate
     - Selecting the x100 segment shares about 100 pF of gate at the rail with the array
       input, and only 10 nA brings it back, about 4.6 ms of near-zero output at
       slow_cold.
     - For about 0.4 ms after a segment is selected, a follower of the array input
       drives its gate line; only then does the line join the input. The follower is on
       only in that window.
     - ``system`` adds a medium to high change at 1 nA and prints the time to 1 % after
       each mode change; ``block_out`` prints the entry time.
   * - R19
     - minor
     - With the bench source mended the supply bench still reads 6.4 %, mostly a spike
       during the 1 us edge.
     - The supply bench also steps IBIAS by 10 %, so that the supply and bias paths are
       told apart.
     - ``supply`` prints ``bias_shift_pct`` next to ``output_shift_pct``; row
       ``supply_step`` (stretch).
   * - R20
     - serious
     - At wake-up the selected x100 segment started with its gate line at VSS, and IOUT ran
       to the load's compliance (24 uA at typical, 27 uA at fast_hot, about 120 pC). A
       mode change moved IOUT by up to 1.4 uA.
     - No segment is selected before an entry delay after power-down; each entering line is
       driven to the array input level by the entry buffer before it joins the input; idle
       lines stay at VDD, the array rail stays up in power-down and both cascodes are held
       off there; a 1 pF filter at IOUT. IOUT within 0 to 10.5 uA and at most 10 pC above
       its final value after every edge.
     - ``wake`` and ``system`` print each edge's peak, lowest IOUT and charge; rows
       ``wake_glitch_*``, ``mode_glitch_*`` and ``pd_glitch_*`` (the three rows of the
       lowest IOUT open, a few nA to tens of pA below zero).
   * - R21
     - serious
     - GS2 toggled quickly between high and low gain stopped the transient with "timestep
       too small" at a decode node of cav_bias or at the photodiode junction; no bench
       changed modes more than five times.
     - The logic nets carry their estimated wire loads, which removed the stall at its
       node (design notes, "Stall at the end of the entry delay"); a seeded pseudo-random
       mode-change bench runs at every corner, and a run that stops early fails.
     - ``stress``; rows ``stress_end``, ``stress_pd`` and ``stress_end_error``.
   * - R24
     - moderate
     - The bench photodiode (52 um square, 2 pF) is far smaller than the range implies
       (about 0.023 mm2, 4 pF as an NWell diode); with 4.8 pF the step bench settled just
       over 1 ms at typical.
     - The datasheet states the supported range, 0.5 to 4 pF with pad and wiring; the
       nominal bench diode stays at 2 pF and the range benches run its ends.
     - ``step_range`` and ``loops_range``; rows ``settling_4pf`` and
       ``phase_margin_range``.
   * - R28
     - serious
     - A 10 pF photodiode: the cathode dips 75 mV on a 1 to 10 nA step and the OTA's
       recovery current is 1.2 to 2.7 % of 10 nA at 1 ms; at the least current the second
       pole falls to 700 rad/s, 49 deg of margin.
     - The range is capped at 4 pF with pad and wiring; the datasheet's Photodiode section
       says why an N+ diode of the top area (about 16 pF) is outside it. The cathode OTAs'
       compensation went from 25 to 50 pF, which halves the recharge current at 1 ms, so the
       4 pF step meets 1 ms at the four corners, with no margin at typical, and fails it near
       40 to 50 C.
     - Rows ``settling_4pf`` and ``phase_margin_range`` at every corner.
   * - R29
     - serious
     - A stress sequence ending with a change out of power-down would judge the wake-up
       (5.6 to 6 ms) against a 5 ms settling figure that the wake-up target already
       covers.
     - The sequence's last change goes to a gain mode and is held 10 ms; the output is
       judged within 1 % at the end and the time to 1 % is printed as a record; the
       wake-up target stays its own open item.
     - ``stress``; row ``stress_end_error``, record of the time to 1 %.
   * - N3
     - serious
     - Entering power-down kicked BKC 3.4 V below VSS through 2 pF: 7.0 V across XMUA's gate
       oxide (fast_hot).
     - BKC is preset to VDD in power-down; gate capacitors on PD keep it within the rails.
     - ``wake``; rows ``bkc_oxide`` and ``bkc_low``.
   * - N4
     - minor
     - Power-up with GS at a gain code never presets BKC, so no boost: within 1 % 24 ms
       after the ramp (one-off run, slow_cold).
     - Hold GS at 00 while VDD comes up.
     - None; benches power up at 00.
