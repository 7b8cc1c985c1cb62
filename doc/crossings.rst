Crossings
=========

Each block's shortest bench was run once, outside CI, at five crossings of the specification's ranges, on the schematic (vga_core as drawn in cells/vga_core.spice, not extracted). The decks are the project's benches with the kit's corner libraries and the configuration's numerical options, run by hand with ngspice 45, one thread each. The comparator bench ran without mismatch, so its trip point only shows that the latch decides.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, passives, hbt
     - vcc, vddd, temperature
   * - x1, slow and cold at high supply
     - ss, wcs, wcs
     - 3.6 V, 1.08 V, 0 C
   * - x2, fast and hot at low supply
     - ff, bcs, bcs
     - 3.0 V, 1.32 V, 85 C
   * - x3, slow transistors, bcs passives
     - ss, bcs, wcs
     - 3.3 V, 1.2 V, 27 C
   * - x4, fast transistors, wcs passives
     - ff, wcs, bcs
     - 3.3 V, 1.2 V, 27 C
   * - x5, slow and hot at low supply
     - ss, wcs, wcs
     - 3.0 V, 1.08 V, 85 C

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - x1
     - x2
     - x3
     - x4
     - x5
   * - ac: maximum gain (dB), bandwidth (MHz), range (dB)
     - 17.82, 135.6, 87.8
     - 17.18, 169.8, 81.3
     - 17.55, 163.1, 83.7
     - 17.58, 150.1, 86.5
     - 17.09, 132.8, 70.4
   * - pd: power-down current (uA), largest npn voltage (V)
     - 0.113, 0.96
     - 0.408, 1.22
     - 0.190, 0.98
     - 0.29, 1.24 over 28 of 30 points (see below)
     - 0.136, 1.18
   * - startup: reference start (us), ramp start (us), tail current (mA)
     - 0.34, 5.61, 2.67
     - 0.30, 5.09, 4.09
     - 0.29, 5.53, 3.65
     - 0.34, 5.19, 2.80
     - 0.38, 5.29, 3.19
   * - loop: phase margin (deg), unity-gain frequency (MHz)
     - 91.1, 2.23
     - 91.5, 2.90
     - 91.4, 2.80
     - 91.1, 2.31
     - 91.1, 1.99
   * - trim: smaller trim extreme (mV)
     - 130.2
     - 148.6
     - 143.5
     - 134.0
     - 141.9
   * - overload: largest npn voltage (V), recovery (ns)
     - 1.41, 1.40
     - 1.32, 0.95
     - 1.38, 1.34
     - 1.38, 1.41
     - 1.35, 1.41
   * - comparator: decides, trip point without mismatch (mV)
     - yes, 0.00
     - yes, 0.01
     - yes, 0.00
     - yes, 0.01
     - yes, 0.01

Every block works at every crossing and meets the rows that its bench carries, with one exception. At x4 the earlier pd bench swept the input from one operating point, which only the transient fallback had found, and ngspice ran the points after it with every source at zero, so its figures (5.93 uA, with nap 0.19 V above vcc) are not real. The pd bench now solves each point from a freshly loaded circuit. Run by hand at x4 with the extracted core, it solves 28 of its 30 points (0.29 uA and 1.24 V at most over them), and the two points with the input at vcc - 0.8 V end with NaN node voltages and no operating point, so the bench prints no figure there and the case stays on the pending list. A gmin of 1e-10 S or gentler gmin stepping (factor 2, 1000 iterations) did not solve that point, while inputs 10 mV either side of it solve at 0.29 uA (hand runs of the same deck). The specification states the power-down current at 85 C on the fast corner (0.42 uA), so no row is missed. The first x4 runs of ac, pd and trim had no operating point with the earlier numerical options and were run again with the configuration's final ones, and the x1 runs of ac, loop, trim and startup used a gmin of 1e-11 S, which moves none of their figures by a visible digit.

Crossings with the comparator off after calibration
---------------------------------------------------

With the comparator switched off outside calibration, the 9.6 pF quad base bypass and the command benches' start from the solution without self-heating, every short bench was run once more at the eight crossings of {ss, ff} x {0, 85 C} x {3.0, 3.6 V} (passives and hbt following the transistors, the logic rail at 1.08 V with ss and 1.32 V with ff) and at the two mixed-passive crossings x3 and x4 above. The runs are signoff sim of the configuration (the ss and ff corners with ``--at temp=0,85 --at vdd=3.0,3.6``) and of a copy of it with x3 and x4 added as corners, on the working tree of 2026-12-24 between commits 3a29068 and 9ea4aea, several benches sharing the machine. The pd, pulses, ramp, overload and comparator runs at the eight crossings used the comparator before its mirror pull-downs were added, and the loop, trim and start-up runs used the benches as repaired. The comparator bench ran without mismatch, so it shows only that the latch decides. The wake and model benches were not run at the crossings. A dash marks a bench that printed no figure.

.. list-table:: Small-signal and distortion benches
   :header-rows: 1

   * - Crossing
     - ac: maximum gain (dB), bandwidth (MHz), range (dB)
     - noise (nV/rtHz)
     - smallest gain step (dB)
     - HD3 at maximum gain (dBc)
     - worst HD3 over gain 0 dB or more, and 6 dB or more (dBc)
     - loop margin, smallest of three cases (deg)
   * - ss, 0 C, 3.0 V
     - 17.70, 177.9, 79.2
     - 2.28
     - 0.072
     - -87.0
     - -60.1, -80.5
     - 90.9
   * - ss, 0 C, 3.6 V
     - 17.80, 177.9, 87.0
     - 2.29
     - 0.163
     - -88.9
     - -36.4 (0.8 dB of gain), -76.3
     - 90.9
   * - ss, 85 C, 3.0 V
     - 17.07, 175.1, 70.2
     - 2.71
     - 1.50
     - -88.6
     - -61.5, -61.5
     - 91.0
   * - ss, 85 C, 3.6 V
     - 16.79, 175.2, 75.9
     - 2.76
     - 2.16
     - -89.4
     - -53.0 (2.9 dB of gain), -72.6
     - -
   * - ff, 0 C, 3.0 V
     - 17.84, 216.8, 89.6
     - 2.03
     - 0.104
     - -89.8
     - -76.9, -76.9
     - 91.2
   * - ff, 0 C, 3.6 V
     - 17.93, 216.7, 95.5
     - 2.03
     - 0.245
     - -91.5
     - -65.2, -65.2
     - 91.2
   * - ff, 85 C, 3.0 V
     - 17.15, 213.4, 80.7
     - 2.41
     - 1.96
     - -92.0
     - -55.0 (1.0 dB of gain), -73.7
     - 91.3
   * - ff, 85 C, 3.6 V
     - 16.76, 213.5, 86.6
     - 2.46
     - 3.00
     - -92.0
     - -61.9, -61.9
     - 91.4
   * - x3
     - 17.53, 214.8, 83.5
     - 2.25
     - 0.711
     - -90.2
     - -62.1, -62.1
     - 91.2
   * - x4
     - 17.87, 177.8, 86.2
     - -
     - -
     - -86.6
     - - (the point at vgc = 0.6 V gave -70.6 at 9.6 dB)
     - 91.0

.. list-table:: Power-down, start-up, trim and large-signal benches
   :header-rows: 1

   * - Crossing
     - pd: current (uA), largest npn voltage (V)
     - start-up: reference (us), ramp start (us), tail (mA)
     - trim: smaller span from mid code (mV)
     - pulses, ramp: largest npn voltage (V)
     - overload: largest npn voltage (V), recovery (ns)
   * - ss, 0 C, 3.0 V
     - 0.107, 0.94
     - 0.371, 8.55, 2.57 (slow corner, after the bench's solver change)
     - 125.2
     - 1.35, 1.40
     - 1.44, 0.90
   * - ss, 0 C, 3.6 V
     - 0.109, 0.98
     - 0.342, 8.22, 2.77
     - 128.7
     - 1.35, 1.42
     - 1.41, 0.47
   * - ss, 85 C, 3.0 V
     - 0.133, 1.19
     - 0.381, 8.49, 3.18
     - 140.4
     - 1.34, 1.35
     - 1.35, 0.83
   * - ss, 85 C, 3.6 V
     - 0.135, 1.19
     - 0.352, 7.98, 3.37
     - 137.5
     - 1.33, 1.40
     - 1.31, 0.65
   * - ff, 0 C, 3.0 V
     - 0.401, 0.92
     - 0.286, 8.62, 3.33
     - 132.9
     - 1.34, 1.28
     - 1.41, 0.38
   * - ff, 0 C, 3.6 V
     - 0.405, 0.97
     - 0.268, 8.31, 3.58
     - 136.5
     - 1.34, 1.28
     - -
   * - ff, 85 C, 3.0 V
     - 0.408, 1.22
     - 0.302, 8.56, 4.09
     - 146.9
     - -, 1.25
     - 1.32, 0.82
   * - ff, 85 C, 3.6 V
     - 0.421, 1.22
     - 0.280, 8.07, 4.34
     - 142.4
     - 1.32, 1.25
     - 1.28, 0.46
   * - x3
     - 0.187, 1.00
     - 0.292, 8.31, 3.71
     - 141.9
     - 1.34, not run
     - not run
   * - x4
     - -
     - -
     - 132.5
     - not run
     - not run

The comparator decided at every crossing where it ran (the eight of ss and ff). The following cases failed and are kept as project rows at their crossing, each on the pending list with its reason: the hd3_gain bench at ss, 0 C, 3.6 V, where a vgc point falls at 0.8 dB of gain and the input pair's signal current for 200 mVpp out exceeds the quad half current, so a quad half cuts off (-36.4 dBc; the same limit gives -53.0 dBc at 2.9 dB and -55.0 dBc at 1.0 dB at 85 C, inside the -50 dBc of the row); the pulses bench at ff, 85 C, 3.0 V, the overload bench at ff, 0 C, 3.6 V and the loop bench at ss, 85 C, 3.6 V, whose operating points failed. The start-up bench at ss, 0 C, 3.0 V, the slow corner itself, stopped in this run and was mended in the bench (design notes, "Start-up bench at the slow corner after the comparator's pull-downs"). At x4, which is not a corner of the configuration, the noise, steps, pd, hd3_gain and start-up benches found no operating point at some point, and that case stays on the pending list without a row. The ac, noise, steps, hd3 and loop figures at ff, 0 C, 3.6 V, where these benches once failed, are project rows.
