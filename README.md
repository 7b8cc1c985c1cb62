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

RESULTS_TABLE

Every figure comes from a transistor-level simulation of the schematic (no layout is drawn yet), with the kit's models, junction areas and estimated wire loads. The logic runs as the kit's standard-cell transistors in the wake bench. Rows that are not met, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

The kit (`PDK_ROOT`, default `/opt/pdk`), ngspice, Yosys and `signoff` must be installed. Two commands do all the set-up on a fresh machine:

```
make wake    # whole-circuit wake at the typical corner, printing its figures
make test    # the netlist writer's tests
```

`make bench BENCH=ac CORNER=slow` runs one bench at one corner, and `make plots` remakes the datasheet's plots.

## Sign-off

`signoff` is the project's sign-off tool and must be installed; `signoff run signoff/menvar.toml` runs every check at the typical, slow and fast corners with the mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

CI (`.ci/run`) builds the logic netlist from source, runs the tests and then `signoff run` on each configuration in `signoff/`. It fails on SIGNOFF FAIL or ERROR.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and menvar.spice, which wires them with the logic |
| rtl | calibration.sv, its Yosys script and the SPICE netlist writer |
| benches | ngspice decks, one a bench of the sign-off configuration |
| signoff | menvar.toml, the locked limits and the pending list |
| tests | pytest tests, their cases and the planted faults |
| doc | datasheet, design review table, design notes and plots |

Python 3.11 with pytest runs the tests, and matplotlib makes the plots.
