#!/usr/bin/env python3
"""Refuse a run whose figure starts from an operating point of ngspice's pseudo-transient.

usage: opcheck.py [MARK]    (default trim_word_op)

The post of a deck that prints its own figures and starts them from an .op (gain,
loopstep, startup, and power and powerup, whose `uic` transients follow the trim search's
check .op): it reads the deck's log, run.log in $SIGNOFF_DIR, and exits 1 with an error,
so that the run gives no figure, when an .op after the line MARK converged only by the
pseudo-transient fallback, or when the log does not hold MARK once (mlib.check_no_fallback,
the check that every post here uses).  MARK defaults to the line that
benches/include/trim_search.sp echoes once it has chosen the word: the search's check .op
and every .op of the deck after it are judged, the trials before it (imon only) are not.
Prints one note and no figure.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import TRIM_MARK, MeasureError, check_run_log, run_cli  # noqa: E402


def compute(argv, folder=None):
    if len(argv) > 1:
        raise MeasureError(f"usage: opcheck.py [MARK], not {argv}")
    mark = argv[0] if argv else TRIM_MARK
    if not re.fullmatch(r"\w+", mark):
        raise MeasureError(f"mark {mark!r}: letters, digits and _ only")
    check_run_log(mark, folder)
    return [f"note: every operating point after {mark} was Newton's (no pseudo-transient)"]


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
