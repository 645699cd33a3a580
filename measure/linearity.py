#!/usr/bin/env python3
"""Integral nonlinearity over 2..20 fC and the linear output swing.

Input in $SIGNOFF_DIR: linearity.txt, wrdata-style columns
  charge_fc  charge that flowed through the calibration capacitor [fC], > 0 for read charge
  out_v      far-end excursion from baseline [V], > 0 for read charge
Figures: inl_pct  max |residual| of the 2..20 fC least-squares line, % of its 20 fC value
         swing_v  largest excursion, walking up in charge, of the points within 1% of the
                  extrapolated line (the walk stops at the first point outside)
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, in_dir, read_wrdata, require, run_cli  # noqa: E402

FIT_LO_FC, FIT_HI_FC = 2.0, 20.0
CHARGE_TOL = 0.02        # relative: the flowed charge may miss the nominal step slightly
SWING_TOL = 0.01         # relative deviation from the line that still counts as linear


def linearity(charge_fc, out_v):
    q = np.asarray(charge_fc, dtype=float)
    v = np.asarray(out_v, dtype=float)
    if len(q) != len(v) or len(q) < 3:
        raise MeasureError("need at least 3 points")
    order = np.argsort(q)
    q, v = q[order], v[order]
    if np.any(np.diff(q) <= 0):
        raise MeasureError("repeated charge value")
    if np.any(q <= 0):
        raise MeasureError("charge must be positive (read charge)")
    fit = (q >= FIT_LO_FC * (1 - CHARGE_TOL)) & (q <= FIT_HI_FC * (1 + CHARGE_TOL))
    if fit.sum() < 3:
        raise MeasureError("fewer than 3 points in 2..20 fC")
    if q[fit].min() > FIT_LO_FC * (1 + CHARGE_TOL) or q[fit].max() < FIT_HI_FC * (1 - CHARGE_TOL):
        raise MeasureError("points do not span 2..20 fC")
    slope, icpt = np.polyfit(q[fit], v[fit], 1)
    if slope <= 0:
        raise MeasureError(f"charge gain {slope * 1e3:.3g} mV/fC is not positive "
                           "(read charge must give a positive excursion)")
    if np.any(v <= 0):
        raise MeasureError("a read charge gave a non-positive excursion")
    line = slope * q + icpt
    full = slope * FIT_HI_FC + icpt
    inl_pct = 100 * np.max(np.abs(v[fit] - line[fit])) / full
    swing = 0.0
    for qi, vi, li in zip(q, v, line):
        if abs(vi - li) > SWING_TOL * abs(li):
            break
        swing = max(swing, vi)
    return float(inl_pct), float(swing), float(slope)


def compute(argv, folder=None):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    path = in_dir("linearity.txt", folder)
    d = read_wrdata(path, increasing_scale=False)
    require(d, ["charge_fc", "out_v"], path)
    inl, swing, _ = linearity(d["charge_fc"], d["out_v"])
    return [("inl_pct", inl), ("swing_v", swing)]


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
