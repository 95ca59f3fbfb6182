#!/usr/bin/env python3
"""The datasheet's plots, drawn from one sign-off run's bench logs (generator of doc/plots/*.png).

    python3 scripts/plots.py RUN_FOLDER "CI run of commit XXXXXXX" [--corner tt]

RUN_FOLDER is a run's `build/signoff/pll/spec` folder; its `BENCH/CORNER/command.log` holds each
bench's printed figures (`name = number`). Three plots, each titled with the run that made it:
  tuning.png      the ring's tuning curves per band (bench osc: osc_curve_bB_VVV_ghz), with VL..VH;
  lock.png        the lock transient from reset at every N (bench model: the logic's lock runner's
                  trace, lock_trace.txt, columns by name: n, time_us, f_ghz, state ...);
  phase_noise.png the phase noise by source (bench model: pn_SOURCE_dbc_hz_1eK).
A missing log, figure or trace fails the script: it draws nothing it did not read.
"""
import argparse
import csv
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "plots")
FIG = re.compile(r"^([A-Za-z0-9_]+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures(run, bench, corner):
    path = os.path.join(run, bench, corner, "command.log")
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing")
    out = {}
    for line in open(path):
        m = FIG.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def tuning(run, corner, title):
    f = figures(run, "osc", corner)
    curves = {}
    for k, v in f.items():
        m = re.fullmatch(r"osc_curve_b(\d)_(\d{3})_ghz", k)
        if m:
            curves.setdefault(int(m.group(1)), []).append((int(m.group(2)), v))
    if not curves:
        sys.exit("plots: no osc_curve_bB_VVV_ghz figures in bench osc's log")
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for b in sorted(curves):
        pts = sorted(curves[b])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=f"band {b}")
    for mv, name in ((300, "VL"), (500, "VH")):
        ax.axvline(mv, color="0.6", lw=0.8, ls="--")
        ax.text(mv, ax.get_ylim()[1], name, ha="center", va="bottom", fontsize=7)
    ax.axhspan(5.0, 7.5, color="0.9", zorder=0)
    ax.set_xlabel("VTUNE (mV at 0.70 V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"Tuning curves per band, {corner}\n{title}", fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "tuning.png"))


def lock(run, corner, title):
    path = os.path.join(run, "model", corner, "lock_trace.txt")
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing")
    rows = list(csv.DictReader(open(path)))
    if not rows or not {"n", "time_us", "f_ghz"} <= set(rows[0]):
        sys.exit(f"plots: {path} lacks the columns n, time_us, f_ghz")
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for n in sorted({r["n"] for r in rows}, key=float):
        sel = [r for r in rows if r["n"] == n]
        ax.plot([float(r["time_us"]) for r in sel], [float(r["f_ghz"]) for r in sel], lw=0.8, label=f"N = {n}")
    ax.set_xlabel("time from reset (us)")
    ax.set_ylabel("oscillator block (GHz)")
    ax.set_title(f"Lock from reset, the logic's sequence against the model's analog, {corner}\n{title}",
                 fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "lock.png"))


def phase_noise(run, corner, title):
    f = figures(run, "model", corner)
    src = {}
    for k, v in f.items():
        m = re.fullmatch(r"pn_([a-z0-9_]+)_dbc_hz_1e(\d+)", k)
        if m:
            src.setdefault(m.group(1), []).append((10 ** int(m.group(2)), v))
    if not src:
        sys.exit("plots: no pn_SOURCE_dbc_hz_1eK figures in bench model's log")
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for s in sorted(src):
        pts = sorted(src[s])
        ax.semilogx([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=s)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title(f"Phase noise at the output by source (an estimate), {corner}\n{title}", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "phase_noise.png"))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run")
    ap.add_argument("title")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    os.makedirs(OUT, exist_ok=True)
    tuning(a.run, a.corner, a.title)
    lock(a.run, a.corner, a.title)
    phase_noise(a.run, a.corner, a.title)


if __name__ == "__main__":
    main()
