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
more from the solution at 0.9 of the self-heating, with the npn thermal nodes set too.
The deck's own control section decides what it prints, and a deck that stops prints no
figure.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ".include cells/menvar.spice"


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


def main():
    folder, _ = bench.run_folder()
    deck = pathlib.Path(sys.argv[1])
    title, circuit, control = split(deck.read_text())
    header = os.environ["SIGNOFF_HEADER"]

    def real(nodes, share):
        return "\n".join([
            title, f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}", circuit,
            f"* started from the operating point with the self-heating at {share} of its value",
            *bench.nodeset_lines(nodes),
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
            text = bench.run(deck.stem, real(bench.warm_start(title, circuit, folder), "0.75"), folder)
    except bench.BenchError as error:
        # as for the command benches' points: from the solution at 0.9 of the self-heating,
        # its thermal nodes included
        print(f"{error}; started again from the solution at {bench.HEATING_CLOSE} of the self-heating")
        nodes = bench.warm_start(title, circuit, folder, close=True)
        text = bench.run(deck.stem, real(nodes, bench.HEATING_CLOSE), folder)
    for line in text.splitlines():
        print(line)


if __name__ == "__main__":
    bench.run_bench(pathlib.Path(sys.argv[1]).stem, main)
