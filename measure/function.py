#!/usr/bin/env python3
"""Errors of the whole-circuit transient (benches/function.sp).

usage: function.py DECK [--vdd V]

DECK holds the schedule as lines that start with '*@':
  *@ powerup release=10 ramp=0.182     rst_n release (us); leakage ramp of amp_out (mV/us)
  *@ step t=22 q=1 src=cal reset=no    a charge step at t (us), q fC of read charge
  *@ req t=31                          an external reset request at t
  *@ holdoff t=50.9 q=30 src=cal       a step inside a hold-off: must fire at its end
  *@ end t=60
function.txt in $SIGNOFF_DIR (wrdata): time, v(rst), v(inhibit), v(amp_out), v(far),
v(above), v(below), v(vth_hi), v(vth_lo), i(vimon).  The supply of the corner is $SIGNOFF_VDD (or
--vdd).  The window (lo, hi) is the thresholds as the comparators saw them: the medians of
v(vth_lo) and v(vth_hi), each held within 1 mV for 90 % of the record's time (kickback
glitches aside; their one source is benches/include/thresholds.sp, through the harness).
trim_check.txt (written by measure/function_trim.py, the trim search on a copy of the
run's circuit): trim_code and imon_a, imon at that code; the transient's imon (mean over
its last 5 us) must agree within 0.3 %, or the copy was not this run's circuit and
sample, and the run gives no figure.

Each of these counts one error:
- power-up: rst not high just before the release, or not falling within 1.5 us of it;
  amp_out moving by more than 1 mV, beyond the stated leakage ramp, over the 10 us
  from 0.5 us after the switch opens;
- a reset pulse expected and not seen (req: within 0.3 us; a step with reset=yes:
  within 0.5 us; a hold-off step: within 0.2 us after inhibit falls), or a pulse that
  no event asked for;
- a pulse other than the power-up one not 500 ns +- 10 ns long;
- amp_out outside (lo, hi) 2 us after a pulse ends (skipped where a scheduled charge
  step falls inside those 2 us, which is then the cause);
- a step with reset=no whose far-end step 1.5 us on (less the slope before it),
  over q, lies outside 17.5 mV/fC +- 25 % (a wrong sign is outside too).
Also printed: fullscale_margin_mv, vth_hi less the highest amp_out in the 1.9 us after
each step of 20 fC or more that must not reset (the reading window of a full-scale event).
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError, in_dir, read_keyvals, read_wrdata, require, run_cli  # noqa: E402

US = 1e-6
GAIN_NOMINAL = 17.5        # mV/fC, the gain budget of the architecture
GAIN_TOL = 0.25            # relative
PULSE_S = 500e-9           # 10 clocks of 20 MHz
PULSE_TOL = 10e-9
DRIFT_MAX_MV = 1.0
WINDOW_AFTER = 2 * US
VECTORS = ["v(rst)", "v(inhibit)", "v(amp_out)", "v(far)"]
THRESHOLDS = ["v(vth_lo)", "v(vth_hi)"]
THRESHOLD_HOLD = 1e-3      # V: a threshold held within this of its median ...
THRESHOLD_TIME = 0.9       # ... for this part of the record's time, or it is no threshold
IMON = "i(vimon)"
IMON_TOL = 3e-3            # relative: the transient's imon against the trim copy's
KINDS = {"powerup", "step", "req", "holdoff", "end"}


def parse_schedule(text):
    """'*@ kind key=value ...' lines -> list of (kind, dict)."""
    events = []
    for i, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("*@"):
            continue
        parts = line[2:].split()
        if not parts or parts[0] not in KINDS:
            raise MeasureError(f"schedule line {i}: unknown event: {line!r}")
        kv = {}
        for p in parts[1:]:
            m = re.fullmatch(r"([a-z_]+)=(\S+)", p)
            if not m:
                raise MeasureError(f"schedule line {i}: not key=value: {p!r}")
            val = m.group(2)
            if m.group(1) not in ("src", "reset"):
                try:
                    val = float(val)
                except ValueError:
                    raise MeasureError(f"schedule line {i}: not a number: {p!r}") from None
            kv[m.group(1)] = val
        events.append((parts[0], kv))
    kinds = [k for k, _ in events]
    for need in ("powerup", "end"):
        if kinds.count(need) != 1:
            raise MeasureError(f"schedule: needs exactly one '{need}' line")
    for k, kv in events:
        need = {"powerup": ("release", "ramp"), "end": ("t",),
                "step": ("t", "q", "reset"), "req": ("t",), "holdoff": ("t", "q")}[k]
        for n in need:
            if n not in kv:
                raise MeasureError(f"schedule: '{k}' line lacks {n}")
        if k == "step" and kv["reset"] not in ("yes", "no"):
            raise MeasureError("schedule: reset must be yes or no")
    return events


def crossings(t, v, level):
    """Times of rising and falling crossings of `level`, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        (rises if above[i + 1] else falls).append(tc)
    return rises, falls


def pulses(t, v, level):
    """(start, end) of each high interval; a level high at t[0] starts at t[0]."""
    rises, falls = crossings(t, v, level)
    starts = ([t[0]] if v[0] > level else []) + rises
    out = []
    for s in starts:
        ends = [f for f in falls if f > s]
        out.append((s, ends[0] if ends else np.inf))
    return out


def at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when * 1e6:.3f} us is outside the record")
    return float(np.interp(when, t, v))


def window(w):
    """(lo, hi): the thresholds of the record.  Each is the median of its node, which must
    lie within THRESHOLD_HOLD of it for at least THRESHOLD_TIME of the record's time (the
    comparators' kickback through the 10 kohm source leaves short glitches of some mV)."""
    t = w["time"]
    dt = np.diff(t)
    out = []
    for name in THRESHOLDS:
        v = w[name]
        med = float(np.median(v))
        held = float(np.sum(dt[np.abs(v[:-1] - med) <= THRESHOLD_HOLD]) / np.sum(dt))
        if held < THRESHOLD_TIME:
            raise MeasureError(f"{name} holds within {THRESHOLD_HOLD * 1e3:.0f} mV of its "
                               f"median {med:.4g} V for {held * 100:.3g} % of the record "
                               "only: not a steady threshold")
        out.append(med)
    lo, hi = out
    if not lo < hi:
        raise MeasureError(f"thresholds turned round: vth_lo {lo:.4g} V, vth_hi {hi:.4g} V")
    return lo, hi


def trim_check(w, check):
    """The transient's imon (mean of its last 5 us) against the trim copy's: returns the
    imon in A; fails where they differ by more than IMON_TOL."""
    t = w["time"]
    sel = t >= t[-1] - 5 * US
    imon = float(np.mean(w[IMON][sel]))
    ref = check["imon_a"]
    if not ref > 0 or abs(imon / ref - 1) > IMON_TOL:
        raise MeasureError(f"imon {imon * 1e6:.4f} uA in the transient against "
                           f"{ref * 1e6:.4f} uA in the trim copy: not the same circuit")
    return imon


def evaluate(events, w, vdd):
    t = w["time"]
    half = vdd / 2
    rst, inh, amp, far = (w[n] for n in VECTORS)
    t_end = [kv["t"] for k, kv in events if k == "end"][0] * US
    if t[-1] < t_end * 0.999:
        raise MeasureError(f"record ends at {t[-1] * 1e6:.2f} us, before the schedule's end")
    lo, hi = window(w)
    pw = [kv for k, kv in events if k == "powerup"][0]
    release = pw["release"] * US
    notes, errors = [], 0

    plist = pulses(t, rst, half)
    # power-up: the pulse that covers the release
    pu = [p for p in plist if p[0] < release - 0.1 * US < p[1]]
    t_open = None
    if not pu:
        errors += 1
        notes.append("power-up: rst not high before the release")
    else:
        t_open = pu[0][1]
        if not release < t_open < release + 1.5 * US:
            errors += 1
            notes.append(f"power-up: switch opens at {t_open * 1e6:.3f} us")
    drift_mv = float("nan")
    if t_open is not None and np.isfinite(t_open):
        a0 = at(t, amp, t_open + 0.5 * US)
        a1 = at(t, amp, t_open + 10.5 * US)
        drift_mv = (a1 - a0) * 1e3 - pw["ramp"] * 10.0
        if abs(drift_mv) > DRIFT_MAX_MV:
            errors += 1
            notes.append(f"power-up: amp_out drifts {drift_mv:.3f} mV beyond the leakage ramp")
    rest = [p for p in plist if not pu or p != pu[0]]

    # expected pulse windows
    falls_inh = crossings(t, inh, half)[1]
    windows = []
    for k, kv in events:
        if k == "req":
            windows.append((f"req at {kv['t']} us", kv["t"] * US, kv["t"] * US + 0.3 * US))
        elif k == "step" and kv["reset"] == "yes":
            windows.append((f"step at {kv['t']} us", kv["t"] * US, kv["t"] * US + 0.5 * US))
        elif k == "holdoff":
            ts = kv["t"] * US
            after = [f for f in falls_inh if f > ts]
            if not after:
                errors += 1
                notes.append(f"hold-off step at {kv['t']} us: inhibit never falls after it")
                continue
            windows.append((f"hold-off end after {kv['t']} us", after[0], after[0] + 0.2 * US))
    used = set()
    for name, a, b in windows:
        hit = [i for i, p in enumerate(rest) if a <= p[0] <= b and i not in used]
        if not hit:
            errors += 1
            notes.append(f"missing reset: {name}")
        else:
            used.add(hit[0])
    for i, p in enumerate(rest):
        if i not in used:
            errors += 1
            notes.append(f"extra reset at {p[0] * 1e6:.3f} us")
    for p in rest:
        if not np.isfinite(p[1]) or abs((p[1] - p[0]) - PULSE_S) > PULSE_TOL:
            errors += 1
            notes.append(f"pulse at {p[0] * 1e6:.3f} us lasts {(p[1] - p[0]) * 1e9:.1f} ns")

    # back inside the window 2 us after each pulse ends
    charge_times = [kv["t"] * US for k, kv in events if k in ("step", "holdoff")]
    for p in ([pu[0]] if pu else []) + rest:
        te = p[1] + WINDOW_AFTER
        if not np.isfinite(p[1]) or te > t[-1]:
            continue
        if any(p[1] < tc <= te for tc in charge_times):
            continue
        v = at(t, amp, te)
        if not lo < v < hi:
            errors += 1
            notes.append(f"amp_out {v:.3f} V outside the window 2 us after the pulse at "
                         f"{p[0] * 1e6:.3f} us")

    # full-scale steps: margin of amp_out under vth_hi while the step is read
    margins = []
    for k, kv in events:
        if k == "step" and kv["reset"] == "no" and kv["q"] >= 20:
            ts = kv["t"] * US
            sel = (t >= ts) & (t <= ts + 1.9 * US)
            margins.append((hi - float(np.max(amp[sel]))) * 1e3)

    # step sizes at the far end
    gains = []
    for k, kv in events:
        if k != "step" or kv["reset"] != "no":
            continue
        ts = kv["t"] * US
        slope = (at(t, far, ts - 0.05 * US) - at(t, far, ts - 1.0 * US)) / (0.95 * US)
        d = at(t, far, ts + 1.5 * US) - at(t, far, ts - 0.05 * US) - slope * 1.55 * US
        g = d * 1e3 / kv["q"]
        gains.append(g)
        if abs(g - GAIN_NOMINAL) > GAIN_TOL * GAIN_NOMINAL:
            errors += 1
            notes.append(f"step at {kv['t']} us: {g:.2f} mV/fC")
    expected = len(windows) + 1
    figs = [("errors", errors), ("resets_expected", expected),
            ("resets_seen", len(rest) + (1 if pu else 0))]
    if np.isfinite(drift_mv):
        figs.append(("drift_mv", drift_mv))
    if margins:
        figs.append(("fullscale_margin_mv", min(margins)))
    if gains:
        figs += [("gain_min_mv_fc", min(gains)), ("gain_max_mv_fc", max(gains))]
    return figs, notes


def compute(argv, folder=None):
    ap = argparse.ArgumentParser(prog="function.py")
    ap.add_argument("deck")
    ap.add_argument("--vdd", type=float, default=None)
    a = ap.parse_args(argv)
    if not os.path.isfile(a.deck):
        raise MeasureError(f"{a.deck}: missing")
    with open(a.deck, encoding="utf-8") as fh:
        events = parse_schedule(fh.read())
    vdd = a.vdd if a.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError("no supply: set SIGNOFF_VDD or --vdd")
    vdd = float(vdd)
    path = in_dir("function.txt", folder)
    w = read_wrdata(path)
    require(w, VECTORS + THRESHOLDS + [IMON], path)
    w["time"] = w[next(iter(w))]
    check = read_keyvals(in_dir("trim_check.txt", folder), ("trim_code", "imon_a"))
    imon = trim_check(w, check)
    figs, notes = evaluate(events, w, vdd)
    figs += [("trim_imon_ua", imon * 1e6)]
    return figs + [f"# {n}" for n in notes]


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
