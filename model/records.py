"""Writes doc/model_records.rst from the model bench's fitted designs.

Usage: python3 model/records.py OUTPUT CORNER=DESIGN_JSON [CORNER=DESIGN_JSON ...]
"""

import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import menvar  # noqa: E402

HD3_LIMIT = -50.0
BAND = 5e6
SEED = 1
DRAWS = 10000

# trim and offset figures of the design (architecture budgets and the comparator row)
LSB = 2.2e-3
OFFSET_SIGMA = 12e-3
COMPARATOR_SIGMA = 0.58e-3
UNIT_SIGMA = 0.02
BITS = 7

AMPLITUDES = [0.05, 0.1, 0.2, 0.4, 0.8]
SETTINGS = [0.5, 0.6, 0.7, 0.8, 0.9]
SWEEP = [round(0.1 + 0.05 * index, 2) for index in range(17)]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def hd3_cell(output_peak, vgc, design):
    """HD3 for a peak differential output, or why there is none."""
    amplitude = output_peak / menvar.gain(vgc, design)
    if amplitude > menvar.largest_input(vgc, design, distortion=0.5):
        return "out of range", True
    value = menvar.hd3_at_output(output_peak, vgc, design)
    return f"{value:.1f}", value > HD3_LIMIT


def distortion_section(corner, design):
    failures = []
    rows = []
    for amplitude in AMPLITUDES:
        row = [f"{2e3 * amplitude:.0f}"]
        for vgc in SETTINGS:
            cell, failed = hd3_cell(amplitude, vgc, design)
            row.append(cell)
            if failed:
                failures.append(f"{2e3 * amplitude:.0f} mVpp at vgc {vgc} V ({cell})")
        rows.append(row)
    text = [f"HD3 (dBc) against the differential output, {corner} corner", "",
            table(["mVpp out"] + [f"vgc {vgc} V" for vgc in SETTINGS], rows), ""]

    rows = []
    for vgc in SWEEP:
        cell, failed = hd3_cell(0.1, vgc, design)
        rows.append([f"{vgc:.2f}", f"{float(menvar.gain_db(vgc, design)):.2f}", cell])
        if failed:
            failures.append(f"200 mVpp at vgc {vgc:.2f} V ({cell})")
    text += [f"HD3 at 200 mVpp out over the gain range, {corner} corner", "",
             table(["vgc (V)", "gain (dB)", "HD3 (dBc)"], rows), ""]
    return text, failures


def range_section(corner, design):
    rows = []
    for vgc in SWEEP:
        largest = menvar.largest_input(vgc, design)
        noise = menvar.input_noise(vgc, design)
        rows.append([f"{vgc:.2f}", f"{float(menvar.gain_db(vgc, design)):.2f}",
                     f"{largest * 1e3:.1f}", f"{noise * 1e9:.2f}",
                     f"{menvar.dynamic_range_at(vgc, design, BAND):.1f}"])
    overall = menvar.dynamic_range_db(design, BAND)
    return [f"Dynamic range against gain, {corner} corner", "",
            table(["vgc (V)", "gain (dB)", "input at 1% HD3 (mV peak)", "input noise (nV/rtHz)",
                   "range in 5 MHz (dB)"], rows), "",
            f"Over the whole control range (largest input at 1% HD3 at vgc = 0.1 V against the "
            f"input noise in 5 MHz at vgc = 0.9 V) the model gives {overall:.1f} dB.", ""]


def offset_section(corner, design):
    generator = np.random.default_rng(SEED)
    ratio = float(menvar.gain(0.1, design) / menvar.gain(0.9, design))
    residuals = []
    minimum_gain = []
    for _ in range(DRAWS):
        offset = generator.normal(0.0, OFFSET_SIGMA)
        comparator = generator.normal(0.0, COMPARATOR_SIGMA)
        units = 1 + UNIT_SIGMA * generator.standard_normal(2 ** BITS - 1)
        steps = []
        start = 0
        for bit in range(BITS):
            count = 2 ** (BITS - 1 - bit)
            steps.append(LSB * float(np.sum(units[start:start + count])))
            start += count
        residual = menvar.sar_trim(offset, LSB, comparator, steps=steps)
        residuals.append(residual)
        minimum_gain.append(menvar.trimmed_offset_at(ratio, residual))
    residuals = np.abs(np.array(residuals))
    minimum_gain = np.abs(np.array(minimum_gain))
    over = int(np.count_nonzero(residuals > 5e-3))
    rows = [
        ["largest", f"{residuals.max() * 1e3:.3f}", f"{minimum_gain.max() * 1e3:.4f}"],
        ["99.9 percentile", f"{np.percentile(residuals, 99.9) * 1e3:.3f}",
         f"{np.percentile(minimum_gain, 99.9) * 1e3:.4f}"],
        ["median", f"{np.median(residuals) * 1e3:.3f}", f"{np.median(minimum_gain) * 1e3:.4f}"],
    ]
    return [f"Residual output offset after the trim, {corner} corner", "",
            f"{DRAWS} draws with seed {SEED}: offset before the trim with a sigma of "
            f"{OFFSET_SIGMA * 1e3:g} mV, comparator offset with a sigma of {COMPARATOR_SIGMA * 1e3:g} mV, "
            f"and each of the DAC's {2 ** BITS - 1} units {UNIT_SIGMA * 100:g}% sigma about a "
            f"{LSB * 1e3:g} mV lsb. At minimum gain the part ahead of the quad scales with the gain "
            f"ratio ({20 * math.log10(ratio):.1f} dB).", "",
            table(["statistic", "at maximum gain (mV)", "at minimum gain (mV)"], rows), "",
            f"Draws over the specification's 5 mV: {over}.", ""], \
        ([f"{over} offset draws over 5 mV"] if over else [])


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: records.py OUTPUT CORNER=DESIGN_JSON ...")
    output = pathlib.Path(arguments[0])
    designs = []
    for argument in arguments[1:]:
        corner, _, path = argument.partition("=")
        if not path:
            raise SystemExit(f"not CORNER=PATH: {argument}")
        designs.append((corner, json.loads(pathlib.Path(path).read_text())))

    lines = ["Model records", "=============", "",
             "Generated by ``make records`` (model/records.py, from the designs that the model "
             "bench derived with ``signoff sim`` at each corner). Do not edit by hand.", "",
             "Every figure here comes from the model, not from a transistor-level simulation. "
             "The model's distortion holds the degenerated input pair, each quad half's steering "
             "with its series resistance, the admittance of the blocks besides the core at nap and "
             "nan, and the drive impedance of the quad bases at each harmonic.", ""]
    failures = []
    for corner, design in designs:
        heading = f"{corner} corner"
        lines += [heading, "-" * len(heading), ""]
        text, missed = distortion_section(corner, design)
        lines += text
        failures += [f"{corner}: {item}" for item in missed]
        lines += range_section(corner, design)
        text, missed = offset_section(corner, design)
        lines += text
        failures += [f"{corner}: {item}" for item in missed]

    lines += ["Failures", "--------", ""]
    if failures:
        lines += ["Cases over the specification's -50 dBc or 5 mV, or out of the amplifier's range:", ""]
        lines += [f"- {item}" for item in failures]
    else:
        lines += ["None."]
    output.write_text("\n".join(lines) + "\n")
    print(f"{output}: {len(designs)} corners, {len(failures)} failures listed")


if __name__ == "__main__":
    main(sys.argv[1:])
