# Menvar

Menvar is a duty-cycled variable-gain amplifier for the receive channel of a wearable ultrasound patch, on IHP SG13G2. The patch powers it down between echo frames. On wake it starts its bias, forces maximum gain, nulls its own output offset with a 7-bit successive-approximation trim and raises ready, all within 2 us, and then follows the time-gain control voltage vgc.

The signal path is the improved AGC amplifier (Sansen, "Optimum Design of Integrated Variable-Gain Amplifiers", section 5.7). An npn13G2 input pair with 80 ohm emitter legs, 8 repeated instances and 1.6 mA a side, drives an emitter-coupled quad through nodes nap and nan. The quad carries only 0.3 mA a side. The rest of the pair current comes from source-degenerated sg13_hv PMOS sources: a fixed part at 0.69 of the tail share, and a loop part, bounded at 0.22 of the share, that a dc loop steers until each quad half carries four times the current of a replica half quad.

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

The table is spec/table.md as written by `signoff run signoff/menvar.toml` in a clean clone of commit b9451ed (the CI run of this change, ngspice 45, 8 cores, 39 minutes for the spec checks). Worst is the worst figure over the typical, slow and fast corners, with the corner that gave it, and Least and Greatest span the corners or mismatch samples. Every figure is from the schematic. Rows shown as not measured are on the pending list with their reasons: the offset rows lose 3 of their 16 mismatch wake runs to a numerical stop at a clock edge (the other 13 trim to 2.0 mV or less, and their offset before the trim reaches 33.8 mV), the vgc step check has no operating point at the fast corner, and the model and the logic's own benches are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wakes, calibrates and amplifies, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| wakes, calibrates and amplifies, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| maximum gain at 5 MHz | at least 16 | 16.82 | dB | fast | 16.82 | 17.794 | met on the schematic |
| gain range at 5 MHz | at least 36 | 79.617 | dB | slow | 79.617 | 88.293 | met on the schematic |
| -3 dB bandwidth at maximum gain, 1 pF loads | at least 40 | 133.9 | MHz | slow | 133.9 | 165.64 | met on the schematic |
| HD3 at 5 MHz, 200 mVpp differential output, maximum gain | at most -50 | -62.399 | dBc | slow | -67.054 | -62.399 | met on the schematic |
| input-referred noise at 5 MHz, maximum gain, source excluded | at most 5 | 2.4541 | nV/rtHz | fast | 2.2808 | 2.4541 | met on the schematic |
| wake to calibrated, whole circuit with its logic | at most 2 | 1.626 | us | slow | 1.6257 | 1.626 | met on the schematic |
| output offset after the start-up trim, maximum gain, worst sample | at most 5 |  | mV |  |  |  | not measured |
| output offset before the trim, maximum gain, reported | no limit |  | mV |  |  |  | not measured (stretch) |
| output offset after the trim at minimum gain, reported | no limit |  | mV |  |  |  | not measured (stretch) |
| active supply current, both rails | at most 6 | 4.5995 | mA | tt | 4.5995 | 4.5995 | met on the schematic |
| power-down current on the analog rail | at most 2 | 0.41256 | uA | fast | 0.41256 | 0.41256 | met on the schematic |
| largest npn collector-emitter voltage through wake, calibration and gain steps | at most 1.5 | 1.4164 | V | fast | 1.399 | 1.4164 | met on the schematic |
| largest npn collector-emitter voltage in power-down | at most 1.5 | 1.2198 | V | fast | 1.1662 | 1.2198 | met on the schematic |
| comparator input offset, one sigma | at most 1 | 0.57892 | mV | tt, sigma of 30 samples | 0.57892 | 0.57892 | met on the schematic |
| smaller of the two trim extremes at the output, maximum gain | at least 100 | 127 | mV | slow | 127 | 144.47 | met on the schematic |
| phase margin of the dc loop | at least 45 | 91.079 | deg | slow | 91.079 | 91.524 | met on the schematic |
| PTAT reference within 5% of its final current after pd falls | at most 1 | 0.31044 | us | slow | 0.24299 | 0.31044 | met on the schematic |
| model gain against the transistors across the control range | at most 0.5 |  | dB |  |  |  | not measured |
| dynamic range in a 5 MHz band at 1% distortion, from the model | at least 50 |  | dB |  |  |  | not measured (stretch) |
| failures of the self-checking calibration bench | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations after the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| smallest rise of the 5 MHz gain between vgc steps of 0.1 V from 0.1 V to 0.9 V | at least 0.005 |  | dB |  |  |  | not measured |

The whole-circuit wake at the typical corner ends on code 63 with 1.09 mV of offset, ready 1.626 us after pd falls, a 5 MHz gain of 17.9 dB, 4.6 mA from both rails and at most 1.40 V on any npn (wake bench, nominal run). One such run took 555 s of CPU time when it was first timed, before the transient's step was limited to 0.5 ns; in the CI run the wake runs took 12 to 20 minutes each with eight running together.

Every figure in the table comes from a transistor-level simulation of the schematic, with the kit's models, junction areas and estimated wire loads. The logic runs as the kit's standard-cell transistors in the wake bench. Rows that are not met, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

The core (vga_core) is drawn, and `signoff run signoff/vga_core.toml` judges it alone: zero DRC errors in the kit's KLayout deck, an LVS match, 240 fF of extracted wiring capacitance and a -3 dB bandwidth of 177.9 MHz at the slow corner on the extracted layout (181.4 MHz on the schematic), with its neighbours' devices at its ports. The layout is 62.5 um by 48.3 um (3,022 um2). The whole-circuit configuration still simulates the core's schematic, which has lost its estimated wire loads.

## Getting started

The kit (`PDK_ROOT`, default `/opt/pdk`), ngspice, Yosys and `signoff` must be installed. Two commands do all the set-up on a fresh machine:

```
make wake    # whole-circuit wake at the typical corner, printing its figures
make test    # the netlist writer's tests
```

`make layout` writes build/layout/vga_core.gds, which signoff/vga_core.toml reads. `make bench BENCH=ac CORNER=slow` runs one bench at one corner. `make plots` remakes the datasheet's two plots at the typical corner; its vgc sweep over the three corners stops at the fast corner, where the operating point at vgc = 0.2 V does not converge, so that plot is not committed.

## Sign-off

`signoff` is the project's sign-off tool and must be installed; `signoff run signoff/menvar.toml` runs every check at the typical, slow and fast corners with the mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

CI (`.ci/run`) builds the logic netlist and the core's layout from source, runs the tests and then `signoff run` on each configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and menvar.spice, which wires them with the logic |
| rtl | calibration.sv, its Yosys script and the SPICE netlist writer |
| benches | ngspice decks, one a bench of the sign-off configuration |
| layout | vga_core.py, the KLayout script that draws the core from the kit's PCells |
| signoff | menvar.toml, vga_core.toml, the locked limits and the pending list |
| tests | pytest tests, their cases and the planted faults |
| doc | datasheet, design review table, design notes and plots |

Python 3.11 with pytest runs the tests, and matplotlib makes the plots.
