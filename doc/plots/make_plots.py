#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/img from the run folders of a sign-off run."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
IMAGES = ROOT / "doc" / "img"
LIMITS = ROOT / "signoff" / "menvar.limits.toml"
CORNERS = ["tt", "slow", "fast"]
TRIM_BITS = 7


def corner_labels():
    labels = {}
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        labels[corner["name"]] = f"{corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} °C)"
    return labels


def table(path, rows=2):
    if not path.is_file() or path.stat().st_size == 0:
        raise ValueError(f"missing or empty data file {path}")
    first = path.read_text().split("\n", 1)[0]
    data = np.loadtxt(path, ndmin=2, skiprows=0 if re.match(r"\s*[-+0-9.]", first) else 1)
    if len(data) < rows:
        raise ValueError(f"{len(data)} rows instead of at least {rows} in {path}")
    return data


def log_lines(path, pattern):
    if not path.is_file():
        raise ValueError(f"missing log {path}")
    found = [match for match in map(re.compile(pattern).search, path.read_text(errors="replace").splitlines()) if match]
    if not found:
        raise ValueError(f"no line matching '{pattern}' in {path}")
    return found


def finish(figure, name, source):
    figure.text(0.01, 0.005, f"Source: {source}", fontsize=7, color="0.35", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(IMAGES / name, dpi=90)
    plt.close(figure)


def plot_gain_frequency(run, labels, source):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        data = table(run / "ac" / corner / "gain_response", 50)
        axes.semilogx(data[:, 0], data[:, 1], label=labels[corner])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title("Gain against frequency, vgc = 0.9 V, 1 pF loads")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    finish(figure, "gain_frequency.png", source)


def plot_gain_vgc(run, labels, source):
    figure, axes = plt.subplots(figsize=(7, 4))
    levels = np.arange(1, 10) / 10
    for corner in CORNERS:
        line = log_lines(run / "steps" / corner / "command.log", r"gain at vgc 0.1 to 0.9 V in 0.1 V steps:(.*)")[-1]
        gains = [float(value) for value in line.group(1).strip(' "').split()]
        if len(gains) != len(levels):
            raise ValueError(f"{len(gains)} gains instead of {len(levels)} at the {corner} corner")
        axes.plot(levels, gains, marker="o", markersize=3, label=labels[corner])
    axes.set_xlabel("Gain control voltage vgc (V)")
    axes.set_ylabel("Differential gain at 5 MHz (dB)")
    axes.set_title("Gain against control voltage at 5 MHz")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    finish(figure, "gain_vgc.png", source)


def plot_noise(run, labels, source):
    figure, axes = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        data = table(run / "noise" / corner / "noise_spectrum", 20)
        axes.semilogx(data[:, 0], data[:, 1] * 1e9, label=labels[corner])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.set_title("Input-referred noise at vgc = 0.9 V, source noise excluded")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    finish(figure, "noise.png", source)


def plot_hd3(sweeps, labels, source):
    figure, (by_amplitude, by_gain) = plt.subplots(1, 2, figsize=(9, 4))
    pattern = r"hd3 point: vgc (\S+) gain_db (\S+) out_mvpp (\S+) hd3_dbc (\S+)"
    for corner in CORNERS:
        points = [tuple(map(float, line.groups())) for line in log_lines(sweeps / "hd3_sweep" / corner / "run.log", pattern)]
        full = sorted((out, hd3) for vgc, gain, out, hd3 in points if vgc == 0.9)
        fixed = sorted((gain, hd3) for vgc, gain, out, hd3 in points if abs(out - 200) < 20)
        by_amplitude.plot(*zip(*full), marker="o", markersize=3, label=labels[corner])
        by_gain.plot(*zip(*fixed), marker="o", markersize=3, label=labels[corner])
    by_amplitude.set_xlabel("Differential output (mVpp)")
    by_amplitude.set_ylabel("HD3 (dBc)")
    by_amplitude.set_title("HD3 at 5 MHz, vgc = 0.9 V", fontsize=10)
    by_gain.set_xlabel("Gain at 5 MHz (dB)")
    by_gain.set_title("HD3 at 5 MHz, 200 mVpp output", fontsize=10)
    for axes in (by_amplitude, by_gain):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    finish(figure, "hd3.png", source)


def plot_wake(run, labels, source):
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True, gridspec_kw=dict(height_ratios=[3, 1, 2]))
    for corner in CORNERS:
        data = table(run / "wake" / corner / "wake_waveform", 1000)
        if data.shape[1] != 3 + TRIM_BITS:
            raise ValueError(f"{data.shape[1]} columns in the {corner} wake waveform")
        time_us = data[:, 0] * 1e6
        high = data[:, 2].max() / 2
        code = (data[:, 3:] > high).astype(int) @ (2 ** np.arange(TRIM_BITS - 1, -1, -1))
        axes[0].plot(time_us, data[:, 1] * 1e3, linewidth=0.7, label=labels[corner])
        axes[1].plot(time_us, data[:, 2], linewidth=0.7)
        axes[2].step(time_us, code, where="post", linewidth=0.7)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[0].set_ylim(-200, 200)
    axes[0].set_title("Wake of the whole circuit, pd falling at 0.1 µs")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].set_ylabel("ready (V)")
    axes[2].set_ylabel("trim code")
    axes[2].set_ylim(-4, 132)
    axes[2].set_yticks([0, 32, 64, 96, 128])
    axes[2].set_xlabel("Time (µs)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    finish(figure, "wake.png", source)


def plot_offsets(run, source):
    before, after = {}, {}
    with open(run / "values.csv", newline="") as values:
        for row in csv.DictReader(values):
            sample = re.fullmatch(r"tt sample (\d+)", row["where"])
            if sample and row["row"] in ("offset_untrimmed", "offset_trimmed"):
                target = before if row["row"] == "offset_untrimmed" else after
                target[int(sample.group(1))] = float(row["value"])
    samples = sorted(before)
    if len(samples) < 2 or sorted(after) != samples:
        raise ValueError(f"offsets of {len(before)} and {len(after)} samples in {run / 'values.csv'}")
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.semilogy(samples, [before[s] for s in samples], "o", label="before the trim")
    axes.semilogy(samples, [after[s] for s in samples], "s", label="after the trim")
    axes.axhline(5, color="0.4", linestyle="--", linewidth=0.8, label="limit after the trim, 5 mV")
    axes.set_xlabel("Mismatch sample (typical corner)")
    axes.set_ylabel("|output offset| at vgc = 0.9 V (mV)")
    axes.set_title("Output offset before and after the start-up trim")
    axes.set_xticks(samples)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, "offsets.png", source)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "menvar" / "spec",
                        help="spec folder of a run of signoff/menvar.toml")
    parser.add_argument("--sweeps", type=Path, default=ROOT / "build" / "plots" / "spec",
                        help="spec folder of the sweeps in doc/plots/plots.toml")
    parser.add_argument("--source", required=True, help="the run, as named under each plot")
    parser.add_argument("--sweeps-source", help="the run of the HD3 sweeps, if not the same as --source")
    arguments = parser.parse_args()

    labels = corner_labels()
    IMAGES.mkdir(parents=True, exist_ok=True)
    plots = [
        ("gain_frequency", lambda: plot_gain_frequency(arguments.run, labels, arguments.source)),
        ("gain_vgc", lambda: plot_gain_vgc(arguments.run, labels, arguments.source)),
        ("noise", lambda: plot_noise(arguments.run, labels, arguments.source)),
        ("hd3", lambda: plot_hd3(arguments.sweeps, labels, arguments.sweeps_source or arguments.source)),
        ("wake", lambda: plot_wake(arguments.run, labels, arguments.source)),
        ("offsets", lambda: plot_offsets(arguments.run, arguments.source)),
    ]
    failures = 0
    for name, plot in plots:
        (IMAGES / f"{name}.png").unlink(missing_ok=True)
        try:
            plot()
        except (ValueError, OSError, KeyError) as error:
            print(f"{name}.png not drawn: {error}")
            failures += 1
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
