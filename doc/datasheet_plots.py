#!/usr/bin/env python3
"""The datasheet's curves from the run folders of one `signoff run` (or `signoff sim`).

    python3 doc/datasheet_plots.py OUT RUN_NAME

OUT is the run's output folder (build/signoff/alfchargepreamp in a `signoff run`); the
benches' run folders are OUT/spec/BENCH/CORNER.  RUN_NAME names the run in each plot's
caption (for example "CI run of commit 1234abc").  Writes, into doc/:
  imon_code.png     imon against the trim code at tt, ss_cold, ff_hot (trim bench,
                    master_bias schematic), with the code that the trim procedure picked
  gain_inl.png      far-end output against charge and its residual from the 2-20 fC line
                    (linearity bench; csa_core and the kit cells extracted, the other
                    blocks schematic)
  output_pulse.png  far-end output for a 2 fC and a 20 fC step into the 1 m cable
                    (rise bench; csa_core and the kit cells extracted, the other blocks
                    schematic)
Every input it needs must be there and parse: a missing corner, file or value fails
the script (exit 1) and writes no plot.
"""
import os
import re
import sys

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
NCODES = 32
_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    """An input that the datasheet's curves can't be drawn from."""


def run_folder(out, bench, corner):
    path = os.path.join(out, "spec", bench, corner)
    if not os.path.isdir(path):
        raise PlotError(f"{path}: no run folder for {bench} at {corner}")
    return path


def read_figures(path):
    """`name = number` lines of a log; later lines win, as signoff reads them."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = _FIG.match(line)
            if not m:
                continue
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return figures


def trim_curve(folder):
    """imon (uA) of every code and the code the procedure picked, from the trim log."""
    figs = read_figures(os.path.join(folder, "command.log"))
    missing = [c for c in range(NCODES) if f"imon_ua_code{c:02d}" not in figs]
    if missing or "trim_code" not in figs:
        raise PlotError(f"{folder}: trim log lacks imon of codes {missing} or trim_code")
    imon = np.array([figs[f"imon_ua_code{c:02d}"] for c in range(NCODES)])
    return imon, int(figs["trim_code"])


def computed_code(i16, target=10.0):
    """the datasheet's trim step 3: code = 16 + round((target - I_16) / (I_16 / 32)), 0..31"""
    if not i16 > 0:
        raise PlotError(f"imon at code 16 is {i16}: no current to trim")
    return max(0, min(NCODES - 1, 16 + int(round((target - i16) / (i16 / 32.0)))))


def hand_code(imon, target=10.0):
    """steps 3 and 4: the computed code, then its neighbour toward the target if nearer"""
    code = computed_code(imon[16], target)
    side = 1 if imon[code] < target else -1
    other = code + side
    if 0 <= other < NCODES and abs(imon[other] - target) < abs(imon[code] - target):
        code = other
    return code


def read_columns(path, ncols, header=False):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    rows = []
    with open(path, encoding="utf-8") as fh:
        lines = fh.read().splitlines()
    if header:
        lines = lines[1:]
    for k, line in enumerate(lines):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) < ncols:
            raise PlotError(f"{path}: line {k + 1}: {ncols} columns expected")
        try:
            rows.append([float(p) for p in parts[:ncols]])
        except ValueError:
            raise PlotError(f"{path}: line {k + 1}: not a number") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return np.array(rows)


def linearity_curve(folder):
    """charge asked for and flowed (fC) and far-end step (V) of each linearity step."""
    data = read_columns(os.path.join(folder, "linearity.txt"), 3, header=True)
    return data[:, 0], data[:, 1], data[:, 2]


def line_fit(nominal, q, v):
    """least-squares line over the 2-20 fC steps, the points measure/linearity.py fits."""
    sel = (nominal >= 2.0) & (nominal <= 20.0)
    if sel.sum() < 3:
        raise PlotError("fewer than three steps in 2-20 fC")
    slope, icpt = np.polyfit(q[sel], v[sel], 1)
    return slope, icpt


def pulse(folder, name):
    data = read_columns(os.path.join(folder, name), 2, header=True)
    return data[:, 0], data[:, 1]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    out, run_name = argv[1], argv[2]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    doc = os.path.dirname(os.path.abspath(__file__))
    try:
        trims = {c: trim_curve(run_folder(out, "trim", c)) for c in CORNERS}
        lins = {c: linearity_curve(run_folder(out, "linearity", c)) for c in CORNERS}
        rises = {c: (pulse(run_folder(out, "rise", c), "rise_small.txt"),
                     pulse(run_folder(out, "rise", c), "rise_large.txt")) for c in CORNERS}
    except PlotError as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        return 1

    # imon against code
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    codes = np.arange(NCODES)
    for c, (imon, code) in trims.items():
        ax.plot(codes, imon, ".-", color=COLOURS[c], lw=1, ms=3, label=f"{c} (code {code})")
        ax.plot([code], [imon[code]], "o", mfc="none", color=COLOURS[c], ms=8)
    ax.axhline(10.0, color="k", lw=0.6, ls="--")
    ax.axhspan(9.5, 10.5, color="0.85", zorder=0)
    ax.set_xlabel("trim code t4..t0")
    ax.set_ylabel("imon (uA), held at 0.9 V")
    ax.set_title("Master current against trim code (schematic)", fontsize=9)
    ax.legend(fontsize=7, title="corner (code picked)", title_fontsize=7)
    fig.text(0.01, 0.01, f"trim bench, {run_name}; band: 10 uA +-5 %", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(doc, "imon_code.png"))
    plt.close(fig)

    # gain and INL
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    for c, (nominal, q, v) in lins.items():
        slope, icpt = line_fit(nominal, q, v)
        a1.plot(q, 1e3 * v, ".-", color=COLOURS[c], lw=1, ms=4,
                label=f"{c}: {1e3 * slope:.2f} mV/fC")
        sel = nominal <= 20.0
        fs = slope * 20.0 + icpt
        a2.plot(q[sel], 100 * (v[sel] - (slope * q[sel] + icpt)) / fs, ".-",
                color=COLOURS[c], lw=1, ms=4, label=c)
    a1.set_xlabel("charge through Ccal (fC)")
    a1.set_ylabel("far-end step (mV)")
    a1.set_title("Output against charge", fontsize=9)
    a1.legend(fontsize=7)
    a2.axhline(0, color="k", lw=0.5)
    a2.set_xlabel("charge through Ccal (fC)")
    a2.set_ylabel("residual, % of the 20 fC output")
    a2.set_title("Integral nonlinearity (2-20 fC line)", fontsize=9)
    a2.legend(fontsize=7)
    fig.text(0.01, 0.01, f"linearity bench, {run_name}; csa_core and kit cells "
             "extracted, other blocks schematic", fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(os.path.join(doc, "gain_inl.png"))
    plt.close(fig)

    # output pulse into the cable
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for c, ((ts, vs), (tl, vl)) in rises.items():
        k0 = np.searchsorted(ts, 0.95e-6)
        ax.plot(1e6 * tl, 1e3 * (vl - vl[np.searchsorted(tl, 0.95e-6)]), color=COLOURS[c],
                lw=1, label=f"{c} 20 fC")
        ax.plot(1e6 * ts, 1e3 * (vs - vs[k0]), color=COLOURS[c], lw=1, ls="--",
                label=f"{c} 2 fC")
    ax.set_xlim(0.9, 1.5)
    ax.set_xlabel("time (us); charge injected at 1.0 us")
    ax.set_ylabel("far end less its level at 0.95 us (mV)")
    ax.set_title("Output pulse at the end of 1 m of cable", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    fig.text(0.01, 0.01, f"rise bench, {run_name}; csa_core and kit cells "
             "extracted, other blocks schematic", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(doc, "output_pulse.png"))
    plt.close(fig)
    for c, (imon, code) in trims.items():
        hc = hand_code(imon)
        print(f"trim check {c}: I_16 {imon[16]:.4g} uA, step 3 gives code "
              f"{computed_code(imon[16])}, step 4 keeps {hc} ({imon[hc]:.4g} uA); "
              f"the benches' search picked {code} ({imon[code]:.4g} uA)")
    print("datasheet_plots: wrote doc/imon_code.png, doc/gain_inl.png, doc/output_pulse.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
