#!/usr/bin/env python3
"""The trim procedure for the function bench, on the function bench's own circuit.

usage: function_trim.py [RUN_DECK]   (default run.sp, in the current folder)

The function deck co-simulates the reset controller with Icarus (d_cosim), whose image
runs once per ngspice process: an .op before the transient would leave the controller
dead.  So the deck's .control block calls this script first (ngspice `shell`, in the run
folder), which:
  - copies the deck as signoff wrote it (RUN_DECK: models, seed, cells and bench, all
    inline) without its .control blocks and without the controller instance (the one
    line that instantiates reset_ctrl_dig), holds the supply at its DC value and rstsrc at vdd (the reset closed, as
    while rst_n is low) and includes benches/include/trim_search.sp, the one trim
    procedure;
  - runs it with ngspice (same seed and the same transistors in the same order, so the
    same mismatch sample), then one more .op at the found code for imon; an .op after
    the search's mark (its check, that one) found by ngspice's pseudo-transient fallback
    fails it (mlib.check_no_fallback, doc/failures.md F49);
  - writes trim_code.raw (an ascii rawfile with the vector trimcode, which the deck
    loads before `alterparam code` and `reset`) and trim_check.txt (trim_code and
    imon_a, which measure/function.py compares with the transient's own imon).
It exits non-zero, writing neither file, on any failure.
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import TRIM_MARK, MeasureError, check_no_fallback  # noqa: E402
import trim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEARCH = os.path.join(ROOT, "benches", "include", "trim_search.sp")
COPY = "trim_run.sp"
LOG = "trim_run.log"
RAW = "trim_code.raw"
CHECK = "trim_check.txt"
TIMEOUT_S = 600
_CTRL = re.compile(r"^\s*x\S*\s.*\breset_ctrl_dig\s*$", re.IGNORECASE)
_IMON = re.compile(r"^trim_imon_a\s*=\s*(\S+)\s*$")
# the deck's supply, DC {vdd} with its power-up waveform: in the copy it is held at DC.
# ngspice's .op runs after the first, with the search's alter commands between them, did
# not take the DC value of such a source: at ff_hot the search read imon 20 % low and
# picked code 19 (12.6 uA) where the trim bench picks 12 (10.2 uA).
_SUPPLY = re.compile(r"^(\s*vdd\s+vdd\s+0)\s+dc\s+\{vdd\}\s+pwl\(.*\)\s*$", re.IGNORECASE)


def trim_deck(text, search=SEARCH):
    """The run deck without its .control blocks and its controller, with the search."""
    out, in_ctrl, dropped, ended, supplies = [], False, 0, False, 0
    for ln in text.splitlines():
        low = ln.strip().lower()
        if low.startswith(".control"):
            if in_ctrl:
                raise MeasureError("a .control block inside another")
            in_ctrl = True
            continue
        if low.startswith(".endc"):
            if not in_ctrl:
                raise MeasureError(".endc without .control")
            in_ctrl = False
            continue
        if in_ctrl:
            continue
        if _CTRL.match(ln):
            dropped += 1
            continue
        m = _SUPPLY.match(ln)
        if m:
            supplies += 1
            out.append(f"{m.group(1)} {{vdd}}")
            continue
        if low == ".end":
            ended = True
            break
        out.append(ln)
    if in_ctrl:
        raise MeasureError("a .control block without .endc")
    if dropped != 1:
        raise MeasureError(f"{dropped} instances of reset_ctrl_dig in the deck, expected 1")
    if not ended:
        raise MeasureError("the deck has no .end")
    if supplies != 1:
        raise MeasureError(f"{supplies} supplies 'Vdd vdd 0 DC {{vdd}} pwl(...)' in the deck, expected 1")
    out += ["* the trim search, without the co-simulated controller: the reset held closed",
            "Vtrim_rst rstsrc 0 {vdd}",
            f'.include "{search}"',
            ".control",
            "op",
            'echo "trim_imon_a = $&i(vimon)"',
            ".endc",
            ".end", ""]
    return "\n".join(out)


def parse_run(text):
    """(code, imon [A]) from the copy's log; any ngspice error fails."""
    errs = [ln.strip() for ln in text.splitlines() if trim._ERROR.search(ln)]
    if errs:
        raise MeasureError("ngspice: " + "; ".join(errs[:5]))
    code = trim.parse_code(text)
    found = [m.group(1) for m in (_IMON.match(ln.strip()) for ln in text.splitlines()) if m]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} trim_imon_a lines, expected 1")
    try:
        imon = float(found[0])
    except ValueError:
        raise MeasureError(f"trim_imon_a {found[0]!r} is not a number") from None
    if not 0 < imon < 1e-3:
        raise MeasureError(f"imon {imon!r} A at the trim code: not a master current")
    return code, imon


def raw_text(code):
    """An ascii rawfile holding the one real vector trimcode."""
    return ("Title: function bench trim code\nDate: -\nPlotname: trim\nFlags: real\n"
            "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttrimcode\tnotype\n"
            f"Values:\n 0\t{code:d}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    deck = argv[0] if argv else "run.sp"
    for f in (RAW, CHECK):
        if os.path.exists(f):
            os.remove(f)
    try:
        if len(argv) > 1:
            raise MeasureError(f"unexpected arguments: {argv[1:]}")
        if not os.path.isfile(deck):
            raise MeasureError(f"{deck}: missing")
        with open(deck, encoding="utf-8", errors="replace") as fh:
            text = trim_deck(fh.read())
        with open(COPY, "w", encoding="utf-8") as fh:
            fh.write(text)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        for tool in ("stdbuf", "ngspice"):
            if shutil.which(tool) is None:
                raise MeasureError(f"{tool} not found on PATH")
        try:
            # stderr into stdout, unbuffered: ngspice's notes in order with the echo lines
            proc = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", COPY], env=env,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice ran over {TIMEOUT_S} s") from None
        log = proc.stdout
        with open(LOG, "w", encoding="utf-8") as fh:
            fh.write(log)
        if proc.returncode != 0:
            raise MeasureError(f"ngspice exited {proc.returncode} (see {LOG})")
        check_no_fallback(log, TRIM_MARK, LOG)
        code, imon = parse_run(log)
    except MeasureError as e:
        print(f"function_trim: error: {e}", file=sys.stderr)
        return 1
    with open(RAW, "w", encoding="utf-8") as fh:
        fh.write(raw_text(code))
    with open(CHECK, "w", encoding="utf-8") as fh:
        fh.write(f"trim_code = {code}\nimon_a = {imon!r}\n")
    print(f"function_trim: code {code}, imon {imon * 1e6:.4f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
