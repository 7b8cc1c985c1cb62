Design review
=============

The plan was reviewed before any circuit work by reading and arithmetic alone. Each finding below has its failing case, its severity, the fix taken into the circuit, and the run that covers it with its result. A second reading of the plan and the specification raised cases C1 to C5, which were taken into this table as they were simulated. Figures name the run that made them (a ``signoff sim`` bench at a corner, or a hand-run deck on the same cells).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 38

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - A level-shifted vgc put the gain-control pair near 3 V collector-emitter at vgc = 0.1 V.
     - serious
     - vgc is converted to a current by a degenerated sg13_hv NMOS and developed across rppd resistors from vcc, so the control pair's bases sit between vcc - 0.25 V and vcc - 0.7 V.
     - vce_wake, with the control pair among the probed devices, through a sweep of vgc from 0.9 V to 0.1 V, and vce_pd at vgc = 0.1 V and 0.9 V. RESULT_R1
   * - R2
     - In power-down, PMOS leakage lifts nap and nan to vcc and puts 1.7 to 1.9 V across the input pair.
     - serious
     - A long-channel sg13_hv NMOS bleed on each of nap and nan, gated by pd from the logic rail.
     - pd bench at each corner, input at vcc - 1.4 V and at vcc, printing v(nap). RESULT_R2
   * - R3
     - The kit's npn area mismatch was missing from every offset budget.
     - serious
     - 8 repeated instances a side in the input pair and 40 a side in the comparator preamplifier, never m= or a larger Nx.
     - comparator_offset (30 samples), offset_trimmed and offset_untrimmed (16 samples), trim_span. RESULT_R3
   * - R4
     - The dc loop could drive the subtracted current past the tail's share on wake and starve the quad.
     - serious
     - Split subtractor: a fixed part at 0.69 of the tail share and a loop part steered by a PMOS pair from a source bounded at 0.22, so the total cannot pass 0.91. The loop amplifier holds gate at vcc and resets its Miller capacitor in power-down.
     - vce_wake over the whole wake, loop_stability. RESULT_R4
   * - R5
     - A falling-edge read of the comparator raced the latch's reset, so the search would end at code 0 or 127.
     - serious
     - An SR latch holds the decision for the whole cycle and the logic reads it on a rising edge.
     - wake bench at every corner, which prints the final code beside the trimmed offset. RESULT_R5
   * - M1
     - A sign-only search leaves a residual of up to one LSB.
     - minor
     - A half-LSB source into nan, on only during calibration.
     - offset_trimmed. RESULT_M1
   * - M2
     - The gain formula left out the npn's own emitter resistance.
     - minor
     - Gain is RL/(RE + re1 + reint), with 8 instances a side in the pair.
     - gain_max at every corner. RESULT_M2
   * - M3
     - The trim span was thin at the slow corner.
     - minor
     - The bias reference resistor is rppd like RL, and the span is designed for about 140 mV at 27 C.
     - trim_span at every corner. RESULT_M3
   * - M4
     - Forcing maximum gain by steering the control fully would raise the input pair's collector-emitter voltage.
     - minor
     - The override replaces vgc by a 0.9 V level from the bias current in an rppd string, so it stops at the vgc = 0.9 V levels.
     - vce_wake. RESULT_M4
   * - M5
     - The settle window and the start-up row disagreed.
     - minor
     - The reference is designed to start within 0.4 us.
     - startup bench and its goal, wake_time. RESULT_M5
   * - M6
     - A short pd pulse could restart the bias but not the search.
     - minor
     - pd resets the logic asynchronously, with a synchronised release.
     - The wake bench applies a 20 ns pd pulse after ready. The logic's own bench is not built yet and is on the pending list. RESULT_M6
   * - M7
     - A 0.6 V degeneration drop leaves the subtractor PMOS in triode at the fast corner.
     - minor
     - At most 0.4 V of degeneration drop (0.35 V is used).
     - hd3 and noise at the fast corner, and the subtractor operating point in the ac bench log. RESULT_M7
   * - M8
     - The supply total counted the trim DAC twice.
     - minor
     - Budget corrected.
     - supply_active. RESULT_M8
   * - M9
     - Several collector-emitter estimates were low.
     - minor
     - Tables corrected, and the wake bench sweeps vgc through mid gain.
     - vce_wake. RESULT_M9
   * - M10
     - CI time depends on the whole-circuit run.
     - minor
     - One wake run was timed as soon as the netlist existed, and the part after ready is kept short.
     - RESULT_M10
