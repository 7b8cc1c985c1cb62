Design notes
============

Each entry is a failure met while designing, with its cause and its fix.

Mirror diodes left off the bias port
------------------------------------

The first netlists of loop_amp and gain_control tied their reference diodes to an internal node instead of the ibias port, so the bias current never reached them. The control pair carried no current, the quad bases sat at vcc and the loop amplifier's first stage was off. The diode now sits on the ibias port in both cells. Found in a hand-run operating point of the signal path at the typical corner.

Gain range short at the typical corner
--------------------------------------

With 3.25 kohm converter loads the gain ran from -15.7 dB to +17.7 dB over the vgc range (33.4 dB), because the converter's transconductance is below 1/Rdeg: the NMOS and the follower each take part of the swing. The quad bases moved only 110 mV each way. The loads were raised to 5.7 kohm and the shared drop lowered to 3.3 kohm, which gives 190 to 210 mV each way at the quad bases and 61 dB of range at the typical corner.

Dc loop slow to settle
----------------------

With a 0.5 pF Miller capacitor the dc loop crossed unity at 1.2 MHz with 90 degrees of margin (loop bench, typical corner). Its time constant of about 130 ns left little of the 0.8 us settle window after the bias start. The capacitor was cut to 0.2 pF, which moves the crossing to 2.9 MHz (1.8 MHz slow, 3.3 MHz fast) with 91 degrees of margin.

Powered-down operating point does not converge
----------------------------------------------

The pd bench and the powered-down start of the wake bench stopped with "timestep too small" in the operating point, because many nodes float at femtoampere currents. Every simulation now runs with rshunt = 1e12 (1 Tohm from each node to ground), set once in the sign-off configuration. It adds a few nA at most to a measured supply current, which only makes the power-down figure more pessimistic.

Operating point lost at some vgc steps
--------------------------------------

The ac bench re-solves the operating point at each of nine vgc steps. At the typical corner the step at vgc = 0.6 V failed every homotopy and the run kept the previous step's gain. The node voltages went to NaN through the npn thermal nodes. Self-heating was first turned off (selft = 0) on every npn, which made the whole-circuit wake run stop at clock edges, so it stays on in the signal path and is off only in the gain-control pair and the comparator preamplifier, which dissipate a few uW. The ac bench now solves a fresh operating point (reset) for each vgc level, and the check of the gain at every 0.1 V step is a bench of its own (steps), so that a failure there cannot void the gain and bandwidth rows.

Gain flat at the top of the vgc range
-------------------------------------

With the mid level of the converter at vgc = 0.5 V, the quad bases reached 207 mV of difference at vgc = 0.9 V. The quad was then fully steered and the gain rose by only 0.003 dB between 0.8 V and 0.9 V at the slow corner. The mid level was moved to 0.6 V by the resistor string of the override, so that vgc = 0.9 V stops short of full steering (ac bench, slow corner: 0.036 dB smallest step, 72.8 dB range).

Clock node stalls the wake run
------------------------------

The first whole-circuit wake run stopped with "timestep too small, trouble with node clk". The clock and logic nets had only gate capacitance behind 200 ohm. Estimated wire loads were added on the clock input of the comparator (30 fF), the inputs of the level shifters (20 fF) and the bench's clock and pd wires.

Input pair near 1.5 V while waking
----------------------------------

In power-down the bleeds hold nap one leakage-level base-emitter drop below the quad bases, which sit at vcc, so nap waits at vcc - 0.55 V. On wake the tail sink came on at the same time as the gain control, and the pair's emitters fell to their active level before nap had left vcc - 0.55 V. A hand-run transient of the analog blocks with the input at vcc - 1.4 V (the lowest common mode of the interface) showed 1.55 V of collector-emitter voltage on the input pair 58 ns after pd fell. The bias now starts the reference and ictl at once, the tail about 100 ns later through a 10 kohm gate resistor, and the subtractor and trim sources about 100 ns after the tail. The peak fell to 1.49 V in the same run. It stays above the design target of 1.35 V, because nap still has to fall 0.35 V after the pair starts to conduct, and the case is on the pending list.

Wake run stalls at a clock edge
-------------------------------

With self-heating off in the signal path, the wake run at the typical corner stopped at 0.775 us, on a rising clock edge, with "timestep too small" in an input pair device, while every node was settled. Self-heating is back on in the signal path, and the transient's largest step is 0.5 ns.

Mismatch wake runs stop at clock edges
--------------------------------------

In the sign-off run of the clean clone, some of the 16 mismatch wake runs at the typical corner stop with "timestep too small" at a rising clock edge (for example sample 3 at 0.875 us, trouble with node clk). The nominal runs at typical, slow and fast complete. The runs that complete trim to within 2 mV. The cause was first taken to be the comparator's latch regenerating on the same edge that clocks the 16 flops. Defining the latches' power-down state did not cure it, and the mend is in "Newton lost at the middle of a clock edge" below.

Input pair over 1.35 V on wake at the low input common mode
-----------------------------------------------------------

With the input at vcc - 1.4 V, a hand-run wake of the analog blocks at the typical corner put 1.495 V across the input pair 150 ns after pd fell. In power-down the bleeds hold nap one leakage-level base-emitter drop below the quad bases, at vcc - 0.56 V, and the tail pulled the pair's emitters down to vcc - 2.09 V within 10 ns, before the pair's collector current had discharged the 2 pF or so at nap. The timing of the tail alone could not cure it, because the peak is set by where nap starts. The overload clamp now holds nap and nan within about 35 mV of rep, and rep and the clamp start with the reference, ahead of the tail, so nap is pulled to its active level before the pair conducts. The same run then peaked at 1.17 V (typical) and 1.22 V (fast), and at 1.20 to 1.25 V at slow, fast and slow at 85 C with the input at either end of its range.

Tail started before the reference had settled
---------------------------------------------

The tail and source delays were RC timers started by pd, so the tail could start while the reference, and with it ictl and the quad bases, was still rising, and a pd pulse of 100 to 250 ns left the timers part-way. Each delay is now a capacitor charged by a copy of the reference current and emptied by pd, so the tail cannot start before the reference has run for about 100 ns at its full current, and the sources cannot start until the tail has run for about 100 ns.

Quad bases released while the tail still ran
--------------------------------------------

In the first run of the pulse bench, every pd pulse lifted nap to vcc - 0.40 V with the pair's emitters still at vcc - 2.08 V, 1.68 V across the pair. The reference, and with it ictl, stopped as soon as pd discharged the tail delay, so the quad bases rose toward vcc before the tail sink had stopped. The reference and the gain control's enable now wait for an inverter that senses the tail gate below about 0.5 V, and the tail delay is emptied through a weak device, so the tail stops about 10 ns after the sources.

Clamp too slow, then ringing, then loading the gain
---------------------------------------------------

The first clamp design, a sense PMOS from nap against a reference one source-gate drop under rep, needed about 0.3 V above rep before its gate rose, and a 120 mV burst at the lowest input common mode reached 1.42 V on the pair (typical). Raising its currents fourfold held 1.24 V, but the sense device's source conductance at nap, 8 uA at rest, took 0.11 dB from the maximum gain. A version with the sense as a gate-driven NMOS pair folded through a PMOS mirror had no such loading, but with two poles inside the clamp loop it rang at about 300 MHz. The kept design senses from nap's source again at 2 uA (0.03 dB of gain), with a 5 uA threshold and a diode-loaded clamp gate, which gives one slow pole at nap.

Clamp too weak while the supply ramps
-------------------------------------

With pd low during a 5 us supply ramp, the input follows vcc - 1.3 V and is too low for the pair to conduct until vcc passes about 2.3 V, while the subtractor sources are already on. nap then rose to 1.49 V with the pair's emitters at ground. The clamp devices were widened from 16 um to 40 um so that the clamp takes the whole subtractor current in that state, which held 1.34 V. The wider gate slows the clamp, and the burst at minimum gain went from 1.35 V to 1.38 V at the typical corner.

Operating points that move with every small change
--------------------------------------------------

Fresh operating points of the whole analog circuit failed at some corners and vgc levels (steps at the fast corner and vgc = 0.2 V, pd at a crossing), and the failing point moved whenever a device or a bench element changed. Every failure named an npn13G2 with its self-heating node, usually one at zero current, and printed "The temperature limiting function received NaN". Gentler gmin stepping (factor 3, up to 200 iterations a step) cured most of them. The configuration sets it for every run, with up to 400 iterations for the first Newton solve, and the pd and wake benches add a gmin of 1e-11 S (at most 40 pA a junction). When gmin and source stepping still fail, the transient operating point ramps the supplies over 2 us in 10 ns steps, which solved the ac bench at the fast corner (runs l2_ac and l3_ac of signoff sim). No bench may run a second analysis after such an operating point ("Sweep after a transient operating point runs with the supplies at zero" below). A floating drain of the idle override follower in gain_control was tied while tracing these failures.

Shorted npn dummies in the drawn core
-------------------------------------

The first layout placed shorted npn13G2 dummies at the ends of the pair and quad rows. Extraction keeps them as devices with collector, base and emitter at gnd, so each one sits at zero current with its own thermal node, and the ac bench's operating point at the fast corner failed on exactly such a dummy. Their places are now left empty, and the substrate contacts of the npn rings are drawn only where a ring exists.

Wake run stopped at a clock edge
--------------------------------

With the comparator's latches given a defined power-down state, wake runs still stopped with "timestep too small" at rising clock edges, naming an input pair or quad npn or node clk (the nominal run at 0.375 us and samples 1, 2 and 5 at typical, in hand runs of the comparator's first fix; the run with the new bias at 1.575 us). The same deck completed with 100 Newton iterations a time point (itl4 = 100) in 523 s of CPU time, so the configuration sets it for every run. KLU for the transient lost the operating point at the start, and trapezoidal integration stopped at 0.275 us, so neither is kept.

Comparator latch metastable in power-down
-----------------------------------------

In the power-down operating point of the wake bench the comparator's output latch sat at q = qb = 0.62 V with cmp at 0.60 V, and the logic drew about 78 uA from vddd, because with s = r = 0 the NOR pair is symmetric and every dc solve lands on its metastable point. The latch then regenerated on the same rising edge that clocked the 16 flops. pd now gates the latch clock, so the regenerative latch rests in reset, and clears the output latch, so cmp is low in power-down. The comparator evaluates on the falling edge and the logic reads on the rising edge, so the two never switch together, and the search takes one clock a bit.

Sweep after a transient operating point runs with the supplies at zero
----------------------------------------------------------------------

At the fast corner the steps bench's reference sweep started at vgc = 0.1 V, where gmin and source stepping fail and only the transient operating point (optran) converges. The sweep kept that first point, and every later point had vcc, vddd and vgc at 0 V (printed from the sweep in a hand-run copy of the deck). An ac analysis after an op found the same way gave -105 dB at vgc = 0.6 to 0.8 V. Setting the supply ramp to zero between the two analyses did not restore the sources. The steps bench therefore never runs a second analysis on a circuit whose operating point came from the transient fallback: the sweep starts at vgc = 0.9 V, where gmin stepping converges, as in the ac bench, and each step's gain and operating point come from a single ac analysis whose operating point is kept (keepopinfo). The fast corner then gives nine gains and a smallest rise of 3.30 dB (signoff sim of the steps bench at fast). The same trap explains the power-down sweep at the crossing of fast transistors with wcs passives, in which the input sweep reported 5.9 uA and nap above vcc.

Clock running into the logic in power-down
------------------------------------------

With pd high the 16 flops of the calibration logic are held in reset, but they still took the 20 MHz clock, and the logic rail drew 5.96 uA in power-down against 0.013 uA with the clock stopped. The flops are now clocked through the kit's integrated clock gate (sg13g2_lgcp_1), enabled by the inverse of pd, so the gated clock stays low in power-down and its first edge after release is a whole one. The wake bench prints the logic-rail current over two clock periods in power-down.

Newton lost at the middle of a clock edge
-----------------------------------------

With the latches defined in power-down, the wake run still stopped with "timestep too small" (typical at 1.075 us, fast at 1.475 us, slow at 1.426 us with other options), every time while the rising clock edge was near mid-rail and the logic switched, naming a quad npn or node clk. The time step had been cut to 6e-22 s, so once Newton failed at such a point, smaller steps from the same start did not recover. Self-heating is not the cause: with selft = 0 on every npn the run stopped at the same edge. Each of the options below was run through the whole wake bench at the three corners (signoff sim, seven runs sharing the machine, user CPU seconds a run):

.. list-table::
   :header-rows: 1

   * - Options in the wake bench
     - Completes at
     - CPU time
   * - none (1 ns edges)
     - typical (the only corner run)
     - 757 s
   * - gmin 1e-11, abstol 1e-9, 2 ns edges
     - typical, fast
     - 683 to 737 s
   * - gmin 1e-11, trtol 1
     - all three
     - 1052 to 1093 s
   * - gmin 1e-11, abstol 1e-10, trtol 3, 2 ns edges
     - all three
     - 891 to 928 s
   * - gmin 1e-11, trtol 3
     - typical, fast
     - 767 to 803 s
   * - KLU, gmin 1e-11, trtol 1
     - slow (no operating point at typical and fast)
     - 750 s
   * - KLU, gmin 1e-11, abstol 1e-10, trtol 3, 2 ns edges
     - typical, slow (no operating point at fast)
     - 600 to 668 s
   * - gmin 1e-11, clock with a corner every 0.25 ns of each edge
     - all three
     - 630 to 666 s

The last one is kept. Its clock is the same 1 ns trapezoid, written as a repeated pwl, and each corner is a breakpoint at which ngspice restarts with a small step, so the step stays short exactly where the logic switches and long elsewhere. The gmin of 1e-11 S is needed for the power-down operating point at the fast corner, where gmin stepping, source stepping and the transient operating point all failed before.

Half-LSB source was a quarter of a code step
--------------------------------------------

The calibration's half-LSB source in trim_dac put half a unit current into nan while cal was high. A code step moves a whole unit from nan to nap, which changes the difference between the two by two units, so the source shifted the output by a quarter of a code step instead of a half. Three operating points of the analog blocks on the schematic at the typical corner (hand-run deck with the trim held at codes 64 and 65 and cal low, then code 64 with cal high) gave a code step of 2.180 mV and a shift of -0.537 mV with cal high, 0.246 of a step. The search then left the output between -0.75 and +0.25 of a step from the comparator's threshold once cal fell, instead of within half a step either side. The source is now one whole unit, so it shifts the output by half a step, and the logic's testbench models it so.

Slow tail on the trim step at the slow corner
---------------------------------------------

The first constraints of the calibration logic allowed 10 ns after the rising clock edge for a trial code to pass the level shifters and settle at the outputs. In hand runs of flow/delays.sp (ss and ff, 0 C and 85 C) the outputs came within 0.5 mV of their final value 4.4 to 5.9 ns after bit 6 switched, except at ss and 85 C, where the step that clears bit 6 took 11.1 ns because the fast part of the step is followed by a tail of about 0.5 mV that decays with a time constant of some 40 ns. At the falling edge where the comparator evaluates, 0.31 mV of it was left. The cause of the tail was not traced. The output delay of trim and cal in flow/calibration.sdc is now 15 ns, which leaves 8.7 ns of setup slack on those ports at the slow corner.

CPU time of the wake and pulse benches
--------------------------------------

The wake run is the longest item of a sign-off run, 19 times over. Each lever below was measured with `time signoff sim signoff/menvar.toml wake --corner tt --samples 0`, one run beside at most five others on the machine, and each kept the figures of the run before it (code 74, 0.764 mV trimmed, 17.88 dB, 1.351 V):

.. list-table::
   :header-rows: 1

   * - Wake bench
     - CPU time
   * - 0.5 ns step cap, 3.05 us
     - 619 s
   * - 1 ns step cap
     - 546 s
   * - 2 ns step cap
     - 514 s
   * - 2 ns step cap, 2.85 us (one tone period, a shorter gain sweep and power-down section)
     - 487 s, kept
   * - as above, with the logic's clock gate also closed by ready
     - 496 s
   * - as above, with the clock's breakpoints only at the middle of each edge
     - 480 s
   * - 2 ns step cap, 2.25 us, with the 16-clock settle window (next note)
     - 460 s

The time is spent at the clock edges, where the four breakpoints of each edge restart the step small, so neither a longer step between edges nor a quieter logic after ready gains much. Closing the clock gate once ready is high did not shorten the run and is not kept. Fewer breakpoints saved 1.5%, too little to give up the edge form that carried every corner through. The pulse bench's transient (7.4 us, analog blocks only) gave the same largest npn voltage with a 5 ns step cap as with 1 ns (1.3548 against 1.3546 V at typical, 1.4164 against 1.4166 V at slow) in 297 s in place of about 410 s, so it runs with 5 ns.

Wrong ac gain after the transient operating point
-------------------------------------------------

The model bench's first runs took each vgc point's gain from one ac analysis in a freshly loaded circuit, as the steps bench does. At the fast corner the point at vgc = 0.8 V gave 11.28 dB, while 0.78 V and 0.82 V gave 12.46 dB and 14.59 dB. Its operating point had come from the transient fallback, and its nets agreed with the continued sweep within a few microvolts, yet the same point started from the sweep's node voltages (nodesets), which converges without the fallback, gave 13.73 dB. At 0.82 V, where gmin stepping converges and gives 5.366, forcing the transient fallback (gminsteps = 0, srcsteps = 0) gave 5.220 at the same node voltages. At the typical corner with the clock input held low, vgc = 0.8 V gave 16.54 dB after the fallback against 17.32 dB without it. The ac analysis after such an operating point is therefore not to be trusted, even within the same analysis. The model bench now starts every fresh operating point from a continued sweep by nodesets and refuses a point whose log still shows the transient fallback. The ac, steps and noise benches had relied on the fallback at the fast corner (the minimum gain of the ac bench, four of the nine steps, and the noise point) in the clean-clone run of c5530f2, and they now solve their points in the same way. At the fast corner the gain range moved from 91.32 to 87.33 dB and the smallest gain step from 3.30 to 3.01 dB (signoff sim of each bench). With the half-LSB source made a whole unit, the sweep's first point at the fast corner needed the fallback with the clock input held high, so the sweep is tried with the clock held low next.

Quad steering swept on one side
-------------------------------

The model bench first swept ctlp alone with ctln fixed. The quad's emitters follow the higher base, so nap rose with ctlp, and at the fast corner the subtractor's output resistance at that nap level fell to 0.9 kohm (against 14.7 kohm where nap sits in the circuit), which bent the steering law and the gain at full steering. The bases are now moved apart about the converter's common mode, as the converter moves them.

Comparator input current on the loads at the fast corner
--------------------------------------------------------

With the quad steered off, the outputs sit within 3 mV of vcc, and at the fast corner the comparator's input devices draw 4.1 uA from the loads (35 nA with the outputs at mid swing, 62 nA at most at the typical corner). At deep steering that current is thousands of times the quad's own load current, so the model bench senses it at the comparator's inputs and takes it off before fitting the steering law, and it weights each point by how well its share is known.

Model distortion below the transistors'
---------------------------------------

The model's third harmonic at 200 mVpp out and maximum gain is about -92 dBc at the three corners (model bench logs), while the hd3 bench gives -62.5 to -67.4 dBc on the transistors. The model holds the degenerated pair, the quad and the sources' output resistance at the quad's emitters, and none of them comes near the transistors' figure, so the distortion that dominates in the circuit is outside the model. Its source was not traced. The model's HD3 records and its dynamic range (a stretch row) are optimistic by that margin, and the datasheet's HD3 curves come from transistor-level sweeps instead. The gap was the comparator's preamplifier on the outputs (note "Comparator preamplifier distortion on the outputs"), which the model did not hold. With the comparator off after calibration the transistors give -87 to -92 dBc at maximum gain, and the model, now with the pair's compression, the quad base drive, the current drawn at nap and nan and the dc loop's common-mode response, is within 1.3 to 5.5 dB of them over the gain range (signoff sim of the model bench at tt, slow and fast, 2026-12-24).

Settle window cut from 20 clocks to 16
--------------------------------------

The logic first held the trim at mid code for 20 clocks after the release, so the comparator's first decision came 1.075 to 1.125 us after pd fell and ready 1.45 to 1.50 us after it, while the architecture's wake budget gives the settling 16 clocks. With SETTLE at 16 the first decision comes 0.875 to 0.925 us after pd falls and ready 1.25 to 1.30 us after it, and the wake bench's transient is 2.25 us long instead of 2.85 us, with the tone, the gain sweep and the power-down section moved up by the same 0.4 us less a shorter gap after ready. signoff sim of the wake bench without mismatch ended on the same codes as with 20 clocks: 74 at typical (0.764 mV after the trim, as before), 75 at slow (0.616 mV against 0.62 mV) and 73 at fast (0.405 mV against 0.40 mV, with the operating point of the next note), ready 1.276 us after pd fell at every corner. The run at typical took 460 s of CPU time (user seconds from /usr/bin/time, beside two other wake runs and three HD3 sweeps), against 487 s. The logic's testbench models a comparator that gives the wrong decision for the first 800 ns after pd falls, so a search that started early would fail it.

Power-down operating point lost at the fast corner with the 16-clock logic
--------------------------------------------------------------------------

With the 16-clock logic (70 cells in place of 71) the wake bench's power-down operating point at the fast corner failed again: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with NaN node voltages. Hand runs of that operating point alone (op in place of the transient, the run folder's netlist) converged with gmin 1e-12 S or with gmin stepping by factors of 2 (from gmin 1e-11 S), and failed with gmin 1e-10 S, and with gmin 1e-11 S, 2000 iterations and 50 gmin steps. The bench keeps gmin at 1e-11 S, so its transient is the one measured before, and steps gmin by factors of 2, which changes only how the operating point is searched. The same operating point with mismatch at the fast corner, which no sign-off run uses, still failed in 6 of 8 samples with factor 2 and in 5 of 9 with gmin 1e-12 S (signoff sim of op-only copies of the bench, samples 1 to 9); at typical and slow every one of 16 samples converged with gmin 1e-12 S.

Overload bench lost at the fast corner after the half-LSB change
----------------------------------------------------------------

In the clean-clone run of 39362b2 the overload bench gave no figure at the fast corner: the run at vgc = 0.9 V, whose operating point only the transient fallback found, completed (1.20 V at most, 0.89 ns recovery), and the run at vgc = 0.1 V that followed in the same circuit stopped at 0.6 ps with "timestep too small" on a quad npn. It is the trap of "Sweep after a transient operating point runs with the supplies at zero". The bench had passed at every corner before the trim DAC's half-LSB source became a whole unit, which moved the operating point at vgc = 0.9 V onto the fallback. Each level now starts from a freshly loaded circuit (reset), as in the pd bench, and both levels complete at the fast corner: 1.2825 V at most and 0.89 ns recovery (signoff sim of a copy of the bench with reset). Running the two levels in the other order also completed, with the same figures, and was not kept, because it would fail again whenever the fallback moves to the first level.

CPU time of a whole sign-off run
--------------------------------

The clean-clone run of 39362b2 took 35.6 minutes, 1943 s of it in the specification's benches, whose runs add up to 13,900 s on 8 cores: 9,190 s in the 19 wake runs, 1,310 s in the pulse bench and 930 s in the pd bench (times of the run folders). The pulse bench started last and ended 200 s after every other run. Each lever below was run through signoff sim of a copy of the bench, five to eight runs sharing the machine, so the times are comparable within a group only:

.. list-table::
   :header-rows: 1

   * - Bench and change
     - Wall time of one run
     - Figures
   * - wake at typical, 2 ns step cap (five runs sharing)
     - 513 s
     - code 74, 0.7643 mV
   * - the same, 4 ns step cap
     - 497 s
     - code 74, 0.7643 mV
   * - the same, KLU
     - 427 s
     - code 74, 0.7643 mV; slow and fast unchanged
   * - the same, KLU and 4 ns step cap
     - 384 s
     - code 74, 0.7643 mV; slow, fast and two samples at each complete
   * - pulse bench at typical, as it was (five runs sharing)
     - 391 s
     - 1.3548 V
   * - the same, KLU
     - 295 s
     - 1.3548 V; slow 1.4172 V against 1.4166 V, fast 1.3415 V
   * - wake, KLU, 4 ns step cap and a 2.1 us run (pd falling at 0.1 us, the trimmed offset over one clock period), eight runs sharing
     - 357 to 370 s
     - codes 74, 75, 73 and 0.761, 0.616, 0.420 mV
   * - pulse bench without its supply-ramp copy, KLU, eight runs sharing
     - 131 to 158 s
     - 1.3548, 1.3635, 1.3415 V
   * - supply-ramp copy as its own bench (ramp), KLU
     - under 30 s
     - 1.3373, 1.4165, 1.2506 V

In the clean-clone run of 9c3d4f9, with eight wake runs sharing the machine, the wake runs took 420 to 520 s each, little less than the 445 to 525 s of the run before, and the specification's benches 1821 s. One wake run alone at typical took 464 s of CPU time (user seconds, /usr/bin/time, signoff sim). Run side by side on a machine busy with three HD3 sweeps and the model bench, the deck before these changes (SPARSE, 2 ns step cap, 2.25 us) took 644 s and the kept one 516 s. The same deck's time thus moved by up to a quarter with the load beside it, and the levers' effects are not resolved better than that.

All of these are kept: the wake bench runs on KLU with a 4 ns step cap over 2.1 us, and the supply ramp, which was a second copy of the analog blocks in the pulse bench's 7.4 us transient, is its own bench under the project's row vce_ramp, with the same 1.5 V limit. KLU is used for no .noise analysis. The mismatch samples at the fast corner, which no sign-off run uses, still lose the power-down operating point in some samples with KLU as without it.

HD3 sweep points lost after the ac analysis
-------------------------------------------

The datasheet's HD3 sweep (doc/plots/hd3_sweep.sp) takes each point's drive from an ac analysis and then runs a transient in the same circuit. At the fast corner the points at vgc = 0.75, 0.7 and 0.6 V, and at typical the point at 0.5 V, stopped at 0.3 ps with "timestep too small" on a quad npn (signoff sim of the sweep at 39362b2), the trap of "Sweep after a transient operating point runs with the supplies at zero". The transient now runs in a freshly loaded circuit (reset, then the gain level and the drive set again), and every point of the three corners was measured (signoff sim at 9c9e695), except the one that the sweep leaves out for a drive above 0.2 V a side.

CPU time of the wake bench from a profile
-----------------------------------------

A profile of one wake run at typical (perf, 60 s of the run) put 61% of the time in the PSP model's evaluation and another 14% in the maths library that it calls, so the run's cost follows the number of MOS devices and the number of Newton iterations. The circuit had 1315 MOS devices: 860 in the calibration logic (512 of them in its 16 flops), 154 in the trim DAC and 301 in the other analog blocks. The logic's cells are the kit's and stay as they are.

The trim DAC drew every unit as its own PMOS over its own rhigh resistor. The kit's mismatch model scales the PMOS threshold and current factor and the rhigh sheet resistance with the inverse root of the area (an operating point of 40 unit devices and 40 devices of 16 units each gave 3.3% and 0.83% for the PMOS current, 1.08% and 0.25% for the resistor's), so a bit drawn as one PMOS of n unit fingers over one resistor of n unit widths has the spread of n separate units. Each resistor's width is n times the unit's effective 0.46 um plus the kit's 0.04 um, so the ratios stay binary. The DAC now has 26 PMOS and 9 resistors in place of 153 and 136.

Each lever was run by hand on copies of the run folder's deck, five runs sharing the machine (user seconds from /usr/bin/time):

.. list-table::
   :header-rows: 1

   * - Wake deck at typical
     - CPU time
     - Time points
     - Figures
   * - as it was
     - 316 s
     - 7998
     - code 74, 0.7612 mV, 17.878 dB, 1.3391 V
   * - trim DAC with one device a bit
     - 280 s
     - 8005
     - code 74, 0.5300 mV, 17.878 dB, 1.3403 V
   * - reltol 1e-3 in place of 1e-4
     - 152 s
     - 4005
     - code 74, 0.7610 mV, 17.877 dB, 1.3393 V
   * - clock as a plain trapezoid, no corners within the edges
     - 332 s
     - 7514
     - code 74, 0.7611 mV, 17.877 dB, 1.3391 V
   * - trapezoidal integration in place of gear
     - 247 s
     - 6128
     - code 74, 0.7610 mV, 17.878 dB, 1.3390 V

The trimmed offset moves with the DAC change because each bit's current is a little different, and stays within the same code. With both the DAC change and reltol 1e-3, signoff sim at the three corners (six runs sharing the machine) took 154, 154 and 174 s a run and ended on codes 74, 75 and 73 with 0.530, 0.502 and 0.616 mV after the trim; trapezoidal integration on top of that gave 140 to 144 s with the same figures and a 1.3 uV undershoot on the logic's low outputs, and is not kept. The 16 mismatch samples at typical, eight sharing the machine, took 145 to 182 s each, all completed, and trimmed to 1.97 mV or less (sample 4) from 1.9 to 49.6 mV. One wake run alone at typical took 112 s of CPU time (signoff sim under /usr/bin/time), against 320 s for the run before the change on the same day. The specification's other benches keep reltol 1e-4 from the configuration. The vmax warnings of the rhigh and rppd models that appear during the operating point's gmin steps with reltol 1e-3 are warnings of the iteration, not of the solution, and the pd bench prints the same ones at 1e-4.

HD3 bench lost at the fast corner after the DAC change
------------------------------------------------------

With the trim DAC drawn as one device a bit, the hd3 bench gave no figure at the fast corner in a clean-clone run of c056f84: gmin stepping from the configuration's 1e-12 S, true gmin stepping and source stepping all failed for the ac analysis's operating point, the transient operating point solved it, and the transient that followed in the same circuit started with every source at zero and stopped at 0.3 ps on a quad npn, the trap of "Sweep after a transient operating point runs with the supplies at zero". Hand runs of that operating point alone (the run folder's deck) failed the same way with gmin stepping by factors of 2, with gmin 1e-12 S and with 1e-11 S stepped by factors of 2, and converged by dynamic gmin stepping with gmin 1e-11 S at the configuration's factor of 3, at every corner. The bench then set gmin 1e-11 S, as the wake and pd benches do, and signoff sim at the three corners solved every operating point without the transient fallback and gave -64.85, -62.50 and -67.40 dBc at 203.6 mVpp, the figures of the runs before the DAC change.

With the DAC's bit-node wire loads restored, which changes no dc solution but the matrix the solver pivots, the clean-clone run of f82c95a lost the same operating point at the fast corner in the hd3 bench again, and in the loop bench, whose two ac analyses then ran with every source at zero and printed a margin of -180 degrees. Op-only hand runs of the hd3 deck at the fast corner show that the npn self-heating makes this operating point hard: with selft = 0 on every npn it converged at once with no stepping, while with self-heating on, the direct solve failed and gmin stepping converged or failed by chance with the starting gmin, the stepping factor and the solver (gmin 1e-10 S, 1e-12 S by factors of 1.5, and 1e-11 S with 20 true gmin steps all fell back to the transient operating point; 1e-11 S by factors of 10, and 1e-11 S on KLU, converged). Setting selft = 0 on any one group of npn devices (pair, quad load side, quad dump side, replica, control pair) did not cure it. Each of the six op-only runs of the hd3 and loop decks at the three corners converged with gmin 1e-11 S stepped by factors of 10, and both benches now use it. signoff sim of both at the three corners solved every operating point without the fallback: -64.85, -62.50 and -67.41 dBc, and 91.25, 91.02 and 91.49 degrees. The operating point at the fast corner stays sensitive to small changes, and a solve that does not rest on the stepping's luck (a start from nodesets, as the command benches have) is the lasting cure.

Trim step measured through the comparator's kickback
----------------------------------------------------

After the DAC change, flow/delays.sp by hand at ss and 85 C gave 25.8 ns for the outputs to come within 0.5 mV after bit 6 cleared, against 11.1 ns before. The deck took the last time the output was outside 0.5 mV up to the next step, so it counted the kickback of the comparator's own falling edge (at 105.5 ns the output was 0.35 mV from its final value, at 106 ns 0.45 mV, and the band was left between time points). The deck now stops looking at the falling edge where the comparator evaluates. With the bit-node wire loads restored (next note but one), the same runs on the cells of f958f78 gave 6.2 ns (ss, 0 C), 13.0 ns (ss, 85 C), and 5.2 to 5.6 ns (ff), with 0.33 mV of the slow tail left at that edge at ss and 85 C, against 0.31 mV before. 13.0 ns is inside the 15 ns output delay of the timing constraints.

Second operating point of the comparator's fold
-----------------------------------------------

In the same hand runs at ff and 85 C, the deck's own comparator (biased by a plain NMOS mirror from a 10 uA source) made no decision. Its operating point had come from the transient fallback, which ramps the supplies, and it sat with xp and xn at 3.53 V, the pair's tail at 2.90 V and the fold's loads at 4 mV: the power-down clamps xmqp and xmqn, diode-connected from xp and xn to the tail, carried the whole tail current, the npn pair was held off at 0.42 V of base-emitter voltage, and the fold sources were in triode. The comparator inside the analog blocks of the same run sat in its working state (xp 2.92 V, tail 2.71 V). Forcing the transient fallback on the cells as they were before the DAC change (gminsteps and srcsteps at 0) gave the same second state, so it is older than that change. Every wake bench run reaches the working state, but no bench shows that the comparator cannot enter the second one after a supply ramp with pd low. It stays on the pending list (comparator_fold_state) for the comparator's next revision, where a clamp that cannot conduct at the active tail voltage, or a start-up check in the ramp bench, would close it. The clamps were removed with the comparator's enable (next note but one), but the deck's own comparator still made no decision at ff and 85 C after the same fallback (hand run on the cells after 3a29068, with cal held high): the pair at 0.44 V of base-emitter voltage, xp and xn at 3.53 V, the reference diode's node at 3.09 V and its degeneration dropping 3.5 mV, so the reference carried about a tenth of a microampere although the deck's sink is set for 10 uA. The comparator inside the analog blocks of the same run was in its working state. The cause is not traced, and the item stays on the pending list.

Wire loads of the DAC's bit nodes dropped with the merge
--------------------------------------------------------

The DAC with one device a bit was first committed without the 10 fF wire load estimates on the bit 6, 5 and 4 nodes, which the unit-cell DAC had carried, and the runs of the note "CPU time of the wake bench from a profile", the clean-clone run of e6641d2 and the first hand runs of flow/delays.sp on it ran without them. They are back, and the figures in the README, the datasheet and the timing constraints are from runs with them.

CPU time of the wake run by block, from stand-ins
-------------------------------------------------

After the DAC merge and reltol 1e-3, one wake run at typical still takes about 110 s of CPU time alone and 170 to 192 s on a shared machine. To find where the time goes, the run folder of signoff sim of the wake bench at tt (cells of commit 1abdcc8) was copied and run by hand with `ngspice -b`, as it is and with one block at a time replaced by its simplest stand-in, two runs at a time beside up to five other simulations on the 8 cores (user seconds from /usr/bin/time, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Wake deck at typical
     - CPU time
     - Time points
     - Figures
   * - as it is, three runs
     - 170, 183, 192 s
     - 4591
     - code 74, 0.530 mV, ready 1.2761 us
   * - logic as a state machine, two runs
     - 46, 46 s
     - 4402
     - code 74, 0.530 mV, ready 1.2769 us
   * - trim DAC as ideal switched current sources, two runs
     - 172, 187 s
     - 4579
     - code 74, 0.746 mV, ready 1.2761 us
   * - comparator as an ideal comparator and latch, two runs
     - 135, 135 s
     - 4027 to 4050
     - code 74, 0.531 mV, ready 1.2761 us
   * - all three stand-ins together
     - 17 s
     - 3693
     - code 74, 0.746 mV, ready 1.2769 us

The logic's stand-in is an XSPICE d_state machine with the 401 states of rtl/calibration.sv (synchroniser, settle count, successive approximation, cal and ready), clocked by the rising clock edge and reset by pd through adc_bridge, and driving the nine outputs through dac_bridge with 0.2 ns edges. The DAC's stand-in keeps the reference PMOS and its rhigh as the bias cell's load and steers B-source copies of that current, 2^k eighths of it for bit k and one eighth for the half-LSB source, into nap or nan by the level-shifted bit pair. The comparator's stand-in keeps its bias diodes and wire loads and feeds the sign of outp - outn into an XSPICE D flop clocked by the falling clock edge, reset by pd, with 0.8 ns clock to output (in the second run the sign passes a single 0.6 V threshold instead of 0.5 and 0.7 V, with the same figures). ngspice lowers trtol from 7 to 1 for the whole circuit whenever it contains XSPICE devices, so these decks set xtrtol to 7 to keep the bench's own time step control.

The logic takes three quarters of the run. Its 70 cells hold 860 of the circuit's 1188 MOS devices, and without them the run kept nearly every time point and took a quarter of the time, so the cost is the evaluation of the logic's devices at every time point, although they switch only at the clock edges. The comparator (84 MOS devices and 80 of the circuit's 116 npn13G2) takes about a quarter, part of it through the 13% more time points at its latch's decisions. The trim DAC, at 27 devices since the merge, costs nothing that these runs resolve, because the runs as it is spread by 13% on the shared machine. Its ideal ratios move the trimmed offset within the same code. With all three replaced, the rest of the circuit takes 17 s.

The logic is the only large lever left, and it is not used. The specification asks for the wake on transistors with the logic, and the state machine models the RTL, not the synthesised netlist that is signed off, so it would not check the cells that are built. The comparator's cost was measured on the revision that stays on after calibration, and its next revision was not profiled.

Comparator preamplifier distortion on the outputs
-------------------------------------------------

With the comparator on outp and outn after calibration, the hd3 bench gave -64.8 dBc at typical and -62.5 dBc at slow (maximum gain, 200 mVpp), and -88.9 and -86.5 dBc with only the comparator's inputs moved to a fixed 3.06 V. A hand run of the hd3 deck at typical on the cells of 1abdcc8, with zero-volt sources in the comparator's inputs, gave the cause. The 40 + 40 undegenerated npn of the preamplifier switch fully over the 100 mV peak of the output, so their base current and base charge follow a limited waveform. The differential input current was 0.84 uA at 5 MHz with 79 nA at 15 MHz, and 79 nA in the 800 ohm loads gives 63 uV, against the 58 uV of third harmonic at the output. The latch's kickback is not the cause (the 20 MHz component was -101 dBc with the clock running).

The comparator now runs only while cal is high. Outside calibration a PMOS switch cuts its reference from icmp, PMOS switches open its inputs, and every fold, tail, cascode and base node is held at vcc, so it draws no current and its npn sit at zero bias. The latch clock and the output latch are held by the complement of cal. The power-down clamps from the fold nodes to the tail are gone, because no node of the pair can now be lifted while its emitters fall. signoff sim of the hd3 bench at tt on 3a29068 gives -89.3 dBc, and the wake bench at tt draws 4.529 mA after ready against 4.668 mA before (signoff sim on 3a29068 and the clean-clone run of 662a2a6), so the comparator off saves 0.14 mA.

Distortion at mid gain
----------------------

With the comparator off the outputs, HD3 at maximum gain fell to -85 to -89 dBc, but the points of 0.1 V steps near 6 dB of gain stayed near -59 dBc: -59.08 dBc at vgc = 0.7 V (7.1 dB) at the fast corner and -59.0 dBc at 0.5 V (5.7 dB) at slow (signoff sim of the hd3_gain bench on 3a29068). Hand runs of the point at the fast corner, each a copy of the bench's tone deck with one change, gave:

.. list-table::
   :header-rows: 1

   * - Change at vgc = 0.7 V, fast corner
     - HD3 (dBc)
   * - none, extracted core and schematic core
     - -59.2, -59.1
   * - quad bases driven by ideal buffers of ctlp and ctln
     - -61.4
   * - quad instances doubled, replica doubled so the quad current stays
     - -60.1
   * - self-heating off in the core
     - -57.6
   * - overload clamp disconnected from nap and nan
     - -59.8
   * - 3 pF more on nap and on nan
     - -56.9
   * - 20 kohm between nap and nan
     - -58.1
   * - 90 uA of ideal dc current into nap and into nan
     - -63.9
   * - quad base bypass 2.4 pF raised to 9.6 pF, and to 21.6 pF
     - -62.1, -62.8

The quad's ohmic emitter and base resistance is not what dominates (doubling the quad moves 1 dB), and neither the clamp nor self-heating does. Two parts are sensitive. The impedance of the quad's base nodes at the harmonic frequencies, where the sum of the base currents on ctlp and on ctln carries the quad's even and third order, is one. The subtractor's loop part at nap is the other: at the fast corner its steering device xmap is 0.10 V above its saturation voltage and its source xmlp 0.05 V, and 90 uA taken off the loop part by an ideal source gave 4.8 dB. Widening the steering devices or lowering their reference lost the loop's range or its operating point in these runs, so that part was left as it is. The bypass went from 2.4 pF to 9.6 pF a side (80 um square cap_cmim), which holds 1.1 kohm at 15 MHz and gives -61.91 dBc at fast (7.1 dB), -60.10 dBc at slow (5.7 dB) and -67.01 dBc at typical (8.8 dB), in signoff sim of the hd3_gain bench on the working tree after 3a29068. The control path's time constant rises from 17 ns to 67 ns, well inside the 0.8 us before the first trial.

Operating point at ff, 0 C and 3.6 V
------------------------------------

At the fast transistors with 0 C and 3.6 V the command benches' vgc sweep found no first point: dynamic and true gmin stepping and source stepping failed and the transient operating point stopped on a quad npn. The same deck with self-heating turned off in every npn converged at once, and its node voltages as nodesets then let the true operating point converge with the configuration's own settings. The sweep now always starts that way, from a copy of the sign-off netlist with selft = 0 added to every npn instance.


Trim bench read an output with its supplies at zero
---------------------------------------------------

In signoff sim of the trim bench with 16 samples at tt (cells of 1abdcc8), sample 12 found its code-127 operating point only through the transient fallback, and the next operating point in the same circuit ran with its sources at zero and printed -1.3e-73 mV at code 0, a span of 8.47 mV. Solving each code in a fresh circuit with gmin 1e-11 S stepped by factors of 10 then failed samples 2 and 4 at code 64, and on the cells with the 9.6 pF bypass the typical corner's code 0 failed every stepping and the fallback. The bench now settles codes 64, 127 and 0 in one transient that starts with the supplies at zero and ramps them over 2 us, and averages each output at the end of a 1 us hold. It gives the operating points' outputs at all three corners, completes all 16 samples and takes about 14 s a run. The span is taken from the mid-code output, and the side from code 64 to code 127 is the smaller one, by about 2.8 mV, at every corner.

Offset at minimum gain read before it settled
---------------------------------------------

The wake bench read the offset 50 ns after vgc reached 0.1 V, under one time constant of the dc loop at minimum gain (unity gain at 1.26 MHz at slow in the loop bench, 126 ns). In hand runs of two mismatch samples at tt that window read 9 to 10 % above the settled offset, which was reached about 150 ns after the step. vgc now holds 0.1 V for 0.5 us, about four time constants, and the offset is read over the last clock period of the hold, which added 1.4 % to the run's CPU time.

Start-up bench stalled with the blocks as loads
-----------------------------------------------

With every bias output loaded by the block that uses it, in place of ideal sources, the start-up bench's wake at the slow corner stopped at 0.42 us (timestep too small, on a core npn) with the default solver. KLU, as in the ramp and wake benches, completes it. With the input following vcc - 1.3 V, the tail reaches its current only once the ramp gives the core headroom, so the ramp start rose from 5.35 us to 8.27 us at tt (signoff sim of the start-up bench, 8.56 us at slow, inside the 10 us of the startup_ramp row).

Wake bench's power-down operating point with the comparator off
---------------------------------------------------------------

With the comparator switched off outside calibration, the wake bench's first operating point, in power-down, failed at the fast corner: gmin stepping from 1e-11 S by factors of 2, true gmin stepping, source stepping and the transient fallback all failed, with singular-matrix warnings at the comparator's tail mirror gate. Pull-downs on that gate and on the load sinks' gate, so that no node of the unpowered comparator is left without a dc path, did not cure it alone. Op-only hand runs of the run folder's deck converged with gmin stepping by factors of 10 (with KLU) and by factors of 2 on the default solver, and failed with gmin 1e-12 S and with factors of 3. The bench steps by factors of 10, and signoff sim of the wake bench at tt, slow and fast then gave codes 74, 75 and 73, ready at 1.276 us, and trimmed offsets of 0.54, 0.50 and 0.64 mV. This operating point rests on the stepping, as the notes on the hd3 bench say, and a start from a solution without self-heating, as the command benches now have, would be the lasting cure for the deck benches too.

Start-up bench at the slow corner after the comparator's pull-downs
-------------------------------------------------------------------

Once the comparator's tail and load mirror gates were pulled down outside calibration, the start-up bench's wake at the slow corner stopped at 0.418 us (timestep too small on a core npn) on KLU as well. Hand runs of the run folder's deck with the default solver, with reltol 1e-3 and with gmin 1e-12 S stopped at the same point, and 200 iterations a time point with a charge tolerance of 1e-15 C completed it. signoff sim of the bench with that setting gives 0.316, 0.371 and 0.280 us for the reference and 8.27, 8.55 and 8.07 us for the ramp start at tt, slow and fast.

ngspice's ac analysis and the npn self-heating
----------------------------------------------

In an ac analysis the self-heating of npn13G2 enters with the opposite sign to its dc and transient solutions. For one Nx=1 instance at 200 uA and 1 V of collector voltage (tt), the emitter impedance is 191.4 ohm in ac at 100 Hz, 152.8 ohm from a 100 kHz transient, and 170.2 ohm with selft = 0 (hand runs of one device). The thermal pole is near 30 MHz, so the 5 MHz gains of the ac benches carry the error, and at tt the quad reads 13.1 ohm in ac against 7.0 ohm from its dc law. The model takes the quad's and the pair's resistance at 5 MHz from ac runs of one device and of the pair alone, so that it is compared with the ac gains on the same terms, and its distortion uses the dc law.

Third harmonic where the quad halves share their current
--------------------------------------------------------

The model bench's runs found the dc loop to be the largest part of the mid-gain HD3. The second harmonic common to both halves' emitter swings reaches the loop amplifier, which averages nap and nan, and the loop's sources answer it with an admittance of 3.6 mS at 10 MHz at the fast corner. That common current mixes back into the steering (fast, vgc = 0.7 V: -61.9 dBc on the transistors, -61.6 dBc in the model, -67.8 dBc in the model without the loop). This agrees with the hand runs of "Distortion at mid gain", where a dc current into nap, which moves the loop part's operating point, changed HD3 by 4.8 dB. Lowering the loop's common-mode admittance near 10 MHz is the lever, and it was not attempted.

Deck benches' operating points at the crossings
-----------------------------------------------

At three crossings a deck bench found no first operating point: the pulses bench at ff, 85 C, 3.0 V, the overload bench at ff, 0 C, 3.6 V and the loop bench at ss, 85 C, 3.6 V. Gmin and source stepping failed and the transient fallback stopped. The loop and overload decks now run through benches/deck_start.py, which solves the deck's circuit once with the self-heating of every npn off, as the command benches' sweep does, and runs the unchanged deck with those node voltages as nodesets, refusing the transient fallback. In op-only hand runs at the overload crossing, gmin of 1e-11 S stepped by factors of 2, 3 or 10, with or without KLU, solved vgc = 0.9 V but never 0.1 V, and at the loop crossing gmin from 1e-12 to 1e-10 S with factors of 2 to 10 failed. The pulses deck starts in power-down, where even the circuit without self-heating needs the fallback on KLU, and there gmin of 1e-11 S stepped by factors of 10 on the default solver converges directly, so the deck sets that in place of KLU.

Operating points at the mixed-passive crossing
----------------------------------------------

At the fast transistors with wcs passives and bcs hbt (crossing x4 of the Crossings document) the noise bench's vgc sweep failed at its first point even when started from the solution without self-heating: gmin and source stepping failed at once, after ngspice reported a NaN in the npn temperature limiting. In op-only hand runs of that run folder's deck, the solution with the self-heating at half its value converged from the cold one, and the true operating point then converged from the half-heated one, but only with the npn thermal nodes left out of the nodesets. With the thermal nodes set, from either start, it failed as before. A freshly loaded point at vgc = 0.1 V of the steps bench then failed from the sweep's node voltages and from the half-heated solution, and converged from a further step at three quarters of the self-heating. The benches now start from the cold solution, then 0.5 and 0.75 of the self-heating, give the true circuit nodesets on every node but the thermal ones, and start a point that fails from the sweep once more that way. With the larger quad current the fast corner's vgc = 0.1 V point needed the transient fallback from the sweep's node voltages, and converged directly with gmin from 1e-11 S stepped by factors of 10, as the loop and pd decks already had, so the command benches' decks now carry that stepping too.

Quad half cut off at full-scale output near 0 dB
------------------------------------------------

At ss, 0 C, 3.6 V the vgc = 0.5 V point fell at 0.82 dB of gain and gave -36.4 dBc at 200 mVpp out. For that output the input is about 180 mVpp, and the pair's signal current, about 0.5 mA peak through its degeneration, exceeded the quad half current of 0.31 mA at that corner, so a quad half cut off on every cycle (1.5 uA at its lowest). Any corner has such a gain somewhere between 0 and about 3 dB, and the 0.1 V grid of the three sign-off corners only happened to miss it. Hand runs of the sign-off tone deck at that corner, with the cells changed in a copy:

.. list-table::
   :header-rows: 1

   * - Change
     - Quad half
     - HD3 at vgc 0.5 V
     - HD3 at the gain held near 0.7 dB
   * - replica reference raised until the loop part reaches zero
     - 0.38 mA
     - -36.0 dBc (1.59 dB)
     - not run
   * - fixed subtractor part 14 units in place of 22, replica reference raised
     - 0.46 to 0.61 mA
     - -50.9 to -57.5 dBc
     - -47.4 to -53.6 dBc
   * - fixed part 12 units
     - 0.69 mA
     - -59.0 dBc (4.15 dB)
     - -53.4 dBc

The loop's own range cannot reach the current, because the fixed part and the trim's mid-code bit hold it back, so the fixed part had to shrink. The fixed part is now 14 units (0.44 of the tail share), the replica reference 148 uA, and the quad half carries about 0.6 mA. The change is static, so the current flows at maximum gain as well: the outputs sit about 0.2 V lower and the quad load devices' collector-emitter voltage falls by about the same, and the larger quad base currents drop across the gain control's load resistors, which costs 0.3 dB of maximum gain at the fast corner (16.48 dB, signoff sim of the ac bench on a copy of the tree). In signoff sim of the model bench on the same copy, the point at ss, 0 C, 3.6 V gave -57.5 dBc and the 6 dB-and-up points -79.1 dBc, and the slow corner's worst point -64.6 dBc. Noise at maximum gain in the same runs was 2.24 nV/rtHz at typical and 2.55 nV/rtHz at fast, where the cells before the change gave 2.46 nV/rtHz (signoff sim of the noise bench at fast).

Operating points after the quad current was raised
--------------------------------------------------

The clean-clone CI run of 15ff84a, the first on the cells with about 0.6 mA a quad half, ended SIGNOFF FAIL: no figure came from the ac, noise, steps, hd3 and overload benches at ff, 0 C, 3.6 V, from the steps and model benches and the loop bench at the fast corner, and from the overload bench at typical, and the fault loop_inputs_swapped then had no passing row to fail. Each was an operating point. Hand runs of the run folders' decks and signoff sim of the benches (on the working tree after 15ff84a) found three causes, each now a fallback that runs only where the earlier start failed:

* gmin from 1e-11 S stepped by factors of 10, which the vgc = 0.1 V point at the fast corner needs, fails the solution without self-heating at ff, 0 C, 3.6 V, the fast corner's vgc = 0.2 V point (transient fallback) and the reference sweep at crossing x4, where the configuration's own stepping converges. A deck that fails with the benches' stepping runs once more with the configuration's.
* The solution without self-heating at ff, 0 C, 3.6 V failed with either stepping and with KLU or 1 Gohm node shunts, ending in NaN node voltages. The same circuit at 27 C converged, and at 0 C from its node voltages at once. The first warm-start step now does that where it fails at a temperature other than 27 C.
* At ff, 0 C, 3.6 V the true circuit's dc sweep in vgc then still failed at its first point from every start, with a NaN in the npn temperature limiting, while an operating point of the same deck from the same nodesets converged at once (op-only hand runs), and a chain of 17 operating points in one run, vgc stepped from 0.9 V to 0.1 V by alter, converged at every point. A sweep that fails is now run again that way.
* The overload deck at typical and the reference sweep at x4 failed from the three-quarters heated solution without thermal nodesets. A further step at 0.9 of the self-heating, with the npn thermal nodes of that solution in the nodesets, converged by source stepping at x4 and completed the overload deck at typical (1.23 V), so a point or deck that fails from the first start is started once more that way.

At crossing x4 the start-up bench's power-down operating point ended in NaN node voltages, without self-heating too, with a singular matrix at a gain-control resistor's internal node (xrs1, between vovr and vmid). Op-only hand runs failed with KLU or the default solver, gmin of 1e-10 to 1e-12 S and 100 gmin and source steps, and converged with 1 Gohm from every node to ground in place of the configuration's 1 Tohm. The start-up bench, which times mA tail currents, now sets that shunt (at most 3.6 nA a node); signoff sim of it gave 0.341 us and 8.29 us at x4, and 0.313 us and 8.30 us at typical. The pd bench measures 0.1 to 0.4 uA and cannot take such a shunt, so its two points at x4 stay on the pending list.

In the crossing run at ss, 85 C, 3.0 V the hd3 bench printed no figure: "unparsed line", where an ngspice message had been written into the middle of the line that carries the ac point, because the bench sent ngspice's printed lines and its messages into one file. The benches now keep the messages in a file of their own, and still fail on an error in either.

CPU time of the sign-off run after the operating-point fallbacks
----------------------------------------------------------------

The clean-clone CI run of 29137dd took 44.6 minutes (2677 s), over the 40 minutes aimed at: 2420 s in the specification's benches, 236 s in the planted faults, and crossing runs outside CI shared the machine for the last 7 minutes (the end of the model bench at fast, and the faults). The specification's runs add up to 15,390 s of wall time on 8 cores (times of the run folders): 3,680 s in the 19 wake runs, 3,350 s in the model bench, 1,820 s in the hd3 bench and 1,250 s in the steps bench, so the runs alone would fill about 1,920 s. The end was set by one run: signoff started the model bench 920 s into the run, after the benches of the rows listed before it, and its fast corner took 1,499 s, the last 5 minutes alone on the machine. About 10 of those minutes went into decks that failed with the benches' gmin stepping (1e-11 S by factors of 10) and then converged with the configuration's: the vgc = 0.2 V point and both tones at vgc = 0.9 V, each of which ran to its end but ngspice exited with 1 after a failed dynamic gmin stepping in its ac operating point. The same tone cost the hd3 bench at fast 6 minutes. Trying the configuration's stepping first would move that cost to the vgc = 0.1 V point at fast, the one deck seen to need the other stepping, and is the next lever; it was not tried, because it changes the first start of every deck and needs another sign-off run at every corner and crossing.

Operating points from no start
------------------------------

Every fresh circuit of the command benches was started from a sweep's node voltages by nodesets. At the typical and fast corners that start was the cost of most points: Newton's method from the nodesets failed after its 400 iterations, and gmin stepping with the nodesets held then took 16 to 30 s a point, against about 1 s at the slow corner, where Newton converged at once. Hand runs of the model bench's vgc = 0.5 V point from the run folder of the clean-clone run of ccf7cd8 at fast (user seconds, /usr/bin/time): 34 s from the nodesets; 34 s with the npn thermal nodes added to them; 24 s with the self-heating off, so the thermal nodes are not the cause; 11 s from no nodesets at all, with the same printed point. ngspice ignores nodesets on device-internal nodes ("Nodeset on non-existent node"), so a complete start cannot be given. KLU took 18 s and moved the ac gain by 1 %, and is not used.

Nine points (vgc 0.1, 0.5 and 0.9 V at typical, slow and fast, eight hand runs sharing the machine) were then run from no start with gmin stepping straight away (noopiter): 4.6 to 9.3 s at typical and fast and 2.0 to 4.0 s at slow, against 27 to 31 s and 1.2 s from the nodesets, each with the same printed point to the last digit. From no start but with a short first Newton solve (itl1 = 30) two of the nine needed the transient fallback (typical at 0.1 V, fast at 0.9 V), so the first solve is skipped. The benches now solve every fresh circuit from no start first and keep it only if its outputs and nap and nan lie within 1 mV of the sweep, and the sweep itself and the loop and overload decks are also run from no start first; each falls back to the earlier starts when that fails, which it does at ff, 0 C, 3.6 V for most points and at fast for the sweep.

A first version tried the sweep as single operating points before the dc sweep, because at ff, 0 C, 3.6 V the single points converge where the dc sweep's first point does not. At fast the single points needed the transient fallback at their first point and then took about 25 s each (420 s a bench), so the dc sweep stays first.

signoff sim of the ac, noise, steps, hd3, loop, overload and model benches at the three corners and the configuration's at points (2026-12-25, eight runs sharing the machine) printed every figure of the clean-clone run of ccf7cd8 to its last digit, except the 20 MHz component (within 0.04 dB) and the typical HD3 over the gain range (0.001 dB). Run times against that CI run: ac at typical 181 to 17 s and at slow 56 to 13 s, noise at typical 201 to 20 s, steps at typical 426 to 52 s, hd3 at typical 377 to 97 s, model at typical 1,243 to 456 s and at slow 542 to 415 s, overload at typical 358 to 45 s; at fast the model bench took 928 s, of which about 420 s went into the single points of the first version, against 1,797 s. At ff, 0 C, 3.6 V, where the starts from no start fail, each bench still took less time than before (ac 492 to 472 s, noise 506 to 376 s, hd3 619 to 430 s). Laid out in the CI run's order of starts on 8 cores, these times would end the specification's runs at about 1,710 s in place of 2,834 s.

Power-down points at the mixed-passive crossings
------------------------------------------------

At crossing x4 (ff, wcs passives, bcs hbt) the pd bench found no power-down operating point, and the pulses bench lost its power-down start. Hand runs of one pd point there (input at vcc - 1.2 V, vgc 0.9 V, the run folder's netlist) failed with the configuration's stepping, with gmin stepped by factors of 10 or 2, with gmin stepping straight away (noopiter) and with the self-heating of every npn off, each after 65 to 77 s of CPU time and each ending in the transient fallback stopping on a quad npn. With 1 Gohm, 10 Gohm and 100 Gohm from every node to ground in place of the configuration's 1 Tohm the same point converged in about 5 s and drew 5.81, 0.833 and 0.333 uA. The current of the shunts themselves is their node voltages over their resistance; from the two larger shunts it is about 0.056 uA at 100 Gohm (the node voltages add up to about 5,600 V).

The pd bench now runs with 100 Gohm, and its figure includes that current, so it errs high. It solves all 30 points at x3 (0.237 uA, 1.229 V) and at x4 (0.334 uA, 1.221 V). At the three corners the current rose from 0.229 to 0.279 uA (typical), 0.107 to 0.153 uA (slow) and 0.416 to 0.473 uA (fast, the row's 2 uA limit), and the largest npn voltage from 1.015 to 1.225 V, 0.937 to 1.247 V and 1.218 to 1.231 V: it comes from the points with the input at vcc - 1.4 V, where the input pair's emitters, which only leakage holds in power-down, sit lower with the stronger shunt (1.78 V under vcc at x3, against the input 1.4 V under it). The bench keeps the higher reading. The pulses bench, which measures npn voltages across wake and power-down at uA to mA currents, now runs with 1 Gohm, as the start-up bench does: it solves at x3 (1.344 V) and x4 (1.337 V), and at the corners it gave 1.341, 1.349 and 1.326 V (typical, slow, fast) and 1.329 V at ff, 85 C, 3.0 V, against 1.338, 1.353, 1.322 and 1.330 V before, in about 70 s a run instead of 120 s (signoff sim of both benches at the three corners, the eight crossings and x3 and x4, 2026-12-25).

The overload deck at x4 still finds no operating point for its transient, from no start, from the partly heated starts, and in a trial copy with 1 Gohm node shunts, and stays on the pending list.

In the clean-clone CI run of 4c6aa7d, the first with these starts, the runs at ff, 0 C, 3.6 V became the longest of the sign-off: every point there failed from no start, each after 80 to 130 s of gmin stepping (the steps bench was still at its sixth point 2,900 s into the run, against about 2 s a point from the nodesets), and that run was stopped there. A run now gives up the start from no start once one of its points has failed that way, and starts its later points from the sweep's nodesets.

Order of the crossing rows
--------------------------

In the sign-off runs the benches start in the order of the rows that call them, the locked rows first: in the clean-clone run of 4c6aa7d the runs of the crossing rows at ff, 0 C, 3.6 V started 1,614 s into the run, after every bench of the specification's own rows and of the project's other rows, and they were the longest runs of the configuration. The crossing rows now stand first among the project's rows, so that they start before the short pulses, ramp and overload runs and the steps runs at the corners.

The clean-clone CI run of ac77af6, with the give-up rule and the crossing rows first, took 41.4 minutes (2483 s): 2424 s in the specification's benches and 40 s in the planted faults, against 51.6 minutes for ccf7cd8, with every row met and every figure of the corners as before apart from the pd and pulses benches' shunts. The runs at ff, 0 C, 3.6 V started about 1,000 s into the run and ended before 2,000 s. The end was set by the model bench at the fast corner, which started 887 s in and ran 1,548 s, alone on the machine for its last 5 minutes: its six tone decks took about 110 s each, and two of them about 330 s, where the start from the nodesets, which the run used after one point had failed from no start, failed with the benches' gmin stepping and then converged with the configuration's. That is the next lever: in the runs before the give-up rule, four of the six tone decks at the fast corner converged from no start (the two at vgc = 0.8 V did not), so a give-up rule for each kind of deck, or the configuration's stepping first for the tones, could shorten the critical path; neither was run here.

The clean-clone CI run of c505a50, whose benches differ from those of ac77af6 only in comments and a blank line, printed the same table and took 48.4 minutes (2901 s): the model bench at the fast corner ran 1,950 s instead of 1,548 s. Its log shows both tone decks at vgc = 0.9 V failing first with the benches' gmin stepping and running again with the configuration's; in the run of ac77af6 the slow tone decks were one at 0.8 V (about 330 s) and one at 0.9 V, whose log was not kept. How long these decks take thus varies from run to run, and the CI time with it, by about 7 minutes.

Overload deck at the mixed-passive crossing
-------------------------------------------

At crossing x4 (ff, wcs passives, bcs hbt, 27 C, 3.3 V) the overload deck found no operating point from any of its starts: from no start, from the three-quarters heated solution, and from the solution at 0.9 of the self-heating with its thermal nodes, each ending in the transient fallback stopping with the timestep too small. The ramp bench powers the same circuit up at x4 without trouble, because its transient starts from zero with every source and needs no operating point. In hand runs of the deck's circuit at x4, a transient with every source rising from zero over 5 us and 3 us more to settle (KLU, 150 s of CPU time) ended with the outputs at 2.7745 V, and the deck's own operating point, started from that state with every node and thermal node as nodesets, failed Newton and gmin stepping and then converged by source stepping to the same outputs (70 s). The vgc = 0.1 V operating point from the same nodesets converged by gmin stepping. benches/deck_start.py now takes that start last, after the three others have failed, so the corners' runs are unchanged. signoff sim of the overload bench at x4 (a copy of the configuration with x4 as a corner, 2026-12-25) then printed 1.2415 V and a recovery of 1.28 ns, both levels solved at dc, in 18 minutes, most of them in the three starts that fail; at typical the bench printed 1.2283 V from no start, as before (signoff sim of the bench with --corner tt, which also ran its crossing row at the typical transistors, 0 C and 3.6 V: 1.2396 V, from the three-quarters heated start).

CPU time of the sign-off run on a slower host
---------------------------------------------

The clean-clone CI run of 110500b, the first with the model's rows first in the lock, ended SIGNOFF PASS on both configurations in 66.2 minutes (3970 s, 3874 s of it in the specification's benches), with one model run at a crossing sharing the machine for its first 48 minutes. The host was slower than the one of the earlier records: one wake run alone at typical took 240.7 s of CPU time (signoff sim of the wake bench, /usr/bin/time, 2026-12-25), against 112 s for the same run on 2026-12-24, a factor of 2.15, so this run stands for about 1,850 s (31 minutes) on the earlier host, against 2,901 s for c505a50. Eight runs were busy from 200 s to 3,700 s, so the whole run was bound by its CPU work, not by one long run. The model bench at the fast corner started first and ended after 54 minutes, 6 minutes inside its 60-minute time-out: its two tone decks at vgc = 0.9 V failed with the benches' gmin stepping after about 8 minutes each and then converged with the configuration's in about 4. The time-out is now 90 minutes, so a slower host cannot stop that run, and the configuration's stepping first for the tone decks stays the lever for its length.

The clean-clone CI run of a5ff86d, with the 90-minute time-out, on the same host and with a model run at a crossing beside it throughout, ended SIGNOFF PASS in 61.5 minutes (3690 s) with the same table; its model bench at the fast corner took 50 minutes. The clean-clone CI run of df15f87, alone on the same host, ended SIGNOFF PASS in 54.4 minutes (3263 s) with the same table; its model bench at the fast corner took 43 minutes.

Logic netlist written by Yosys
------------------------------

The logic's transistor netlist was first written by a Python reader of the gate-level Verilog, which bound each instance to the kit's subcircuit and copied the definitions into build/logic/calibration.spice. It is now written by Yosys's own write_spice (rtl/spice.tcl). The script declares every subcircuit of the kit's standard-cell SPICE file as a black box with the same port order, so each instance lists its nodes in the order the subcircuit expects. The VDD and VSS pins of every cell are joined by add -global_input and renamed vddd and gnd, which places them after the module's own ports, in the module's order. Bus bits are written most significant first (trim.6 to trim.0), as cells/menvar.spice connects them. The netlist includes the kit's file instead of copying the cells, and signoff supplies the cells in its own runs.

write_spice passes on silently what the reader refused. An unconnected pin becomes a node of its own, a constant becomes a node named Vss or Vdd that nothing drives, a port of the wrong width is truncated, pins given by position bind in the black box's order, and nets whose names differ only in case share a node. The script checks for each of these before writing and stops with a message that names the cell and pin or the net. Single bits of a bus that alias another net (sync[1] and released) would be written as 0 V sources, so the buses are split and the aliases merged first.

Both netlists have the same 70 instances on the same nets. The wake bench at the typical corner (`signoff sim signoff/menvar.toml wake --corner tt --samples 0`) gave code 74 and t_ready_us 1.27612 with the reader's netlist on ff0f932 and with write_spice's on d008068. Every other printed figure matched as well, apart from the last digit of offset_min_gain_mv (4.12627e-05 against 4.12626e-05).
