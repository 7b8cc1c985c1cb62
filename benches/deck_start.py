"""Runs a transistor deck from no start, and failing that from the solution with reduced
self-heating.

    python3 benches/deck_start.py benches/overload.sp

At some crossings of the corners the npn self-heating leaves the deck's first operating
point ill-conditioned: gmin and source stepping fail and the transient fallback stops
(design notes, "Deck benches' operating points at the crossings"). The deck is run first
as it is, from no start and by gmin stepping straight away. Failing that, as the command
benches do, it starts from the operating point with the self-heating of every npn turned
off, which converges directly, and then with it raised in steps: the deck's circuit is
solved that way at the sources' values at time zero, and the deck itself runs,
unchanged, with those node voltages as nodesets. A deck that fails from there runs once
more from the solution at 0.9 of the self-heating, with the npn thermal nodes set too,
and last from the state at the end of a supply ramp, every node and thermal node set.
The deck's own control section decides what it prints, and a deck that stops prints no
figure.
"""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ".include cells/menvar.spice"
# every source rises from zero over the ramp, and the circuit then settles for as long as
# the ramp bench gives its staged bias starts and dc loop
RAMP = "5u"
SETTLED = "8u"
SOURCE = re.compile(r"^(v\S*)\s+(\S+)\s+(\S+)\s+(.*)$", re.I)


def split(deck):
    """The deck's title, its circuit and its control section."""
    lines = deck.splitlines()
    title, body = lines[0], lines[1:]
    text = "\n".join(line.replace(TOP, f".include {ROOT / 'cells/menvar.spice'}") for line in body)
    start, end = text.find("\n.control"), text.find("\n.endc")
    if start < 0 or end < start:
        raise bench.BenchError("the deck has no .control section")
    circuit = text[:start]
    control = text[start + 1:end + len("\n.endc")]
    return title, circuit, control


def start_value(value):
    """A voltage source's value at time zero: its dc value, a sine's or pulse's first
    argument, a pwl's first value."""
    text = value.strip()
    shape = re.match(r"(\w+)\s*\((.*)\)", text)
    if shape:
        kind, arguments = shape.group(1).lower(), shape.group(2).replace(",", " ").split()
        place = {"sin": 0, "pulse": 0, "pwl": 1}.get(kind)
        if place is None or len(arguments) <= place:
            raise bench.BenchError(f"no value at time zero in the source value '{text}'")
        return arguments[place]
    words = re.sub(r"\bac\s+\S+", "", text, flags=re.I).split()
    if words[:1] and words[0].lower() == "dc":
        words = words[1:]
    if not words:
        raise bench.BenchError(f"no dc value in the source value '{text}'")
    return words[0]


def ramped(circuit):
    """The circuit with each voltage source rising from zero to its value at time zero."""
    lines = []
    for line in circuit.splitlines():
        if line.startswith("+") and lines and lines[-1][1]:
            lines[-1][0] += " " + line[1:].strip()
            continue
        lines.append([line, bool(SOURCE.match(line))])
    ramps = []
    for line, source in lines:
        if source:
            name, plus, minus, value = SOURCE.match(line).groups()
            line = f"{name} {plus} {minus} pwl(0 0 {RAMP} {start_value(value)})"
        ramps.append(line)
    return "\n".join(ramps)


def ramp_start(title, circuit, folder):
    """Node voltages, thermal nodes included, at the end of a supply ramp from zero.

    At crossing x4 the overload deck's operating point fails from every solved start,
    while the ramp bench powers the same circuit up there by a transient from zero
    (design notes, "Overload deck at the mixed-passive crossing"). The deck's own
    operating point then converges from the state the ramp settles in.
    """
    deck = "\n".join([
        f"{title}, powered up by a supply ramp", f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}", ramped(circuit), ".options klu",
        f""".control
set filetype=ascii
tran 5n {SETTLED} {bench.spice_number(SETTLED) * 0.9975:g} uic
write ramp.raw
.endc
.end
"""])
    bench.run_once("ramp", deck, folder)
    names, table = bench.read_raw(folder / "ramp.raw")
    return bench.nodes_at(names, table[-1], thermal=True)


def main():
    folder, _ = bench.run_folder()
    deck = pathlib.Path(sys.argv[1])
    title, circuit, control = split(deck.read_text())
    header = os.environ["SIGNOFF_HEADER"]

    def real(nodes, start):
        return "\n".join([
            title, f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}", circuit,
            f"* started from {start}", *bench.nodeset_lines(nodes),
            control, ".end", ""])

    cold = "\n".join([
        title, f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}", circuit,
        "* solved from no start, by gmin stepping straight away", bench.COLD_START,
        control, ".end", ""])
    try:
        text = bench.run_once(deck.stem, cold, folder)
    except bench.BenchError as error:
        print(f"{error}; started again from the partly heated solutions")
        text = None
    try:
        if text is None:
            nodes = bench.warm_start(title, circuit, folder)
            start = "the operating point with the self-heating at 0.75 of its value"
            text = bench.run(deck.stem, real(nodes, start), folder)
    except bench.BenchError as error:
        # as for the command benches' points: from the solution at 0.9 of the self-heating,
        # its thermal nodes included
        print(f"{error}; started again from the solution at {bench.HEATING_CLOSE} of the self-heating")
        try:
            nodes = bench.warm_start(title, circuit, folder, close=True)
            start = f"the operating point with the self-heating at {bench.HEATING_CLOSE} of its value"
            text = bench.run(deck.stem, real(nodes, start), folder)
        except bench.BenchError as error:
            print(f"{error}; started again from the end of a supply ramp")
            nodes = ramp_start(title, circuit, folder)
            text = bench.run_once(deck.stem, real(nodes, "the end of a supply ramp"), folder)
    for line in text.splitlines():
        print(line)


if __name__ == "__main__":
    bench.run_bench(pathlib.Path(sys.argv[1]).stem, main)
