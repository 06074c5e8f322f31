"""Datasheet plots: oscillator tuning curves, the lock transient and the phase noise budget."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pll import edges, noise, phase, wave
from pll.loopbench import F_REF, T_RELEASE


def tuning(table, out, title=None):
    rows = list(csv.DictReader(line for line in open(table) if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{table} holds no rows")
    bands = sorted({int(row["band"]) for row in rows})
    figure, axes = plt.subplots(figsize=(5.5, 4))
    for band in bands:
        points = sorted((float(row["vctrl"]), float(row["f_ghz"])) for row in rows if int(row["band"]) == band)
        axes.plot(*zip(*points), marker=".", linewidth=1, label=str(band) if band in (0, 8, 15) else None)
    axes.axhspan(9.76, 10.24, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_title(title or f"Bank tuning curves, schematic ({Path(table).parent.name})")
    axes.legend(title="band", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def lock(folder, out, title, vdd=1.2):
    data = wave.read_wrdata(Path(folder) / "loop.dat")
    start = float((Path(folder) / "step_time.txt").read_text())
    t = data["time"]
    ref = edges.crossings(t, data["v(ref)"], vdd / 2, "fall", hyst=0.1)
    div = edges.crossings(t, data["v(xdut.div)"], vdd / 2, "fall", hyst=0.1)
    times, errors = phase.phase_errors(ref[ref > T_RELEASE], div[div > T_RELEASE])
    keep = times >= start - 0.25 / F_REF
    times, errors = times[keep], errors[keep]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    top.plot((times - times[0]) * 1e9, errors * 1e12, marker=".", linewidth=1)
    top.set_ylabel("DIV - REF (ps)")
    top.set_title(title)
    keep = t >= times[0]
    step = max(1, keep.sum() // 4000)
    bottom.plot((t[keep][::step] - times[0]) * 1e9, data["v(xdut.vctrl)"][keep][::step], linewidth=0.8)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time from the first comparison (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def phase_noise(spectra, out, title):
    freqs, columns = noise.read_spectra(spectra)
    sources = [name for name in columns if name != "total"]
    colours = plt.get_cmap("tab20")(np.linspace(0, 1, 20))
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.axvspan(*noise.BAND, color="0.93", zorder=0)
    for index, name in enumerate(sources):
        axes.semilogx(freqs, 10 * np.log10(columns[name] / 2), linewidth=1, color=colours[index % 20], label=name)
    axes.semilogx(freqs, 10 * np.log10(columns["total"] / 2), color="black", linewidth=1.8, label="total")
    axes.set_xlim(*noise.PLOT_RANGE)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 5 GHz (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", help="folder of a loop bench run")
    parser.add_argument("--tuning", help="osc_table.csv of an osc bench run")
    parser.add_argument("--tuning-title", help="title of the tuning plot; default names the osc bench's corner")
    parser.add_argument("--loop-title", default="300 ps phase step, whole loop on transistors, tt")
    parser.add_argument("--spectra", help="budget_spectra.csv of a budget run")
    parser.add_argument("--spectra-title", default="Phase noise at the 5 GHz output by source, estimate, tt")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if args.loop:
        lock(args.loop, out / "lock_transient.png", args.loop_title)
    if args.tuning:
        tuning(args.tuning, out / "tuning_curves.png", args.tuning_title)
    if args.spectra:
        phase_noise(args.spectra, out / "phase_noise.png", args.spectra_title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
