#!/usr/bin/env python3
"""Integral nonlinearity over 2..20 fC and the linear output swing at the far end.

Input in $SIGNOFF_DIR: linearity.txt (written by benches/linearity.sp), columns
  nominal_fc  the charge asked for [fC]: the deck sizes each step as Q / Ccal of this
              corner, so the flowed charge is within a fraction of a percent of it
              (selects the points; optional)
  charge_fc   charge that really flowed through Ccal [fC], > 0 for read charge
  out_v       far-end excursion from the extrapolated baseline [V], > 0 for read charge
Without nominal_fc the points are selected by charge_fc.

Figures:
  inl_pct  max |residual| of the least-squares line over the 2..20 fC points, in % of the
           line's value at 20 fC (the fitted full-scale output).
  swing_v  the largest excursion reached, walking up in charge, while every point stays
           within 1 % of the fitted 20 fC output from the line (extrapolated past 20 fC).
           The band is the INL's own (1 % of full scale): the row reads "within 1 % of the
           0 to 20 fC line", and the line's scale is its 20 fC output, as for the INL row
           ("of full scale"); a band of 1 % of the local value would demand 0.36 mV at
           2 fC, ten times tighter than the INL row there.
DR8: read charge is positive and must move the far end up; a negative charge, excursion
or slope gives no figure.  Nor does a run (run.log, the deck's log) whose operating points
after the trim search's mark (its check .op, the Ccal probe's, each step's transient) were
found by ngspice's pseudo-transient fallback (mlib.check_no_fallback, doc/failures.md F49).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, check_run_log, in_dir, read_wrdata, require, run_cli  # noqa: E402

FIT_LO_FC, FIT_HI_FC = 2.0, 20.0
CHARGE_TOL = 0.02        # relative: selection window when only the flowed charge is given
NOMINAL_TOL = 0.05       # relative: the flowed charge must be this near the charge asked for
                         # (the deck sizes each step from this corner's Ccal)
SWING_TOL = 0.01         # of the fitted 20 fC output


def linearity(charge_fc, out_v, nominal_fc=None):
    """Return (inl_pct, swing_v, slope_v_per_fc, edge_found).  edge_found is False when
    every point up to the largest charge stays within the band (swing is a lower bound)."""
    q = np.asarray(charge_fc, dtype=float)
    v = np.asarray(out_v, dtype=float)
    qn = q if nominal_fc is None else np.asarray(nominal_fc, dtype=float)
    if not (len(q) == len(v) == len(qn)) or len(q) < 3:
        raise MeasureError("need at least 3 points, with equal columns")
    if np.any(q <= 0) or np.any(qn <= 0):
        raise MeasureError("charge must be positive (read charge, DR8)")
    if nominal_fc is not None and np.any(np.abs(q - qn) > NOMINAL_TOL * qn):
        raise MeasureError("a flowed charge is more than 5 % from the charge asked for: "
                           "wrong column or a broken calibration path")
    order = np.argsort(qn)
    q, v, qn = q[order], v[order], qn[order]
    if np.any(np.diff(qn) <= 0) or np.any(np.diff(q) <= 0):
        raise MeasureError("repeated or non-increasing charge value")
    tol = 0.0 if nominal_fc is not None else CHARGE_TOL
    fit = (qn >= FIT_LO_FC * (1 - tol)) & (qn <= FIT_HI_FC * (1 + tol))
    if fit.sum() < 3:
        raise MeasureError("fewer than 3 points in 2..20 fC")
    if qn[fit].min() > FIT_LO_FC * (1 + CHARGE_TOL) or qn[fit].max() < FIT_HI_FC * (1 - CHARGE_TOL):
        raise MeasureError("points do not span 2..20 fC")
    slope, icpt = np.polyfit(q[fit], v[fit], 1)
    if slope <= 0:
        raise MeasureError(f"charge gain {slope * 1e3:.3g} mV/fC is not positive "
                           "(read charge must give a positive excursion, DR8)")
    if np.any(v <= 0):
        raise MeasureError("a read charge gave a non-positive excursion (DR8)")
    line = slope * q + icpt
    full = slope * FIT_HI_FC + icpt
    if full <= 0:
        raise MeasureError("fitted 20 fC output is not positive")
    inl_pct = 100 * np.max(np.abs(v[fit] - line[fit])) / full
    band = SWING_TOL * full
    swing, edge = 0.0, False
    for vi, li in zip(v, line):
        if abs(vi - li) > band:
            edge = True
            break
        swing = max(swing, vi)
    return float(inl_pct), float(swing), float(slope), edge


def compute(argv, folder=None):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    check_run_log(folder=folder)
    path = in_dir("linearity.txt", folder)
    d = read_wrdata(path, increasing_scale=False)
    require(d, ["charge_fc", "out_v"], path)
    inl, swing, slope, edge = linearity(d["charge_fc"], d["out_v"], d.get("nominal_fc"))
    figs = [("inl_pct", inl), ("swing_v", swing), ("lin_gain_mv_fc", slope * 1e3)]
    if not edge:
        figs.append("note: every step stayed within 1 % of the line: swing_v is a lower bound")
    return figs


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
