#!/usr/bin/env python3
"""The datasheet's plots, drawn from the records that one run of `signoff run signoff/ldo.toml` left.

Usage: python3 tools/plots.py --build build/signoff/ldo --commit HASH --out doc

Reads, under BUILD/spec (each file written by a bench of that run; the run's netlists are its own:
the reference and the amplifier from their extracted layouts, the rest from their schematics):
  wake/C_iload_0/wake.dat       the wake from power-down at no load, C = tt, ss_cold, ff_hot
  loop/tt_iload_L/loop.dat      the broken loop's gain (real and imaginary parts), L = 0 and 0.0001
  psr/C/psr.dat                 vdb(VOUT) for 1 V on VDD, 50 uA, the three corners
  trim/tt_sample_N/trim_dcT_*.dat   the trim bench's DC sweeps at the chosen code, T = 0 and 70 C:
                                VOUT against VDD (0 and 100 uA) and against the load (1.8 V)
and writes plot_wake.png, plot_loop.png, plot_psr.png and plot_vout.png to OUT. Each names the run
that made it. A record that is missing or unreadable stops the script with an error: no curve is
left out in silence.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
T_EN = 40e-6          # EN's rise in the wake bench (pumice/wake.py, sb = 0)


def table(path):
    """(names, columns) of a wrdata table with its vector names; stops on anything else."""
    path = Path(path)
    if not path.is_file():
        sys.exit(f"plots: {path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        sys.exit(f"plots: {path}: not a table of numbers under one line of names")
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(lines[0]) or not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path}: not a table of numbers under one line of names")
    return lines[0], {name: data[:, i] for i, name in enumerate(lines[0])}


def footer(fig, source):
    fig.text(0.01, 0.005, source, fontsize=7, color="0.35", ha="left", va="bottom")


def wake(build, out, source):
    fig, (top, low) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=(3, 1))
    for corner in CORNERS:
        _, w = table(build / f"wake/{corner}_iload_0/wake.dat")
        t = (w["time"] - T_EN) * 1e6
        keep = t >= -10
        top.plot(t[keep], w["v(vout)"][keep], color=COLOURS[corner], label=corner)
        vdd = np.max(w["v(en)"])
        low.plot(t[keep], w["v(pg)"][keep] / vdd, color=COLOURS[corner])
    top.axhspan(1.2 * 0.98, 1.2 * 1.02, color="0.9", label="1.2 V +- 2 %")
    top.set_ylabel("VOUT (V)")
    top.legend(loc="lower right", fontsize=8)
    top.set_title("Wake from power-down, no load, code 8: EN rises at 0", fontsize=10)
    low.set_ylabel("PG / VDD")
    low.set_xlabel("time from EN (us)")
    low.set_xlim(-10, 400)
    footer(fig, source)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "plot_wake.png", dpi=90)
    plt.close(fig)


def loop(build, out, source):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for load, style in (("0", "-"), ("0.0001", "--")):
        _, w = table(build / f"loop/tt_iload_{load}/loop.dat")
        t = w["tre"] + 1j * w["tim"]
        f = w["frequency"]
        label = f"{float(load) * 1e6:g} uA"
        gain.semilogx(f, 20 * np.log10(np.abs(t)), style, color="tab:blue", label=label)
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(t))), style, color="tab:blue", label=label)
    gain.axhline(0, color="0.6", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("Loop gain at tt, 1.8 V, 27 C (broken at FB, operating point kept)", fontsize=10)
    gain.legend(fontsize=8)
    phase.axhline(-180, color="0.6", lw=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(0.01, 1e8)
    footer(fig, source)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out / "plot_loop.png", dpi=90)
    plt.close(fig)


def psr(build, out, source):
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for corner in CORNERS:
        names, w = table(build / f"psr/{corner}/psr.dat")
        ax.semilogx(w["frequency"], -w[names[1]], color=COLOURS[corner], label=corner)
    ax.axvline(1e3, color="0.6", lw=0.8)
    ax.set_ylabel("supply rejection (dB)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_title("Supply rejection, 50 uA load", fontsize=10)
    ax.legend(fontsize=8)
    footer(fig, source)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out / "plot_psr.png", dpi=90)
    plt.close(fig)


def vout(build, out, source):
    every = sorted((build / "trim").glob("tt_sample_*"))
    if not every:
        sys.exit(f"plots: {build / 'trim'}: no tt seeds of the trim bench")
    # a seed whose check deck took its points from a transient (pumice.trim's fallback, named in its
    # command.log) has no sweep at that temperature: it is left out and the title says how many are in
    samples = [folder for folder in every if "no DC solution" not in (folder / "command.log").read_text()]
    if not samples:
        sys.exit(f"plots: {build / 'trim'}: no tt seed with the DC sweeps")
    fig, (supply, load) = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for folder in samples:
        for temp, colour in (("0", "tab:blue"), ("70", "tab:red")):
            for low, high, style in ((0, 3, "-"), (1, 2, "--")):       # 0 uA, then 100 uA
                _, a = table(folder / f"trim_dc{temp}_p{low}.dat")
                _, b = table(folder / f"trim_dc{temp}_p{high}.dat")
                v = np.concatenate([a["v-sweep"][::-1], b["v-sweep"]])
                y = np.concatenate([a["v(vout)"][::-1], b["v(vout)"]])
                supply.plot(v, y, style, color=colour, lw=0.7)
            _, c = table(folder / f"trim_dc{temp}_load.dat")
            load.plot(c["i-sweep"] * 1e6, c["v(vout)"], color=colour, lw=0.7)
    for ax in (supply, load):
        ax.axhspan(1.2 * 0.97, 1.2 * 1.03, color="0.92")
    supply.set_xlabel("VDD (V)")
    supply.set_ylabel("VOUT (V)")
    supply.set_title("against VDD: 0 uA solid, 100 uA dashed", fontsize=9)
    load.set_xlabel("load (uA), VDD 1.8 V")
    load.set_title("against load", fontsize=9)
    fig.suptitle(f"VOUT trimmed, tt, {len(samples)} of {len(every)} mismatch seeds (those with DC sweeps); "
                 "blue 0 C, red 70 C; band 1.2 V +- 3 %",
                 fontsize=10)
    footer(fig, source)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out / "plot_vout.png", dpi=90)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/signoff/ldo")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    build, out = Path(args.build) / "spec", Path(args.out)
    source = (f"signoff run signoff/ldo.toml at commit {args.commit}: reference and amplifier extracted, "
              "other blocks schematic (tools/plots.py)")
    for plot in (wake, loop, psr, vout):
        plot(build, out, source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
