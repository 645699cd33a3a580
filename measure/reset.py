#!/usr/bin/env python3
"""Settling and pedestal of the output after the reset switch opens.

Inputs in $SIGNOFF_DIR:
  reset.txt       wrdata: time [s], v_out [V] (far end)
  reset_info.txt  t_open = <s>
Closed level: mean over the 0.5 us before t_open.  A line fitted 6..10 us after
t_open (leakage slope) is the baseline; settle_us is the time from t_open after
which |v_out - line| <= 5 mV holds to the end; pedestal_mv = |line(t_open) - closed|.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, in_dir, read_keyvals, read_wrdata, require, run_cli  # noqa: E402

CLOSED_WIN = 0.5e-6
FIT_FROM, FIT_TO = 6e-6, 10e-6
SETTLE_BAND = 5e-3
MIN_FIT_POINTS = 5


def reset_figures(t, v, t_open):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t[0] > t_open - CLOSED_WIN:
        raise MeasureError("window starts less than 0.5 us before t_open")
    if t[-1] < t_open + FIT_TO * (1 - 1e-9):
        raise MeasureError(f"window ends {(t[-1] - t_open) * 1e6:.3g} us after t_open, "
                           f"needs {FIT_TO * 1e6:.0f} us")
    closed_sel = (t >= t_open - CLOSED_WIN) & (t < t_open)
    if closed_sel.sum() < 2:
        raise MeasureError("fewer than 2 samples in the closed window")
    closed = float(np.mean(v[closed_sel]))
    fit = (t >= t_open + FIT_FROM) & (t <= t_open + FIT_TO * (1 + 1e-9))
    if fit.sum() < MIN_FIT_POINTS:
        raise MeasureError("too few samples 6..10 us after t_open")
    slope, icpt = np.polyfit(t[fit] - t_open, v[fit], 1)
    after = t >= t_open
    ta, dev = t[after], np.abs(v[after] - (slope * (t[after] - t_open) + icpt))
    bad = np.nonzero(dev > SETTLE_BAND)[0]
    if len(bad) == 0:
        settle = 0.0
    else:
        k = int(bad[-1])
        if k == len(ta) - 1:
            raise MeasureError("output never settles within 5 mV")
        d0, d1 = dev[k], dev[k + 1]
        settle = ta[k] + (d0 - SETTLE_BAND) / (d0 - d1) * (ta[k + 1] - ta[k]) - t_open
    pedestal = abs(icpt - closed)
    return float(settle), float(pedestal)


def compute(argv, folder=None):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    info = read_keyvals(in_dir("reset_info.txt", folder), ("t_open",))
    path = in_dir("reset.txt", folder)
    d = read_wrdata(path)
    require(d, ["time", "v_out"], path)
    settle, ped = reset_figures(d["time"], d["v_out"], info["t_open"])
    return [("settle_us", settle * 1e6), ("pedestal_mv", ped * 1e3)]


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
