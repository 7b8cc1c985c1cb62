"""Steps bench: the 5 MHz gain at vgc 0.1 to 0.9 V, each point from a continued sweep.

The part runs as after ready, under the conditions of model_bench.LEVELS.
"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402

LEVELS = [step / 10 for step in range(1, 10)]


def smallest_rise(gains):
    if len(gains) < 2:
        raise bench.BenchError("fewer than two gains")
    return min(later - earlier for earlier, later in zip(gains, gains[1:]))


def main():
    folder, vdd = bench.run_folder()

    clock, names, sweep = bench.reference_sweep(folder, vdd)
    gains = []
    for level in LEVELS:
        gain, _ = bench.transistor_gain(level, clock, names, sweep, folder)
        gains.append(20 * math.log10(abs(gain)))
    print("gain at vgc 0.1 to 0.9 V in 0.1 V steps: " + " ".join(f"{gain:.6g}" for gain in gains))
    print(f"gain_step_min_db = {smallest_rise(gains):.4f}")


if __name__ == "__main__":
    bench.run_bench("steps", main)
