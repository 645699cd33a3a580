#!/usr/bin/env python3
"""The power bench's operating points: Newton's, or the run gives no figure.

Input in $SIGNOFF_DIR:
  run.log   ngspice's log of benches/power.sp (signoff's: its notes and the deck's echo
            lines in one file).
benches/power.sp prints power_mw itself, from a transient that starts at the operating
point of the trimmed code.  That point, and the trim search's check .op before it, must be
Newton's (gmin and source stepping included): one found only by ngspice's pseudo-transient
fallback ("Transient op started/finished") is a moment of a transient, with the filter
nodes unsettled and the latches anywhere (doc/failures.md F29, F36), so its current is
not the idle current.  The log must hold the trim search's code line (trim_code = N) and,
after it, the mark power_tran once, on a line of its own; no pseudo-transient note may
follow the code line.  The trim search's trial .op runs, before the code line, only read
imon and are not judged.
Prints no figure; exits non-zero, which voids the run, when the check fails or cannot run.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, in_dir, run_cli  # noqa: E402

LOG_FROM = "trim_code = "         # the log is judged from the trim search's code line on
MARK = "power_tran"               # echoed by benches/power.sp before its transient
FALLBACK = "Transient op"         # ngspice: "Note: Transient op started" / "... finished"


def check_log(text):
    """Raise unless the log holds the trim code, then the mark once on a line of its own,
    and no pseudo-transient note after the trim code."""
    lines = text.splitlines()
    code = [i for i, ln in enumerate(lines) if ln.strip().startswith(LOG_FROM)]
    if not code:
        raise MeasureError("run.log: no trim_code line (the trim search did not finish)")
    marks = [i for i, ln in enumerate(lines) if ln.strip() == MARK]
    if len(marks) != 1:
        raise MeasureError(f"run.log: {len(marks)} lines {MARK!r}, not one: cannot tell "
                           "which operating point the transient starts from")
    if marks[0] < code[-1]:
        raise MeasureError(f"run.log: the mark {MARK!r} comes before the trim code")
    after = [ln.strip() for ln in lines[code[-1] + 1:] if FALLBACK in ln]
    if after:
        where = ("the transient's own" if any(FALLBACK in ln for ln in lines[marks[0] + 1:])
                 else "the trim search's check .op")
        raise MeasureError(f"run.log: an operating point after the trim code ({where}) was "
                           f"found only by ngspice's pseudo-transient fallback ({after[0]!r}): "
                           "not the idle DC state")


def compute(argv, folder=None):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    log = in_dir("run.log", folder)
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: missing")
    with open(log, "r", encoding="utf-8", errors="replace") as fh:
        text = fh.read()
    if not text.strip():
        raise MeasureError(f"{log}: empty")
    check_log(text)
    return []


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
