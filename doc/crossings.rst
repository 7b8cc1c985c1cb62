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
