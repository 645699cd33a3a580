#!/usr/bin/env python3
"""Trim of master_bias: the trim procedure on imon, then the error of every output.

Environment: SIGNOFF_DIR (bench and log written there), SIGNOFF_HEADER (models,
.temp, .param vdd), SIGNOFF_NETLIST (.subckt master_bias vref t0 t1 t2 t3 t4 imon
ib_csa ib_sf ib_hi ib_lo vcm vdd vss).  One ngspice -b run, so that a mismatch
sample holds for every code.

Procedure (the datasheet's): vref 0.50 V from 1 kOhm, imon held at 0.9 V; the
trim code is the one that benches/include/trim_search.sp picks by .op runs on imon
(a successive approximation, then the found code against the next: the one
procedure that every bias-dependent bench runs).  The deck written here includes
that file, so the code judged is the code the procedure picks, and then sweeps all
32 codes (one .op each) for the imon of every code and the error before trim.
Each output sources its current out of the pin:
currents are signed, positive out of the cell, so a reversed output reads as an
error above 100 %, never as a good one.  Every .op also holds the four branch pins
at both ends of their compliance (0.4 V, then 0.8 V: the nfet diodes of the blocks).

No figure where an .op after the search's mark (its check .op, the sweep's) was found by
ngspice's pseudo-transient fallback (mlib.check_no_fallback, doc/failures.md F49): the
imon and branch currents of such a point are a moment of a transient.

Figures: imon_ua_code<NN> (imon per code, uA), trim_code (from the search),
imon_ua (at the trim code), bias_err_pct (worst |I - 10 uA| of imon and of the four branches at both
pin voltages, at the trim code, % of 10 uA), untrimmed_err_pct (imon at code 16,
signed, %), vcm_v (at the trim code), step_pct_min and step_pct_max (the
smallest and largest step of imon between neighbouring codes, % of 10 uA).
"""
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import TRIM_MARK, MeasureError, check_no_fallback, run_cli, signoff_dir  # noqa: E402

TARGET_A = 10.0e-6
NCODES = 32
NOMINAL_CODE = 16
VREF = 0.50                 # V, through 1 kOhm
V_IMON = 0.9                # V held on imon
V_BRANCH = (0.4, 0.8)       # V held on the branch pins: both ends of their compliance
BRANCHES = [("ib_csa", "vib_csa"), ("ib_sf", "vib_sf"), ("ib_hi", "vib_hi"),
            ("ib_lo", "vib_lo")]
DECK = "trim_bench.spice"
SEARCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "benches", "include", "trim_search.sp")
LOG = "trim_ngspice.log"
TIMEOUT_S = 900
_ERROR = re.compile(r"(^\s*error\b|\berror:|simulation\(s\) aborted|no convergence|"
                    r"timestep too small|singular matrix|could not find|unknown subckt|"
                    r"fatal)", re.IGNORECASE)
_OP = re.compile(r"^TRIMOP\s+(\d+)\s+(\d+)\s+(\S+)((?:\s+\S+)*)\s*$")
_CODE = re.compile(r"^trim_code\s*=\s*(.*?)\s*$")


def write_deck(path, header, netlist):
    bits = " ".join(f"b{k}={{floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)})}}"
                    for k in range(5))
    lines = [
        "* master_bias trim bench, written by measure/trim.py",
        f'.include "{os.path.abspath(header)}"',
        f'.include "{os.path.abspath(netlist)}"',
        f".param code={NOMINAL_CODE}",
        f".param {bits}",
        "Vvdd vdd 0 {vdd}",
        f"Vvref vref_s 0 {VREF}",
        "Rvref vref_s vref 1k",
    ]
    for k in range(5):
        # the bit sources as the harness has them (VCVS, gain = the bit): the trim
        # search sets the word through their gains
        lines += [f"Et{k} t{k}_s 0 vdd 0 {{b{k}}}", f"Rt{k} t{k}_s t{k} 1k"]
    lines.append(f"Vimon imon 0 {V_IMON}")
    for pin, src in BRANCHES:
        lines.append(f"{src} {pin} 0 {V_BRANCH[0]}")
    lines += [
        "Xdut vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm byp vdd 0 master_bias",
        "* the trim procedure (prints trim_code), then the sweep of all codes",
        f'.include "{SEARCH}"',
        ".control",
        "set num_threads=1",
    ]
    outs = ["i(vimon)"] + [f"i({src})" for _, src in BRANCHES] + ["v(vcm)"]
    for code in range(NCODES):
        lines += [f"alterparam code={code}", "reset"]
        for k, vb in enumerate(V_BRANCH):
            if k:
                lines += [f"alter {src} dc={vb}" for _, src in BRANCHES]
            lines.append("op")
            lines.append(f'echo "TRIMOP {code} {k} $curplot '
                         + " ".join(f"$&{o}" for o in outs) + '"')
    lines += [".endc", ".end", ""]
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines))


def parse_log(text):
    """Return {code: [imon, branches at 0.4 V, branches at 0.8 V, vcm]} (A, V, signed).

    The log holds one TRIMOP line per .op: code, index of the branch voltage, plot
    name, imon, the four branches, vcm.  Raises on any ngspice error, a missing or
    unreadable value, a line missing or repeated, or an .op that made no new plot
    (its values would be stale)."""
    errs = [ln.strip() for ln in text.splitlines() if _ERROR.search(ln)]
    if errs:
        raise MeasureError("ngspice: " + "; ".join(errs[:5]))
    ops = {}
    plots = set()
    nval = 1 + len(BRANCHES) + 1
    for ln in text.splitlines():
        m = _OP.match(ln.strip())
        if not m:
            continue
        code, k, plot = int(m.group(1)), int(m.group(2)), m.group(3)
        where = f"code {code}, point {k}"
        if not (0 <= code < NCODES and 0 <= k < len(V_BRANCH)):
            raise MeasureError(f"{where}: out of range")
        if (code, k) in ops:
            raise MeasureError(f"{where}: reported twice")
        if plot in plots:
            raise MeasureError(f"{where}: plot {plot} seen before (an .op made no result)")
        plots.add(plot)
        toks = m.group(4).split()
        if len(toks) != nval:
            raise MeasureError(f"{where}: {len(toks)} values, expected {nval}")
        try:
            vals = [float(t) for t in toks]
        except ValueError:
            raise MeasureError(f"{where}: unreadable value in {toks}") from None
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{where}: value not finite")
        ops[(code, k)] = vals
    missing = [f"{c}/{k}" for c in range(NCODES) for k in range(len(V_BRANCH))
               if (c, k) not in ops]
    if missing:
        raise MeasureError(f"no result for code/point {', '.join(missing)}")
    nb = len(BRANCHES)
    return {c: [ops[(c, 0)][0]] + ops[(c, 0)][1:1 + nb] + ops[(c, 1)][1:1 + nb]
            + [ops[(c, 0)][-1]] for c in range(NCODES)}


def parse_code(text):
    """The code that the trim procedure picked: its one `trim_code = N` line, 0..31."""
    found = [m.group(1) for m in (_CODE.match(ln.strip()) for ln in text.splitlines()) if m]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} trim_code lines from the trim search, expected 1")
    tok = found[0]
    if not re.fullmatch(r"\d+", tok):
        raise MeasureError(f"trim_code {tok!r} is not a code")
    code = int(tok)
    if not 0 <= code < NCODES:
        raise MeasureError(f"trim_code {code} out of 0..{NCODES - 1}")
    return code


def trim_figures(rows, code):
    """rows: {code: [imon, 4 branches at 0.4 V, 4 branches at 0.8 V, vcm]}, signed;
    code: the code the trim procedure picked."""
    if code not in rows:
        raise MeasureError(f"no sweep result for the trim code {code}")
    currents = rows[code][:-1]
    worst = max(abs(i - TARGET_A) for i in currents) / TARGET_A * 100
    untrimmed = (rows[NOMINAL_CODE][0] - TARGET_A) / TARGET_A * 100
    steps = [(rows[c + 1][0] - rows[c][0]) / TARGET_A * 100 for c in range(NCODES - 1)]
    figs = [(f"imon_ua_code{c:02d}", rows[c][0] * 1e6) for c in range(NCODES)]
    figs += [("trim_code", code), ("imon_ua", rows[code][0] * 1e6),
             ("bias_err_pct", worst), ("untrimmed_err_pct", untrimmed),
             ("vcm_v", rows[code][-1]),
             ("step_pct_min", min(steps)), ("step_pct_max", max(steps))]
    return figs


def compute(argv):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    folder = signoff_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, p in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not p:
            raise MeasureError(f"{name} not set")
        if not os.path.isfile(p):
            raise MeasureError(f"{name}: {p} missing")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    deck = os.path.join(folder, DECK)
    write_deck(deck, header, netlist)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    for tool in ("stdbuf", "ngspice"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found on PATH")
    try:
        # unbuffered, stderr into stdout: ngspice's notes (stderr) stay in order with the
        # deck's echo lines, so that a fallback is placed against the search's mark
        proc = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", DECK], cwd=folder,
                              env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran over {TIMEOUT_S} s") from None
    text = proc.stdout
    with open(os.path.join(folder, LOG), "w", encoding="utf-8") as fh:
        fh.write(text)
    if proc.returncode != 0:
        raise MeasureError(f"ngspice exited {proc.returncode} (see {LOG})")
    check_no_fallback(text, TRIM_MARK, LOG)
    return trim_figures(parse_log(text), parse_code(text))


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
