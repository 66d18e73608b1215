#!/usr/bin/env python3
# generator of doc/tuning.png, doc/lock.png and doc/single.png from the run folders of the osc and loop benches
# usage: plots.py [OSC_FOLDER] [LOOP_TT_FOLDER] [SINGLE_FOLDER], by default build/osc, build/loop/tt and
# build/loop_single/tt of standalone runs, or the spec folders of a signoff run for the first two
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")


def tuning(folder):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    found = False
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        table = folder / corner / "osc_bands.csv"
        if not table.exists():
            continue
        found = True
        with open(table) as source:
            rows = list(csv.DictReader(source))
        bands = [int(row["band"]) for row in rows]
        low = [float(row["f_low_hz"]) / 1e9 for row in rows]
        high = [float(row["f_high_hz"]) / 1e9 for row in rows]
        axis.vlines(bands, low, high, colors=colour, linewidth=3, label=corner)
    if not found:
        sys.exit(f"plots.py: no osc_bands.csv under {folder}; run the osc bench first")
    axis.axhspan(15.6, 16.4, color="0.85", zorder=0, label="15.6 to 16.4 GHz")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency over vctrl 0.35 to 0.85 V (GHz)")
    axis.set_title("Oscillator bands, osc bench, schematic")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning.png")


def rising(time, value, threshold):
    index = np.where((value[:-1] < threshold) & (value[1:] >= threshold))[0]
    return time[index] + (threshold - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def settling_plot(time, reference, feedback, control, start, title, name):
    """Phase error at each reference edge after start, over the control voltage."""
    threshold = 0.6
    ref_edges = rising(time, reference, threshold)
    ref_edges = ref_edges[ref_edges > start]
    fb_edges = rising(time, feedback, threshold)
    error = [fb_edges[np.argmin(abs(fb_edges - edge))] - edge for edge in ref_edges]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.plot(ref_edges * 1e9, np.array(error) * 1e12, color="tab:blue")
    top.axhspan(-25, 25, color="0.85", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(title)
    top.grid(alpha=0.3)
    keep = slice(None, None, max(1, len(time) // 20000))
    bottom.plot(time[keep] * 1e9, control[keep], color="tab:red", linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def lock(folder):
    wave = folder / "settle_wave.txt"
    if not wave.exists():
        sys.exit(f"plots.py: no {wave}; run the loop bench at tt first")
    data = np.loadtxt(wave, skiprows=1)
    settling_plot(data[:, 0], data[:, 1], data[:, 2], data[:, 3], 0.0,
                  "Settling run at tt, loop bench (transistor PFD, pump, filter)", "lock.png")


def single(folder):
    wave = folder / "tr_wave.txt"
    if not wave.exists():
        print(f"plots.py: no {wave}, so no single.png; run make loop-single first", file=sys.stderr)
        return
    names = wave.open().readline().split()
    columns = [0] + [names.index(n) for n in ("v(xtop.refb)", "v(xtop.fb)", "v(xtop.vctrl)")]
    data = np.loadtxt(wave, skiprows=1, usecols=columns)
    # edges before the detector opened are left out
    params = dict(line.split()[1].split("=") for line in (folder / "tr_params.spice").read_text().splitlines())
    settling_plot(data[:, 0], data[:, 1], data[:, 2], data[:, 3], float(params["ten"]),
                  "Whole loop on transistors at tt, make loop-single", "single.png")


if __name__ == "__main__":
    arguments = [Path(argument).resolve() for argument in sys.argv[1:]]
    tuning(arguments[0] if arguments else ROOT / "build/osc")
    lock(arguments[1] if len(arguments) > 1 else ROOT / "build/loop/tt")
    single(arguments[2] if len(arguments) > 2 else ROOT / "build/loop_single/tt")
