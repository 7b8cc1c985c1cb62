"""Noise bench: input-referred noise at maximum gain, source noise removed, from a
continued sweep.

The part runs as after ready, under the conditions of model_bench.LEVELS.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402

NOISE_INPUT = """
vcm cm 0 {vdd-1.3}
vsig sp cm dc 0 ac 1
rsp sp inp 100 noisy=0
rsn cm inn 100 noisy=0
"""


def noise_deck(circuit, nodes):
    """Ten points a decade from 0.5 MHz, so that point 10 is exactly 5 MHz."""
    return "\n".join([
        bench.header("menvar input-referred noise"), circuit, *bench.nodeset_lines(nodes),
        """.control
op
let outp_level = v(outp)
let outn_level = v(outn)
let nap_level = v(nap)
let nan_level = v(nan)
echo "levels $&outp_level $&outn_level $&nap_level $&nan_level"
noise v(outp, outn) vsig dec 10 5e5 5e8
setplot noise1
let f_check = abs(frequency[10] / 5e6 - 1)
let density = inoise_spectrum[10]
echo "density $&density $&f_check"
wrdata noise_spectrum inoise_spectrum
.endc
.end
"""])


def main():
    folder, vdd = bench.run_folder()

    clock, names, sweep = bench.reference_sweep(folder, vdd)
    row = bench.sweep_point(0.9, names, sweep)
    if bench.INPUT not in bench.reference_circuit(0.9, clock):
        raise bench.BenchError("the reference circuit's input is not where the noise input goes")
    circuit = bench.reference_circuit(0.9, clock).replace(bench.INPUT, NOISE_INPUT)

    def check(log):
        bench.check_point("noise", [0.0, 0.0, 0.0] + bench.tagged(log, "levels", 4)[0], names, row)

    text = bench.run_point("noise", lambda nodes: noise_deck(circuit, {name: value for name, value in nodes.items()
                                                                 if name not in ("v(sp)", "v(sn)")}),
                           0.9, clock, names, row, folder, check)
    density, frequency_error = bench.tagged(text, "density", 2)[0]
    if frequency_error > 1e-9:
        raise bench.BenchError("point 10 of the noise sweep is not 5 MHz")
    print(f"vn_nv = {density * 1e9:.5f}")


if __name__ == "__main__":
    bench.run_bench("noise", main)
