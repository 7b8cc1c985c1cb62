"""AC bench: gain and bandwidth at maximum gain, gain at minimum gain, each from a
continued sweep.

The part runs as after ready, under the conditions of model_bench.LEVELS.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402


def response_deck(circuit, nodes):
    """The response from 100 kHz to 2 GHz and the subtractor's operating point, in a
    freshly loaded circuit (model_bench.run_point)."""
    return "\n".join([
        bench.header("menvar ac response at maximum gain"), circuit, *bench.nodeset_lines(nodes),
        """.options keepopinfo
.control
save outp outn nap nan xsub.sfp xsub.vgfix
ac dec 40 1e5 2e9
let gdb = db(v(outp) - v(outn))
meas ac gain_db find gdb at=5e6
let g3 = gain_db - 3
meas ac bw when gdb=g3 fall=1
let vsd_fixed = op1.v(xsub.sfp) - op1.v(nap)
let vsg_fixed = op1.v(xsub.sfp) - op1.v(xsub.vgfix)
let outp_level = op1.v(outp)
let outn_level = op1.v(outn)
let nap_level = op1.v(nap)
let nan_level = op1.v(nan)
echo "point $&gain_db $&bw $&vsd_fixed $&outp_level $&outn_level $&nap_level $&nan_level"
echo "subtractor operating point: vsd $&vsd_fixed V, vsg $&vsg_fixed V"
wrdata gain_response gdb
.endc
.end
"""])


def main():
    folder, vdd = bench.run_folder()

    clock, names, sweep = bench.reference_sweep(folder, vdd)

    # maximum gain and bandwidth
    row = bench.sweep_point(0.9, names, sweep)
    text = bench.run_point("response", lambda nodes: response_deck(bench.reference_circuit(0.9, clock), nodes),
                           0.9, clock, names, row, folder,
                           lambda log: bench.check_point("response", bench.tagged(log, "point", 7)[0], names, row))
    values = bench.tagged(text, "point", 7)[0]
    gain_max, bandwidth = values[0], values[1]
    for line in text.splitlines():
        if line.startswith("subtractor operating point"):
            print(line)

    # minimum gain
    gain, _ = bench.transistor_gain(0.1, clock, names, sweep, folder)
    gain_min = 20 * math.log10(abs(gain))

    print(f"gain_max_db = {gain_max:.5f}")
    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"gain_min_db = {gain_min:.4f}")
    print(f"gain_range_db = {gain_max - gain_min:.4f}")


if __name__ == "__main__":
    bench.run_bench("ac", main)
