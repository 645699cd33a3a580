#!/usr/bin/env python3
"""Settling and pedestal of the far-end output after the reset switch opens.

Inputs in $SIGNOFF_DIR (written by benches/reset.sp):
  reset.txt       wrdata: time [s], v_out [V] (far end of the cable)
  reset_info.txt  t_close, t_open (reset of the 10 fC case), t_close_hi, t_open_hi
                  (reset of the case just past vth_hi), the switch drive crossing vdd/2,
                  in s; amp_hi_v (amp_out over the 200 ns before the second reset) and
                  vth_hi_v (the threshold), in V
  run.log         ngspice's log of the deck (signoff's; its notes and the deck's echo
                  lines in one file).  The operating points that the figures start from
                  must be Newton's (gmin and source stepping included): every .op after the
                  trim search's mark trim_word_op (its check .op, the Ccal probe's .op runs,
                  which give the capacitance that sets the charge, and the probe run's and
                  the main run's).  One found only by ngspice's pseudo-transient fallback
                  leaves vcm and the filtered tail bias unsettled (doc/failures.md F29, F31,
                  F49): the run then gives no figure (mlib.check_no_fallback, the check of
                  every post here).  The search's trials before the mark are not judged.
                  The log must hold the code line and the three marks, in that order.

The bench puts a read-charge signal on the output, closes the reset for a pulse and
opens it again, with the detector leakage on; twice: 10 fC, then a signal that takes
amp_out just past vth_hi (0 to 50 mV over it, else the run gives no figure), the level
at which the controller resets.  Each case is judged over its own record, from 200 ns
before its reset to 10 us after its opening.
  before     mean of v_out over 200..10 ns before t_close (the signal held on the output)
  closed     mean of v_out over 105..5 ns before t_open: the settled output while the
             switch was closed.  It must hold within 2 mV there (else the pulse did not
             clear the signal and no pedestal can be defined).
  baseline   a straight line fitted to v_out 6..10 us after t_open (the leakage ramp),
             extrapolated back to t_open.
Figures, for each case (suffix _10fc and _hi):
  settle_*_us        time from t_open after which |v_out - baseline| <= 5 mV holds to
                     t_open + 10 us (interpolated at the last crossing of the band)
  settle_start_*_us  the same time counted from t_close, the start of the reset
  pedestal_*_mv      |baseline(t_open) - closed|
  signal_*_mv        before - closed: must be positive (read charge moves the output up)
                     and at least 20 mV, or the bench did not test a reset of a signal
and hi_over_mv (amp_hi_v - vth_hi_v), settle_us and pedestal_mv (the worse case of the
two: the rows' figures).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import (TRIM_MARK, MeasureError, check_no_fallback, in_dir,  # noqa: E402
                  read_keyvals, read_wrdata, require, run_cli)

BEFORE_WIN = (200e-9, 10e-9)      # before t_close: (start, end) distances
CLOSED_WIN = (105e-9, 5e-9)       # before t_open: (start, end) distances
CLOSED_HOLD = 2e-3                # the closed output must stay within this (peak-to-peak)
FIT_FROM, FIT_TO = 6e-6, 10e-6    # baseline fit window after t_open
SETTLE_BAND = 5e-3
MIN_SIGNAL = 20e-3
MIN_POINTS = 5
HI_OVER_MAX = 50e-3               # the second case: amp_out at most this far past vth_hi
LOG_FROM = "trim_code = "         # the log is judged from the trim search's code line on
LOG_MARKS = ("ccal_probe_op", "reset_probe_tran", "reset_main_tran")


def _window(t, v, t0, t1, what):
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} samples in the {what} window "
                           f"{t0 * 1e6:.4g}..{t1 * 1e6:.4g} us")
    return v[sel]


def reset_figures(t, v, t_close, t_open):
    """Return (settle [s], pedestal [V], signal [V]) of the reset from t_close to t_open,
    judged on the record from 200 ns before t_close to 10 us after t_open."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and v_out must be vectors of one length")
    # this case's record: from the last sample at or before t_close - 200 ns to the
    # first at or after t_open + 10 us (another case may come before or after it)
    i0 = max(int(np.searchsorted(t, t_close - BEFORE_WIN[0], side="right")) - 1, 0)
    i1 = int(np.searchsorted(t, t_open + FIT_TO, side="left")) + 1
    t, v = t[i0:i1], v[i0:i1]
    if len(t) < 2:
        raise MeasureError("no record around the reset")
    if not t_open - t_close > CLOSED_WIN[0] + 10e-9:
        raise MeasureError(f"t_open - t_close = {(t_open - t_close) * 1e9:.4g} ns: "
                           "the reset pulse is missing or too short to measure")
    if t[0] > t_close - BEFORE_WIN[0] * (1 - 1e-9):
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
            raise MeasureError("output never settles within 5 mV of its baseline "
                               f"(reset at {t_close * 1e6:.4g} us)")
        d0, d1 = dev[k], dev[k + 1]
        settle = ta[k] + (d0 - SETTLE_BAND) / (d0 - d1) * (ta[k + 1] - ta[k]) - t_open
    pedestal = abs(icpt - closed)
    return float(settle), float(pedestal), float(signal)


def hi_over(amp_hi, vth_hi):
    """amp_out past vth_hi before the second reset [V]: must be over it, by at most
    HI_OVER_MAX, or the case is not the controller's reset level."""
    over = amp_hi - vth_hi
    if not 0 < over <= HI_OVER_MAX:
        raise MeasureError(f"amp_out before the second reset is {over * 1e3:.4g} mV from "
                           f"vth_hi: not just past it (0 to {HI_OVER_MAX * 1e3:.0f} mV)")
    return over


def check_log(text):
    """Raise unless the log holds the trim code and the three marks, in that order, and no
    .op after the trim search's mark was found by the pseudo-transient."""
    k = text.find(LOG_FROM)
    if k < 0:
        raise MeasureError("run.log: no trim_code line (the trim search did not finish)")
    pos = k
    for mark in LOG_MARKS:
        j = text.find(mark, pos)
        if j < 0:
            raise MeasureError(f"run.log: no {mark!r} line after the trim code")
        pos = j
    check_no_fallback(text, TRIM_MARK)


def compute(argv, folder=None):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    log = in_dir("run.log", folder)
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: missing")
    with open(log, "r", encoding="utf-8", errors="replace") as fh:
        check_log(fh.read())
    info = read_keyvals(in_dir("reset_info.txt", folder),
                        ("t_close", "t_open", "t_close_hi", "t_open_hi", "amp_hi_v",
                         "vth_hi_v"))
    path = in_dir("reset.txt", folder)
    d = read_wrdata(path)
    require(d, ["time", "v_out"], path)
    if not info["t_close_hi"] > info["t_open"] + FIT_TO:
        raise MeasureError("the second reset starts inside the first case's record")
    over = hi_over(info["amp_hi_v"], info["vth_hi_v"])
    figs = []
    worst_settle, worst_ped = [], []
    for case, tc, to in (("10fc", info["t_close"], info["t_open"]),
                         ("hi", info["t_close_hi"], info["t_open_hi"])):
        settle, ped, sig = reset_figures(d["time"], d["v_out"], tc, to)
        figs += [(f"settle_{case}_us", settle * 1e6),
                 (f"settle_start_{case}_us", (settle + to - tc) * 1e6),
                 (f"pedestal_{case}_mv", ped * 1e3), (f"signal_{case}_mv", sig * 1e3)]
        worst_settle.append(settle)
        worst_ped.append(ped)
    figs += [("hi_over_mv", over * 1e3), ("settle_us", max(worst_settle) * 1e6),
             ("pedestal_mv", max(worst_ped) * 1e3)]
    return figs


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
