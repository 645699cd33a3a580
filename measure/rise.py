#!/usr/bin/env python3
"""10-90% rise time at the far end for a 2 fC and a 20 fC step; the worse one.

Inputs in $SIGNOFF_DIR:
  rise.txt       wrdata: time [s], v_small [V], v_large [V]
  rise_info.txt  t_step = <s>
Baseline = mean before t_step; final = mean over the last 10% of the window.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, in_dir, read_keyvals, read_wrdata, require, run_cli  # noqa: E402

MIN_STEP_V = 1e-4        # a step smaller than this is no step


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


def rise_time(t, v, t_step):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (t[0] < t_step < t[-1]):
        raise MeasureError("t_step is outside the window")
    before = t < t_step
    if before.sum() < 2:
        raise MeasureError("fewer than 2 samples before t_step")
    base = float(np.mean(v[before]))
    last = t >= t[-1] - 0.1 * (t[-1] - t[0])
    if last.sum() < 2 or t[last][0] <= t_step:
        raise MeasureError("last 10% of the window has too few samples or starts before the step")
    final = float(np.mean(v[last]))
    amp = final - base
    if amp <= 0:
        raise MeasureError(f"step is falling ({amp * 1e3:.3g} mV): read charge must rise")
    if amp < MIN_STEP_V:
        raise MeasureError(f"step {amp * 1e3:.3g} mV too small to time")
    start = int(np.nonzero(~before)[0][0])
    t10, k10 = _crossing(t, v, base + 0.1 * amp, start)
    t90, _ = _crossing(t, v, base + 0.9 * amp, k10)
    return t90 - t10


def compute(argv, folder=None):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    info = read_keyvals(in_dir("rise_info.txt", folder), ("t_step",))
    path = in_dir("rise.txt", folder)
    d = read_wrdata(path)
    require(d, ["time", "v_small", "v_large"], path)
    worst = max(rise_time(d["time"], d[n], info["t_step"]) for n in ("v_small", "v_large"))
    return [("rise_ns", worst * 1e9)]


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
