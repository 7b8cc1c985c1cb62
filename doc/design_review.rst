Design review
=============

The plan was reviewed before any circuit work by reading and arithmetic alone. Each finding below has its failing case, its severity, the fix taken into the circuit, and the run that covers it with its result. A second reading of the plan and the specification raised cases C1 to C5, which were taken into this table as they were simulated. The later reviews of the built circuit added D1 to D8, E1 to E8 and F1 to F9; the F cases are not mended yet and stand on the pending list. Figures name the run that made them (a ``signoff sim`` bench at a corner, or a hand-run deck on the same cells).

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
     - vce_wake, with the control pair among the probed devices, through a sweep of vgc from 0.9 V to 0.1 V, and vce_pd at vgc = 0.1 V and 0.9 V. In the clean-clone run of 9c3d4f9: control pair at most 1.15 V in the wake bench over the corners, and inside the pd bench's 1.01 V (typical), 0.94 V (slow) and 1.22 V (fast) at both ends of vgc. Met.
   * - R2
     - In power-down, PMOS leakage lifts nap and nan to vcc and puts 1.7 to 1.9 V across the input pair.
     - serious
     - A long-channel sg13_hv NMOS bleed on each of nap and nan, gated by pd from the logic rail.
     - pd bench at each corner, input at vcc - 1.4 V and at vcc, printing v(nap). Input at vcc - 1.4 V, in the clean-clone run of 9c3d4f9: nap at vcc - 0.55 V (typical), vcc - 0.59 V (slow) and vcc - 0.46 V (fast); largest npn voltage over the bench's 30 points 1.01, 0.94 and 1.22 V at typical, slow and fast. Met.
   * - R3
     - The kit's npn area mismatch was missing from every offset budget.
     - serious
     - 8 repeated instances a side in the input pair and 40 a side in the comparator preamplifier, never m= or a larger Nx.
     - comparator_offset (30 samples), offset_trimmed and offset_untrimmed (16 samples), trim_span. comparator_offset sigma 0.58 mV at typical (30 samples), met. In the clean-clone run of 9c3d4f9 all 16 mismatch wake runs completed, with 2.3 to 49.8 mV before the trim and at most 2.46 mV after it (sample 15). Met.
   * - R4
     - The dc loop could drive the subtracted current past the tail's share on wake and starve the quad.
     - serious
     - Split subtractor: a fixed part, first at 0.69 of the tail share and now at 0.44 so that the quad carries about 0.6 mA a side (design notes, "Quad half cut off at full-scale output near 0 dB"), and a loop part steered by a PMOS pair from a source bounded at 0.22, so the subtractor alone cannot pass 0.66 of the share (0.91 before). With the trim DAC at mid code (0.05 of the share) the sources into nap reach at most 0.71. The loop amplifier holds gate at vcc and resets its Miller capacitor in power-down.
     - vce_wake over the whole wake, loop_stability. In the clean-clone run of 9c3d4f9: loop_stability 91.0 to 91.5 degrees over the corners, and the wake bench's largest npn voltage 1.33 to 1.34 V. In power-down the loop part is held off, and with the loop amplifier's inputs swapped (the planted fault, caught in the same run) the loop part sits at its 0.35 mA bound. With the present cells, in the clean-clone CI run of 29137dd: loop_stability 90.5 to 91.0 degrees, vce_wake 1.23 to 1.26 V, and the fault loop_inputs_swapped caught. Met.
   * - R5
     - A falling-edge read of the comparator raced the latch's reset, so the search would end at code 0 or 127.
     - serious
     - An SR latch holds the decision for the whole cycle and the logic reads it on a rising edge.
     - wake bench at every corner, which prints the final code beside the trimmed offset. In the clean-clone run of 9c3d4f9 the wake bench ends on codes 74, 75 and 73 at typical, slow and fast without mismatch, and on codes 65 to 86 in the mismatch runs, never 0 or 127. The logic's bench (Icarus, RTL and netlist) also changes cmp 0.1, 0.5 and 2 ns after every rising edge and delays the decision by up to 24.5 ns; logic.failures 0 in the same run. Met.
   * - M1
     - A sign-only search leaves a residual of up to one LSB.
     - minor
     - A half-LSB source into nan, on only during calibration. It first carried half a unit, which shifts the output by a quarter of a code step (design notes, "Half-LSB source was a quarter of a code step"); it is now a whole unit.
     - offset_trimmed. Trimmed offset 0.42 to 0.76 mV at the three corners with no mismatch, under half an LSB, and at most 2.46 mV over the 16 mismatch runs (the clean-clone run of 9c3d4f9). The logic's bench models the source as half an LSB. Met.
   * - M2
     - The gain formula left out the npn's own emitter resistance.
     - minor
     - Gain is RL/(RE + re1 + reint), with 8 instances a side in the pair.
     - gain_max at every corner. gain_max 17.7 dB (typical), 17.7 dB (slow), 16.7 dB (fast) in the clean-clone run of 9c3d4f9. Met.
   * - M3
     - The trim span was thin at the slow corner.
     - minor
     - The bias reference resistor is rppd like RL, and the span is designed for about 140 mV at 27 C.
     - trim_span at every corner. trim_span 125.9 mV worst (slow) and 143.1 mV at most (the clean-clone run of 9c3d4f9). Met.
   * - M4
     - Forcing maximum gain by steering the control fully would raise the input pair's collector-emitter voltage.
     - minor
     - The override replaces vgc by a 0.9 V level from the bias current in an rppd string, so it stops at the vgc = 0.9 V levels.
     - vce_wake. The override follower is switched in by calh, and vce_wake covers the calibration at every corner: 1.34 V (typical), 1.33 V (slow), 1.33 V (fast) in the clean-clone run of 9c3d4f9; once cal falls the gain at 5 MHz follows vgc = 0.9 V again, 17.88, 17.83 and 16.91 dB in the wake bench. Met.
   * - M5
     - The settle window and the start-up row disagreed.
     - minor
     - The reference is designed to start within 0.4 us, and the logic holds the trim at mid code for 16 clocks, so the comparator first decides 0.875 to 0.925 us after pd falls.
     - startup bench and its goal, wake_time. In the clean-clone run of 9c3d4f9: startup 0.28 to 0.36 us over the corners, inside the 0.4 us goal, with the tail held off for about 100 ns by design, and wake_time 1.276 us at most, with the same codes as with a 20-clock window (design notes, "Settle window cut from 20 clocks to 16"). Met.
   * - M6
     - A short pd pulse could restart the bias but not the search.
     - minor
     - pd resets the logic asynchronously, with a synchronised release.
     - The logic's bench applies pd pulses of 2, 5, 30 and 65 ns starting every 7 ns over the whole wake and search (916 cases on each of the RTL and the netlist), and checks the final code against the ideal one and ready on its edge: logic.failures 0 in the clean-clone run of 9c3d4f9. The wake bench applies a 20 ns pd pulse after ready at every corner. Met.
   * - M7
     - A 0.6 V degeneration drop leaves the subtractor PMOS in triode at the fast corner.
     - minor
     - At most 0.4 V of degeneration drop (0.35 V is used).
     - hd3 and noise at the fast corner, and the subtractor operating point in the ac bench log. In the clean-clone run of 9c3d4f9 (ac bench logs): subtractor fixed part vsd 0.75 V (typical), 0.75 V (slow), 0.74 V (fast), against vsg 1.21 to 1.23 V; hd3 -62.5 to -67.4 dBc and noise 2.28 to 2.46 nV/rtHz over the corners. Met.
   * - M8
     - The supply total counted the trim DAC twice.
     - minor
     - Budget corrected.
     - supply_active. supply_active 4.67 mA at typical (the clean-clone run of 9c3d4f9). Met.
   * - M9
     - Several collector-emitter estimates were low.
     - minor
     - Tables corrected, and the wake bench sweeps vgc through mid gain.
     - vce_wake. vce_wake with vgc swept from 0.9 V to 0.1 V after the trim: 1.34 V worst (typical, the clean-clone run of 9c3d4f9), met.
   * - M10
     - CI time depends on the whole-circuit run.
     - minor
     - One wake run was timed as soon as the netlist existed, and the part after ready is kept short; the wake bench runs on KLU with a 4 ns step cap at reltol 1e-3, the trim DAC draws each bit as one device with its units' area, and the supply ramp is a bench of its own, beside the pulse bench.
     - The CI run's time, reported in the README. One wake run alone at typical took 527 s of CPU time before the second review's fixes and 523 s after them, when runs at some corners and samples still stopped early, 619 s once every run completes (clock gate and clock-edge breakpoints), and 464 s with the 16-clock settle window, KLU, a 4 ns step cap and a 2.1 us run. The clean-clone run of 9c3d4f9 took 34.6 minutes on 8 cores, over the 30 minutes aimed at. After a profile, the DAC change and reltol 1e-3 cut one run alone to 112 s, and the clean-clone runs of e6641d2 and 662a2a6 took 14.1 minutes each with both configurations at SIGNOFF PASS. Closed.
   * - C1
     - With vgc high at power-down, the converter's path from vcc through resistor, NMOS and degeneration to ground stays on.
     - serious
     - gain_control has a pdhb input, and an NMOS switch opens each converter's ground path in power-down.
     - The pd bench runs at vgc = 0.1 V and 0.9 V and prints the larger current: 0.42 uA at the fast corner at 85 C, the specification's case (the clean-clone run of 9c3d4f9). Met.
   * - C2
     - Entering power-down with the tail stopping before the PMOS sources would charge nap to vcc and put over 2 V across the input pair.
     - serious
     - The bias stops ifix and idac at once and the tail about 100 ns later; on wake the gain control starts first, the tail about 100 ns later and the subtractor and trim sources last.
     - The wake bench moves the input to vcc - 1.4 V, applies a 20 ns pd pulse and then enters power-down, inside the vce_wake window. The wake itself with the input already at vcc - 1.4 V reached 1.49 V in a hand-run of the analog blocks at the typical corner before the clamp was started ahead of the tail (D3). In the clean-clone run of 9c3d4f9 the wake bench, which wakes at vcc - 1.4 V, holds every npn at 1.34 V or less (vce_wake). Met.
   * - C3
     - A 120 mV peak differential input turns off one quad half, and nap rises toward vcc.
     - serious
     - The overload clamp cell: an sg13_hv NMOS clamp from each of nap and nan, turned on by a sense PMOS referenced one source-gate drop under rep, holds nap near rep (D5).
     - Hand-run transients of the analog blocks with a two-period burst of 120 mV peak differential: 1.69 V (typical) and 1.83 V (slow) on the input pair without the clamp. The overload bench applies the burst at maximum and minimum gain under the row vce_overload: 1.38 V (typical), 1.44 V (slow), 1.28 V (fast) in the clean-clone run of 9c3d4f9. Met.
   * - C4
     - A degenerated NMOS driven straight from vgc is dead below about 0.6 V.
     - serious
     - An sg13_hv PMOS follower lifts vgc by about the converter's own gate-source voltage, and a matched follower and converter set the reference.
     - The steps bench prints the gain at nine vgc steps and the project's row gain_steps needs a rise at every step: smallest step 0.41 dB (typical), 0.07 dB (slow), 3.01 dB (fast) in the clean-clone run of 9c3d4f9. Met.
   * - C5
     - The SAR read the decision taken before its trial bit took effect.
     - serious
     - The logic sets a trial bit on a rising edge, the comparator evaluates on the next falling edge, and the logic reads the held decision on the rising edge after (first at edge n, n + 1 and n + 2 with two clocks a bit, since the second review one clock a bit).
     - The wake bench ends on the expected code at every corner. The logic's bench models the latch's timing (it decides on the falling edge and holds until the next), with trim-to-comparator delays of 1 to 20 ns and decision delays of 0.54 to 24.5 ns, and checks every code: logic.failures 0 in the clean-clone run of 9c3d4f9; the planted fault sar_position_off_by_one, which reads each bit one clock late, is caught. Met.
   * - D1
     - 3 of 16 mismatch wake runs stopped at a clock edge. In power-down the comparator's output latch sat metastable (q = qb = 0.62 V, 78 uA from vddd), and the latch regenerated on the rising edge that clocks the flops.
     - serious
     - pd gates the comparator's latch clock and clears its output latch, so every latch has a defined power-down state. The comparator evaluates on the falling edge, half a clock after the trial code is set, and the logic reads on the next rising edge, one clock a bit.
     - Wake bench, 16 mismatch samples at typical, in the clean-clone run of 6e74db3: the power-down latch state is defined, but 5 of 16 runs, and the nominal runs at typical and fast, still stopped with "timestep too small" in the middle of a rising clock edge. The cause was Newton failing where the logic switches, with no recovery at smaller steps (design notes). With the bench's clock given a breakpoint every 0.25 ns of each edge and a gmin of 1e-11 S, every one of the 16 runs completes; in the clean-clone run of 9c3d4f9: 0.05 to 2.46 mV after the trim (worst sample 15), 2.3 to 49.8 mV before it. Met.
   * - D2
     - The corner wake runs started with 0.5 mV of output offset, so a search stuck at mid code still passed main.
     - serious
     - The wake bench's source carries 3 mV of input-referred offset from the preceding stage at every corner, so the output starts near 24 mV and a stuck trim fails the 5 mV test inside works.
     - Wake bench at each corner in the clean-clone run of 9c3d4f9: 23.7 mV before the trim, code 74, 0.76 mV after it (typical), 23.3 mV, code 75, 0.62 mV (slow), 23.7 mV, code 73, 0.42 mV (fast). Met.
   * - D3
     - Waking with the input at vcc - 1.4 V put 1.49 to 1.54 V across the input pair, because nap waited at vcc - 0.56 V while the tail pulled the pair's emitters down.
     - serious
     - rep and the overload clamp start with the reference, ahead of the tail, and the clamp pulls nap and nan to within about 35 mV of rep before the pair conducts. The wake bench wakes at vcc - 1.4 V and the pulses bench at vcc - 1.2 V and vcc - 1.4 V.
     - Hand-run wake of the analog blocks at vcc - 1.4 V: 1.17 V (typical), 1.22 V (fast), 1.20 to 1.25 V at slow, fast and slow at 85 C and 3.0 V, at both ends of the common-mode range. Pulses bench (wakes at vcc - 1.2 V and vcc - 1.4 V) at every corner in the clean-clone run of 9c3d4f9: at most 1.36 V (slow), met.
   * - D4
     - pd pulses of about 100 to 250 ns tripped the RC delay chain part-way, so the sources returned before the tail.
     - serious
     - Each delay is a capacitor charged by a copy of the reference current and emptied by pd, the reference and gain control stop only once the tail gate has fallen, and the pulses bench applies pulses of 20, 50, 100, 130, 200, 250 and 500 ns at maximum gain with every npn probed, under the project row vce_pulses, and the ramp bench a 5 us supply ramp with pd low under vce_ramp (until the CPU-time work, both were one bench).
     - In the clean-clone run of 9c3d4f9: vce_pulses 1.35 V (typical), 1.36 V (slow), 1.34 V (fast); vce_ramp 1.34 V, 1.42 V (slow) and 1.25 V. Met, above the 1.35 V design target on the slow ramp and by 14 mV in the slow pulses.
   * - D5
     - A 120 mV peak differential burst turned a quad half off, and nap rose toward vcc.
     - serious
     - The overload clamp cell: a sense PMOS from nap against a level one source-gate drop under rep, a threshold current and a diode-loaded NMOS clamp on each of nap and nan. The overload bench applies the burst at maximum and minimum gain at the lowest input common mode, under the project row vce_overload, and prints the recovery time.
     - vce_overload in the clean-clone run of 9c3d4f9: 1.38 V (typical), 1.44 V (slow), 1.28 V (fast), met; recovery within 10 mV 0.89 to 1.57 ns after the burst. Each gain level starts from a freshly loaded circuit since the fast corner's first level needed the transient fallback (design notes). Maximum gain 17.79 to 17.77 dB, noise 2.281 to 2.278 nV/rtHz and HD3 -64.74 to -64.82 dBc at typical, schematic hand runs before the clamp and with it at 16 um of clamp width, all within 0.1 dB. The comparison was not repeated with the final 40 um clamp devices.
   * - D6
     - The start-up bench judged the current only against its own final value, and the supply-ramp start against nothing.
     - serious
     - The bench prints no figure unless both final tail currents lie within 30% of the design value at that temperature (3.2 mA at 27 C, proportional to absolute temperature) and agree within 5%. The ramp start has the project row startup_ramp (at most 10 us from the start of a 10 us ramp).
     - Startup bench in the clean-clone run of 9c3d4f9: final tail current 3.17, 2.60 and 4.18 mA (typical, slow, fast) inside the window, reference start 0.28 to 0.36 us, ramp start 5.20 to 5.56 us. Met.
   * - D7
     - Power-down was entered only at vgc = 0.1 V.
     - minor
     - The wake bench sweeps vgc back to 0.9 V before its pd pulse and power-down, and every pulse of the pulses bench enters at vgc = 0.9 V, inside vce_wake and vce_pulses.
     - vce_pulses (every pulse at vgc = 0.9 V) met at every corner. The wake bench's entry is inside vce_wake: 1.34 V (typical), 1.33 V (slow), 1.33 V (fast) in the clean-clone run of 9c3d4f9, met.
   * - D8
     - The steps bench had no operating point at the fast corner, and the pd operating points failed at some crossings.
     - minor
     - Every run uses gentler gmin stepping (factor 3, 200 iterations a step), and the pd and wake benches a gmin of 1e-11 S (the wake bench with steps of 2). No bench runs a second analysis on a circuit whose operating point came from the transient fallback, because ngspice then runs it with every source at zero. The ac, steps, noise and model benches run a continued vgc sweep first and solve each of their points in a fresh circuit started from the sweep's node voltages (nodesets), refusing a point whose log shows the transient fallback, because an ac analysis after the fallback gave wrong gains (design notes, "Wrong ac gain after the transient operating point"). The pd bench solves each of its 30 points, and the overload bench each of its two levels, from a freshly loaded circuit. The idle override follower's drain in gain_control is tied, and the clamp's sense gates are held at vcc in power-down.
     - Steps bench in the clean-clone run of 9c3d4f9: smallest rise 0.41 dB (typical), 0.07 dB (slow), 3.01 dB (fast), met. pd bench at fast in the same run: 0.42 uA, 1.22 V. Crossing x4 by hand with the new pd bench: 28 of 30 points solved, 0.29 uA and 1.24 V over them, the two points with the input at vcc - 0.8 V fail with NaN node voltages and stay listed. Crossings in the Crossings document.
   * - E1
     - The comparator's npn preamplifier (40 + 40 devices, undegenerated, 40 uA tail) stayed on outp and outn after calibration and set the amplifier's HD3: -64.8 dBc (typical) and -62.5 dBc (slow) at 200 mVpp and maximum gain, against -88.9 and -86.5 dBc with its inputs on a fixed 3.06 V. Its input current (0.84 uA at 5 MHz, 79 nA at 15 MHz) in the 800 ohm loads is the mechanism (design notes, "Comparator preamplifier distortion on the outputs").
     - serious
     - The comparator runs only while cal is high: its reference is cut from icmp, its inputs are switched off the outputs, every fold, tail, cascode and base node is held at vcc and its mirrors at ground, and its latch clock and output latch are held by the complement of cal. The power-down clamps are gone.
     - hd3_after_ready (the hd3 bench with cal low and the clock running, at most -80 dBc, which the comparator left on the outputs fails at -64.8 dBc) in the clean-clone CI run of 29137dd: -92.6 dBc (typical), -90.7 dBc (slow), -95.7 dBc (fast), -96.1 dBc at ff, 0 C, 3.6 V, with the 20 MHz component below -165 dBc; met. The wake bench of the same run draws 4.46 mA after ready at typical; switching the comparator off saved 0.14 mA (signoff sim of the wake bench before and after the change). vce_wake, vce_pulses and vce_pd cover every npn of it in and out of calibration, all met.
   * - E2
     - The hd3 bench ran ac and then tran in the same circuit, refused no transient-fallback operating point and did not check its own level (203.6 mVpp at typical).
     - serious
     - benches/hd3_bench.py: each point is a freshly loaded circuit started from the vgc sweep by nodesets, a log that shows the transient fallback is refused, the tone is reset from the transient's own fundamental until the output is within 0.5 % of 200 mVpp, and a point more than 1 % off fails. The 20 MHz component is printed beside HD3.
     - hd3 bench in the clean-clone CI run of 29137dd: every corner at 200.00 mVpp, and the crossings of the Crossings document within 0.01 mVpp of it; met.
   * - E3
     - The model's gain was fitted to the core's own 5 MHz gains at three steerings, and the converter was a simulated table, so model_gain tested interpolation.
     - serious
     - See the model section of the datasheet: the converter as its own law, RE and RL from the drawn values, currents and beta from dc operating points, each fitted value printed beside its derived one, compared at vgc points that no fit used.
     - model_gain in the clean-clone CI run of 29137dd: 0.100 dB (typical), 0.098 dB (slow), 0.163 dB (fast) and 0.290 dB at ss, 0 C, 3.6 V over nine vgc points that no fit used, at most 0.5 dB; the fitted steering ideality beside the model card's is printed in each run's log and in the Model records document; met.
   * - E4
     - The model's HD3 (about -92 dBc) was 25 to 30 dB from the transistors', and the mid-gain distortion was not in it.
     - serious
     - The model's distortion, and the project row model_hd3 (model.hd3_error_db at most 6 dB over the transistor points of HD3 over the gain range, which the model bench runs).
     - model_hd3 in the clean-clone CI run of 29137dd: 3.37 dB (typical), 1.51 dB (slow), 2.27 dB (fast) and 2.80 dB at ss, 0 C, 3.6 V, at most 6 dB, with both figures printed side by side in each run's log; the stretch dynamic range from this model is 85.2 to 85.9 dB; met.
   * - E5
     - No row judged distortion below maximum gain. The datasheet's sweep had -47 dBc at +2 dB of gain (fast), and with the comparator off the points near 6 dB were at -59.1 dBc (fast, 7.1 dB) and -59.0 dBc (slow, 5.7 dB).
     - minor
     - A bench of freshly loaded points (first the hd3_gain bench, now part of the model bench, which compares the model with the same runs) and the project rows hd3_gain_range (at most -50 dBc at every vgc of 0.1 V steps with a gain of 0 dB or more) and hd3_gain_high (at most -60 dBc where the gain is 6 dB or more). Hand runs traced what dominates (design notes, "Distortion at mid gain"): the quad base nodes' impedance at the harmonic frequencies and the subtractor's loop part at nap, not the quad's ohmic resistance. The quad base bypass went from 2.4 pF to 9.6 pF a side.
     - hd3_gain_range and hd3_gain_high in the clean-clone CI run of 29137dd: worst -72.96 dBc (typical), -64.56 dBc (slow), -70.57 dBc (fast) over the points of 0 dB or more, the same points being the worst of 6 dB or more, and hd3_gain_range_slow_cold -57.46 dBc at ss, 0 C, 3.6 V (-79.05 dBc from 6 dB), where a point near 0 dB of gain had cut a quad half off at -36.4 dBc before the quad current was raised (design notes, "Quad half cut off at full-scale output near 0 dB"); met.
   * - E6
     - At ff, 0 C and 3.6 V the ac, noise and steps benches found no operating point, the hd3 bench's transient stopped and the loop bench printed -180 degrees.
     - minor
     - The command benches start their vgc sweep from the solution without self-heating (design notes, "Operating point at ff, 0 C and 3.6 V"); the loop bench refuses the transient fallback. Every short bench was run at the eight crossings of {ss, ff} x {0, 85 C} x {3.0, 3.6 V} and the two mixed-passive crossings (Crossings). Project rows hold the ac, noise, steps, hd3 and loop figures at ff, 0 C, 3.6 V.
     - Every short bench but the comparator's (unchanged, not run again) solved at the eight crossings and at x3 and x4 with the present cells (Crossings), except the pd bench at x3 (one of 30 points) and at x4 and the pulses and overload benches at x4, which stay on the pending list (x3 and x4 are not corners of the configuration). In the clean-clone CI run of 29137dd the rows at ff, 0 C, 3.6 V give 17.93 dB of gain, 1.99 nV/rtHz, a smallest step of 0.32 dB, -96.1 dBc and 90.5 degrees, which failed to solve in the clean-clone run of 15ff84a before the fallbacks of the design notes ("Operating points after the quad current was raised"). With the pd and pulses benches' node shunts (design notes, "Power-down points at the mixed-passive crossings") both solve at x3 and x4 (pd 0.237 and 0.334 uA, pulses 1.344 and 1.337 V, signoff sim of a copy of the configuration with x3 and x4 as corners, 2026-12-25), and the clean-clone CI run of ac77af6 gives the same figures at ff, 0 C, 3.6 V with the benches' starts from no start. The overload deck's last start, from the end of a supply ramp (design notes, "Overload deck at the mixed-passive crossing"), solves it at x4 too: 1.2415 V and 1.28 ns (signoff sim of a copy of the configuration with x4 as a corner, after commit 39611f7). HD3 over the gain range at ff, 85 C, 3.0 V, the one crossing whose model run had not ended, gave -57.6 dBc from 0 dB of gain and -77.6 dBc from 6 dB, model_gain 0.123 dB and model.hd3_error_db 3.48 dB (signoff sim on a5ff86d with a longer time-out, 78 minutes). Met at the eight crossings and at x3 and x4.
   * - E7
     - The trim span was taken against zero at the nominal corner only; the start-up bench loaded the bias with ideal sources; the loop bench ran only at maximum gain with cal low; the minimum-gain offset was read 50 ns after the gain step.
     - minor
     - The span from the mid-code output, also over 16 mismatch samples (project row trim_span_samples); the start-up bench loaded by the blocks as menvar_analog wires them; the loop bench at maximum gain with cal high and low and at minimum gain, printing the smallest margin; the minimum-gain offset read after 0.5 us, four time constants of the loop at minimum gain (126 ns at slow).
     - the clean-clone CI run of 29137dd: trim span 125.4 mV (slow) to 137.4 mV (fast) over the corners and 129.6 to 146.9 mV over the 16 mismatch samples (trim_span_samples); loop margins 90.5 to 91.0 degrees, the smallest of the three cases at each corner; start-up reference 0.28 to 0.37 us and ramp start 8.10 to 8.57 us with the blocks as loads; minimum-gain offset after 0.5 us at most 0.021 mV over the samples; met.
   * - E8
     - The empty dummy places of the core were not costed, .ci/run installed Python packages into the system interpreter, and the datasheet's trim-settling sentence and the timing constraints disagreed.
     - minor
     - The datasheet's matching table says what the empty places cost and why they are empty; .ci/run makes a virtual environment under build/ with the system's site packages; the datasheet and the SDC give the same 15 ns from trim to the falling edge with the delays deck's 6.2 and 13.0 ns.
     - The venv part of .ci/run in a scratch copy with an empty HOME, on the pyenv python3 and on a Debian python3 that refuses system installs (both passed, and a failed install stopped the script), and the clean-clone CI run of 29137dd with an empty HOME, SIGNOFF PASS on both configurations.
   * - F1
     - A deck bench prints figures from ngspice's transient-fallback operating point: the pd bench's first point at the fast corner (input at vcc - 1.4 V, vgc 0.9 V) sets the power-down row (0.47297 uA), the wake run of mismatch sample 10 starts from the fallback, and the pulses deck checks only that its transient reached its end. At a mixed-passive crossing with fast transistors and wcs passives, and at the fast corner with vgc held at 0.1 V, the wake's power-down operating point fails.
     - serious
     - Not mended yet: no bench may print a figure from a fallback point, and the power-down points must start from a solution that converges on its own.
     - Open, on the pending list (fallback_figures). The clean-clone CI runs of a5ff86d and df15f87 still note the fallback in the pd bench at fast and in the wake run of sample 10.
   * - F2
     - ngspice's ac analysis gives the npn13G2 self-heating term the wrong sign (191.4 ohm in ac, 152.7 ohm from the dc slope, 170.4 ohm with selft = 0, one device at 200 uA), so the 5 MHz ac gain differs from a transient tone's by -0.15 dB at maximum gain and +0.45 to +0.78 dB at vgc 0.4 to 0.5 V, and model_gain agrees with the analysis's error.
     - serious
     - Not mended yet: the model is to be compared with transient gains, and the ac-based rows listed as a tool limitation with the ac-minus-transient difference at each corner.
     - Open, on the pending list (ac_self_heating).
   * - F3
     - The datasheet's HD3 curves and its block figures other than the gain against vgc come from runs of 662a2a6, before the comparator was switched off and the quad current raised (-62 to -65 dBc at maximum gain where the product gives -90.7 to -95.7 dBc).
     - minor
     - Not mended yet: every curve and figure drawn again from the final run of the present cells.
     - Open, on the pending list (datasheet_curves). The characteristics table is from the clean-clone CI run of df15f87, and the block table's gain row from the steps bench of the clean-clone CI run of 433238c.
   * - F4
     - benches/hd3.sp is named by no configuration and keeps the old conditions (tone from the ac gain, no level check).
     - minor
     - Not mended yet: the deck is to be removed.
     - Open, on the pending list (stale_hd3_deck).
   * - F5
     - The comparator bench drives its inputs at vcc - 0.28 V, while the outputs sit at about vcc - 0.53 V at maximum gain, and measures the offset at the typical corner only.
     - minor
     - Not mended yet: the offset at the outputs' own level at each corner.
     - Open, on the pending list (comparator_common_mode).
   * - F6
     - cal rises one or two clocks after pd falls, while the comparator's reference flows only once the bias's staged start is through, about 200 ns later, so its fold, tail and cascode nodes are held by nothing until then.
     - minor
     - Not mended yet: hold those nodes until the reference flows, or raise cal later.
     - Open, on the pending list (comparator_start).
   * - F7
     - benches/model_bench.py has 1,224 lines and a 250-line main, the ac, noise, steps and hd3 benches and benches/deck_start.py import it for its operating-point starts, and it imports the hd3 bench back.
     - minor
     - Not mended yet: the starts in a module of their own, the model bench reading as extraction then comparison.
     - Open, on the pending list (bench_structure). The supply-ramp start added to benches/deck_start.py uses the same imports.
   * - F8
     - The pending item comparator_fold_state (a zero-current state of the hand-run deck's comparator after the fallback) is untraced; reading the netlist, it needs the enable switch off or the reference sink starved.
     - minor
     - Not mended yet: trace it from the deck's cal and icmp levels, or show by a bench case that the product cannot enter it.
     - Open, on the pending list (comparator_fold_state).
   * - F9
     - In a fresh clone with an empty HOME, `make wake` stops at once (no build/layout/vga_core.gds) and `make test` stops with "No module named pytest"; CI passes because .ci/run builds the layout and installs the packages itself.
     - minor
     - Not mended yet: each target builds what it needs, and the test target installs its packages as .ci/run does.
     - Open, on the pending list (readme_commands).
