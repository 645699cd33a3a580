#!/usr/bin/env python3
"""Errors of the whole-circuit transient (benches/function.sp).

usage: function.py DECK [--vdd V]

DECK holds the schedule as lines that start with '*@':
  *@ powerup release=10 ramp=0.182     rst_n release (us); leakage ramp of amp_out (mV/us)
  *@ step t=22 q=1 src=cal reset=no    a charge step at t (us), q fC of read charge
  *@ req t=31                          an external reset request at t
  *@ holdoff t=50.9 q=30 src=cal       a step inside a hold-off: must fire at its end
  *@ trim t=65                         a one-LSB trim write at t, the reset open
  *@ dropout t=75 off=50 ramp=5        the supply falls at t (in 1 us), stays off for
                                       `off` us and ramps back in `ramp` us
  *@ end t=60
function.txt in $SIGNOFF_DIR (wrdata): time, v(rst), v(inhibit), v(amp_out), v(far),
v(above), v(below), v(vth_hi), v(vth_lo), i(vimon), v(xdut.byp) (master_bias's bias-not-
valid output, which the controller takes as a hold through a kit buffer) and v(vdd).
The supply of the corner is $SIGNOFF_VDD (or --vdd).  The window (lo, hi) is the
thresholds as the comparators saw them: the medians of v(vth_lo) and v(vth_hi), each held
within 1 mV for 90 % of the record's time (kickback glitches aside; their one source is
benches/include/thresholds.sp, through the harness).  trim_check.txt (written by
measure/function_trim.py, the trim search on a copy of the run's circuit): trim_code and
imon_a, imon at that code; the transient's imon (mean over the 5 us before the first trim
write or drop-out, else over its last 5 us) must agree within 0.3 %, or the copy was not
this run's circuit and sample, and the run gives no figure.  The IP counts as powered
where v(vdd) is above 90 % of the corner's supply; byp is high above half of it (the
controller's threshold).

Each of these counts one error:
- power-up: rst not high just before the release; the switch not opening within 1.5 us
  of the later of the release and byp's first fall; amp_out moving by more than 1 mV,
  beyond the stated leakage ramp, over the 10 us from 0.5 us after the switch opens;
- the bias hold, wherever the IP is powered: the switch open while byp is high (from
  50 ns after its rise), or, after a fall of byp that comes after the release, the
  switch not opening 0.50-0.65 us later (one full pulse: 11-12 clocks);
- a trim write that does not raise byp within 1 us; a trim write or a drop-out after
  which byp never falls again (no reset to end it);
- a reset pulse expected and not seen (req: within 0.3 us; a step with reset=yes:
  within 0.5 us; a hold-off step: within 0.2 us after inhibit falls), or a pulse that
  no event asked for (pulses of the bias hold and those that start while the supply is
  out are the hold's);
- a pulse other than the power-up one and the holds not 500 ns +- 10 ns long;
- amp_out outside (lo, hi) 2 us after a pulse ends (skipped where a scheduled event
  falls inside those 2 us, which is then the cause);
- a step with reset=no whose far-end step 1.5 us on (less the slope before it),
  over q, lies outside 17.5 mV/fC +- 25 % (a wrong sign is outside too).
Also printed: fullscale_margin_mv, vth_hi less the highest amp_out in the 1.9 us after
each step of 20 fC or more that must not reset (the reading window of a full-scale event);
byp_fall_us, byp's first fall with the IP powered, and byp_margin_us, from it to the
switch's first opening (negative where the switch opens first); for trim writes and
drop-outs, trim_errors and dropout_errors (the errors from each event to the next) and
trim_return_mv and dropout_return_mv: |amp_out - baseline| 2 us after the switch opens
at the end of the event's hold (the next reset), the baseline being amp_out 2 us after
the power-up opening (the leakage ramp is the same over both 2 us).  A trim write must
move imon by one step (1.5 to 5 %) and a drop-out must show in v(vdd) (under 10 % of the
supply half-way through it), or the record is not the schedule's and there is no figure.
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
BYP = "v(xdut.byp)"        # master_bias's bias-not-valid output (high: filters bypassed)
SUPPLY = "v(vdd)"
SUPPLY_UP = 0.9            # the IP counts as powered above this part of the supply
SUPPLY_OFF = 0.1           # ... and as off under this part (a drop-out's check)
HOLD_LATENCY = 50e-9       # the switch closes within this of byp's rise
HOLD_MIN = 0.50e-6         # after byp falls the switch opens one full pulse later:
HOLD_MAX = 0.65e-6         # 11-12 clocks of 50 ns, and the gates
TRIM_CLOSE_MAX = 1e-6      # a trim write raises byp within this (row powerup_trim_close)
TRIM_STEP = (0.015, 0.05)  # a one-LSB write moves imon by this (relative; 3.1 % nominal)
RETURN_AT = 2e-6           # amp_out is read this long after the switch opens
THRESHOLDS = ["v(vth_lo)", "v(vth_hi)"]
THRESHOLD_HOLD = 1e-3      # V: a threshold held within this of its median ...
THRESHOLD_TIME = 0.9       # ... for this part of the record's time, or it is no threshold
IMON = "i(vimon)"
IMON_TOL = 3e-3            # relative: the transient's imon against the trim copy's
KINDS = {"powerup", "step", "req", "holdoff", "trim", "dropout", "end"}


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
                "step": ("t", "q", "reset"), "req": ("t",), "holdoff": ("t", "q"),
                "trim": ("t",), "dropout": ("t", "off", "ramp")}[k]
        for n in need:
            if n not in kv:
                raise MeasureError(f"schedule: '{k}' line lacks {n}")
        if k == "step" and kv["reset"] not in ("yes", "no"):
            raise MeasureError("schedule: reset must be yes or no")
        if k == "dropout" and not (kv["off"] > 0 and kv["ramp"] > 0):
            raise MeasureError("schedule: a drop-out needs off > 0 and ramp > 0")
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


def first_disturbance(events):
    """Time (s) of the first trim write or drop-out, or None."""
    ts = [kv["t"] * US for k, kv in events if k in ("trim", "dropout")]
    return min(ts) if ts else None


def trim_check(w, check, events=()):
    """The transient's imon (mean of the 5 us before the first trim write or drop-out,
    else of its last 5 us) against the trim copy's: returns the imon in A; fails where
    they differ by more than IMON_TOL."""
    t = w["time"]
    t1 = first_disturbance(events)
    t1 = t[-1] if t1 is None else t1
    sel = (t >= t1 - 5 * US) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("no imon record in the 5 us before the first trim write or drop-out")
    imon = float(np.mean(w[IMON][sel]))
    ref = check["imon_a"]
    if not ref > 0 or abs(imon / ref - 1) > IMON_TOL:
        raise MeasureError(f"imon {imon * 1e6:.4f} uA in the transient against "
                           f"{ref * 1e6:.4f} uA in the trim copy: not the same circuit")
    return imon


def intervals(t, mask):
    """(start, end) of each run of True in mask, from the sample times (end: the first
    sample after the run, or t[-1])."""
    m = np.asarray(mask, dtype=bool)
    if not m.any():
        return []
    d = np.diff(m.astype(int))
    starts = list(np.nonzero(d == 1)[0] + 1)
    ends = list(np.nonzero(d == -1)[0] + 1)
    if m[0]:
        starts = [0] + starts
    if m[-1]:
        ends = ends + [len(m) - 1]
    return [(t[a], t[b]) for a, b in zip(starts, ends)]


def covering(plist, when):
    """The pulse that holds `when` (start <= when < end), or None."""
    for p in plist:
        if p[0] <= when < p[1]:
            return p
    return None


def mean_over(t, v, a, b, what):
    sel = (t >= a) & (t <= b)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"no record of {what} from {a * 1e6:.2f} to {b * 1e6:.2f} us")
    return float(np.mean(v[sel]))


def evaluate(events, w, vdd):
    t = w["time"]
    half = vdd / 2
    rst, inh, amp, far = (w[n] for n in VECTORS)
    byp, sup = w[BYP], w[SUPPLY]
    t_end = [kv["t"] for k, kv in events if k == "end"][0] * US
    if t[-1] < t_end * 0.999:
        raise MeasureError(f"record ends at {t[-1] * 1e6:.2f} us, before the schedule's end")
    lo, hi = window(w)
    pw = [kv for k, kv in events if k == "powerup"][0]
    release = pw["release"] * US
    errs = []                                   # (time in s, note)

    def err(when, note):
        errs.append((when, note))

    powered = sup > SUPPLY_UP * vdd
    byp_rises, byp_falls_any = crossings(t, byp, half)
    # the falls of byp with the IP powered: the bias has become valid, a hold ends there
    byp_falls = [f for f in byp_falls_any if at(t, sup, f) > SUPPLY_UP * vdd]
    plist = pulses(t, rst, half)

    # the drop-outs: their record, and the time the supply is back
    offs = []                                   # (start, supply back)
    for k, kv in events:
        if k != "dropout":
            continue
        ts, off = kv["t"] * US, kv["off"] * US
        if not (at(t, sup, ts - 0.1 * US) > SUPPLY_UP * vdd
                and at(t, sup, ts + 1 * US + off / 2) < SUPPLY_OFF * vdd):
            raise MeasureError(f"the record's supply shows no drop-out at {kv['t']} us")
        back = t[(t >= ts + 1 * US + off) & powered]
        if not len(back):
            raise MeasureError(f"the supply is not back after the drop-out at {kv['t']} us")
        offs.append((ts, float(back[0])))

    # power-up: the pulse that covers the release; the switch opens after the later of
    # the release and byp's first fall
    pu = [p for p in plist if p[0] < release - 0.1 * US < p[1]]
    t_open = None
    t_byp0 = byp_falls[0] if byp_falls else None
    if t_byp0 is None:
        err(release, "power-up: byp never falls (the bias is never valid)")
    if not pu:
        err(release, "power-up: rst not high before the release")
    else:
        t_open = pu[0][1]
        hold_end = max(release, t_byp0) if t_byp0 is not None else release
        if not hold_end < t_open < hold_end + 1.5 * US:
            err(release, f"power-up: switch opens at {t_open * 1e6:.3f} us, the hold "
                         f"ends at {hold_end * 1e6:.3f} us")
    drift_mv = float("nan")
    if t_open is not None and np.isfinite(t_open):
        a0 = at(t, amp, t_open + 0.5 * US)
        a1 = at(t, amp, t_open + 10.5 * US)
        drift_mv = (a1 - a0) * 1e3 - pw["ramp"] * 10.0
        if abs(drift_mv) > DRIFT_MAX_MV:
            err(t_open, f"power-up: amp_out drifts {drift_mv:.3f} mV beyond the leakage ramp")

    # the bias hold: the switch closed while byp is high (the IP powered) ...
    flagged = set()
    for a, b in intervals(t, (byp > half) & powered):
        sel = (t >= a + HOLD_LATENCY) & (t <= b)
        bad = sel & (rst < half)
        if bad.any():
            flagged.add(b)
            err(float(t[bad][0]), f"switch open while byp is high at {t[bad][0] * 1e6:.3f} us")
    # ... and one full pulse after each fall of byp that comes after the release
    holds = []
    for f in byp_falls:
        p = covering(plist, f)
        if p is None:
            # (once: an interval of byp high already counted as open ends here)
            if not any(0 <= b - f <= 20e-9 for b in flagged):
                err(f, f"switch open when byp fell at {f * 1e6:.3f} us")
            continue
        if p not in holds:
            holds.append(p)
        if f < release:
            continue                            # rst_n's hold: the power-up rule
        d = p[1] - f
        if not HOLD_MIN <= d <= HOLD_MAX:
            err(f, f"switch opens {d * 1e6:.3f} us after byp fell at {f * 1e6:.3f} us "
                   f"(one pulse: {HOLD_MIN * 1e6:.2f}-{HOLD_MAX * 1e6:.2f} us)")
    rest = [p for p in plist if not pu or p != pu[0]]
    hold_pulses = [p for p in holds if not pu or p != pu[0]]
    in_off = [p for p in rest if any(a <= p[0] <= b for a, b in offs)]
    judged = [p for p in rest if p not in hold_pulses and p not in in_off]

    # trim writes and drop-outs: the reset that ends each one, and amp_out after it
    baseline = at(t, amp, t_open + RETURN_AT) if (t_open is not None
                                                  and np.isfinite(t_open)) else None
    times = sorted([kv["t"] * US for k, kv in events if k not in ("powerup", "end")]
                   + [t_end])
    returns = {"trim": [], "dropout": []}
    cases = {"trim": [], "dropout": []}         # (from, to): the event's errors
    imon = w[IMON]
    for k, kv in events:
        if k not in ("trim", "dropout"):
            continue
        ts = kv["t"] * US
        nxt = min([x for x in times if x > ts] or [t_end])
        cases[k].append((ts, nxt))
        if k == "trim":
            i0 = mean_over(t, imon, ts - 5 * US, ts, "imon before the trim write")
            i1 = mean_over(t, imon, nxt - 2 * US, nxt, "imon after the trim write")
            step = abs(i1 / i0 - 1)
            if not TRIM_STEP[0] <= step <= TRIM_STEP[1]:
                raise MeasureError(f"the trim write at {kv['t']} us moves imon by "
                                   f"{step * 100:.2f} %: not one step")
            if not [r for r in byp_rises if ts <= r <= ts + TRIM_CLOSE_MAX]:
                err(ts, f"trim write at {kv['t']} us: byp not high within "
                        f"{TRIM_CLOSE_MAX * 1e6:.0f} us")
            after = ts
        else:
            after = [b for a, b in offs if a == ts][0]
        ends = [f for f in byp_falls if after < f < nxt]
        p = covering(plist, ends[0]) if ends else None
        if p is None:
            err(ts, f"{k} at {kv['t']} us: no reset ends it (byp "
                    f"{'never falls again' if not ends else 'falls with the switch open'})")
            continue
        if baseline is not None and p[1] + RETURN_AT <= t[-1]:
            returns[k].append(abs(at(t, amp, p[1] + RETURN_AT) - baseline) * 1e3)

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
                err(ts, f"hold-off step at {kv['t']} us: inhibit never falls after it")
                continue
            windows.append((f"hold-off end after {kv['t']} us", after[0], after[0] + 0.2 * US))
    used = set()
    for name, a, b in windows:
        hit = [i for i, p in enumerate(judged) if a <= p[0] <= b and i not in used]
        if not hit:
            err(a, f"missing reset: {name}")
        else:
            used.add(hit[0])
    for i, p in enumerate(judged):
        if i not in used:
            err(p[0], f"extra reset at {p[0] * 1e6:.3f} us")
    for p in judged:
        if not np.isfinite(p[1]) or abs((p[1] - p[0]) - PULSE_S) > PULSE_TOL:
            err(p[0], f"pulse at {p[0] * 1e6:.3f} us lasts {(p[1] - p[0]) * 1e9:.1f} ns")

    # back inside the window 2 us after each pulse ends
    event_times = [kv["t"] * US for k, kv in events if k in ("step", "holdoff", "trim",
                                                             "dropout")]
    for p in ([pu[0]] if pu else []) + judged + hold_pulses:
        te = p[1] + WINDOW_AFTER
        if not np.isfinite(p[1]) or te > t[-1]:
            continue
        if any(p[1] < tc <= te for tc in event_times):
            continue
        v = at(t, amp, te)
        if not lo < v < hi:
            err(te, f"amp_out {v:.3f} V outside the window 2 us after the pulse at "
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
            err(ts, f"step at {kv['t']} us: {g:.2f} mV/fC")

    n_events = len(cases["trim"]) + len(cases["dropout"])
    expected = len(windows) + 1 + n_events
    figs = [("errors", len(errs)), ("resets_expected", expected),
            ("resets_seen", len(judged) + len(hold_pulses) + (1 if pu else 0))]
    if t_byp0 is not None:
        figs.append(("byp_fall_us", t_byp0 / US))
        if t_open is not None and np.isfinite(t_open):
            before = [f for f in byp_falls if f < t_open]
            figs.append(("byp_margin_us", ((t_open - before[-1]) if before
                                           else (t_open - t_byp0)) / US))
    if np.isfinite(drift_mv):
        figs.append(("drift_mv", drift_mv))
    if margins:
        figs.append(("fullscale_margin_mv", min(margins)))
    if gains:
        figs += [("gain_min_mv_fc", min(gains)), ("gain_max_mv_fc", max(gains))]
    for k in ("trim", "dropout"):
        if cases[k]:
            n = sum(1 for when, _ in errs if any(a <= when < b for a, b in cases[k]))
            figs.append((f"{k}_errors", n))
        if returns[k] and len(returns[k]) == len(cases[k]):
            figs.append((f"{k}_return_mv", max(returns[k])))
    notes = [n for _, n in sorted(errs, key=lambda e: e[0])]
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
    require(w, VECTORS + THRESHOLDS + [IMON, BYP, SUPPLY], path)
    w["time"] = w[next(iter(w))]
    check = read_keyvals(in_dir("trim_check.txt", folder), ("trim_code", "imon_a"))
    imon = trim_check(w, check, events)
    figs, notes = evaluate(events, w, vdd)
    figs += [("trim_imon_ua", imon * 1e6)]
    return figs + [f"# {n}" for n in notes]


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
