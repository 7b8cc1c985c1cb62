Menvar datasheet
================

Menvar is a variable-gain amplifier for one receive channel of a wearable ultrasound patch, on IHP SG13G2. It is powered down between echo frames, wakes and trims its own output offset within 2 us, and then follows the time-gain control voltage.

Operation
---------

When pd falls, the bias reference, the gain control, the replica sink and the overload clamp start at once, and the clamp pulls nap and nan to their active level before the pair conducts. The input pair's tail sink starts once a copy of the reference current has charged a capacitor for about 100 ns, and the subtractor and trim sources once a second capacitor has charged for about 100 ns after the tail, so neither can start ahead of the reference. The calibration logic releases pd through a two-flop synchroniser, forces maximum gain (cal = 1) and holds the trim at mid code for 20 clocks, and then runs a 7-bit successive approximation at one clock a bit. The logic sets each trial code on a rising clock edge. The comparator evaluates it on the next falling edge, and its output latch holds the decision until the falling edge after, so the logic reads it on the rising edge between. It keeps a bit when outp is below outn. The first evaluation comes 1.075 to 1.125 us after pd falls, depending on the phase of the clock. One clock after the last read, cal falls and ready rises, 29 to 30 clocks after pd fell. A half-LSB source into nan is on only while cal is high and centres the residual of the search.

A pd pulse of any length resets the logic asynchronously, so ready never rises on an interrupted trim. In power-down the comparator's latch clock is held low, so its regenerative latch stays in reset, and pd clears its output latch, so cmp is low and the logic rail draws no static current. On entry to power-down the subtractor and trim sources stop at once, the tail about 10 ns later, and the reference, the gain control and the clamp only once the tail gate has fallen, so the pair never sees its collectors pulled up by the PMOS sources or the quad bases. A pd pulse long enough to stop the tail restarts the whole order, and a shorter one leaves the tail and the quad bases running.

The overload clamp holds nap and nan within about 35 mV of the replica emitter rep whenever a quad half would otherwise turn off, for example under a large input burst or while a supply ramp leaves the input too low for the pair to conduct. It is off in normal operation, and in a hand run at the typical corner it took 0.03 dB from the gain.

Ports
-----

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
     - 1 pF load each, common mode vcc - 0.25 V at maximum gain, rising to vcc at minimum gain
   * - vgc
     - input
     - gain control, 0.1 to 0.9 V from about 1 kohm, gain rises with vgc
   * - clk
     - input
     - 20 MHz, logic rail
   * - pd
     - input
     - 1 powers the amplifier down and resets the calibration
   * - ready
     - output
     - 1 once the trim is set

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - vga_core
     - input pair (8 npn13G2 a side, 80 ohm legs), quad (4 npn a device), replica half quad (1 npn a device), 800 ohm rppd loads
   * - subtractor
     - fixed part (1.10 mA a side, 0.35 V degeneration), loop part steered from a 0.35 mA bounded source, power-down pull-up and bleeds
   * - loop_amp
     - two-stage sg13_hv amplifier, nap and nan averaged at its input gates, 0.2 pF Miller capacitor with nulling resistor
   * - gain_control
     - PMOS followers ahead of degenerated NMOS converters, override at the vgc = 0.9 V level, degenerated npn pair with 7 kohm loads and 2.4 pF base bypass
   * - bias
     - subthreshold PTAT reference on rppd, cascoded mirrors, staged enables
   * - trim_dac
     - 127 unit PMOS sources in binary groups with differential steering, half-LSB source
   * - comparator
     - npn preamplifier (40 a side) folded into rppd loads, sg13_lv latch and SR latch
   * - overload_clamp
     - on each of nap and nan, a sense PMOS from the node against a level one source-gate drop under rep, a 5 uA threshold and a diode-loaded sg13_hv NMOS clamp of up to about 2 mA
   * - level_shifter
     - cross-coupled sg13_hv shifter, true and complement outputs, no static current
   * - calibration
     - SystemVerilog sequencer and SAR, 71 sg13g2 cells

The gain control has a pdhb input and the subtractor a pdhb input besides the ports of the plan, so that the converter's ground path and the subtractor's sources are cut in power-down.

Performance
-----------

The rows of the specification, with their figures over the corners and mismatch samples, are in the results table of the README. The figures below are further characteristics of the blocks, each from the bench or hand-run deck named beside it, on the schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Run
   * - tail current
     - 3.21 mA
     - 2.63 mA
     - 4.24 mA
     - hand-run operating point of bias
   * - dc loop unity-gain frequency
     - 2.8 MHz
     - 1.8 MHz
     - 3.4 MHz
     - loop bench
   * - dc loop phase margin
     - 91 deg
     - 91 deg
     - 92 deg
     - loop bench
   * - bias start, tail within 5%
     - 0.27 us
     - 
     - 
     - startup bench
   * - trim LSB at the output
     - 2.2 mV
     - 2.0 mV
     - 2.5 mV
     - trim bench (span / 63.5)
   * - comparator decision, 0.5 mV overdrive
     - 0.72 ns
     - 1.12 ns
     - 0.54 ns
     - hand-run comparator deck
   * - comparator offset sigma (30 samples)
     - 0.58 mV
     - 0.54 mV
     - 0.69 mV
     - comparator bench with mismatch
   * - level shifter delay, 0.2 pF
     - under 2 ns
     - 1.5 to 2.5 ns
     - 0.7 to 2.1 ns
     - hand-run level shifter deck
   * - power-down current, analog rail
     - 0.23 uA
     - 0.11 uA
     - 0.41 uA
     - pd bench
   * - gain at vgc 0.1, 0.3, 0.5, 0.7, 0.9 V
     - -67.3, -35.7, -3.3, 15.1, 17.7 dB
     - -61.5, -26.5, 5.7, 17.0, 17.7 dB
     - -74.7, -45.0, -17.6, 6.7, 16.7 dB
     - steps bench (signoff sim at each corner, extracted core)

The bias start figure at the slow and fast corners was taken before the tail was delayed and is not repeated here.

Logic-rail current in power-down
--------------------------------

Before the clock gate was added, a transient of the whole circuit held in power-down at the typical corner (hand-run deck, 0.5 us average after 0.5 us) drew 5.96 uA from vddd with the 20 MHz clock running and 0.013 uA with the clock stopped, nearly all of it the clock reaching the 16 flops of the calibration logic. The flops now take their clock through the kit's integrated clock gate, which pd holds closed. The wake bench averages the logic-rail current over the two clock periods before pd falls: 0.30 uA at typical, 0.20 uA at slow and 1.22 uA at fast (wake bench logs of the clean-clone run of c5530f2). The remainder was not broken down by device.

Plots
-----

Both plots are made by doc/plots/make_plots.py (``make plots``) at the typical corner.

.. image:: img/gain.png

Differential gain from 100 kHz to 1 GHz at five vgc levels, with 1 pF loads.

.. image:: img/wake.png

The whole-circuit wake of the wake bench as it was before the comparator moved to the falling edge (two clocks a bit, ready 1.626 us after pd). The plot has not been made again, because the plot decks still carry the earlier bench.

.. image:: img/vga_core_layout.png

The drawn core, made by doc/plots/layout_png.py from build/layout/vga_core.gds: the 2 x 8 input pair block, the 2 x 8 quad block with the replica half quad at two of its ends, the emitter legs below and the loads above.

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

Odd rows swap each net's bus slot with its twin's, so both sides of every pair see the same wiring. The npn rows have no dummies, because a shorted npn at zero current stalls the extracted core's operating point (see the design notes).
