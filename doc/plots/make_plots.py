#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PLOTS = ROOT / "doc" / "plots"
IMAGES = ROOT / "doc" / "img"
BUILD = ROOT / "build" / "plots"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OPTIONS = tomllib.loads((ROOT / "signoff" / "menvar.toml").read_text())["spice"]["options"]

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=3.3, vddd=1.2, temp=27),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=3.0, vddd=1.08, temp=0),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=3.6, vddd=1.32, temp=85),
}
CORNER_NAMES = {"tt": "typical", "ss": "slow", "ff": "fast"}

VGC_CURVES = ["0.1", "0.3", "0.5", "0.7", "0.9"]
VGC_STEPS = 17
TRIM_BITS = 7
WAKE_END = 3.9e-6


def corner_label(corner):
    c = CORNERS[corner]
    return f"{CORNER_NAMES[corner]} corner ({corner}, {c['vdd']} V, {c['temp']} °C)"


def circuit(path):
    kept = []
    in_control = False
    for line in (ROOT / path).read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif in_control or word == ".end":
            continue
        elif word.startswith(".include"):
            kept.append(f".include {ROOT / line.split()[1]}")
        else:
            kept.append(line)
    return kept


def write_deck(name, setup, corner):
    c = CORNERS[corner]
    models = KIT / "models"
    deck = [
        f"menvar plot {name}, {corner} corner",
        f".lib {models / 'cornerMOSlv.lib'} {c['mos']}",
        f".lib {models / 'cornerMOShv.lib'} {c['mos']}",
        f".lib {models / 'cornerRES.lib'} {c['res']}",
        f".lib {models / 'cornerCAP.lib'} {c['cap']}",
        f".lib {models / 'cornerHBT.lib'} {c['hbt']}",
        f".lib {models / 'cornerDIO.lib'} {c['dio']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vddd={c['vddd']}",
        f".options {OPTIONS}",
    ]
    deck += [f".include {cell}" for cell in sorted((ROOT / "cells").glob("*.spice")) if cell.name != "menvar.spice"]
    deck += circuit(setup)
    deck += (PLOTS / f"{name}.sp").read_text().splitlines()
    deck.append(".end")

    run = BUILD / f"{name}_{corner}"
    run.mkdir(parents=True, exist_ok=True)
    osdi = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {KIT / 'osdi' / lib}\n" for lib in osdi)
    )
    (run / "deck.sp").write_text("\n".join(deck) + "\n")
    return run


def simulate(run):
    for old in run.glob("*.dat"):
        old.unlink()
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            log.write(f"Error: ngspice exited with code {result.returncode}\n")


def failed(run):
    log = run / "run.log"
    return not log.is_file() or re.search(r"Error|[Tt]imestep too small", log.read_text(errors="replace"))


def load(path, rows=1):
    if not path.is_file() or path.stat().st_size == 0:
        raise ValueError(f"missing or empty data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if len(data) < rows:
        raise ValueError(f"{len(data)} rows instead of {rows} in {path}")
    return data


def finish(figure, name):
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=100)
    plt.close(figure)


def plot_gain(runs):
    curves = {level: load(runs["gain"] / f"gain_{level}.dat") for level in VGC_CURVES}
    figure, axes = plt.subplots(figsize=(8, 5))
    for level, data in curves.items():
        axes.semilogx(data[:, 0], data[:, 1], label=f"vgc = {level} V")
    axes.set_xlim(1e5, 1e9)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title(f"Gain against frequency, {corner_label('tt')}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    finish(figure, "gain.png")


def plot_gain_vgc(runs):
    curves = {corner: load(runs[f"gain_vgc_{corner}"] / "gain_vgc.dat", VGC_STEPS) for corner in CORNERS}
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner, data in curves.items():
        axes.plot(data[:, 0], data[:, 1], marker="o", markersize=3, label=corner_label(corner))
    axes.set_xlabel("Gain control voltage vgc (V)")
    axes.set_ylabel("Differential gain at 5 MHz (dB)")
    axes.set_title("Gain against control voltage at 5 MHz, typical, slow and fast corners")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right")
    finish(figure, "gain_vgc.png")


def plot_wake(runs):
    data = load(runs["wake"] / "wake.dat")
    if data.shape[1] != 3 + TRIM_BITS or data[-1, 0] < 0.999 * WAKE_END:
        raise ValueError(f"the wake transient in {runs['wake']} stopped at {data[-1, 0]:.3g} s")
    time_us = data[:, 0] * 1e6
    vddd = CORNERS["tt"]["vddd"]
    weights = 2 ** np.arange(TRIM_BITS - 1, -1, -1)
    code = (data[:, 3:] > vddd / 2).astype(int) @ weights

    figure, axes = plt.subplots(3, 1, figsize=(8, 5), sharex=True, gridspec_kw=dict(height_ratios=[3, 1, 2]))
    axes[0].plot(time_us, data[:, 1] * 1e3, linewidth=0.8)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[0].set_title(f"Wake of the whole circuit, {corner_label('tt')}")
    axes[1].plot(time_us, data[:, 2], linewidth=0.8)
    axes[1].set_ylabel("ready (V)")
    axes[1].set_ylim(-0.2, vddd + 0.2)
    axes[1].set_yticks([0, vddd])
    axes[2].step(time_us, code, where="post", linewidth=0.8)
    axes[2].set_ylabel("trim code")
    axes[2].set_ylim(-4, 132)
    axes[2].set_yticks([0, 32, 64, 96, 128])
    axes[2].set_xlabel("Time (µs)")
    axes[2].set_xlim(0, time_us[-1])
    for axis in axes:
        axis.grid(True, alpha=0.3)
    finish(figure, "wake.png")


def main():
    subprocess.run(["make", "-C", str(ROOT / "rtl"), "netlist"], check=True)
    IMAGES.mkdir(parents=True, exist_ok=True)
    (IMAGES / "README.txt").write_text(
        "The PNG files here are generated by doc/plots/make_plots.py, which runs doc/plots/gain.sp and "
        "doc/plots/gain_vgc.sp on the circuit of doc/plots/ac_setup.sp and doc/plots/wake.sp on that of "
        "benches/wake.sp.\n"
    )

    # longest run first, two ngspice processes at a time
    runs = {"wake": write_deck("wake", "benches/wake.sp", "tt")}
    runs["gain"] = write_deck("gain", "doc/plots/ac_setup.sp", "tt")
    for corner in CORNERS:
        runs[f"gain_vgc_{corner}"] = write_deck("gain_vgc", "doc/plots/ac_setup.sp", corner)
    if "--plot-only" not in sys.argv:
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(simulate, runs.values()))
    messages = [f"ngspice failed, see {run / 'run.log'}" for run in runs.values() if failed(run)]

    # a figure whose data is missing or failed is removed rather than left stale
    figures = [
        ("gain", plot_gain, ["gain"]),
        ("gain_vgc", plot_gain_vgc, [f"gain_vgc_{corner}" for corner in CORNERS]),
        ("wake", plot_wake, ["wake"]),
    ]
    for name, plot, needs in figures:
        (IMAGES / f"{name}.png").unlink(missing_ok=True)
        if any(failed(runs[need]) for need in needs):
            messages.append(f"{name}.png not written")
            continue
        try:
            plot(runs)
        except ValueError as error:
            messages.append(f"{name}.png not written: {error}")
    if messages:
        sys.exit("\n".join(messages))


if __name__ == "__main__":
    main()
