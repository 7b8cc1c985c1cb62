import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import menvar  # noqa: E402

VGC_POINTS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
REFERENCE_CLOCKS = ["hi", "lo"]
STEER_SOLVED = 0.14
STEER_STARTS = [0.0, 0.14]
STEER_HIGH = 0.30
STEER_LOW = -0.35
STEER_PART = -0.12
STEER_STEP = 0.005
TEST_CURRENT = 2e-6
SENSE_RESISTANCE = 10.0
SHARE_PRECISION = 2e-3
COMPARATOR_ACCURACY = 0.01
DRIVE_RESISTANCE = 7e3

# nominal device figures of the kit's npn13G2 model card, one Nx = 1 instance
INSTANCE_BASE_RESISTANCE = (6.93 + 22.0) * 4 ** 0.95
INSTANCE_EMITTER_RESISTANCE = 7.13 * 4
PAIR_INSTANCES = 8
QUAD_INSTANCES = 4

# logic levels as the calibration leaves them, mid code, with the clock held high so
# that the comparator's latch rests in reset
LEVELS = """
vlo lo 0 0
vhi hi 0 {vddd}
rpd lo pd 1k
rcal lo cal 1k
rclk hi clk 1k
rt6 hi trim6 1k
rt5 lo trim5 1k
rt4 lo trim4 1k
rt3 lo trim3 1k
rt2 lo trim2 1k
rt1 lo trim1 1k
rt0 lo trim0 1k
xlspd pd pdh pdhb vcc vddd 0 level_shifter
xlscal cal calh calhb vcc vddd 0 level_shifter
"""

SUPPLIES = """
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
"""

INPUT = """
vcm cm 0 {vdd-1.3}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 100
rsn sn inn 100
"""


class BenchError(Exception):
    pass


def header(title):
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
    ])


def control_deck():
    """Converter with its bias, once unloaded and once with a test current from ctlp."""
    body = [header("menvar model, gain-control converter dc transfer"), SUPPLIES, LEVELS]
    for copy, load in (("a", ""), ("b", f"itest ctlp_b 0 {TEST_CURRENT}")):
        body.append(f"xbias_{copy} pdh pdhb tail_{copy} rep_{copy} ifix_{copy} iamp_{copy} "
                    f"ictl_{copy} idac_{copy} icmp_{copy} iclref_{copy} iclamp_{copy} ctlen_{copy} "
                    f"vcc 0 bias")
        body.append(f"xgain_{copy} vgc calh calhb ctlp_{copy} ctln_{copy} ictl_{copy} ctlen_{copy} "
                    f"vcc 0 gain_control")
        body.append(load)
    body.append("vgcs vgcs 0 0.9\nrgc vgcs vgc 1k")
    body.append(""".control
save vcc ctlp_a ctln_a ctlp_b ctln_b
dc vgcs 0.9 0.1 -0.05
wrdata control.dat vcc ctlp_a ctln_a ctlp_b ctln_b
.endc
.end
""")
    return "\n".join(body)


def analog_lines(ctlp, ctln):
    """The analog blocks as menvar_analog wires them, with sense sources on tail, rep, nap
    and the comparator's inputs."""
    return f"""
xcore inp inn outp outn {ctlp} {ctln} napc nanc repc tailc vcc 0 vga_core
vsnap nap napc 0
vsnan nan nanc 0
vsrep rep repc 0
vstail tailc tail 0
xsub nap nan gate ifix pd pdhb vcc 0 subtractor
xloop nap nan rep gate iamp pdh vcc 0 loop_amp
xgain vgc calh calhb ctlp ctln ictl ctlen vcc 0 gain_control
xclamp nap nan rep iclref iclamp ctlen vcc 0 overload_clamp
xbias pdh pdhb tail rep ifix iamp ictl idac icmp iclref iclamp ctlen vcc 0 bias
xdac t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 calh nap nan idac vcc 0 trim_dac
vscp outp cmpp 0
vscn outn cmpn 0
xcmp cmpp cmpn clk pd cmp icmp vcc vddd 0 comparator
xls6 trim6 t6 tb6 vcc vddd 0 level_shifter
xls5 trim5 t5 tb5 vcc vddd 0 level_shifter
xls4 trim4 t4 tb4 vcc vddd 0 level_shifter
xls3 trim3 t3 tb3 vcc vddd 0 level_shifter
xls2 trim2 t2 tb2 vcc vddd 0 level_shifter
xls1 trim1 t1 tb1 vcc vddd 0 level_shifter
xls0 trim0 t0 tb0 vcc vddd 0 level_shifter
cloadp outp 0 1p
cloadn outn 0 1p
vgcs vgcs 0 0.9
rgc vgcs vgc 1k
"""


def core_circuit(common_mode, drive):
    """Pair and quad with their sources and loop, the quad bases set apart by drive.

    The bases move apart about the converter's common mode, as they do in the circuit,
    so that nap and the subtractor's headroom stay where they are. They are driven
    through resistors of the converter's load value, because gmin stepping fails with
    the quad bases on bare sources.
    """
    return "\n".join([
        SUPPLIES, LEVELS, INPUT, analog_lines("qp", "qn"),
        f"vqp qps 0 {common_mode + drive / 2}",
        f"rqp qps qp {DRIVE_RESISTANCE}",
        f"vsum sum 0 {2 * common_mode}",
        "eqn qns sum qps 0 -1",
        f"rqn qns qn {DRIVE_RESISTANCE}",
    ])


def core_dc_deck(common_mode, side, start_drive, stop):
    """The core swept in steering from a starting difference outwards, continuing from
    point to point. Each side is a circuit of its own, because a second dc analysis in
    the same circuit fails its operating point at the slow corner."""
    vectors = ("vcc qp qn outp outn nap gate rep i(vqp) i(eqn) i(vstail) i(vsrep) i(vsnap) i(vsnan) "
               "i(vscp)")
    start = common_mode + start_drive / 2
    step = STEER_STEP / 2 if stop > start_drive else -STEER_STEP / 2
    return "\n".join([
        header("menvar model, quad steering at dc"), core_circuit(common_mode, start_drive),
        f""".control
set filetype=ascii
dc vqp {start} {common_mode + (stop + step) / 2} {step}
wrdata core_{side}.dat {vectors}
write core_{side}.raw
.endc
.end
"""])


def point_deck(title, circuit, nodes, sense):
    """One ac analysis at 5 MHz in a freshly loaded circuit, its operating point started
    from a continued sweep's solution by nodesets.

    An operating point that only the transient fallback finds gives a wrong ac result
    (design notes), so the nodesets let Newton converge directly, and a run that still
    falls back is refused.
    """
    first, second = sense
    return "\n".join([
        header(title), circuit, *nodeset_lines(nodes),
        f""".options keepopinfo
.control
save outp outn nap nan {first} {second}
ac lin 1 5e6 5e6
let out = v(outp) - v(outn)
let real_part = real(out)
let imaginary_part = imag(out)
let difference = op1.v({first}) - op1.v({second})
let outp_level = op1.v(outp)
let outn_level = op1.v(outn)
let nap_level = op1.v(nap)
let nan_level = op1.v(nan)
echo "point $&real_part $&imaginary_part $&difference $&outp_level $&outn_level $&nap_level $&nan_level"
.endc
.end
"""])


def subtractor_deck(nap, gate):
    """Current noise and output resistance of each subtractor side, into a low resistance
    at the nap level."""
    return "\n".join([
        header("menvar model, subtractor current noise"), SUPPLIES, LEVELS,
        "xbias pdh pdhb tail rep ifix iamp ictl idac icmp iclref iclamp ctlen vcc 0 bias",
        "xsub nap nan gate ifix pd pdhb vcc 0 subtractor",
        f"vgate gate 0 {gate}",
        f"vnapsrc napref 0 {nap} ac 1",
        f"vnansrc nanref 0 {nap}",
        f"rnap napref nap {SENSE_RESISTANCE} noisy=0",
        f"rnan nanref nan {SENSE_RESISTANCE} noisy=0",
        """.control
noise v(nap, nan) vnapsrc lin 2 5e6 5.01e6
setplot noise1
let density = onoise_spectrum[0]
let transfer = onoise_spectrum[0] / inoise_spectrum[0]
echo "subtractor_density $&density $&transfer"
.endc
.end
"""])


def reference_circuit(level, clock="hi"):
    return "\n".join([SUPPLIES, LEVELS, INPUT, analog_lines("ctlp", "ctln")]).replace(
        "vgcs vgcs 0 0.9", f"vgcs vgcs 0 {level}").replace("rclk hi clk 1k", f"rclk {clock} clk 1k")


def reference_deck(clock):
    """The whole analog circuit swept in vgc from 0.9 V, where gmin stepping converges,
    continuing from point to point, as in the steps bench."""
    return "\n".join([
        header("menvar model, transistor operating points against vgc"), reference_circuit(0.9, clock),
        """.control
set filetype=ascii
dc vgcs 0.9 0.1 -0.05
write reference.raw
.endc
.end
"""])


def read_raw(path):
    """Names and points of an ascii raw file of real vectors."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = next(index for index, line in enumerate(lines) if line.startswith("Variables:"))
        values = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError) as error:
        raise BenchError(f"{path.name} is not an ascii raw file") from error
    names = [line.split()[1] for line in lines[start + 1:start + 1 + count]]
    tokens = " ".join(lines[values + 1:]).split()
    if not tokens or len(tokens) % (count + 1):
        raise BenchError(f"{path.name}: {len(tokens)} numbers for {count} vectors")
    try:
        table = np.array([float(token) for token in tokens]).reshape(-1, count + 1)[:, 1:]
    except ValueError as error:
        raise BenchError(f"{path.name}: unparsed number") from error
    return names, table


def nodeset_lines(nodes):
    """.nodeset lines that start a freshly loaded circuit from a sweep point's node voltages."""
    return [f".nodeset {name}={value!r}" for name, value in nodes.items()]


def run_folder():
    """The run folder and the supply that signoff gives a command bench."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder, float(os.environ["SIGNOFF_VDD"])


def run_bench(name, main):
    """Runs a bench's main; a bench that fails prints why and no figure, and exits 1."""
    try:
        main()
    except (BenchError, KeyError, ValueError, RuntimeError) as error:
        print(f"{name} bench failed: {error}")
        sys.exit(1)


def nodes_at(names, row):
    """Node voltages of one sweep point, for nodesets; device-internal nodes are left out."""
    return {name: float(value) for name, value in zip(names, row)
            if name.startswith("v(") and "#" not in name and name != "v(v-sweep)"}


def point(name, deck, folder):
    return tagged(run(name, deck, folder), "point", 7)[0]


def check_point(name, values, names, row):
    """The point's own operating point must lie within 1 mV of the sweep's."""
    sweep = dict(zip(names, row))
    for node, value in zip(("outp", "outn", "nap", "nan"), values[3:]):
        key = f"v({node})"
        if key not in sweep:
            raise BenchError(f"{name}: {node} is not in the sweep")
        if abs(value - sweep[key]) > 1e-3:
            raise BenchError(f"{name}: {node} is {abs(value - sweep[key]) * 1e3:.2f} mV from the sweep")


def run(name, deck, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "no convergence" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}: {line.strip()}")

    # an analysis after the transient fallback is wrong (design notes)
    if "transient op" in text.lower():
        raise BenchError(f"{name}: the operating point needed the transient fallback")
    return text


def read_table(path, columns):
    """Rows of a wrdata file, whose columns come in (scale, value) pairs."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise BenchError(f"{path.name}: {len(fields)} fields in a row, {2 * columns} expected")
        rows.append([float(field) for field in fields[1::2]] + [float(fields[0])])
    if not rows:
        raise BenchError(f"{path.name} is empty")
    return np.array(rows)


def tagged(text, tag, count):
    """Numbers of the lines of a log that begin with the tag."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != count + 1:
                raise BenchError(f"unparsed line: {line.strip()}")
            try:
                found.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise BenchError(f"unparsed line: {line.strip()}") from error
    if not found:
        raise BenchError(f"no '{tag}' line in the log")
    return found


def check_supply(table, column, vdd, name):
    if np.max(np.abs(table[:, column] - vdd)) > 1e-6:
        raise BenchError(f"{name}: vcc is not at {vdd} V in every point of the sweep")


def fit_steering(difference, share, current, temperature, uncertainty=None):
    """Ideality, emitter resistance and offset of the quad's steering law, by weighted
    least squares.

    Each point is weighted by its error in dV, from the share's own precision and an
    absolute uncertainty (the comparator's input current, which the load also carries,
    is known to about 1%, and it swamps the share at deep steering at the fast corner).
    Points steered further than 99% are left out, because there the share's error
    from the load resistance's estimate dominates ln(f / (1 - f)).
    """
    if uncertainty is None:
        uncertainty = np.zeros_like(share)
    usable = (share > 1e-5) & (share < 0.99)
    if np.count_nonzero(usable) < 10:
        raise BenchError("too few points of the steering law to fit")
    difference = difference[usable]
    share = share[usable]
    current = current[usable]
    uncertainty = uncertainty[usable]

    # dV = n VT ln(f / (1 - f)) + re I (2 f - 1) + offset is linear in n, re and the offset
    slope = menvar.thermal_voltage(temperature)
    columns = np.column_stack([
        slope * np.log(share / (1 - share)),
        current * (2 * share - 1),
        np.ones_like(share),
    ])
    error = slope * np.sqrt((uncertainty / share) ** 2 + SHARE_PRECISION ** 2)
    solution, *_ = np.linalg.lstsq(columns / error[:, None], difference / error, rcond=None)
    ideality, resistance, offset = solution
    residual = difference - columns @ solution
    trusted = error < 2 * slope * SHARE_PRECISION
    if not np.any(trusted):
        raise BenchError("no point of the steering law is known to the share's precision")
    return float(ideality), float(resistance), float(offset), float(np.max(np.abs(residual[trusted])))


def fit_core(design, measured):
    """Pair gain, feedthrough and the quad's electrothermal resistance from the core's ac gains.

    The fully steered gain sets RE (with RL, IP and reint), the gain with the quad
    off is the feedthrough, and the partly steered gain sets the emitter resistance
    that acts at 5 MHz, where the devices' temperature no longer follows the signal.
    """
    (full, full_difference), (part, part_difference), (off, off_difference) = measured
    temperature = design["temperature"]
    slope = design["ideality"] * menvar.thermal_voltage(temperature)
    re1 = slope / (design["pair_current"] / 2)

    dc_law = menvar.dc_resistance(design)
    for _ in range(20):
        fraction = float(menvar.steering_small_signal(
            full_difference, design["quad_current"], design["quad_emitter_resistance"],
            design["ideality"], temperature, design["quad_offset"],
            design["quad_electrothermal_resistance"]))
        steered_full = abs(full - design["feedthrough"] * np.exp(1j * design["feedthrough_phase"]))
        design["emitter_resistance"] = design["load_resistance"] * fraction / steered_full - re1 \
            - design["intrinsic_resistance"]

        residue = off - steered_at(design, off_difference) * np.exp(1j * design["steered_phase"])
        design["feedthrough"] = float(abs(residue))
        design["feedthrough_phase"] = float(np.angle(residue))

        # the partly steered gain rises with the emitter resistance that acts at 5 MHz
        low, high = -20.0, 60.0
        for _ in range(50):
            middle = (low + high) / 2
            trial = dict(design, quad_emitter_resistance=dc_law + middle,
                         quad_electrothermal_resistance=middle)
            steered = steered_at(trial, part_difference) * np.exp(1j * design["steered_phase"])
            if abs(steered + residue) < abs(part):
                low = middle
            else:
                high = middle
        design["quad_electrothermal_resistance"] = (low + high) / 2
        design["quad_emitter_resistance"] = dc_law + design["quad_electrothermal_resistance"]


def steered_at(design, difference):
    """The model's steered gain at a given quad base difference."""
    share = menvar.steering_fraction(difference, design["quad_current"], menvar.dc_resistance(design),
                                     design["ideality"], design["temperature"], design["quad_offset"])
    fraction = menvar.steering_small_signal(
        difference, design["quad_current"], design["quad_emitter_resistance"], design["ideality"],
        design["temperature"], design["quad_offset"], design["quad_electrothermal_resistance"])
    entering = menvar.signal_share(design["shunt_resistance"], menvar.quad_input_resistance(
        share, design["quad_current"], design["quad_emitter_resistance"], design["ideality"],
        design["temperature"]))
    pair = menvar.pair_gain(design["load_resistance"], design["emitter_resistance"],
                            design["pair_current"], design["temperature"],
                            design["intrinsic_resistance"], design["ideality"])
    return float(pair * entering * fraction)


def reference_sweep(folder, vdd):
    """The whole analog circuit swept in vgc, and the clock level that it needed.

    The sweep's first point may need the transient fallback with the clock held high
    (the fast corner), so the clock held low is tried next.
    """
    for clock in REFERENCE_CLOCKS:
        try:
            run("reference", reference_deck(clock), folder)
            break
        except BenchError as error:
            if clock == REFERENCE_CLOCKS[-1]:
                raise
            print(f"start refused: {error}, clock {clock}")
    print(f"reference sweep with the clock held {'high' if clock == 'hi' else 'low'}")
    names, sweep = read_raw(folder / "reference.raw")
    if "v(vcc)" not in names or "v(v-sweep)" not in names:
        raise BenchError("reference.raw lacks vcc or the sweep variable")
    check_supply(sweep, names.index("v(vcc)"), vdd, "reference")
    return clock, names, sweep


def sweep_point(level, names, sweep):
    levels = sweep[:, names.index("v(v-sweep)")]
    index = int(np.argmin(np.abs(levels - level)))
    if abs(levels[index] - level) > 1e-6:
        raise BenchError(f"no sweep point at vgc {level} V")
    return sweep[index]


def transistor_gain(level, clock, names, sweep, folder):
    """The transistors' 5 MHz gain and ctlp - ctln at one vgc, in a fresh circuit started
    from the sweep."""
    row = sweep_point(level, names, sweep)
    name = f"reference_{round(level * 100):03d}"
    values = point(name, point_deck("menvar model, transistor gain at one vgc",
                                    reference_circuit(level, clock), nodes_at(names, row),
                                    ("ctlp", "ctln")), folder)
    check_point(name, values, names, row)
    return complex(values[0], values[1]), values[2]


def main():
    folder, vdd = run_folder()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # converter
    run("control", control_deck(), folder)
    control = read_table(folder / "control.dat", 5)
    check_supply(control, 0, vdd, "control")
    converter_vgc = control[:, 5]
    unloaded = control[:, 1] - control[:, 2]
    control_resistance = float(np.mean((control[:, 1] - control[:, 3]) / TEST_CURRENT))
    common_mode = float(np.mean((control[:, 1] + control[:, 2]) / 2))

    # quad steering and base currents
    # Equal bases give an operating point without the transient fallback at the slow
    # corner, and the fast corner needs the bases apart. A start is kept only if
    # both sides sweep from it without the fallback.
    refused = []
    for start_drive in STEER_STARTS:
        try:
            run("core_high", core_dc_deck(common_mode, "high", start_drive, STEER_HIGH), folder)
            run("core_low", core_dc_deck(common_mode, "low", start_drive, STEER_LOW), folder)
            break
        except BenchError as error:
            refused.append(str(error))
    else:
        raise BenchError("; ".join(refused))
    for reason in refused:
        print(f"start refused: {reason}")
    core = np.vstack([read_table(folder / "core_high.dat", 15),
                      read_table(folder / "core_low.dat", 15)])
    check_supply(core, 0, vdd, "core_dc")
    difference = core[:, 1] - core[:, 2]
    drop = vdd - core[:, 3]
    full = int(np.argmax(difference))
    pair_current = float(np.median(np.abs(core[:, 10])))
    replica_current = float(np.median(np.abs(core[:, 11])))
    base_total = -(core[:, 8] + core[:, 9])

    # quad half current at each point, the pair side less the sources' share
    half = np.abs(core[:, 10]) / 2 - np.abs(core[:, 12])
    quad_current = float(np.median(half))
    beta = float(np.median((2 * half + replica_current) / base_total))

    # The load also carries the comparator's input current, which grows to a few uA as
    # the outputs near vcc at the fast corner. The load's resistance is taken at both
    # ends of the sweep and interpolated in its drop, because rppd moves by about 1%
    # over the 0.3 V of drop there.
    comparator = core[:, 14]
    empty = int(np.argmin(difference))
    if comparator[empty] <= 0:
        raise BenchError("no comparator input current with the quad steered off")
    resistance_full = drop[full] / (half[full] + comparator[full])
    resistance_empty = drop[empty] / comparator[empty]
    load = resistance_empty + (resistance_full - resistance_empty) * drop / drop[full]
    load_resistance = float(resistance_full)
    share = (drop / load - comparator) / half
    ideality, quad_emitter_resistance, quad_offset, fit_error = fit_steering(
        difference, share, half, temperature, COMPARATOR_ACCURACY * comparator / half)
    solved = int(np.argmin(np.abs(difference - STEER_SOLVED)))
    nap_level = float(core[solved, 5])
    gate_level = float(core[solved, 6])

    # subtractor noise and output resistance, at the operating point of vgc = 0.9 V
    text = run("subtractor", subtractor_deck(nap_level, gate_level), folder)
    density, transfer = tagged(text, "subtractor_density", 2)[0]
    if not 0 < transfer < 1:
        raise BenchError(f"subtractor transfer {transfer} out of range")
    subtractor_noise = density / SENSE_RESISTANCE / math.sqrt(2)

    # core gain fully steered, partly steered and fully off, each in a fresh circuit
    measured = []
    for name, drive in (("core_full", STEER_SOLVED), ("core_part", STEER_PART), ("core_off", STEER_LOW)):
        names, sweep = read_raw(folder / ("core_high.raw" if drive > 0 else "core_low.raw"))
        if "v(v-sweep)" not in names:
            raise BenchError(f"{name}: the sweep has no sweep variable")
        drives = 2 * (sweep[:, names.index("v(v-sweep)")] - common_mode)
        index = int(np.argmin(np.abs(drives - drive)))
        if abs(drives[index] - drive) > 1e-6:
            raise BenchError(f"{name}: no sweep point at {drive} V")
        values = point(name, point_deck("menvar model, core gain at one steering",
                                        core_circuit(common_mode, drives[index]),
                                        nodes_at(names, sweep[index]), ("qp", "qn")), folder)
        check_point(name, values, names, sweep[index])
        measured.append((complex(values[0], values[1]), values[2]))
    design = {
        "temperature": temperature,
        "ideality": ideality,
        "converter_vgc": converter_vgc.tolist(),
        "converter_difference": unloaded.tolist(),
        "control_resistance": control_resistance,
        "beta": beta,
        "pair_current": pair_current,
        "quad_current": quad_current,
        "replica_current": replica_current,
        "load_resistance": load_resistance,
        "intrinsic_resistance": INSTANCE_EMITTER_RESISTANCE / PAIR_INSTANCES,
        "quad_emitter_resistance": quad_emitter_resistance,
        "quad_electrothermal_resistance": 0.0,
        "quad_offset": quad_offset,
        "shunt_resistance": SENSE_RESISTANCE * transfer / (1 - transfer),
        "subtractor_noise": subtractor_noise,
        "pair_base_resistance": INSTANCE_BASE_RESISTANCE / PAIR_INSTANCES,
        "quad_base_resistance": INSTANCE_BASE_RESISTANCE / QUAD_INSTANCES,
        "feedthrough": 0.0,
        "feedthrough_phase": 0.0,
        "steered_phase": float(np.angle(measured[0][0])),
    }
    fit_core(design, measured)
    core_gain = abs(measured[0][0])

    (folder / "design.json").write_text(json.dumps(design, indent=1))

    print(f"corner {corner}, {vdd} V, {temperature} C")
    print(f"converter: ctlp - ctln from {unloaded.min() * 1e3:.1f} to {unloaded.max() * 1e3:.1f} mV, "
          f"load {control_resistance:.0f} ohm, common mode {common_mode:.4f} V")
    print(f"pair {pair_current * 1e3:.4f} mA, quad half {quad_current * 1e3:.4f} mA, "
          f"replica {replica_current * 1e6:.1f} uA, beta {beta:.0f}, comparator input "
          f"{comparator.min() * 1e6:.3f} to {comparator.max() * 1e6:.3f} uA")
    print(f"load {resistance_full:.1f} ohm fully steered, {resistance_empty:.1f} ohm steered off")
    print(f"steering law at dc: ideality {ideality:.4f}, resistance {quad_emitter_resistance:.2f} ohm, "
          f"offset {quad_offset * 1e3:.3f} mV, largest residual {fit_error * 1e3:.3f} mV")
    print(f"quad emitter resistance at 5 MHz {design['quad_emitter_resistance']:.2f} ohm "
          f"(electrothermal {design['quad_electrothermal_resistance']:.2f} ohm)")
    print(f"core gain fully steered {20 * math.log10(core_gain):.3f} dB, RL {load_resistance:.1f} ohm, "
          f"RE {design['emitter_resistance']:.2f} ohm, feedthrough "
          f"{20 * math.log10(max(design['feedthrough'], 1e-30)):.1f} dB")
    print(f"subtractor current noise {subtractor_noise * 1e12:.2f} pA/rtHz a side, "
          f"output resistance {design['shunt_resistance'] / 1e3:.1f} kohm")

    # transistors, each vgc point in a fresh circuit started from the sweep
    clock, names, sweep = reference_sweep(folder, vdd)
    print("vgc V    transistor dB   model dB   error dB   ctlp - ctln mV (transistor, model)")
    worst = 0.0
    for level in VGC_POINTS:
        gain, transistor_difference = transistor_gain(level, clock, names, sweep, folder)
        transistor = abs(gain)
        model_db = float(menvar.gain_db(level, design))
        transistor_db = 20 * math.log10(transistor)
        model_difference = float(menvar.base_difference(level, design))
        error = model_db - transistor_db
        worst = max(worst, abs(error))
        print(f"{level:5.2f}  {transistor_db:12.3f}  {model_db:10.3f}  {error:9.3f}   "
              f"{transistor_difference * 1e3:8.2f} {model_difference * 1e3:8.2f}")

    noise_high = menvar.input_noise(0.9, design)
    hd3 = menvar.hd3_at_output(0.1, 0.9, design)
    dynamic_range = menvar.dynamic_range_db(design)
    print("model input noise at vgc 0.9 V, by part (nV/rtHz):")
    for part, value in menvar.noise_parts(0.9, design).items():
        print(f"  {part}: {math.sqrt(value) * 1e9:.3f}")

    # figures of the model alone; the noise, hd3 and ac benches give the transistors' own
    gain_high = float(menvar.gain_db(0.9, design))
    gain_low = float(menvar.gain_db(0.1, design))
    print(f"model_gain_max_db = {gain_high:.3f}")
    print(f"model_gain_range_db = {gain_high - gain_low:.3f}")
    print(f"model_noise_nv = {noise_high * 1e9:.4f}")
    print(f"model_hd3_dbc = {hd3:.2f}")
    print(f"gain_error_db = {worst:.4f}")
    print(f"dr_db = {dynamic_range:.3f}")


if __name__ == "__main__":
    run_bench("model", main)
