"""HD3 bench: the third harmonic at 200 mVpp differential output and 5 MHz, at maximum
gain. The same point at each vgc of 0.1 V steps whose gain is at least 0 dB is run by the
model bench, which compares the model with it and prints the rows of HD3 over the gain
range.

The part runs as after ready: cal low, mid code, and the 20 MHz clock running, so the
20 MHz component at the output is printed beside HD3. Each point is a freshly loaded
circuit solved from no start or started from the continued vgc sweep by nodesets, and
kept only if it lies on the sweep; a point whose operating point needs the transient
fallback is refused. The tone is set from the ac gain, then reset from the transient's
own fundamental until the output is within 0.5 % of 200 mVpp, and a point more than 1 %
off fails.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402

OUTPUT_PEAK = 0.1
AIM = 0.005
TOLERANCE = 0.01
TRIES = 3
FULL_GAIN = 0.9
HIGH_LIMIT_DB = 6.0


def clocked(circuit, clock):
    """The held clock replaced by a 20 MHz clock that starts from the held level."""
    held, other = ("{vddd}", "0") if clock == "hi" else ("0", "{vddd}")
    line = f"rclk {clock} clk 1k"
    if line not in circuit:
        raise bench.BenchError("the circuit has no held clock to replace")
    return circuit.replace(line, f"vclock clock 0 pulse({held} {other} 5n 1n 1n 24n 50n)\n"
                                 f"rclk clock clk 1k")


def toned(circuit):
    """The input sources with a sine term whose amplitude the control block sets."""
    for side in ("p", "n"):
        old = f"vs{side} s{side} cm dc 0 ac {'0.5' if side == 'p' else '-0.5'}"
        if old not in circuit:
            raise bench.BenchError("the circuit's input sources are not as expected")
        circuit = circuit.replace(old, f"{old} sin(0 0 5e6)")
    return circuit


def tone_deck(level, clock, nodes, amplitude=None, correction=1.0):
    """The 5 MHz gain, then a transient of four periods after 0.6 us of settling.

    Without an amplitude, the tone is set for 200 mVpp from the ac gain times the
    correction. The ac gain reads about 2 % under the transient's, because ngspice's ac
    analysis gives the npn self-heating the wrong sign (design notes), so a sweep passes
    the ratio found at one point on to the next.
    """
    circuit = toned(clocked(bench.reference_circuit(level, clock), clock))
    if amplitude is None:
        tone = f"let amp = 0.5 * {OUTPUT_PEAK} / gain * {correction!r}"
    else:
        tone = f"let amp = {amplitude!r}"
    return "\n".join([
        bench.header("menvar third harmonic at one vgc"), circuit, *bench.nodeset_lines(nodes),
        f""".options keepopinfo
.control
save outp outn nap nan
ac lin 1 5e6 5e6
let out = v(outp) - v(outn)
let gain = mag(out)
let real_part = real(out)
let imaginary_part = imag(out)
let outp_level = op1.v(outp)
let outn_level = op1.v(outn)
let nap_level = op1.v(nap)
let nan_level = op1.v(nan)
echo "point $&real_part $&imaginary_part 0 $&outp_level $&outn_level $&nap_level $&nan_level"
{tone}
let ampn = -amp
alter @vsp[sin] = [ 0 $&amp 5e6 ]
alter @vsn[sin] = [ 0 $&ampn 5e6 ]
set amplitude = $&amp

tran 0.25n 1.4u 0.6u
linearize outp outn
let x = v(outp) - v(outn)
let last = length(x) - 2
let xs = x[0,$&last]
let ts = time[0,$&last]
let w = 2 * pi * 5e6
let c1 = mean(xs * cos(w * ts))
let s1 = mean(xs * sin(w * ts))
let c3 = mean(xs * cos(3 * w * ts))
let s3 = mean(xs * sin(3 * w * ts))
let c4 = mean(xs * cos(4 * w * ts))
let s4 = mean(xs * sin(4 * w * ts))
let h1 = 2 * sqrt(c1 * c1 + s1 * s1)
let h3 = 2 * sqrt(c3 * c3 + s3 * s3)
let h4 = 2 * sqrt(c4 * c4 + s4 * s4)
echo "wave $amplitude $&h1 $&h3 $&h4"
.endc
.end
"""])


def transistor_hd3(level, clock, names, sweep, folder, correction=1.0):
    """HD3 and the 20 MHz component at 200 mVpp out, at one vgc, and the ratio of the tone
    that gave it to the one that the ac gain asks for."""
    row = bench.sweep_point(level, names, sweep)
    amplitude = None
    for attempt in range(TRIES):
        name = f"tone_{round(level * 100):03d}_{attempt}"
        text = bench.run_point(name, lambda nodes: tone_deck(level, clock, nodes, amplitude, correction),
                               level, clock, names, row, folder,
                               lambda log: bench.check_point(name, bench.tagged(log, "point", 7)[0], names, row))
        point = bench.tagged(text, "point", 7)[0]
        amplitude, first, third, fourth = bench.tagged(text, "wave", 4)[0]
        if first <= 0 or third <= 0 or fourth < 0:
            raise bench.BenchError(f"{name}: no harmonic content")
        error = first / OUTPUT_PEAK - 1
        if abs(error) <= AIM:
            break
        amplitude *= OUTPUT_PEAK / first
    if abs(error) > TOLERANCE:
        raise bench.BenchError(f"vgc {level} V: output {2e3 * first:.2f} mVpp after {TRIES} tries")
    return {
        "gain_db": 20 * math.log10(abs(complex(point[0], point[1]))),
        "hd3_dbc": 20 * math.log10(third / first),
        "spur_dbc": 20 * math.log10(max(fourth, 1e-30) / first),
        "level_mvpp": 2e3 * first,
        "correction": amplitude * abs(complex(point[0], point[1])) / (0.5 * OUTPUT_PEAK),
        "tries": attempt + 1,
    }


def report(level, result):
    print(f"vgc {level:.1f} V: gain {result['gain_db']:.3f} dB, output {result['level_mvpp']:.2f} mVpp, "
          f"HD3 {result['hd3_dbc']:.2f} dBc, 20 MHz {result['spur_dbc']:.2f} dBc")


def full_gain():
    folder, vdd = bench.run_folder()
    clock, names, sweep = bench.reference_sweep(folder, vdd)
    result = transistor_hd3(FULL_GAIN, clock, names, sweep, folder)
    report(FULL_GAIN, result)
    print(f"out_mvpp = {result['level_mvpp']:.3f}")
    print(f"hd3_dbc = {result['hd3_dbc']:.3f}")
    print(f"spur_20mhz_dbc = {result['spur_dbc']:.2f}")


def gain_range_figures(judged):
    """The rows of HD3 over the gain range, from the points of 0 dB or more. The model
    bench runs these points, since it compares the model with the same transistor runs."""
    if not judged:
        raise bench.BenchError("no vgc point has a gain of 0 dB or more")
    high = [result for result in judged if result["gain_db"] >= HIGH_LIMIT_DB]
    if not high:
        raise bench.BenchError("no vgc point has a gain of 6 dB or more")
    print(f"points = {len(judged)}")
    print(f"hd3_worst_dbc = {max(result['hd3_dbc'] for result in judged):.3f}")
    print(f"hd3_worst_6db_dbc = {max(result['hd3_dbc'] for result in high):.3f}")
    print(f"spur_20mhz_worst_dbc = {max(result['spur_dbc'] for result in judged):.2f}")


if __name__ == "__main__":
    bench.run_bench("hd3", full_gain)
