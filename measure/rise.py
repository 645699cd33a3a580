#!/usr/bin/env python3
"""10-90 % rise time at the far end for a 2 fC and a 20 fC step; the worse one.

Inputs in $SIGNOFF_DIR (written by benches/rise.sp):
  rise_small.txt  wrdata: time [s], v_out [V], the 2 fC step
  rise_large.txt  wrdata: time [s], v_out [V], the 20 fC step
  rise_info.txt   t_step = <s> (start of the calibration edge)
For each step: base = mean of v_out over the 300 ns before t_step; final = mean over
1.0..1.5 us after t_step; the 10 % and 90 % levels are crossed going up (read charge
moves the output up), the 90 % one after the 10 % one.  The large step must be larger
than the small one (the files are not swapped).
  run.log         the deck's ngspice log: no figure where an .op after the trim search's
                  mark (its check .op, each transient's) was found by the pseudo-transient
                  fallback (mlib.check_no_fallback, doc/failures.md F49)
Figures: rise_ns (the worse), rise_small_ns, rise_large_ns, step_small_mv, step_large_mv.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import (MeasureError, check_run_log, in_dir, read_keyvals,  # noqa: E402
                  read_wrdata, require, run_cli)

BASE_WIN = 300e-9              # before t_step
FINAL_WIN = (1.0e-6, 1.5e-6)   # after t_step
MIN_STEP_V = 1e-3              # a step smaller than this is no step
MIN_POINTS = 5


def _crossing(t, v, level, start):
    """First time at or after index `start` where v reaches `level` going up."""
    idx = np.nonzero(v[start:] >= level)[0]
    if len(idx) == 0:
        raise MeasureError(f"waveform never reaches {level:.4g} V")
    k = start + int(idx[0])
    if k == 0 or v[k - 1] >= level:
        return float(t[k]), k
    t0, t1, v0, v1 = t[k - 1], t[k], v[k - 1], v[k]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), k


def step_rise(t, v, t_step):
    """Return (10-90 % rise time [s], step amplitude [V])."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and v_out must be vectors of one length")
    if t[0] > t_step - BASE_WIN:
        raise MeasureError("record starts less than 300 ns before t_step")
    if t[-1] < t_step + FINAL_WIN[1] * (1 - 1e-9):
        raise MeasureError("record ends less than 1.5 us after t_step")
    base_sel = (t >= t_step - BASE_WIN) & (t < t_step)
    fin_sel = (t >= t_step + FINAL_WIN[0]) & (t <= t_step + FINAL_WIN[1] * (1 + 1e-9))
    if base_sel.sum() < MIN_POINTS or fin_sel.sum() < MIN_POINTS:
        raise MeasureError("too few samples in the base or final window")
    base = float(np.mean(v[base_sel]))
    final = float(np.mean(v[fin_sel]))
    amp = final - base
    if amp <= 0:
        raise MeasureError(f"step is falling ({amp * 1e3:.3g} mV): read charge must rise")
    if amp < MIN_STEP_V:
        raise MeasureError(f"step {amp * 1e3:.3g} mV too small to time")
    start = int(np.nonzero(t >= t_step)[0][0])
    t10, k10 = _crossing(t, v, base + 0.1 * amp, start)
    t90, _ = _crossing(t, v, base + 0.9 * amp, k10)
    return t90 - t10, amp


def _read(folder, name):
    path = in_dir(name, folder)
    d = read_wrdata(path)
    require(d, ["time", "v_out"], path)
    return d["time"], d["v_out"]


def compute(argv, folder=None):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    check_run_log(folder=folder)
    t_step = read_keyvals(in_dir("rise_info.txt", folder), ("t_step",))["t_step"]
    rs, a_s = step_rise(*_read(folder, "rise_small.txt"), t_step)
    rl, a_l = step_rise(*_read(folder, "rise_large.txt"), t_step)
    if not a_l > a_s:
        raise MeasureError(f"large step ({a_l * 1e3:.3g} mV) not larger than the small one "
                           f"({a_s * 1e3:.3g} mV): inputs swapped or clipped")
    return [("rise_ns", max(rs, rl) * 1e9), ("rise_small_ns", rs * 1e9),
            ("rise_large_ns", rl * 1e9), ("step_small_mv", a_s * 1e3),
            ("step_large_mv", a_l * 1e3)]


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
