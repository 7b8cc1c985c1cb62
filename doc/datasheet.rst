Menvar datasheet
================

Menvar is a variable-gain amplifier for one receive channel of a wearable ultrasound patch, on IHP SG13G2. It is powered down between echo frames, wakes and trims its own output offset within 2 us, and then follows the time-gain control voltage vgc. The signal path is the improved AGC amplifier (Sansen, "Optimum Design of Integrated Variable-Gain Amplifiers", section 5.7): an npn13G2 input pair with resistor degeneration drives an emitter-coupled quad, and a dc loop takes most of the pair's standing current through degenerated sg13_hv PMOS sources, so the quad runs at about 0.4 of the pair current, enough for full-scale output near 0 dB of gain.

Block diagram
-------------

::

                vgc ──► gain_control ──ctlp, ctln──┐
                                                   ▼
   inp, inn ──► input pair (8 + 8 npn) ──nap, nan──► quad (4 npn a device) ──► outp, outn
                     │ 80 ohm legs        ▲    ▲      dump collectors to vcc        │
                     ▼                    │    │                                   │
                 tail sink (bias)    subtractor  trim_dac ◄── 9 level shifters ◄─┐ │
                                          ▲ gate                                 │ ▼
                                      loop_amp ◄── mean of nap, nan; rep   calibration ◄── comparator
                                                   (replica half quad)     (clk, pd, ready)

Operation
---------

When pd falls, the bias reference, the gain control, the replica sink and the overload clamp start at once, and the clamp pulls nap and nan to their active level before the pair conducts. The input pair's tail sink starts once a copy of the reference current has charged a capacitor for about 100 ns, and the subtractor and trim sources once a second capacitor has charged for about 100 ns after the tail, so neither can start ahead of the reference. The calibration logic releases pd through a two-flop synchroniser, forces maximum gain (cal = 1) and holds the trim at mid code for 16 clocks, and then runs a 7-bit successive approximation at one clock a bit. A half-LSB source into nan is on only while cal is high, so the residual of the search is centred on zero once cal falls. The timing is given under Wake timing.

A pd pulse of any length resets the logic asynchronously, so ready never rises on an interrupted trim. The comparator runs only while cal is high. Outside calibration, in power-down and after ready alike, its reference is cut from icmp, its inputs are switched off outp and outn, and every node of its npn pair is held at vcc, so it draws no current and loads the outputs only with its open switches (about 15 fF a side). Its latch clock is held low and its output latch cleared, so cmp is low and the logic rail draws no static current. Switching it off after ready saves 0.14 mA and keeps its preamplifier's distortion off the outputs (design notes, "Comparator preamplifier distortion on the outputs"). On entry to power-down the subtractor and trim sources stop at once, the tail about 10 ns later, and the reference, the gain control and the clamp only once the tail gate has fallen, so the pair never sees its collectors pulled up by the PMOS sources or the quad bases. A pd pulse long enough to stop the tail restarts the whole order, and a shorter one leaves the tail and the quad bases running.

The overload clamp holds nap and nan within about 35 mV of the replica emitter rep whenever a quad half would otherwise turn off, for example under a large input burst or while a supply ramp leaves the input too low for the pair to conduct. It is off in normal operation, and in a hand run at the typical corner it took 0.03 dB from the gain.

Pins
----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vcc
     - supply
     - analog rail, 3.0 to 3.6 V
   * - vddd
     - supply
     - logic rail, 1.08 to 1.32 V, on in power-down
   * - gnd
     - supply
     - ground and substrate
   * - inp, inn
     - input
     - 200 ohm differential source, common mode vcc - 1.3 V +- 0.1 V awake, vcc - 1.4 V to vcc in power-down
   * - outp, outn
     - output
     - 1 pF load each, common mode about vcc - 0.53 V at maximum gain (typical corner), rising to vcc at minimum gain
   * - vgc
     - input
     - gain control, 0.1 to 0.9 V from about 1 kohm, gain rises with vgc
   * - clk
     - input
     - 20 MHz, logic rail
   * - pd
     - input
     - 1 powers the amplifier down and resets the calibration. Hold pd high while the supplies ramp, or pulse it high once afterwards. The logic has no power-on reset, so ready and trim are undefined until pd has been high.
   * - ready
     - output
     - 1 once the trim is set

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - analog supply vcc
     - 3.0
     - 3.3
     - 3.6
     - V
   * - logic supply vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 85
     - °C
   * - clock clk
     -
     - 20
     -
     - MHz
   * - input common mode, awake
     - vcc - 1.4
     - vcc - 1.3
     - vcc - 1.2
     - V
   * - input common mode, power-down
     - vcc - 1.4
     -
     - vcc
     - V
   * - source impedance, differential
     -
     - 200
     -
     - ohm
   * - load on each output
     -
     - 1
     -
     - pF
   * - gain control vgc, from about 1 kohm
     - 0.1
     -
     - 0.9
     - V

The corners of the electrical characteristics are typical (tt, 3.3 V, 1.2 V, 27 °C), slow (ss with high sheet resistance, high capacitance and slow bipolars, 3.0 V, 1.08 V, 0 °C) and fast (ff with the opposite passives and bipolars, 3.6 V, 1.32 V, 85 °C). The crossings of these ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, and mixed passives) were run once outside CI and are recorded in the Crossings document.

Wake timing
-----------

.. list-table::
   :header-rows: 1

   * - Step
     - Clock edge after pd falls
     - Time at 20 MHz
   * - pd released through the two-flop synchroniser, cal rises (maximum gain forced, half-LSB source on), trim at mid code 64, which is the trial of bit 6
     - rising edge 2
     - 0.05 to 0.10 us
   * - bias, dc loop and gain control settle
     - rising edges 2 to 18
     - to 0.85 to 0.90 us
   * - comparator decides bit 6
     - falling edge after rising edge 18
     - 0.875 to 0.925 us
   * - logic reads each decision and sets the next trial, bits 6 to 0
     - rising edges 19 to 25
     - 0.90 to 1.25 us
   * - cal falls, ready rises, code held
     - rising edge 26
     - 1.25 to 1.30 us

Rising edge k comes (k - 1) x 50 ns plus the clock's phase (0 to 50 ns) after pd falls.

::

   pd     ‾‾‾‾‾‾‾‾\_____________________________________________________________________
   clk    _/‾\_/‾\_/‾\_/‾\_/‾\_ ... _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
   cal    ____________/‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
   trim   ==== 64 ============== ... ===X= b6 =X= b5 =X= ... =X= b0 =X= final code ====
   cmp    _______________________ ... ___X=d6==X==d5==X= ... ==X==d0==X===============
   ready  _______________________ ... ______________________________________/‾‾‾‾‾‾‾‾‾

The logic sets each trial code on a rising edge. The comparator evaluates it on the next falling edge, half a clock later, and its output latch holds the decision until the following falling edge, so the logic reads it on the rising edge between. A bit is kept when outp is below outn. Once ready is high the code is held until the next power-down. A pd pulse of any length resets the logic asynchronously and restarts the whole sequence, so ready never rises on an interrupted trim.

Electrical characteristics
--------------------------

Every row of the specification, over the three corners and the mismatch samples. Typical is the typical corner alone, and Minimum and Maximum span the corners, or the samples where the source names them. The core (vga_core) is simulated from its extracted layout (capacitance only) in every bench that contains it, and every other block from its schematic with estimated wire loads. The power-down current is measured with 100 Gohm from every node to ground, which the operating point at the fast transistors with wcs passives needs; the shunts' own current, about 0.05 uA, is included, so the figure errs high (design notes, "Power-down points at the mixed-passive crossings").

.. include:: characteristics.rst

Block characteristics
---------------------

Further figures of the blocks, each from the bench or deck named beside it. The gain row is from the clean-clone run of 433238c, and the other bench figures are from that of 662a2a6.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Source
   * - tail current
     - 3.21 mA
     - 2.63 mA
     - 4.24 mA
     - hand-run operating point of bias, schematic
   * - dc loop unity-gain frequency
     - 2.5 MHz
     - 1.4 MHz
     - 3.3 MHz
     - loop bench
   * - PTAT reference within 5% after pd falls
     - 0.31 us
     - 0.36 us
     - 0.28 us
     - startup bench
   * - PTAT reference within 5% from the start of a 10 us supply ramp
     - 8.27 us
     - 8.56 us
     - 8.07 us
     - startup bench, loaded by its blocks (signoff sim on the working tree after 3a29068)
   * - trim LSB at the output
     - 2.2 mV
     - 2.0 mV
     - 2.3 mV
     - trim bench ((span_up_mv + span_down_mv) / 127)
   * - comparator decision, 0.5 mV overdrive
     -
     - 0.90 to 1.13 ns
     - 0.37 to 0.45 ns (0 °C)
     - flow/delays.sp, hand run at 0 °C and 85 °C
   * - level shifter delay, trim DAC as load
     -
     - up to 2.20 ns
     - 0.30 to 1.23 ns
     - flow/delays.sp, hand run at 0 °C and 85 °C
   * - output within 0.5 mV after a step of trim bit 6
     -
     - 6.2 ns (0 °C), 13.0 ns (85 °C)
     - 5.2 to 5.6 ns
     - flow/delays.sp, hand run at 0 °C and 85 °C
   * - gain at vgc 0.1, 0.3, 0.5, 0.7, 0.9 V
     - -63.4, -31.6, -0.5, 14.7, 17.7 dB
     - -56.4, -21.5, 7.2, 16.7, 17.7 dB
     - -67.0, -41.0, -13.9, 7.9, 16.5 dB
     - steps bench, ac analysis at 5 MHz
   * - output back within 10 mV after a 120 mV burst
     - 1.26 ns
     - 1.47 ns
     - 1.07 ns
     - overload bench

The slow and fast columns of the flow/delays.sp rows are the ss and ff processes at 3.0 V and 1.08 V, and at 3.6 V and 1.32 V, each at 0 °C and 85 °C, run by hand on the cells of commit f958f78. They set the analog delays in the logic's timing constraints. At ff and 85 °C the deck's own comparator, biased by a plain mirror from a 10 uA source, sat in a second operating point and made no decision (design notes, "Second operating point of the comparator's fold").

Typical curves
--------------

The curves are drawn by doc/plots/make_plots.py (``make plots``) from the run folders of the sign-off run named under each plot, except HD3, which comes from the sweep doc/plots/hd3_sweep.sp run by ``make plots`` through the same configuration. Every curve is on the extracted core.

.. image:: img/gain_frequency.png

Differential gain at maximum gain (vgc = 0.9 V) with 1 pF loads, ac bench.

.. image:: img/gain_vgc.png

Differential gain at 5 MHz against vgc, steps bench.

.. image:: img/noise.png

Input-referred noise density at maximum gain with the source's noise removed, noise bench. The noise of the running clock and comparator is not included, because ngspice has no periodic noise analysis.

.. image:: img/hd3.png

HD3 at 5 MHz against the differential output at maximum gain, and against the gain at 200 mVpp out. At the fast corner and mid gain the input for 200 mVpp is larger, and the pair's degeneration no longer holds the distortion down. Each point is a 1.4 us transient of the analog blocks in a freshly loaded circuit; the point at vgc = 0.5 V at the fast corner is left out because it would need more than 0.2 V a side at the input. Below about 5 dB of gain the sweep is beyond the specification, which states HD3 at maximum gain only. This plot is from the sweep of the cells before the quad current was raised to about 0.6 mA a side (the run named under it) and was not drawn again for the present cells; their HD3 over the gain range at 200 mVpp is in the model bench's rows (at most -64.6 dBc at 0 dB of gain or more over the three corners, in the clean-clone CI run of 29137dd).

.. image:: img/wake.png

The whole-circuit wake of the wake bench at the three corners: the output offset, which includes the 3 mV input-referred offset that the bench's source carries, ready and the trim code, then the 5 MHz tone, the gain sweep through mid gain to minimum and back, a 20 ns pd pulse and power-down.

.. image:: img/offsets.png

The output offset at maximum gain before and after the trim in the 16 mismatch samples of the wake bench at the typical corner.

.. image:: img/vga_core_layout.png

The drawn core, made by doc/plots/layout_png.py from build/layout/vga_core.gds: the 2 x 8 input pair block, the 2 x 8 quad block with the replica half quad at two of its ends, the emitter legs below and the loads above.

Calibration logic
-----------------

The logic (rtl/calibration.sv) is a pd synchroniser, a settle counter and a 7-bit successive approximation register, 16 flops in all, clocked through the kit's integrated clock gate (sg13g2_lgcp_1), which pd holds closed. pd resets every flop asynchronously. In the whole-circuit benches it runs as the kit's standard-cell transistors, synthesised by Yosys (70 cells).

.. list-table::
   :header-rows: 1

   * - Output
     - Reset value
     - Description
   * - trim[6:0]
     - 64
     - trim code, to the DAC through level shifters
   * - cal
     - 0
     - 1 during calibration: maximum gain forced and the half-LSB source on
   * - ready
     - 0
     - 1 once the code is set, until the next power-down

Its testbench (benches/logic, Icarus Verilog 13) runs the RTL and the synthesised netlist with the kit's cell models around a model of the analog side: the output offset as the untrimmed offset plus one LSB a code step, less half an LSB while cal is high, the comparator's own offset, 5 ns from trim to the comparator, and the comparator's latch, which decides on the falling edge 1 ns after it and holds until the next. For the first 800 ns after pd falls the model's decision is the wrong one, as if the bias were still settling, so a search that started early would end on a wrong code. Each case checks the final code against the ideal code of the model, ready on its exact edge and within 2 us, cal low once ready is high, and the code held while the decision keeps changing after ready. The cases, 1131 on each view:

.. list-table::
   :header-rows: 1

   * - Group
     - Cases
   * - every code 0 to 127, the threshold midway between codes, LSB of 2.0, 2.2 and 2.5 mV, comparator offsets of 0, ±0.6 and ±1.5 mV, eight clock phases at release
     - 128
   * - offsets past both ends of the span
     - 10
   * - comparator offsets of ±1.8 and ±4.5 mV
     - 40
   * - trim to comparator delays of 1 to 20 ns
     - 4
   * - decision delays of 0.54 to 24.5 ns
     - 5
   * - cmp changing 0.1, 0.5 or 2 ns after every rising edge
     - 3
   * - code held for 400 clocks after ready with an alternating decision
     - 1
   * - pd released 1 or 0.1 ns before, at, and 0.1, 1 or 2 ns after a rising edge
     - 6
   * - pd pulses of 2, 5, 30 and 65 ns, starting every 7 ns over the whole wake
     - 916
   * - clock stopped low or high after edges 1, 2, 10, 18, 19, 22, 25 and 26
     - 16
   * - clock stopped over the release of pd
     - 2

The reset test starts eight copies of the logic from an all-unknown state (clock unknown, low, high or running, and pd unknown or low), raises pd and checks that no output bit is unknown 1, 10 and 210 ns later, on the RTL and on the netlist.

The logic goes through the kit's stock OpenROAD flow (flow/run, `make flow`) with the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty, a 5% derate and the analog timing in flow/calibration.sdc: cmp arrives up to 2.5 ns after the falling edge at which the comparator evaluates, and each trial code must reach the trim ports within 10 ns of the rising edge that sets it, which leaves 15 ns before that falling edge for the level shifters, the trim DAC and the outputs to settle. After the largest step, trim bit 6, the outputs were within 0.5 mV of their final value 6.2 ns (ss, 0 °C) and 13.0 ns (ss, 85 °C) after trim switched (flow/delays.sp, hand runs on the cells of commit f958f78). It places 97 cells (clock-tree, hold and port buffers included) on a 103 x 103 um die (flow bench of the clean-clone run of 9c3d4f9), and each corner is then timed alone with its wiring 11% above or below the nominal extraction.

Model
-----

model/menvar.py computes the gain, the input-referred noise, the distortion and the residual offset from the design's quantities by name, following Sansen, "Optimum Design of Integrated Variable-Gain Amplifiers", section 5.7. The gain is the converter's law from vgc to the quad's base difference, loaded by the quad's base current, into the quad's steering law with its emitter resistance, times the degenerated pair's transconductance into RL, with the share of the signal current that the subtractor's output resistance leaves to the quad. The noise sums the degeneration, the pair's shot and base-resistance noise, the subtractor sources and the loads, referred to the input through the gain. The distortion is the third harmonic of the degenerated pair and the quad, computed from their large-signal laws against amplitude and gain. The offset error is the search's residual, the comparator's offset and the DAC step, and the trimmed offset's move with the gain setting.

The model bench (benches/model_bench.py) derives the model's parameters at each corner instead of fitting them to the figures it is judged on: the resistances from the drawn widths and lengths with the kit's rppd sheet and end resistance, the pair, quad and replica currents and beta from dc operating points, and the converter as its own law from the follower, the degenerated converter, its loads and the degenerated control pair. What cannot be derived is fitted to dc runs of its block alone and printed beside its drawn or derived value. The model is compared with the transistors' 5 MHz gain at nine vgc points that no fit used (model_gain), and with the transistors' HD3 at 200 mVpp at every vgc point of 0.1 V steps whose gain is 0 dB or more (model_hd3), both printed side by side in the bench's log. Those transistor points, each a freshly loaded circuit, also give the rows of HD3 over the gain range, so they are run once. Its distortion holds the pair's compression with its degeneration, the quad's steering with its base resistance and the impedance of the drive at the quad bases, and the current that the blocks at nap and nan draw for the quad's emitter swing. Longer records over amplitude, gain and offset draws are in the Model records document, made by ``make records``; the present one was written by model/records.py from the designs of the model bench runs at tt, slow and fast in the clean-clone CI run of 29137dd.

Where the design sits against Sansen's design equations at the three corners is tabled in the Design space document (doc/design_space.rst).

Planted faults
--------------

Each fault is a patch that sign-off applies to a copy of the project, and each must make its row fail.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Row that catches it
   * - loop_inputs_swapped
     - the dc loop amplifier's inputs swapped, so the loop has positive feedback
     - loop_stability
   * - control_degeneration_length
     - one degeneration resistor of the gain-control pair drawn 75 um long instead of 7.5 um, so the quad bases sit about 0.5 V apart at every vgc. The model's gain range at the typical corner falls from 85.0 dB to 0.0 dB (model bench, hand run on a patched copy), and the transistors' gain range to -0.26 to -0.01 dB over the corners (the fault's run in the clean-clone run of 9c3d4f9).
     - gain_range
   * - emitter_leg_short (core configuration)
     - one emitter leg of the drawn pair placed with half its width
     - LVS of the drawn core
   * - sar_position_off_by_one
     - the SAR's bit position counted from one clock too late, so every even code ends one too high
     - logic_bench

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - vga_core
     - input pair (8 npn13G2 a side, 80 ohm legs), quad (4 npn a device), replica half quad (1 npn a device), 800 ohm rppd loads
   * - subtractor
     - fixed part (0.70 mA a side, 14 units at 7 times its 100 uA reference), loop part steered from a 0.35 mA bounded source, power-down pull-up and bleeds
   * - loop_amp
     - two-stage sg13_hv amplifier, nap and nan averaged at its input gates, 0.2 pF Miller capacitor with nulling resistor
   * - gain_control
     - PMOS followers ahead of degenerated NMOS converters, override at the vgc = 0.9 V level, degenerated npn pair with 7 kohm loads and 9.6 pF base bypass
   * - bias
     - subthreshold PTAT reference on rppd, cascoded mirrors, staged enables
   * - trim_dac
     - binary-weighted degenerated PMOS sources of 1 to 64 unit fingers (127 in all) with differential steering, half-LSB source
   * - comparator
     - npn preamplifier (40 a side) folded into rppd loads, sg13_lv latch and SR latch, all switched off and its inputs opened while cal is low
   * - overload_clamp
     - on each of nap and nan, a sense PMOS from the node against a level one source-gate drop under rep, a 5 uA threshold and a diode-loaded sg13_hv NMOS clamp of up to about 2 mA
   * - level_shifter
     - cross-coupled sg13_hv shifter, true and complement outputs, no static current
   * - calibration
     - SystemVerilog sequencer and SAR, 70 sg13g2 cells

The gain control and the subtractor each have a pdhb input, so that the converter's ground path and the subtractor's sources are cut in power-down.

Layout and matching
-------------------

The core is drawn by layout/vga_core.py from the kit's npn13G2 and rppd PCells, every device in one orientation, with a ptap guard ring and substrate contacts on the npn rings. Each matched group shares one centroid.

.. list-table::
   :header-rows: 1

   * - Devices
     - Pattern
     - Shared centroid
   * - input pair, 8 + 8 npn13G2
     - checkerboard over two rows (p n p n ... over n p n p ...)
     - centre of the pair block
   * - quad, 4 load and 4 dump devices a half
     - lp ln dp dn dn dp ln lp over dn dp ln lp lp ln dp dn, so each device has a mirrored twin in its own row and one in the other
     - centre of the quad block
   * - replica half quad (qrl, qrd)
     - at two opposite ends of the quad rows
     - centre of the quad block
   * - emitter legs (rep, ren)
     - each split into two parallel halves, ABBA, with a shorted rppd at each end
     - centre of the leg row
   * - loads (rlp, rln)
     - each split into two parallel halves, ABBA, with a shorted rppd at each end
     - centre of the load row

Odd rows swap each net's bus slot with its twin's, so both sides of every pair see the same wiring. The dummy places at the ends of the npn rows are left empty, because a shorted npn dummy sits at zero current with its own thermal node and stalled the extracted core's operating point (design notes, "Shorted npn dummies in the drawn core"). The cost is that a device beside an empty place sees another neighbourhood than the inner devices, so it can differ from them in etch, stress and temperature, while the centroids stay common. In the pair rows two of the eight devices of each side are at a row end, so both sides see the same. In the quad rows one device of lp and one of dn are beside an empty place and none of ln or dp, so there the twins are not balanced, and the replica devices take the other two row ends. This systematic error was not simulated, because the extracted core carries capacitance only, so no figure is given.

Logic-rail current in power-down
--------------------------------

Before the clock gate was added, a transient of the whole circuit held in power-down at the typical corner (hand-run deck, 0.5 us average after 0.5 us) drew 5.96 uA from vddd with the 20 MHz clock running and 0.013 uA with the clock stopped, nearly all of it the clock reaching the 16 flops of the calibration logic. The flops now take their clock through the kit's integrated clock gate, which pd holds closed. The wake bench averages the logic-rail current over one clock period before pd falls: 0.31 uA at typical, 0.21 uA at slow and 1.27 uA at fast (wake bench logs of the clean-clone run of 9c3d4f9). The remainder was not broken down by device.
