#!/usr/bin/env python3
"""Settling and pedestal of the far-end output after the reset switch opens.

Inputs in $SIGNOFF_DIR (written by benches/reset.sp):
  reset.txt       wrdata: time [s], v_out [V] (far end of the cable)
  reset_info.txt  t_close = <s>, t_open = <s> (the switch drive crossing vdd/2)

The bench puts a read-charge signal on the output, closes the reset for a pulse and
opens it again, with the detector leakage on.
  before     mean of v_out over 200..10 ns before t_close (the signal held on the output)
  closed     mean of v_out over 105..5 ns before t_open: the settled output while the
             switch was closed.  It must hold within 2 mV there (else the pulse did not
             clear the signal and no pedestal can be defined).
  baseline   a straight line fitted to v_out 6..10 us after t_open (the leakage ramp),
             extrapolated back to t_open.
Figures:
  settle_us    time from t_open after which |v_out - baseline| <= 5 mV holds to the end
               of the record (interpolated at the last crossing of the band)
  pedestal_mv  |baseline(t_open) - closed|
  signal_mv    before - closed: must be positive (read charge moves the output up) and
               at least 20 mV, or the bench did not test a reset of a signal.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, in_dir, read_keyvals, read_wrdata, require, run_cli  # noqa: E402

BEFORE_WIN = (200e-9, 10e-9)      # before t_close: (start, end) distances
CLOSED_WIN = (105e-9, 5e-9)       # before t_open: (start, end) distances
CLOSED_HOLD = 2e-3                # the closed output must stay within this (peak-to-peak)
FIT_FROM, FIT_TO = 6e-6, 10e-6    # baseline fit window after t_open
SETTLE_BAND = 5e-3
MIN_SIGNAL = 20e-3
MIN_POINTS = 5


def _window(t, v, t0, t1, what):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} samples in the {what} window "
                           f"{t0 * 1e6:.4g}..{t1 * 1e6:.4g} us")
    return v[sel]


def reset_figures(t, v, t_close, t_open):
    """Return (settle [s], pedestal [V], signal [V])."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and v_out must be vectors of one length")
    if not t_open - t_close > CLOSED_WIN[0] + 10e-9:
        raise MeasureError(f"t_open - t_close = {(t_open - t_close) * 1e9:.4g} ns: "
                           "the reset pulse is missing or too short to measure")
    if t[0] > t_close - BEFORE_WIN[0]:
        raise MeasureError("record starts less than 200 ns before t_close")
    if t[-1] < t_open + FIT_TO * (1 - 1e-9):
        raise MeasureError(f"record ends {(t[-1] - t_open) * 1e6:.3g} us after t_open, "
                           f"needs {FIT_TO * 1e6:.0f} us")
    before = float(np.mean(_window(t, v, t_close - BEFORE_WIN[0], t_close - BEFORE_WIN[1],
                                   "before-reset")))
    cw = _window(t, v, t_open - CLOSED_WIN[0], t_open - CLOSED_WIN[1], "closed")
    if np.ptp(cw) > CLOSED_HOLD:
        raise MeasureError(f"output moves {np.ptp(cw) * 1e3:.3g} mV in the last 100 ns of "
                           "the reset: not settled while closed, no pedestal defined")
    closed = float(np.mean(cw))
    signal = before - closed
    if signal < MIN_SIGNAL:
        raise MeasureError(f"signal before the reset is {signal * 1e3:.3g} mV: the bench "
                           f"must hold at least {MIN_SIGNAL * 1e3:.0f} mV of read charge "
                           "(positive) on the output")
    fit = (t >= t_open + FIT_FROM) & (t <= t_open + FIT_TO * (1 + 1e-9))
    if fit.sum() < MIN_POINTS:
        raise MeasureError("too few samples 6..10 us after t_open")
    slope, icpt = np.polyfit(t[fit] - t_open, v[fit], 1)
    after = t >= t_open
    ta = t[after]
    dev = np.abs(v[after] - (slope * (ta - t_open) + icpt))
    bad = np.nonzero(dev > SETTLE_BAND)[0]
    if len(bad) == 0:
        settle = 0.0
    else:
        k = int(bad[-1])
        if k == len(ta) - 1:
            raise MeasureError("output never settles within 5 mV of its baseline")
        d0, d1 = dev[k], dev[k + 1]
        settle = ta[k] + (d0 - SETTLE_BAND) / (d0 - d1) * (ta[k + 1] - ta[k]) - t_open
    pedestal = abs(icpt - closed)
    return float(settle), float(pedestal), float(signal)


def compute(argv, folder=None):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    info = read_keyvals(in_dir("reset_info.txt", folder), ("t_close", "t_open"))
    path = in_dir("reset.txt", folder)
    d = read_wrdata(path)
    require(d, ["time", "v_out"], path)
    settle, ped, sig = reset_figures(d["time"], d["v_out"], info["t_close"], info["t_open"])
    return [("settle_us", settle * 1e6), ("pedestal_mv", ped * 1e3), ("signal_mv", sig * 1e3)]


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
