#!/usr/bin/env python3
"""Trim of master_bias: sweep the 5-bit code, pick the one nearest 10 uA at imon.

Environment: SIGNOFF_DIR (bench and log written there), SIGNOFF_HEADER (models,
.temp, .param vdd), SIGNOFF_NETLIST (.subckt master_bias vref t0 t1 t2 t3 t4 imon
ib_csa ib_sf ib_hi ib_lo vcm vdd vss).  One ngspice -b run, .op per code.
Figures: imon_ua_code<NN> (magnitude, per code), trim_code, bias_err_pct (worst
|I - 10 uA| over imon and the four branches at the trim code), untrimmed_err_pct
(signed imon error at code 16).  Currents are taken as magnitudes.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, signoff_dir, run_cli  # noqa: E402

TARGET_A = 10.0e-6
NCODES = 32
NOMINAL_CODE = 16
VREF = 0.50        # V, through 1 kOhm
V_IMON = 0.9       # V held on imon
V_BRANCH = 0.6     # V held on each branch output (bench diode load)
# (name in the figures, pin, measuring source)
OUTPUTS = [("imon", "imon", "vimon"), ("ib_csa", "ib_csa", "vib_csa"),
           ("ib_sf", "ib_sf", "vib_sf"), ("ib_hi", "ib_hi", "vib_hi"),
           ("ib_lo", "ib_lo", "vib_lo")]
DECK = "trim_bench.spice"
LOG = "trim_ngspice.log"
TIMEOUT_S = 600
_ERROR = re.compile(r"(^\s*error\b|\berror:|simulation\(s\) aborted|no convergence|"
                    r"timestep too small|singular matrix|could not find|unknown subckt)",
                    re.IGNORECASE)
_ROW = re.compile(r"^TRIMROW\s+(\d+)((?:\s+\S+)*)\s*$")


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
        lines += [f"Vt{k} t{k}_s 0 {{b{k}*vdd}}", f"Rt{k} t{k}_s t{k} 1k"]
    lines.append(f"Vimon imon 0 {V_IMON}")
    for _, pin, src in OUTPUTS[1:]:
        lines.append(f"{src.capitalize()} {pin} 0 {V_BRANCH}")
    lines += [
        "Rvcm vcm 0 1g",
        "Xdut vref t0 t1 t2 t3 t4 imon ib_csa ib_sf ib_hi ib_lo vcm vdd 0 master_bias",
        ".control",
        "set num_threads=1",
    ]
    for code in range(NCODES):
        lines += [f"alterparam code={code}", "reset", "op"]
        lines += [f"let m_{name} = i({src})" for name, _, src in OUTPUTS]
        lines.append(f'echo "TRIMROW {code} ' + " ".join(f"$&m_{n}" for n, _, _ in OUTPUTS) + '"')
    lines += [".endc", ".end", ""]
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines))


def parse_log(text):
    """Return {code: [|I| per OUTPUTS]} or raise on any error or missing value."""
    errs = [ln.strip() for ln in text.splitlines() if _ERROR.search(ln)]
    if errs:
        raise MeasureError("ngspice: " + "; ".join(errs[:5]))
    rows = {}
    for ln in text.splitlines():
        m = _ROW.match(ln.strip())
        if not m:
            continue
        code = int(m.group(1))
        toks = m.group(2).split()
        if len(toks) != len(OUTPUTS):
            raise MeasureError(f"code {code}: {len(toks)} values, expected {len(OUTPUTS)}")
        try:
            vals = [abs(float(t)) for t in toks]
        except ValueError:
            raise MeasureError(f"code {code}: unreadable value in {toks}") from None
        if any(v != v or v == float("inf") for v in vals):
            raise MeasureError(f"code {code}: value not finite")
        if code in rows:
            raise MeasureError(f"code {code} reported twice")
        rows[code] = vals
    missing = [c for c in range(NCODES) if c not in rows]
    if missing:
        raise MeasureError(f"no result for code(s) {missing}")
    return rows


def trim_figures(rows):
    """rows: {code: [|imon|, |ib_csa|, |ib_sf|, |ib_hi|, |ib_lo|]} in A."""
    code = min(range(NCODES), key=lambda c: (abs(rows[c][0] - TARGET_A), c))
    worst = max(abs(i - TARGET_A) for i in rows[code]) / TARGET_A * 100
    untrimmed = (rows[NOMINAL_CODE][0] - TARGET_A) / TARGET_A * 100
    figs = [(f"imon_ua_code{c:02d}", rows[c][0] * 1e6) for c in range(NCODES)]
    figs += [("trim_code", code), ("bias_err_pct", worst), ("untrimmed_err_pct", untrimmed)]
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
    try:
        proc = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran over {TIMEOUT_S} s") from None
    text = proc.stdout + "\n" + proc.stderr
    with open(os.path.join(folder, LOG), "w", encoding="utf-8") as fh:
        fh.write(text)
    if proc.returncode != 0:
        raise MeasureError(f"ngspice exited {proc.returncode} (see {LOG})")
    return trim_figures(parse_log(text))


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
