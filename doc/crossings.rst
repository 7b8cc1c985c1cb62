Crossings
=========

The crossings are combinations of the specification's ranges beyond the three sign-off corners: the eight of {ss, ff} x {0, 85 C} x {3.0, 3.6 V} with the passives and the hbt following the transistors, and the mixed-passive ones below. Each block's shortest bench was run once at each, outside CI, on the extracted core; the crossings where a bench once failed are project rows of signoff/menvar.toml. The comparator bench runs without mismatch, so its trip point only shows that the latch decides.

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

Overload at x4 after the supply-ramp start
------------------------------------------

The overload deck now takes a last start from the state at the end of a supply ramp (design notes, "Overload deck at the mixed-passive crossing"). signoff sim of the overload bench at x4, on a copy of the configuration with x4 as a corner (working tree after commit 39611f7, 2026-12-25), solved both levels at dc from that start and printed a largest npn voltage of 1.2415 V and a recovery of 1.28 ns, so every short bench now prints its figures at x4. The corners take one of the earlier starts and are unchanged.

Crossings after the starts from no start and the node shunts
-------------------------------------------------------------

The command benches now solve each fresh circuit from no start first (design notes, "Operating points from no start"), and the pd and pulses benches run with node shunts of 100 Gohm and 1 Gohm (design notes, "Power-down points at the mixed-passive crossings"). signoff sim of the ac, noise, steps, hd3, loop, overload and model benches at the three corners and at the configuration's crossing rows printed the figures of the clean-clone CI run of ccf7cd8 to their last digit (within 0.04 dB for the 20 MHz component and 0.001 dB for one HD3 figure), so the tables of the next section stand for those benches. The pd and pulses benches were run again at the eight crossings and at x3 and x4, and the model bench, which gives HD3 over the gain range, at the eight crossings and at x3 and x4 (signoff sim of the configuration, or of a copy of it with x3 and x4 added as corners and without the crossing rows, on the working tree of 2026-12-25 after commit e4fb328, several runs sharing the machine). The ss, 0 C, 3.0 V row is the slow corner and the ff, 85 C, 3.6 V row the fast corner. A dash marks a bench that printed no figure.

.. list-table:: Power-down, pulses and HD3 over the gain range
   :header-rows: 1

   * - Crossing
     - pd: current (uA), largest npn voltage (V)
     - pulses: largest npn voltage (V)
     - model: worst HD3 at 0 dB and up, at 6 dB and up (dBc), model_gain (dB), model.hd3_error_db (dB)
   * - ss, 0 C, 3.0 V
     - 0.153, 1.25
     - 1.349
     - -64.6, -64.6, 0.098, 1.51
   * - ss, 0 C, 3.6 V
     - 0.165, 1.26
     - 1.349
     - -57.5, -79.0, 0.290, 2.80
   * - ss, 85 C, 3.0 V
     - 0.181, 1.22
     - 1.335
     - -53.2, -68.2, 0.103, 2.18
   * - ss, 85 C, 3.6 V
     - 0.191, 1.23
     - 1.334
     - -62.9, -78.5, 0.217, 2.37
   * - ff, 0 C, 3.0 V
     - 0.447, 1.22
     - 1.344
     - -57.2, -79.2, 0.115, 5.72
   * - ff, 0 C, 3.6 V
     - 0.461, 1.23
     - 1.342
     - -73.1, -73.1, 0.228, 3.67
   * - ff, 85 C, 3.0 V
     - 0.454, 1.22
     - 1.329
     - -57.6, -77.6, 0.123, 3.48 (see below)
   * - ff, 85 C, 3.6 V
     - 0.473, 1.23
     - 1.326
     - -70.6, -70.6, 0.163, 2.27
   * - x3
     - 0.237, 1.23
     - 1.344
     - -50.2, -70.2, 0.092, 4.53
   * - x4
     - 0.334, 1.22
     - 1.337
     - -74.3, -74.3, 0.088, 3.58

The power-down current includes the shunts' own current, about 0.05 uA, so it reads 0.04 to 0.06 uA above the runs of the next section, and the largest npn voltage in power-down reads higher as well (the design notes give both). Every pd and pulses run solved, x3 and x4 included. HD3 over the gain range meets its rows (-50 dBc from 0 dB of gain, -60 dBc from 6 dB) at every crossing where the model bench ended, x3 at -50.2 dBc with the least margin (a point just above 0 dB of gain), and model_gain and model.hd3_error_db meet theirs (0.5 dB and 6 dB; 5.72 dB at ff, 0 C, 3.0 V). The model run at ff, 85 C, 3.0 V did not end within the bench's 60 minutes, sharing the machine with a CI run, and again did not end within them beside two shorter hand runs (signoff sim, 2026-12-25, stopped at the last of its four tone points); signoff sim of a copy of the configuration with a 180-minute time-out on commit a5ff86d ended after 78 minutes beside a CI run and gave the figures of the table, so HD3 over the gain range meets its rows at every crossing. That case was a run time, not a failure of the circuit, so it has no row: a row there would add a run of over an hour to every sign-off. The overload bench at x4 still printed no figure with the four starts tried (see the section above for its fifth).

Crossings with the present cells
--------------------------------

With the quad at about 0.6 mA a side and the benches' operating-point fallbacks of the design notes ("Operating points after the quad current was raised"), every short bench was run again at the eight crossings of {ss, ff} x {0, 85 C} x {3.0, 3.6 V} (passives and hbt following the transistors, the logic rail at 1.08 V with ss and 1.32 V with ff) and at x3 and x4. The runs are signoff sim of the configuration, or of a copy of it with x3 and x4 added as corners (without the crossing rows, at x3 and x4), on the working tree of 2026-12-25 between commits 15ff84a and 29137dd, with the command benches' starts changing between runs as those notes say, several runs sharing the machine; the ss, 0 C, 3.0 V row is the slow corner and the ff, 85 C, 3.6 V row the fast corner, and the figures at ff, 0 C, 3.6 V, ss, 0 C, 3.6 V, ss, 85 C, 3.6 V (loop) and ff, 85 C, 3.0 V (pulses), where a bench once failed, are from the clean-clone CI run of 29137dd, whose rows hold them. The comparator bench was not run again (its cell has not changed since the runs below, and its bench drives it alone). HD3 over the gain range is a figure of the model bench, which takes 15 to 30 minutes a run and was run at the three corners and at ss, 0 C, 3.6 V only, all in the CI run of 29137dd. A dash marks a bench that printed no figure.

.. list-table:: Small-signal and distortion benches
   :header-rows: 1

   * - Crossing
     - ac: maximum gain (dB), bandwidth (MHz), range (dB)
     - noise (nV/rtHz)
     - smallest gain step (dB)
     - HD3 at maximum gain (dBc)
     - loop margin, smallest of three cases (deg)
   * - ss, 0 C, 3.0 V
     - 17.70, 178.3, 74.1
     - 2.25
     - 0.126
     - -90.7
     - 90.5
   * - ss, 0 C, 3.6 V
     - 17.79, 178.2, 82.1
     - 2.25
     - 0.283
     - -92.5
     - 90.4
   * - ss, 85 C, 3.0 V
     - 16.69, 175.4, 63.0
     - 2.77
     - 1.74
     - -90.8
     - 90.5
   * - ss, 85 C, 3.6 V
     - 16.25, 175.1, 68.2
     - 2.89
     - 2.19
     - -91.1
     - 90.5
   * - ff, 0 C, 3.0 V
     - 17.84, 217.3, 87.5
     - 1.99
     - 0.138
     - -94.2
     - 90.6
   * - ff, 0 C, 3.6 V
     - 17.93, 217.1, 95.6
     - 1.99
     - 0.324
     - -96.1
     - 90.5
   * - ff, 85 C, 3.0 V
     - 16.96, 213.6, 77.5
     - 2.44
     - 2.10
     - -96.8
     - 90.8
   * - ff, 85 C, 3.6 V
     - 16.48, 213.1, 83.5
     - 2.55
     - 2.95
     - -95.7
     - 91.0
   * - x3
     - 17.42, 215.3, 76.9
     - 2.23
     - 1.09
     - -92.4
     - 90.5
   * - x4
     - 17.87, 178.2, 84.1
     - 2.28
     - 0.334
     - -95.9
     - 90.5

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
     - 0.366, 8.57, 2.58
     - 125.4
     - 1.35, 1.42
     - 1.26, 1.28
   * - ss, 0 C, 3.6 V
     - 0.109, 0.98
     - 0.338, 8.26, 2.79
     - 128.7
     - 1.35, 1.43
     - 1.24, 1.28
   * - ss, 85 C, 3.0 V
     - 0.133, 1.19
     - 0.380, 8.51, 3.19
     - 134.3
     - 1.34, 1.36
     - 1.18, 0.28
   * - ss, 85 C, 3.6 V
     - 0.135, 1.19
     - 0.350, 8.02, 3.39
     - 129.1
     - 1.33, 1.40
     - 1.22, 0.28
   * - ff, 0 C, 3.0 V
     - 0.401, 0.92
     - 0.283, 8.64, 3.34
     - 133.1
     - 1.34, 1.28
     - 1.25, 0.28
   * - ff, 0 C, 3.6 V
     - 0.405, 0.97
     - 0.265, 8.35, 3.60
     - 136.7
     - 1.34, 1.29
     - 1.24, 0.28
   * - ff, 85 C, 3.0 V
     - 0.407, 1.22
     - 0.302, 8.58, 4.10
     - 143.6
     - 1.33, 1.19
     - 1.19, 0.28
   * - ff, 85 C, 3.6 V
     - 0.416, 1.22
     - 0.279, 8.10, 4.36
     - 137.4
     - 1.32, 1.20
     - 1.22, 0.28
   * - x3
     - 0.187, 1.00 over 29 of 30 points (see below)
     - 0.291, 8.34, 3.72
     - 140.2
     - 1.35, 1.45
     - 1.21, 0.28
   * - x4
     - - (no point solved among the first 18 of 30)
     - 0.341, 8.29, 2.87
     - 132.6
     - -, 1.25
     - -

Every bench printed its figures at the eight crossings. At x3 and x4 the exceptions are the pd bench, which found no power-down operating point at one of its 30 points at x3 (input at vcc - 1.2 V, vgc 0.9 V) and at every one of the first 18 at x4 (the run was stopped there), the pulses bench at x4, whose power-down operating point failed (transient fallback stopped, timestep too small on a quad npn), (a copy of the deck with the start-up bench's 1 Gohm node shunt solved there, at 1.337 V), and the overload bench at x4, whose deck failed from the three-quarters heated start and whose step at 0.9 of the self-heating then failed too; they stay on the pending list. x3 and x4 are not corners of the configuration, so they have no rows. In the course of these runs the following failed and were mended, each covered since by a row or by the runs above: the ac, noise, steps and hd3 benches at ff, 0 C, 3.6 V and the reference sweep at x4 (the fallbacks of the design notes, "Operating points after the quad current was raised"), the hd3 bench at ss, 85 C, 3.0 V (an ngspice message inside a printed line, the same notes), and the start-up bench at x4 (1 Gohm node shunt).

Earlier rounds
--------------

The first runs, by hand with ngspice 45 on the schematic of an earlier core (not extracted), with the kit's corner libraries and the configuration's numerical options, one thread each:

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

The runs below were made on the cells before the quad current was raised, with the comparator already off after calibration.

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
