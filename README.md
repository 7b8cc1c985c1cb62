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

The table below predates the comparator's switch-off after calibration, the 9.6 pF quad base bypass and the rows added with them (HD3 after ready, HD3 over the gain range, the model's HD3, the mismatch trim span and the crossing rows); the signoff sim figures for those are in the design review (E1 to E8) and the Crossings document. The table is spec/table.md as written by `signoff run signoff/menvar.toml` in a clean clone of commit 662a2a6 (`CI=true bash .ci/run` with the shared folder beside it and an empty HOME, ngspice 45, 8 cores). The whole CI run took 14.1 minutes (`time`, 846 s wall and 5794 s of user CPU time), 12.4 minutes of it in the specification's benches and 1.5 minutes in the planted faults, and both configurations ended SIGNOFF PASS. The datasheet's electrical characteristics and curves come from the same run. Worst is the worst figure over the typical, slow and fast corners, with the corner that gave it, and Least and Greatest span the corners or mismatch samples. The core (vga_core) is simulated from its extracted layout (capacitance only) in every bench that contains it, and every other block from its schematic, although the tool's status column says "on the schematic" for all. The model, logic, reset and flow rows come from the model bench, Icarus and OpenROAD, as the datasheet's electrical characteristics say.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wakes, calibrates and amplifies, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| wakes, calibrates and amplifies, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| maximum gain at 5 MHz | at least 16 | 16.746 | dB | fast | 16.746 | 17.725 | met on the schematic |
| gain range at 5 MHz | at least 36 | 79.198 | dB | slow | 79.198 | 87.334 | met on the schematic |
| -3 dB bandwidth at maximum gain, 1 pF loads | at least 40 | 134.36 | MHz | slow | 134.36 | 166.37 | met on the schematic |
| HD3 at 5 MHz, 200 mVpp differential output, maximum gain | at most -50 | -62.497 | dBc | slow | -67.406 | -62.497 | met on the schematic |
| input-referred noise at 5 MHz, maximum gain, source excluded | at most 5 | 2.4611 | nV/rtHz | fast | 2.2789 | 2.4611 | met on the schematic |
| wake to calibrated, whole circuit with its logic | at most 2 | 1.2765 | us | slow | 1.2759 | 1.2765 | met on the schematic |
| output offset after the start-up trim, maximum gain, worst sample | at most 5 | 1.968 | mV | tt sample 4 | 0.075927 | 1.968 | met on the schematic |
| output offset before the trim, maximum gain, reported | no limit | 11.741 | mV | tt sample 1 | 1.9446 | 49.596 | measured on the schematic (stretch) |
| output offset after the trim at minimum gain, reported | no limit | 0.0052894 | mV | tt sample 1 | 1.4491e-05 | 0.01021 | measured on the schematic (stretch) |
| active supply current, both rails | at most 6 | 4.6677 | mA | tt | 4.6677 | 4.6677 | met on the schematic |
| power-down current on the analog rail | at most 2 | 0.41752 | uA | fast | 0.41752 | 0.41752 | met on the schematic |
| largest npn collector-emitter voltage through wake, calibration and gain steps | at most 1.5 | 1.3397 | V | tt | 1.3286 | 1.3397 | met on the schematic |
| largest npn collector-emitter voltage in power-down | at most 1.5 | 1.2242 | V | fast | 0.93715 | 1.2242 | met on the schematic |
| comparator input offset, one sigma | at most 1 | 0.57991 | mV | tt, sigma of 30 samples | 0.57991 | 0.57991 | met on the schematic |
| smaller of the two trim extremes at the output, maximum gain | at least 100 | 126.48 | mV | slow | 126.48 | 143.66 | met on the schematic |
| phase margin of the dc loop | at least 45 | 91.022 | deg | slow | 91.022 | 91.492 | met on the schematic |
| PTAT reference within 5% of its final current after pd falls | at most 1 | 0.3598 | us | slow | 0.27803 | 0.3598 | met on the schematic |
| model gain against the transistors across the control range | at most 0.5 | 0.1867 | dB | fast | 0.0931 | 0.1867 | met on the schematic |
| dynamic range in a 5 MHz band at 1% distortion, from the model | at least 50 | 80.687 | dB | slow | 80.687 | 81.719 | met on the schematic (stretch) |
| failures of the self-checking calibration bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst slack at the slow corner with 5% derate | at least 0 | 0.368 | ns | tt | 0.368 | 0.368 | met |
| worst slack at the fast corner with 5% derate | at least 0 | 0.094 | ns | tt | 0.094 | 0.094 | met |
| smallest rise of the 5 MHz gain between vgc steps of 0.1 V from 0.1 V to 0.9 V | at least 0.005 | 0.0716 | dB | slow | 0.0716 | 3.011 | met on the schematic |
| PTAT reference within 5% of its final current, from the start of a 10 us supply ramp with pd low | at most 10 | 5.5635 | us | slow | 5.2008 | 5.5635 | met on the schematic |
| largest npn collector-emitter voltage through pd pulses of 20 to 500 ns at maximum gain and wakes at both ends of the input common mode | at most 1.5 | 1.3639 | V | slow | 1.3419 | 1.3639 | met on the schematic |
| largest npn collector-emitter voltage through a 5 us supply ramp from 0 V with pd low, maximum gain | at most 1.5 | 1.4175 | V | slow | 1.2508 | 1.4175 | met on the schematic |
| largest npn collector-emitter voltage through a 120 mV peak differential burst at 5 MHz, maximum and minimum gain | at most 1.5 | 1.4415 | V | slow | 1.2827 | 1.4415 | met on the schematic |
| output back within 10 mV of its value before the burst, reported | no limit | 1.2645 | ns | tt | 1.0693 | 1.4744 | measured on the schematic (stretch) |

The core alone, from `signoff run signoff/vga_core.toml` in the same run (drawn, DRC clean, LVS matched, capacitance extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the core alone at maximum gain, 200 ohm source, 1 pF loads | at least 40 | 177.89 | MHz | slow | 177.89 | 214.04 | met |

Every whole-circuit wake run completes, at the three corners and in the 16 mismatch samples. The wake ends on code 74, 75 and 73 (typical, slow, fast) with 0.53, 0.50 and 0.61 mV of offset, ready 1.276 us after pd falls, and the mismatch samples trim to 1.97 mV or less (sample 4) from 1.9 to 49.6 mV before the trim, which includes the 3 mV input-referred offset that the bench's source carries on purpose. The logic rail draws 0.34 uA (typical), 0.23 uA (slow) and 1.26 uA (fast) in power-down with the clock running, through the logic's clock gate (wake bench logs of the same run). The four planted faults (the loop's inputs swapped, a gain-control degeneration leg drawn ten times too long, the SAR's bit position one clock off, and an emitter leg of the drawn pair at half width) are each caught by their row in the same run.

One wake run alone at the typical corner took 527 s of CPU time before the corners and mismatch work (`time signoff sim signoff/menvar.toml wake --corner tt --samples 0`, 3.9 us of transient), 464 s as recorded after the corner and mismatch fixes, 320 s when that circuit was run again alone before the last change, and 112 s after it (user seconds from /usr/bin/time, 2026-12-24). The cut came from a profile, which put three quarters of the time in the MOS model: the trim DAC now draws each bit as one device with its units' area, and the wake bench runs at reltol 1e-3, with the same codes, ready time and offsets. In the CI run the 19 wake runs took 3039 s together, 160 s each on average. The measured effect of each lever is in the design notes, sections "CPU time of the wake and pulse benches", "CPU time of a whole sign-off run" and "CPU time of the wake bench from a profile".

Every figure comes from a transistor-level simulation with the kit's models and junction areas, except the model's rows. The logic runs as the kit's standard-cell transistors in the wake bench. Rows that are not met, and open items, are listed in `signoff/pending`, which CI prints. The crossings of the specification's ranges are recorded in the Crossings document.

## Getting started

The kit (`PDK_ROOT`, default `/opt/pdk`), ngspice, Yosys with read_slang, Icarus Verilog 13 or later, OpenROAD with its flow scripts (`FLOW_HOME`, default `/opt/orfs/flow`), KLayout and `signoff` must be installed, with Python 3.11, numpy and pytest. matplotlib is needed for the plots only.

```
make wake           # whole-circuit wake at the typical corner, printing its figures
make test           # the netlist writer's, the model's and the design equations' tests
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
| rtl | calibration.sv, its Yosys script and the SPICE netlist writer |
| benches | ngspice decks, one a bench of the sign-off configuration, the model bench, and the logic's testbench and reset test (benches/logic) |
| model | menvar.py, the model of gain, noise, distortion and offset, and records.py, its long records |
| layout | vga_core.py, the KLayout script that draws the core from the kit's PCells |
| flow | the OpenROAD flow's configuration, timing constraints and script for the calibration logic |
| signoff | menvar.toml, vga_core.toml, the locked limits and the pending list |
| tests | pytest tests, their cases and the planted faults |
| doc | datasheet, design review table, design notes, crossings, model records and plots |
