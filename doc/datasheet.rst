Menvar datasheet
================

Menvar is a variable-gain amplifier for one receive channel of a wearable ultrasound patch, on IHP SG13G2. It is powered down between echo frames, wakes and trims its own output offset within 2 us, and then follows the time-gain control voltage.

Operation
---------

When pd falls, the bias reference and the gain control start at once, the input pair's tail sink about 100 ns later and the subtractor and trim sources about 100 ns after the tail. The calibration logic releases pd through a two-flop synchroniser, forces maximum gain (cal = 1) and holds the trim at mid code for 16 clocks, and then runs a 7-bit successive approximation at two clocks a bit. The comparator latches on every rising clock edge and holds its decision for the whole cycle. The logic sets a trial bit at one edge and reads the decision two edges later, so every decision is taken on the settled trial code. It keeps a bit when outp is below outn. After the last bit, cal falls and ready rises, 33 clocks after pd fell. A half-LSB source into nan is on only while cal is high and centres the residual of the search.

A pd pulse of any length resets the logic asynchronously, so ready never rises on an interrupted trim. On entry to power-down the subtractor and trim sources stop at once and the tail about 100 ns later, so the pair never sees its collectors pulled up by the PMOS sources.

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
   * - level_shifter
     - cross-coupled sg13_hv shifter, true and complement outputs, no static current
   * - calibration
     - SystemVerilog sequencer and SAR, 71 sg13g2 cells

The gain control has a pdhb input and the subtractor a pdhb input besides the ports of the plan, so that the converter's ground path and the subtractor's sources are cut in power-down.

Performance
-----------

PERFORMANCE_TABLE

Plots
-----

PLOTS
