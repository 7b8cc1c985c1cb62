import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import menvar  # noqa: E402

VGC_POINTS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
FIT_POINTS = [0.15, 0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85]
REFERENCE_CLOCKS = ["hi", "lo"]
HEATING_STEPS = [0, 0.5, 0.75]
# gmin from 1e-11 S in steps of 10, as in the loop and pd decks: with the configuration's
# gentler stepping some vgc points at the fast corner converge only through the transient
# fallback (design notes, "Operating points at the mixed-passive crossing")
STEPPING = ".options gmin=1e-11 gminfactor=10"
# A deck that fails with that stepping runs once more with the configuration's own (gmin
# from its default in factors of 3): at ff, 0 C and 3.6 V the solution without self-heating
# converges only that way (design notes, "Operating points after the quad current was
# raised").
CONFIGURATION_STEPPING = "* the configuration's gmin stepping"
# Where the true operating point does not converge from the three quarters heated one, a
# further step at 0.9 of the self-heating gives nodesets for every node, the npn thermal
# nodes included, from which it does (crossing x4 of the Crossings document).
HEATING_CLOSE = 0.9
# A freshly loaded circuit is first solved from no start at all, without nodesets and by
# gmin stepping straight away (noopiter). At the typical and fast corners Newton's method
# from a sweep's node voltages fails after its 400 iterations, and gmin stepping with those
# nodesets then takes 16 to 30 s a point, against 2 to 9 s from no start; without
# noopiter, the failed first Newton solve from no start left the point at vgc = 0.1 V at
# typical to the transient fallback (design notes, "Operating points from no start"). A
# solution found that way is kept only if it lies on the sweep; otherwise the nodesets,
# and after them the partly heated starts, are tried as before.
COLD_START = ".options noopiter"
# Once a point of a run has failed from no start, the run's later points start from the
# sweep's nodesets straight away: at ff, 0 C, 3.6 V every point failed from no start, each
# after 80 to 130 s of gmin stepping, where the nodesets converge in about 2 s (design
# notes, "Operating points from no start").
cold_failed = False
NOMINAL_TEMPERATURE = 27.0
STEER_SOLVED = 0.14
STEER_STARTS = [0.0, 0.14]
STEER_HIGH = 0.30
STEER_LOW = -0.35
STEER_STEP = 0.005
SENSE_RESISTANCE = 10.0
SHARE_PRECISION = 2e-3
COMPARATOR_ACCURACY = 0.01
DRIVE_RESISTANCE = 7e3
SOURCE_RESISTANCE = 100.0
SIGNAL_FREQUENCY = 5e6
HARMONICS = 8
IMPEDANCE_LEVEL = 0.65
HD3_LIMIT_DB = 0.0
PAIR_INSTANCES = 8
QUAD_INSTANCES = 4
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}

# operating-point vectors of the converter block, by the cell's own instance names
CONTROL_VECTORS = {
    "vgc": "v(vgc)",
    "nf": "v(xgain.nf)",
    "nr": "v(xgain.nr)",
    "vmid": "v(xgain.vmid)",
    "g1": "v(xgain.g1)",
    "ctlp": "v(ctlp)",
    "ctln": "v(ctln)",
    "signal": "@n.xgain.xmc1.nsg13_hv_nmos[ids]",
    "reference": "@n.xgain.xmc3.nsg13_hv_nmos[ids]",
    "string": "@n.xgain.xmps.nsg13_hv_pmos[ids]",
    "tail": "@n.xgain.xmnt.nsg13_hv_nmos[ids]",
    "collector": "@q.xgain.xqa.qnpn13g2[ic]",
    "base": "@q.xgain.xqa.qnpn13g2[ib]",
}

# Logic levels as the calibration leaves them after ready: cal low, so the comparator is
# off and switched off the outputs, and mid code. An ac or noise analysis cannot run the
# 20 MHz clock, so it is held; with cal low it reaches only the comparator's closed clock
# gate, and the hd3 bench, which runs it, finds its component below -160 dBc at maximum gain.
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
        STEPPING,
        "",
    ])


def control_deck():
    """The converter with its bias and nothing on ctlp and ctln, swept in vgc."""
    vectors = " ".join(CONTROL_VECTORS.values())
    return "\n".join([
        header("menvar model, gain-control converter dc transfer"), SUPPLIES, LEVELS,
        "xbias pdh pdhb tail rep ifix iamp ictl idac icmp iclref iclamp ctlen vcc 0 bias",
        "xgain vgc calh calhb ctlp ctln ictl ctlen vcc 0 gain_control",
        "vgcs vgcs 0 0.9", "rgc vgcs vgc 1k",
        f""".control
set filetype=ascii
save v(vcc) {vectors}
dc vgcs 0.9 0.1 -0.05
write control.raw
.endc
.end
"""])


def impedance_deck():
    """The converter with its bias and a test current into ctlp, at the harmonics of
    the signal frequency."""
    return "\n".join([
        header("menvar model, quad base drive impedance"), SUPPLIES, LEVELS,
        "xbias pdh pdhb tail rep ifix iamp ictl idac icmp iclref iclamp ctlen vcc 0 bias",
        "xgain vgc calh calhb ctlp ctln ictl ctlen vcc 0 gain_control",
        f"vgcs vgcs 0 {IMPEDANCE_LEVEL}", "rgc vgcs vgc 1k",
        "itest 0 ctlp dc 0 ac 1",
        f""".control
save ctlp
ac lin {HARMONICS} {SIGNAL_FREQUENCY} {HARMONICS * SIGNAL_FREQUENCY}
let k = 0
while k < {HARMONICS}
  let resistive = real(v(ctlp)[k])
  let reactive = imag(v(ctlp)[k])
  echo "impedance $&resistive $&reactive"
  let k = k + 1
end
.endc
.end
"""])


def spice_number(text):
    """A SPICE value such as 5.93u or 1.5meg."""
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lowered)


def cell_lines(netlist, cell):
    """Element lines of one subcircuit, continuation lines joined and comments dropped."""
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == cell.lower()
        elif lowered.startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    if not lines:
        raise BenchError(f"the netlist has no cell {cell}")
    return lines


def drawn_resistors(netlist, cell):
    """(node, node, geometry) of every rppd in a cell, the geometry as 'w l b'."""
    found = []
    for line in cell_lines(netlist, cell):
        fields = line.split()
        words = [field.lower() for field in fields if "=" not in field]
        if line[0] in "xX" and len(words) == 5 and words[4] == "rppd":
            values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            geometry = f"{values['w']} {values['l']} {values.get('b', '0')}"
            found.append((words[1], words[2], geometry))
    return found


def drawn_capacitance(netlist, cell, first, second):
    """Capacitance drawn between two nodes of a cell (the extracted wiring), in F."""
    total = 0.0
    for line in cell_lines(netlist, cell):
        fields = line.split()
        if line[0] in "cC" and len(fields) >= 4 and {fields[1].lower(), fields[2].lower()} == {first, second}:
            total += spice_number(fields[3])
    return total


def resistor_deck(geometries):
    """Each rppd geometry alone, 1 V across it, at the corner."""
    lines = [header("menvar model, drawn resistors at the corner")]
    for index, geometry in enumerate(geometries):
        width, length, bends = geometry.split()
        lines.append(f"xr{index} r{index} 0 0 rppd w={width} l={length} b={bends}")
        lines.append(f"vr{index} r{index} 0 1")
    lets = "\n".join(f"let g{index} = -i(vr{index})" for index in range(len(geometries)))
    values = " ".join(f"$&g{index}" for index in range(len(geometries)))
    lines.append(f""".control
op
{lets}
echo "conductance {values}"
.endc
.end
""")
    return "\n".join(lines)


def resistance(resistors, values, first, second):
    """The drawn resistors between two nodes in parallel."""
    conductance = sum(1 / values[geometry] for one, other, geometry in resistors
                      if {one, other} == {first, second})
    if conductance <= 0:
        raise BenchError(f"no rppd between {first} and {second}")
    return 1 / conductance


def kit_npn(temperature):
    """npn13G2 figures of one Nx = 1 instance from the kit's model card at the corner
    (the hbt section that the run's header names), at the temperature given."""
    header_text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    match = re.search(r"^\.lib\s+(\S*cornerHBT\.lib)\s+(\S+)", header_text, re.M | re.I)
    if not match:
        raise BenchError("the run's header names no hbt corner")
    corner_file = pathlib.Path(match.group(1))
    names = {"Nx": 1.0, "selft": 1.0, "sw_nqs": 0.0, "temper": temperature}
    inside = False
    for line in corner_file.read_text(errors="replace").splitlines():
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".lib":
            inside = fields[1:2] == [match.group(2)]
        elif fields[:1] and fields[0].lower() == ".endl":
            inside = False
        elif inside and line.startswith(".param"):
            key, value = line[len(".param"):].split("=")
            names[key.strip()] = float(value)
    card = corner_file.with_name("sg13g2_hbt_mod.lib").read_text(errors="replace")
    start = card.lower().index(".subckt npn13g2 ")
    body = card[start:card.lower().index(".ends", start)]
    wanted = ["nf", "tnf", "re", "xre", "rbx", "rbi", "xrb", "rth", "cth", "ea", "xis", "tnom", "ikf", "ver"]
    figures = {}
    for line in body.splitlines():
        item = re.match(r"^\+\s*(\w+)\s*=\s*'?([^']+)'?\s*$", line.strip())
        if item and item.group(1).lower() in wanted:
            figures[item.group(1).lower()] = float(eval(item.group(2), {"__builtins__": {}}, names))
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise BenchError(f"npn13G2 model card lacks {', '.join(missing)}")
    kelvin = temperature + menvar.ZERO_CELSIUS
    ratio = kelvin / (figures["tnom"] + menvar.ZERO_CELSIUS)
    ideality = figures["nf"] * (1 + figures["tnf"] * (temperature - figures["tnom"]))
    slope = ideality * menvar.thermal_voltage(temperature)

    # The knee current raises vbe by about n VT I / IKF, a series resistance, and the
    # reverse Early voltage steepens the law by n VT / (VER - vbe), taken at 0.8 V.
    return {
        "ideality": ideality * (1 + slope / (figures["ver"] - 0.8)),
        "knee_resistance": slope / figures["ikf"],
        "emitter_resistance": figures["re"] * ratio ** figures["xre"] + slope / figures["ikf"],
        "base_resistance": (figures["rbx"] + figures["rbi"]) * ratio ** figures["xrb"],
        "thermal_resistance": figures["rth"],
        "thermal_time": figures["rth"] * figures["cth"],
        "gap": figures["ea"],
        "saturation_exponent": figures["xis"],
        "kelvin": kelvin,
    }


def column(names, table, key):
    """A saved vector; ngspice writes a device's operating-point current as i(@...)."""
    for name in (key, f"i({key})"):
        if name in names:
            return table[:, names.index(name)]
    raise BenchError(f"{key} was not saved")


def fit_converter(names, table, resistances):
    """Follower, converter and control-pair figures from the converter block's dc sweep,
    fitted only at the vgc points between those compared."""
    values = {key: column(names, table, vector) for key, vector in CONTROL_VECTORS.items()}
    fit = np.isin(np.round(values["vgc"], 4), FIT_POINTS)
    if np.count_nonzero(fit) != len(FIT_POINTS):
        raise BenchError("the converter sweep lacks the fit points")
    current = np.abs(values["signal"])

    # level = c0 + c1 sqrt(I) + c2 I + I RD, with the reference converter's point beside
    currents = np.concatenate([current[fit], np.abs(values["reference"][fit])])
    gates = np.concatenate([values["nf"][fit], values["nr"][fit]])
    levels = gates - currents * resistances["converter"]
    columns = np.column_stack([np.ones_like(currents), np.sqrt(currents), currents])
    law, *_ = np.linalg.lstsq(columns, levels, rcond=None)
    converter_residual = float(np.max(np.abs(columns @ law - levels)))
    switch = float(np.median(values["g1"][fit] / current[fit]))

    follower, *_ = np.linalg.lstsq(np.column_stack([np.ones(np.count_nonzero(fit)), values["vgc"][fit]]),
                                   values["nf"][fit], rcond=None)
    tail, *_ = np.linalg.lstsq(np.column_stack([np.ones(np.count_nonzero(fit)), values["vgc"][fit]]),
                               np.abs(values["tail"][fit]), rcond=None)
    return {
        "converter_law": law.tolist(),
        "converter_residual": converter_residual,
        "switch_resistance": switch,
        "follower_law": follower.tolist(),
        "string_current": float(np.median(np.abs(values["string"]))),
        "control_tail": tail.tolist(),
        "control_beta": float(np.median(values["collector"][fit] / values["base"][fit])),
        "vmid": float(np.median(values["vmid"])),
        "nr": float(np.median(values["nr"])),
    }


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
xcmp cmpp cmpn clk cal calh calhb cmp icmp vcc vddd 0 comparator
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
    """One ac analysis at 5 MHz in a freshly loaded circuit, its operating point solved
    from no start or from a continued sweep's solution by nodesets (run_point).

    An operating point that only the transient fallback finds gives a wrong ac result
    (design notes), so a run that falls back is refused.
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


def shunt_deck(levels):
    """Everything on nap and nan but the core, the nodes held at their operating point
    with a differential ac drive, and the loop amplifier's output cut from the gate,
    which is held at its level."""
    lines = analog_lines("ctlp", "ctln").splitlines()
    kept = [line for line in lines if not line.startswith("xcore ")]
    if len(kept) != len(lines) - 1:
        raise BenchError("the analog lines have no core to leave out")
    circuit = "\n".join(kept).replace("xloop nap nan rep gate ", "xloop nap nan rep loop_output ")
    if "loop_output" not in circuit:
        raise BenchError("the analog lines have no loop amplifier on gate")
    return "\n".join([
        header("menvar model, admittance at nap and nan"), SUPPLIES, LEVELS, INPUT, circuit,
        f"vgate gate 0 {levels['v(gate)']!r}",
        f"vnapc napc 0 dc {levels['v(nap)']!r} ac 0.5",
        f"vnanc nanc 0 dc {levels['v(nan)']!r} ac -0.5",
        f"vrepc repc 0 {levels['v(rep)']!r}",
        f"vtailc tailc 0 {levels['v(tail)']!r}",
        f"vfixp outp 0 {levels['v(outp)']!r}",
        f"vfixn outn 0 {levels['v(outn)']!r}",
        f""".control
ac lin 1 {SIGNAL_FREQUENCY} {SIGNAL_FREQUENCY}
let admittance = -(i(vsnap) - i(vsnan))
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "shunt $&conductance $&susceptance"
.endc
.end
"""])


def pair_deck(netlist, levels, pair_current):
    """The drawn input pair and its emitter resistors alone, collectors held at the nap
    level and the tail fed the pair current, with a differential ac input."""
    devices = []
    for line in cell_lines(netlist, "vga_core"):
        words = [word.lower() for word in line.split() if "=" not in word]
        pair = len(words) == 6 and words[5] == "npn13g2" and words[2] in ("inp", "inn")
        degeneration = len(words) == 5 and words[4] == "rppd" and "tail" in words[1:3] \
            and {words[1], words[2]} & {"e1p", "e1n"}
        if line[0] in "xX" and (pair or degeneration):
            devices.append(" ".join("0" if word.lower() == "gnd" else word for word in line.split()))
    if not devices:
        raise BenchError("no input pair in vga_core")
    return "\n".join([
        header("menvar model, input pair alone"), INPUT, *devices,
        "vcollectorp nap 0 {!r}".format(levels["v(nap)"]),
        "vcollectorn nan 0 {!r}".format(levels["v(nan)"]),
        f"itail tail 0 {pair_current!r}",
        f""".control
ac lin 1 {SIGNAL_FREQUENCY} {SIGNAL_FREQUENCY}
let signal = real(i(vcollectorn) - i(vcollectorp))
let input = real(v(sp) - v(sn))
echo "pair $&signal $&input"
.endc
.end
"""])


def common_deck(common_mode, drive, nodes):
    """The core circuit with its quad bases apart by drive and a common test current into
    nap and nan, for what the blocks besides the core draw of it, loop included, at each
    harmonic of the signal frequency (the rest enters the core through the sense sources)."""
    circuit = core_circuit(common_mode, drive).replace(" ac 0.5\n", " ac 0\n").replace(" ac -0.5\n", " ac 0\n")
    return "\n".join([
        header("menvar model, common-mode admittance at nap and nan"), circuit, *nodeset_lines(nodes),
        "itestp 0 nap dc 0 ac 1", "itestn 0 nan dc 0 ac 1",
        f""".control
save nap nan i(vsnap) i(vsnan)
ac lin {HARMONICS} {SIGNAL_FREQUENCY} {HARMONICS * SIGNAL_FREQUENCY}
let admittance = (2 - i(vsnap) - i(vsnan)) / (v(nap) + v(nan))
let k = 0
while k < {HARMONICS}
  let conductance = real(admittance[k])
  let susceptance = imag(admittance[k])
  echo "common $&conductance $&susceptance"
  let k = k + 1
end
.endc
.end
"""])


def device_deck(current, collector):
    """One npn13G2 instance as the quad draws it, base grounded, collector at the quad's
    base-collector voltage and the emitter fed its current, with an ac test current."""
    return "\n".join([
        header("menvar model, one quad device"),
        "xq collector 0 emitter 0 npn13G2 Nx=1",
        f"vcollector collector 0 {collector!r}",
        f"iemitter emitter 0 dc {current!r} ac 1",
        f""".control
ac lin 1 {SIGNAL_FREQUENCY} {SIGNAL_FREQUENCY}
let resistance = -real(v(emitter))
echo "device $&resistance"
.endc
.end
"""])


def reference_circuit(level, clock="hi"):
    return "\n".join([SUPPLIES, LEVELS, INPUT, analog_lines("ctlp", "ctln")]).replace(
        "vgcs vgcs 0 0.9", f"vgcs vgcs 0 {level}").replace("rclk hi clk 1k", f"rclk {clock} clk 1k")


def reference_deck(clock, nodes=None):
    """The whole analog circuit swept in vgc from 0.9 V, continuing from point to point,
    as in the steps bench, its first point started from nodesets when given."""
    return "\n".join([
        header("menvar model, transistor operating points against vgc"), reference_circuit(0.9, clock),
        *nodeset_lines(nodes or {}),
        """.control
set filetype=ascii
dc vgcs 0.9 0.1 -0.05
write reference.raw
.endc
.end
"""])


REFERENCE_LEVELS = [round(0.9 - 0.05 * index, 2) for index in range(17)]


def reference_points_deck(clock, nodes):
    """The same sweep as operating points, one after the other in one circuit, each
    started from the nodesets. At ff, 0 C and 3.6 V the dc sweep's first point fails from
    node voltages from which the operating point converges at once (design notes)."""
    steps = "\n".join(f"alter vgcs dc = {level}\nop\nwrite reference_{round(level * 100):03d}_op.raw"
                      for level in REFERENCE_LEVELS)
    return "\n".join([
        header("menvar model, transistor operating points against vgc, one at a time"),
        reference_circuit(0.9, clock), *nodeset_lines(nodes),
        f""".control
set filetype=ascii
{steps}
.endc
.end
"""])


def reference_points(folder):
    """Names and rows of the operating points of reference_points_deck, with the sweep
    variable in front, as a dc sweep writes them."""
    rows, first = [], None
    for level in REFERENCE_LEVELS:
        names, table = read_raw(folder / f"reference_{round(level * 100):03d}_op.raw")
        if first is None:
            first = names
        elif names != first:
            raise BenchError(f"the operating point at vgc {level} V lists other vectors")
        rows.append(np.concatenate([[level], table[0]]))
    return ["v(v-sweep)"] + first, np.array(rows)


def heating_netlist(folder, share):
    """The sign-off netlist with the self-heating of every npn scaled by share."""
    lines = []
    for line in pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        if line[:1] in "xX" and re.search(r"\bnpn13g2\b", line, re.I) and "selft" not in line.lower():
            line += f" selft={share}"
        lines.append(line)
    path = folder / f"heating_{round(share * 100):03d}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def warm_start(title, circuit, folder, close=False):
    """Node voltages of a circuit, found with the npn self-heating off and then raised in
    steps, to start the true operating point from.

    Without self-heating the operating point converges directly. At the fast transistors
    with wcs passives the true one does not always converge from there, but does from the
    partly heated ones, and only if the npn thermal nodes get no nodeset (design notes,
    "Operating points at the mixed-passive crossing"). With close, a further step at
    HEATING_CLOSE follows, and its thermal nodes are returned too.
    """
    nodes = {}
    steps = HEATING_STEPS + ([HEATING_CLOSE] if close else [])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    for share in steps:
        name = f"heating_{round(share * 100):03d}"

        def deck(starts, setting=""):
            return "\n".join([
                f"{title}, self-heating at {share} of its value",
                f".include {os.environ['SIGNOFF_HEADER']}",
                f".include {heating_netlist(folder, share)}",
                STEPPING, setting, circuit, *nodeset_lines(starts),
                f""".control
set filetype=ascii
op
write {name}.raw
.endc
.end
"""])
        try:
            run(name, deck(nodes), folder)
        except BenchError as error:
            # the solution without self-heating at ff, 0 C and 3.6 V converges only from
            # the same circuit at 27 C (design notes)
            if nodes or temperature == NOMINAL_TEMPERATURE:
                raise
            print(f"{error}; solved at {NOMINAL_TEMPERATURE:g} C first")
            run(name, deck({}, f".temp {NOMINAL_TEMPERATURE:g}"), folder)
            names, table = read_raw(folder / f"{name}.raw")
            run(name, deck(nodes_at(names, table[0])), folder)
        names, table = read_raw(folder / f"{name}.raw")
        nodes = nodes_at(names, table[0], thermal=close and share == steps[-1])
    return nodes


def cold_start(clock, folder, close=False):
    """Node voltages at vgc = 0.9 V, to start the true vgc sweep from."""
    return warm_start("menvar operating point", reference_circuit(0.9, clock), folder, close)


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


def cold(deck):
    """The deck solved from no start: its nodesets taken out, gmin stepping straight away."""
    if STEPPING not in deck:
        raise BenchError("the deck has no gmin stepping line to follow")
    lines = [line for line in deck.splitlines() if not line.startswith(".nodeset")]
    return "\n".join(lines).replace(STEPPING, f"{STEPPING}\n{COLD_START}", 1) + "\n"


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


def nodes_at(names, row, thermal=False):
    """Node voltages of one sweep point, for nodesets. Device-internal nodes are left out,
    and so are the npn thermal nodes unless thermal is set: their nodesets from a colder
    solution stall the operating point at the mixed-passive crossing (design notes)."""
    return {name: float(value) for name, value in zip(names, row)
            if name.startswith("v(") and "#" not in name and name != "v(v-sweep)"
            and (thermal or not name.endswith(".t)"))}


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
    """Runs a deck; one that fails with the benches' gmin stepping runs once more with the
    configuration's."""
    try:
        return run_once(name, deck, folder)
    except BenchError as error:
        if STEPPING not in deck:
            raise
        print(f"{error}; run again with the configuration's gmin stepping")
    return run_once(name, deck.replace(STEPPING, CONFIGURATION_STEPPING), folder)


def run_once(name, deck, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # ngspice's messages go to a file of their own: written into the same file as the
    # printed lines, a message once landed inside a line that the bench reads (design notes)
    log, messages = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=errors)
    text = log.read_text(errors="replace") + "\n" + messages.read_text(errors="replace")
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


def reference_sweep(folder, vdd):
    """The whole analog circuit swept in vgc, and the clock level that it needed.

    It is swept first from no start (cold) with the clock held high. The npn
    self-heating makes the first point ill-conditioned at some crossings (design notes), so
    failing that it starts from the solution without self-heating, raised in steps, and is
    swept from there, or failing that solved as single operating points in one circuit
    (reference_points_deck). Should that fail with the clock held high, it starts from the
    solution at HEATING_CLOSE with the thermal nodes, and then the same two with the clock
    held low. At the fast corner the single points need the transient fallback at the
    first and then take 25 s each, so they come after the dc sweep, which converges there
    (signoff sim, 2026-12-25).
    """
    starts = [(clock, close) for clock in REFERENCE_CLOCKS for close in (False, True)]
    clock = REFERENCE_CLOCKS[0]
    try:
        run_once("reference", cold(reference_deck(clock)), folder)
        names, sweep = read_raw(folder / "reference.raw")
        starts = []
    except BenchError as error:
        print(f"start refused: {error}, from no start, clock {clock}")
    for clock, close in starts:
        try:
            nodes = cold_start(clock, folder, close)
            try:
                run("reference", reference_deck(clock, nodes), folder)
                names, sweep = read_raw(folder / "reference.raw")
            except BenchError as error:
                print(f"{error}; swept again as single operating points")
                run("reference_points", reference_points_deck(clock, nodes), folder)
                names, sweep = reference_points(folder)
            break
        except BenchError as error:
            if (clock, close) == starts[-1]:
                raise
            print(f"start refused: {error}, clock {clock}{f', heated to {HEATING_CLOSE}' if close else ''}")
    print(f"reference sweep with the clock held {'high' if clock == 'hi' else 'low'}")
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


def run_point(name, deck, level, clock, names, row, folder, check):
    """Runs a freshly loaded point deck, deck(nodes), and returns its log once check(log)
    finds the point on the sweep.

    It is solved first from no start (cold), unless a point of the same run failed that
    way (cold_failed), then from the sweep's node voltages. At the mixed-passive crossing
    some points converge from neither the sweep's node voltages nor the transient
    fallback. Such a point is started once more from its own solution with the
    self-heating off and then raised in steps, as the sweep's first point is, and failing
    that from its solution at HEATING_CLOSE with the thermal nodes.
    """
    global cold_failed
    if not cold_failed:
        try:
            text = run_once(name, cold(deck({})), folder)
            check(text)
            return text
        except BenchError as error:
            cold_failed = True
            print(f"{name}: {error}; started again from the sweep's node voltages, as the later points are")
    try:
        text = run(name, deck(nodes_at(names, row)), folder)
        check(text)
        return text
    except BenchError as error:
        print(f"{name}: {error}; started again from the partly heated solutions")
    title, circuit = f"menvar operating point at vgc {level} V", reference_circuit(level, clock)
    try:
        text = run(name, deck(warm_start(title, circuit, folder)), folder)
        check(text)
        return text
    except BenchError as error:
        print(f"{name}: {error}; started again from the solution at {HEATING_CLOSE} of the self-heating")
    text = run(name, deck(warm_start(title, circuit, folder, close=True)), folder)
    check(text)
    return text


def transistor_gain(level, clock, names, sweep, folder):
    """The transistors' 5 MHz gain and ctlp - ctln at one vgc, in a fresh circuit started
    from the sweep."""
    row = sweep_point(level, names, sweep)
    name = f"reference_{round(level * 100):03d}"
    text = run_point(name, lambda nodes: point_deck("menvar model, transistor gain at one vgc",
                                                   reference_circuit(level, clock), nodes, ("ctlp", "ctln")),
                     level, clock, names, row, folder,
                     lambda log: check_point(name, tagged(log, "point", 7)[0], names, row))
    values = tagged(text, "point", 7)[0]
    return complex(values[0], values[1]), values[2]


def main():
    folder, vdd = run_folder()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    kit = kit_npn(temperature)

    # drawn resistors, each geometry alone at the corner
    control_resistors = drawn_resistors(netlist, "gain_control")
    core_resistors = drawn_resistors(netlist, "vga_core")
    geometries = sorted({geometry for *_, geometry in control_resistors + core_resistors})
    text = run("resistors", resistor_deck(geometries), folder)
    values = dict(zip(geometries, (1 / value for value in tagged(text, "conductance", len(geometries))[0])))
    resistances = {
        "string": resistance(control_resistors, values, "vmid", "gnd"),
        "converter": resistance(control_resistors, values, "sc1", "g1"),
        "side": resistance(control_resistors, values, "top", "a"),
        "control_emitter": resistance(control_resistors, values, "ea", "tgc"),
        "control_load": resistance(control_resistors, values, "vcc", "ctlp"),
        "load": resistance(core_resistors, values, "vcc", "outp"),
        "emitter": resistance(core_resistors, values, "e1p", "tail"),
    }

    # converter block, fitted between the compared vgc points
    run("control", control_deck(), folder)
    names, table = read_raw(folder / "control.raw")
    check_supply(table, names.index("v(vcc)"), vdd, "control")
    converter = fit_converter(names, table, resistances)
    block_vgc = column(names, table, "v(vgc)")
    block_difference = column(names, table, "v(ctlp)") - column(names, table, "v(ctln)")
    common_mode = float(np.mean((column(names, table, "v(ctlp)") + column(names, table, "v(ctln)")) / 2))

    # drive impedance of the quad bases at each harmonic
    text = run("impedance", impedance_deck(), folder)
    impedance = [[resistances["control_load"], 0.0]] + tagged(text, "impedance", 2)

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
    pair_current = float(np.median(np.abs(core[:, 10])))
    replica_current = float(np.median(np.abs(core[:, 11])))

    # quad half current at each point, the pair's collector current less the sources' share
    base_total = -(core[:, 8] + core[:, 9])
    alpha = 1.0
    for _ in range(3):
        emitters = alpha * np.abs(core[:, 10]) - np.abs(core[:, 12]) - np.abs(core[:, 13]) + replica_current
        beta = float(np.median(emitters / base_total)) - 1
        alpha = beta / (beta + 1)
    half = alpha * np.abs(core[:, 10]) / 2 - np.abs(core[:, 12])
    quad_current = float(np.median(half))
    comparator = np.abs(core[:, 14])
    share = (drop / resistances["load"] - comparator) / (alpha * half)
    ideality, quad_resistance, quad_offset, fit_error = fit_steering(
        difference, share, half, temperature, COMPARATOR_ACCURACY * comparator / half + 1e-9 / half)
    quad_derived = (kit["emitter_resistance"] + kit["base_resistance"] / (beta + 1)) / QUAD_INSTANCES

    # levels at the fully steered point
    names, sweep = read_raw(folder / "core_high.raw")
    drives = 2 * (column(names, sweep, "v(v-sweep)") - common_mode)
    solved = sweep[int(np.argmin(np.abs(drives - STEER_SOLVED)))]
    level = dict(zip(names, solved))
    for key in ("v(nap)", "v(nan)", "v(gate)", "v(rep)", "v(tail)", "v(outp)", "v(outn)"):
        if key not in level:
            raise BenchError(f"core_high.raw lacks {key}")

    # the pair alone at the signal frequency, self-heating included
    level = {key: float(value) for key, value in level.items()}
    text = run("pair", pair_deck(netlist, level, pair_current), folder)
    signal, driven = tagged(text, "pair", 2)[0]
    pair_slope = kit["ideality"] * menvar.thermal_voltage(temperature) / (pair_current / 2)
    pair_resistance = driven / signal - resistances["emitter"] - pair_slope
    intrinsic = (kit["emitter_resistance"] + kit["base_resistance"] / (beta + 1)) / PAIR_INSTANCES \
        + SOURCE_RESISTANCE / (beta + 1)

    # ngspice's ac analysis gives the npn's self-heating the opposite sign to its dc and
    # transient solutions, so the quad's emitter resistance at 5 MHz is taken from one
    # device alone in the same analysis
    text = run("device", device_deck(quad_current / QUAD_INSTANCES, vdd - float(solved[names.index("v(qn)")])),
               folder)
    device = tagged(text, "device", 1)[0][0]
    quad_ac = (device - kit["ideality"] * menvar.thermal_voltage(temperature) * QUAD_INSTANCES / quad_current) \
        / QUAD_INSTANCES

    # what loads nap and nan besides the core
    text = run("shunt", shunt_deck(level), folder)
    conductance, susceptance = tagged(text, "shunt", 2)[0]
    if conductance <= 0:
        raise BenchError(f"shunt conductance {conductance} at nap is not positive")

    # the same blocks for a common-mode swing, where the dc loop answers
    index = int(np.argmin(np.abs(drives - STEER_SOLVED)))
    text = run("common", common_deck(common_mode, float(drives[index]), nodes_at(names, sweep[index])), folder)
    common = tagged(text, "common", 2)

    # subtractor noise, at the fully steered operating point
    text = run("subtractor", subtractor_deck(level["v(nap)"], level["v(gate)"]), folder)
    density, transfer = tagged(text, "subtractor_density", 2)[0]
    if not 0 < transfer < 1:
        raise BenchError(f"subtractor transfer {transfer} out of range")
    subtractor_noise = density / SENSE_RESISTANCE / math.sqrt(2)

    feedthrough = (drawn_capacitance(netlist, "vga_core", "nap", "outp")
                   - drawn_capacitance(netlist, "vga_core", "nan", "outp")
                   - drawn_capacitance(netlist, "vga_core", "nap", "outn")
                   + drawn_capacitance(netlist, "vga_core", "nan", "outn")) / 2
    design = {
        "temperature": temperature,
        "signal_frequency": SIGNAL_FREQUENCY,
        "follower_law": converter["follower_law"],
        "converter_law": converter["converter_law"],
        "converter_resistance": resistances["converter"],
        "string_current": converter["string_current"],
        "string_resistance": resistances["string"],
        "control_load": resistances["side"],
        "control_tail": converter["control_tail"],
        "control_beta": converter["control_beta"],
        "control_ideality": kit["ideality"],
        "control_emitter_resistance": resistances["control_emitter"] + kit["emitter_resistance"]
        + kit["base_resistance"] / (converter["control_beta"] + 1),
        "control_resistance": resistances["control_load"],
        "base_impedance": impedance,
        "ideality": ideality,
        "quad_emitter_resistance": quad_resistance,
        "quad_offset": quad_offset,
        "quad_ac_resistance": quad_ac,
        "beta": beta,
        "pair_current": pair_current,
        "quad_current": quad_current,
        "replica_current": replica_current,
        "load_resistance": resistances["load"],
        "emitter_resistance": resistances["emitter"],
        "pair_ideality": kit["ideality"],
        "intrinsic_resistance": intrinsic,
        "pair_resistance": pair_resistance,
        "feedthrough_capacitance": feedthrough,
        "shunt_admittance": [conductance, susceptance],
        "common_admittance": common,
        "subtractor_noise": subtractor_noise,
        "pair_base_resistance": kit["base_resistance"] / PAIR_INSTANCES,
        "quad_base_resistance": kit["base_resistance"] / QUAD_INSTANCES,
    }
    (folder / "design.json").write_text(json.dumps(design, indent=1))

    law = menvar.control_difference(block_vgc, design)
    compared = np.isin(np.round(block_vgc, 4), VGC_POINTS)
    law_error = float(np.max(np.abs(law[compared] - block_difference[compared])))
    follower_offset, follower_slope = converter["follower_law"]
    c0, c1, c2 = converter["converter_law"]
    print(f"corner {corner}, {vdd} V, {temperature} C")
    print("drawn at the corner: " + ", ".join(f"{key} {value:.1f} ohm" for key, value in resistances.items()))
    print(f"follower (fitted): nf = {follower_offset:.4f} V + {follower_slope:.4f} vgc "
          f"(an ideal follower has slope 1)")
    print(f"converter vgs (fitted): {c0:.4f} V + {c1:.4f} sqrt(I) + {c2:.1f} ohm I, largest residual "
          f"{converter['converter_residual'] * 1e3:.3f} mV; switch at the operating point "
          f"{converter['switch_resistance']:.1f} ohm")
    print(f"string {converter['string_current'] * 1e6:.3f} uA (drawn 20 uA), vmid "
          f"{converter['string_current'] * resistances['string']:.4f} V (operating point "
          f"{converter['vmid']:.4f} V), control tail {converter['control_tail'][0] * 1e6:.3f} uA "
          f"{converter['control_tail'][1] * 1e6:+.3f} uA/V vgc (drawn 100 uA), control beta "
          f"{converter['control_beta']:.0f}")
    print(f"converter law against the block alone at the compared vgc points: largest "
          f"{law_error * 1e3:.3f} mV")
    print(f"quad drive impedance at 5 MHz {abs(complex(*impedance[1])):.0f} ohm "
          f"({impedance[1][0]:.0f} {impedance[1][1]:+.0f}j), at 10 MHz {abs(complex(*impedance[2])):.0f} ohm")
    print(f"pair {pair_current * 1e3:.4f} mA, quad half {quad_current * 1e3:.4f} mA, "
          f"replica {replica_current * 1e6:.1f} uA, beta {beta:.0f}")
    print(f"steering law at dc (fitted): ideality {ideality:.4f} (model card {kit['ideality']:.4f}), "
          f"resistance {quad_resistance:.2f} ohm (model card without self-heating {quad_derived:.2f} ohm), "
          f"offset {quad_offset * 1e3:.3f} mV (drawn 0), largest residual {fit_error * 1e3:.3f} mV; "
          f"at 5 MHz (one device alone, ac) {quad_ac:.2f} ohm")
    print(f"pair: RL {resistances['load']:.1f} ohm, RE {resistances['emitter']:.2f} ohm; devices at 5 MHz "
          f"(pair alone) {pair_resistance:.2f} ohm a side beside re1 {pair_slope:.2f} ohm, model card "
          f"without self-heating {intrinsic:.2f} ohm")
    print(f"feedthrough {feedthrough * 1e15:.2f} fF (extracted wiring); nap and nan loaded by "
          f"{1 / conductance / 1e3:.1f} kohm and {susceptance / (2 * math.pi * SIGNAL_FREQUENCY) * 1e15:.0f} fF "
          f"besides the core, {1 / abs(complex(*common[1])):.0f} ohm a side for a common swing at 10 MHz; "
          f"subtractor current noise {subtractor_noise * 1e12:.2f} pA/rtHz a side")

    # transistors, each vgc point in a fresh circuit started from the sweep
    clock, names, sweep = reference_sweep(folder, vdd)
    print("vgc V    transistor dB   model dB   error dB   ctlp - ctln mV (transistor, model)")
    worst = 0.0
    distorted = []
    for level in VGC_POINTS:
        gain, transistor_difference = transistor_gain(level, clock, names, sweep, folder)
        transistor_db = 20 * math.log10(abs(gain))
        model_db = float(menvar.gain_db(level, design))
        model_difference = float(menvar.base_difference(level, design))
        error = model_db - transistor_db
        worst = max(worst, abs(error))
        print(f"{level:5.2f}  {transistor_db:12.3f}  {model_db:10.3f}  {error:9.3f}   "
              f"{transistor_difference * 1e3:8.2f} {model_difference * 1e3:8.2f}")
        if transistor_db >= HD3_LIMIT_DB:
            distorted.append(level)

    # HD3 at each point of 0 dB or more, the model at the transistors' own output level
    sys.modules.setdefault("model_bench", sys.modules[__name__])
    import hd3_bench
    print("vgc V    gain dB   output mVpp   transistor HD3 dBc   model HD3 dBc   difference dB")
    hd3_worst = 0.0
    judged = []
    correction = 1.0
    for level in distorted:
        result = hd3_bench.transistor_hd3(level, clock, names, sweep, folder, correction)
        correction = result["correction"]
        judged.append(result)
        model = menvar.hd3_at_output(result["level_mvpp"] / 2e3, level, design)
        hd3_worst = max(hd3_worst, abs(model - result["hd3_dbc"]))
        print(f"{level:5.2f}  {result['gain_db']:8.3f}  {result['level_mvpp']:11.2f}  "
              f"{result['hd3_dbc']:19.2f}  {model:14.2f}  {model - result['hd3_dbc']:13.2f}")
    if not distorted:
        raise BenchError("no vgc point has a gain of 0 dB or more")
    # the same transistor points are the rows of HD3 over the gain range
    hd3_bench.gain_range_figures(judged)

    noise_high = menvar.input_noise(0.9, design)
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
    print(f"model_hd3_dbc = {menvar.hd3_at_output(0.1, 0.9, design):.2f}")
    print(f"gain_error_db = {worst:.4f}")
    print(f"hd3_error_db = {hd3_worst:.3f}")
    print(f"dr_db = {dynamic_range:.3f}")


if __name__ == "__main__":
    run_bench("model", main)
