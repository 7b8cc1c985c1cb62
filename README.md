# Menvar

Menvar is a duty-cycled variable-gain amplifier for the receive channel of a wearable ultrasound patch, on IHP SG13G2. The patch powers it down between echo frames. On wake it starts its bias, forces maximum gain, nulls its own output offset with a 7-bit successive-approximation trim and raises ready, all within 2 us, and then follows the time-gain control voltage vgc.

The signal path is the improved AGC amplifier (Sansen, "Optimum Design of Integrated Variable-Gain Amplifiers", section 5.7). An npn13G2 input pair with 80 ohm emitter legs, 8 repeated instances and 1.6 mA a side, drives an emitter-coupled quad through nodes nap and nan. The quad carries about 0.6 mA a side, enough for 200 mVpp out at a gain near 0 dB without a quad half turning off. The rest of the pair current comes from source-degenerated sg13_hv PMOS sources: a fixed part at 0.44 of the tail share, and a loop part, bounded at 0.22 of the share, that a dc loop steers until each quad half carries four times the current of a replica half quad. An overload clamp holds nap and nan within about 35 mV of the replica's emitter whenever a quad half would turn off, and on wake it pulls them to their active level before the pair's tail starts.

```
              vgc ──► gain_control ──ctlp, ctln──┐
                                                 ▼
 inp, inn ──► input pair (8 + 8 npn) ──nap, nan──► quad (4 npn a device) ──► outp, outn (800 ohm, 1 pF)
                   │ 80 ohm legs        ▲    ▲      dump collectors to vcc              │
                   ▼                    │    │                                         │
               tail sink (bias)    subtractor  trim_dac ◄── 9 level shifters ◄──┐     │
                                        ▲ gate                                   │     ▼
                                    loop_amp ◄── mean of nap, nan; rep     calibration ◄── comparator
                                                 (replica half quad)        (clk, pd, ready)
```

## Results

The table is spec/table.md as written by `signoff run signoff/menvar.toml` in a clean clone of commit df15f87 (`CI=true bash .ci/run` with the shared folder beside it, ngspice 45, 8 cores, 2026-12-25, nothing else running on the machine). Both configurations ended SIGNOFF PASS. The whole CI run took 54.4 minutes (3263 s wall, from the script's start and end times), 53.0 minutes of it in the specification's benches and 54 s in the planted faults; the model bench at the fast corner, which starts first, ran 43 minutes. The host was slower than that of the earlier runs: one wake run alone at typical took 240.7 s of CPU time against 112 s on 2026-12-24, a factor of 2.15, and eight runs were busy for nearly the whole run; scaled by that factor, the run would take about 25 minutes on the earlier host (an estimate, not a run there). The clean-clone runs of 110500b and a5ff86d on the same host, each sharing the machine with a model run at a crossing, took 66.2 and 61.5 minutes, and the run of c505a50 took 48.4 minutes on the earlier host; all four printed this table figure for figure (design notes, "CPU time of the sign-off run on a slower host"). Worst is the worst figure over the typical, slow and fast corners, with the corner that gave it, and Least and Greatest span the corners or mismatch samples; the rows that name a temperature and supply are crossings of the specification's ranges where a bench once failed. The core (vga_core) is simulated from its extracted layout (capacitance only) in every bench that contains it, and every other block from its schematic, although the tool's status column says "on the schematic" for all. The model, logic, reset and flow rows come from the model bench, Icarus and OpenROAD, as the datasheet's electrical characteristics say.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wakes, calibrates and amplifies, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| wakes, calibrates and amplifies, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| model gain against the transistors across the control range | at most 0.5 | 0.1632 | dB | fast | 0.0983 | 0.1632 | met on the schematic |
| dynamic range in a 5 MHz band at 1% distortion, from the model | at least 50 | 85.211 | dB | slow | 85.211 | 85.884 | met on the schematic (stretch) |
| maximum gain at 5 MHz | at least 16 | 16.476 | dB | fast | 16.476 | 17.713 | met on the schematic |
| gain range at 5 MHz | at least 36 | 74.064 | dB | slow | 74.064 | 83.504 | met on the schematic |
| -3 dB bandwidth at maximum gain, 1 pF loads | at least 40 | 178.31 | MHz | slow | 178.31 | 213.12 | met on the schematic |
| HD3 at 5 MHz, 200 mVpp differential output, maximum gain | at most -50 | -90.718 | dBc | slow | -95.724 | -90.718 | met on the schematic |
| input-referred noise at 5 MHz, maximum gain, source excluded | at most 5 | 2.5476 | nV/rtHz | fast | 2.2423 | 2.5476 | met on the schematic |
| wake to calibrated, whole circuit with its logic | at most 2 | 1.2765 | us | slow | 1.2759 | 1.2765 | met on the schematic |
| output offset after the start-up trim, maximum gain, worst sample | at most 5 | 1.7476 | mV | tt sample 14 | 0.030244 | 1.7476 | met on the schematic |
| output offset before the trim, maximum gain, reported | no limit | 11.408 | mV | tt sample 1 | 0.65052 | 46.955 | measured on the schematic (stretch) |
| output offset after the trim at minimum gain, reported | no limit | 0.01006 | mV | tt sample 1 | 4.9282e-05 | 0.021007 | measured on the schematic (stretch) |
| active supply current, both rails | at most 6 | 4.4606 | mA | tt | 4.4606 | 4.4606 | met on the schematic |
| power-down current on the analog rail | at most 2 | 0.47297 | uA | fast | 0.47297 | 0.47297 | met on the schematic |
| largest npn collector-emitter voltage through wake, calibration and gain steps | at most 1.5 | 1.2578 | V | slow | 1.2329 | 1.2578 | met on the schematic |
| largest npn collector-emitter voltage in power-down | at most 1.5 | 1.2473 | V | slow | 1.2246 | 1.2473 | met on the schematic |
| comparator input offset, one sigma | at most 1 | 0.68661 | mV | tt, sigma of 30 samples | 0.68661 | 0.68661 | met on the schematic |
| smaller of the two trim extremes at the output, maximum gain | at least 100 | 125.39 | mV | slow | 125.39 | 137.37 | met on the schematic |
| phase margin of the dc loop | at least 45 | 90.476 | deg | tt | 90.476 | 90.979 | met on the schematic |
| PTAT reference within 5% of its final current after pd falls | at most 1 | 0.36617 | us | slow | 0.27924 | 0.36617 | met on the schematic |
| failures of the self-checking calibration bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst slack at the slow corner with 5% derate | at least 0 | 0.368 | ns | tt | 0.368 | 0.368 | met |
| worst slack at the fast corner with 5% derate | at least 0 | 0.094 | ns | tt | 0.094 | 0.094 | met |
| maximum gain at 5 MHz at ff, 0 C, 3.6 V | at least 16 | 17.927 | dB | fast temp=0 vdd=3.6 | 17.927 | 17.927 | met on the schematic |
| input-referred noise at 5 MHz, maximum gain, at ff, 0 C, 3.6 V | at most 5 | 1.9934 | nV/rtHz | fast temp=0 vdd=3.6 | 1.9934 | 1.9934 | met on the schematic |
| smallest rise of the 5 MHz gain between vgc steps of 0.1 V, at ff, 0 C, 3.6 V | at least 0.005 | 0.3242 | dB | fast temp=0 vdd=3.6 | 0.3242 | 0.3242 | met on the schematic |
| HD3 at 5 MHz, 200 mVpp differential output, maximum gain, at ff, 0 C, 3.6 V | at most -50 | -96.09 | dBc | fast temp=0 vdd=3.6 | -96.09 | -96.09 | met on the schematic |
| phase margin of the dc loop at ff, 0 C, 3.6 V | at least 45 | 90.499 | deg | fast temp=0 vdd=3.6 | 90.499 | 90.499 | met on the schematic |
| largest HD3 at 200 mVpp over the vgc points whose gain is 0 dB or more, at ss, 0 C, 3.6 V | at most -50 | -57.462 | dBc | slow temp=0 vdd=3.6 | -57.462 | -57.462 | met on the schematic |
| largest npn collector-emitter voltage through pd pulses, at ff, 85 C, 3.0 V | at most 1.5 | 1.3293 | V | fast temp=85 vdd=3.0 | 1.3293 | 1.3293 | met on the schematic |
| largest npn collector-emitter voltage through a 120 mV burst, at ff, 0 C, 3.6 V | at most 1.5 | 1.2354 | V | fast temp=0 vdd=3.6 | 1.2354 | 1.2354 | met on the schematic |
| phase margin of the dc loop at ss, 85 C, 3.6 V | at least 45 | 90.541 | deg | slow temp=85 vdd=3.6 | 90.541 | 90.541 | met on the schematic |
| smallest rise of the 5 MHz gain between vgc steps of 0.1 V from 0.1 V to 0.9 V | at least 0.005 | 0.1255 | dB | slow | 0.1255 | 2.9532 | met on the schematic |
| smaller of the two trim spans from the mid-code output at maximum gain, worst mismatch sample | at least 100 | 129.58 | mV | tt sample 10 | 129.58 | 146.85 | met on the schematic |
| HD3 at 5 MHz, 200 mVpp differential output, maximum gain, with the comparator off the outputs after ready | at most -80 | -90.718 | dBc | slow | -95.724 | -90.718 | met on the schematic |
| largest difference between the model's and the transistors' HD3 at 200 mVpp over the vgc points of 0.1 V steps whose gain is 0 dB or more | at most 6 | 3.371 | dB | tt | 1.509 | 3.371 | met on the schematic |
| largest HD3 at 5 MHz and 200 mVpp differential output over the vgc points of 0.1 V steps whose gain is 0 dB or more | at most -50 | -64.558 | dBc | slow | -72.965 | -64.558 | met on the schematic |
| largest HD3 at 5 MHz and 200 mVpp differential output over the vgc points of 0.1 V steps whose gain is 6 dB or more | at most -60 | -64.558 | dBc | slow | -72.965 | -64.558 | met on the schematic |
| PTAT reference within 5% of its final current, from the start of a 10 us supply ramp with pd low | at most 10 | 8.5747 | us | slow | 8.1013 | 8.5747 | met on the schematic |
| largest npn collector-emitter voltage through pd pulses of 20 to 500 ns at maximum gain and wakes at both ends of the input common mode | at most 1.5 | 1.3491 | V | slow | 1.3264 | 1.3491 | met on the schematic |
| largest npn collector-emitter voltage through a 5 us supply ramp from 0 V with pd low, maximum gain | at most 1.5 | 1.417 | V | slow | 1.2045 | 1.417 | met on the schematic |
| largest npn collector-emitter voltage through a 120 mV peak differential burst at 5 MHz, maximum and minimum gain | at most 1.5 | 1.2622 | V | slow | 1.2174 | 1.2622 | met on the schematic |
| output back within 10 mV of its value before the burst, reported | no limit | 0.28 | ns | tt | 0.28 | 1.28 | measured on the schematic (stretch) |

The core alone, from `signoff run signoff/vga_core.toml` in the same run (drawn, DRC clean, LVS matched, capacitance extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the core alone at maximum gain, 200 ohm source, 1 pF loads | at least 40 | 177.89 | MHz | slow | 177.89 | 214.04 | met |

Every whole-circuit wake run completes, at the three corners and in the 16 mismatch samples. The wake ends on code 74, 75 and 73 (typical, slow, fast) with 0.53, 0.49 and 0.65 mV of offset, ready 1.276 us after pd falls, and the mismatch samples trim to 1.75 mV or less (sample 14) from 0.65 to 47.0 mV before the trim, which includes the 3 mV input-referred offset that the bench's source carries on purpose. The part draws 4.46, 3.66 and 5.81 mA from both rails after ready (typical, slow, fast), and the logic rail 0.34 uA (typical), 0.23 uA (slow) and 1.26 uA (fast) in power-down with the clock running, through the logic's clock gate (wake bench logs of the same run). The four planted faults (the loop's inputs swapped, a gain-control degeneration leg drawn ten times too long, the SAR's bit position one clock off, and an emitter leg of the drawn pair at half width) are each caught by their row in the same run.

One wake run alone at the typical corner took 527 s of CPU time before the corners and mismatch work (`time signoff sim signoff/menvar.toml wake --corner tt --samples 0`, 3.9 us of transient), 464 s as recorded after the corner and mismatch fixes, 320 s when that circuit was run again alone before the last change, and 112 s after it (user seconds from /usr/bin/time, 2026-12-24); the same run took 240.7 s on the slower host of 2026-12-25. The cut came from a profile, which put three quarters of the time in the MOS model: the trim DAC now draws each bit as one device with its units' area, and the wake bench runs at reltol 1e-3, with the same codes, ready time and offsets. In the CI run of 29137dd the 19 wake runs took 3683 s of wall time together, 194 s each on average with eight runs at a time. The measured effect of each lever is in the design notes, sections "CPU time of the wake and pulse benches", "CPU time of a whole sign-off run" and "CPU time of the wake bench from a profile".

Every figure comes from a transistor-level simulation with the kit's models and junction areas, except the model's rows. Two operating points of this run converged only through ngspice's transient fallback, which signoff notes: the pd bench's point at the fast corner that gives the power-down row's 0.47297 uA, and the start of the wake run of mismatch sample 10; neither is a dc solution, and both stand on the pending list (fallback_figures). The logic runs as the kit's standard-cell transistors in the wake bench. Rows that are not met, and open items, are listed in `signoff/pending`, which CI prints. The crossings of the specification's ranges are recorded in the Crossings document.

## Getting started

The kit (`PDK_ROOT`, default `/opt/pdk`), ngspice, Yosys with read_slang, Icarus Verilog 13 or later, OpenROAD with its flow scripts (`FLOW_HOME`, default `/opt/orfs/flow`), KLayout and `signoff` must be installed, with Python 3.11, numpy and pytest. matplotlib is needed for the plots only.

```
make wake           # whole-circuit wake at the typical corner, printing its figures
make test           # the logic netlist's, the model's and the design equations' tests
make logic          # the calibration logic's testbench and reset test in Icarus
make flow           # the calibration logic through the stock OpenROAD flow (about 50 s)
make records        # the model's long records, written to doc/model_records.rst
```

`make layout` writes build/layout/vga_core.gds, which both configurations read. `make bench BENCH=ac CORNER=slow` runs one bench at one corner. `make plots SOURCE="..."` draws the datasheet's curves from the run folders of a sign-off run (build/signoff/menvar/spec, or RUN=...) and from its own HD3 sweeps (doc/plots/plots.toml), and names SOURCE under each plot. `python3 doc/characteristics.py` writes the datasheet's table of electrical characteristics from the values.csv of the sign-off runs.

## Sign-off

`signoff` is the project's sign-off tool and must be installed; `signoff run signoff/menvar.toml` runs every check at the typical, slow and fast corners with the mismatch samples, and `signoff run signoff/vga_core.toml` judges the drawn core. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

CI (`.ci/run`) installs pytest, numpy and klayout into a virtual environment under build/venv that also sees the system's site packages, builds the logic netlist and the core's layout from source, runs `make test`, and then `signoff run` on each configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and menvar.spice, which wires them with the logic |
| rtl | calibration.sv, its Yosys synthesis script, and spice.tcl, the Yosys script that writes its SPICE netlist |
| benches | ngspice decks, one a bench of the sign-off configuration, the model bench, and the logic's testbench and reset test (benches/logic) |
| model | menvar.py, the model of gain, noise, distortion and offset, and records.py, its long records |
| layout | vga_core.py, the KLayout script that draws the core from the kit's PCells |
| flow | the OpenROAD flow's configuration, timing constraints and script for the calibration logic |
| signoff | menvar.toml, vga_core.toml, the locked limits and the pending list |
| tests | pytest tests, their cases and the planted faults |
| doc | datasheet, design review table, design notes, crossings, model records and plots |
