"""Tests of measure/function.py on made-up waveforms with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import function as fn  # noqa: E402
from mlib import MeasureError  # noqa: E402

US = 1e-6
VDD = 1.8
SCHEDULE = """\
*@ powerup release=10 ramp=0.182
*@ step t=22 q=1 src=cal reset=no
*@ step t=26 q=20 src=det reset=no
*@ req t=31
*@ step t=35 q=5 src=cal reset=no
*@ step t=45 q=5 src=cal reset=yes
*@ req t=50
*@ holdoff t=50.9 q=30 src=cal
*@ end t=60
"""
GAIN = 17.0   # mV/fC of the made-up circuit
A_SF = 0.93


class Wave:
    """A made-up record: pulses on rst, the hold-off on inhibit, charge steps; the supply
    ramps up in 5 us and byp (the bias not valid) is high until 8 us."""

    def __init__(self, t_end=60.2):
        self.t = np.arange(0, t_end * US, 2e-9)
        self.sup = np.minimum(self.t / (5 * US), 1.0) * VDD
        self.byp_hi = self.t < 8 * US       # byp high where the supply lets it
        self.rst = np.zeros_like(self.t)
        self.inh = np.zeros_like(self.t)
        self.amp = np.full_like(self.t, 0.28)
        self.ramp_mv_us = 0.182
        self.vth_lo = np.full_like(self.t, 0.22)
        self.vth_hi = np.full_like(self.t, 0.78)
        self.imon = np.full_like(self.t, 10.02e-6)
        self.imon_trim = 10.02e-6          # imon of the trim search's copy

    def pulse(self, t0, width=500e-9, holdoff=1 * US):
        self.rst[(self.t >= t0) & (self.t < t0 + width)] = VDD
        self.inh[(self.t >= t0) & (self.t < t0 + width + holdoff)] = VDD
        # a reset brings amp_out back to its baseline
        self.amp[self.t >= t0 + width] = 0.28

    def step(self, t0, q_fc, gain=GAIN):
        self.amp[self.t >= t0] += q_fc * gain / A_SF * 1e-3

    def hold(self, t_rise, t_fall, open_after=0.575e-6, latency=5e-9):
        """byp high from t_rise to t_fall (the bias not valid), the switch closed from
        `latency` after its rise to `open_after` after its fall, then the hold-off."""
        self.byp_hi[(self.t >= t_rise) & (self.t < t_fall)] = True
        sel = (self.t >= t_rise + latency) & (self.t < t_fall + open_after)
        self.rst[sel] = VDD
        self.inh[(self.t >= t_rise + latency) & (self.t < t_fall + open_after + 1 * US)] = VDD
        self.amp[self.t >= t_fall + open_after] = 0.28

    def dropout(self, t0, off):
        """The supply falls in 1 us at t0, is off for `off`, ramps back in 5 us."""
        t = self.t
        f = np.interp(t, [0, t0, t0 + 1 * US, t0 + 1 * US + off, t0 + 6 * US + off],
                      [1, 1, 0, 0, 1])
        sel = t >= t0
        self.sup[sel] = (f * VDD)[sel]

    def write(self, folder, drop=()):
        amp = self.amp + self.ramp_mv_us * 1e-3 * self.t / US
        far = 0.75 + A_SF * (amp - 0.28)
        byp = np.where(self.byp_hi, self.sup, 0.0)
        cols = {"time": self.t, "v(rst)": self.rst, "v(inhibit)": self.inh,
                "v(amp_out)": amp, "v(far)": far, "v(above)": 0 * amp, "v(below)": 0 * amp,
                "v(vth_hi)": self.vth_hi, "v(vth_lo)": self.vth_lo, "i(vimon)": self.imon,
                "v(xdut.byp)": byp, "v(vdd)": self.sup}
        for name in drop:
            del cols[name]
        with open(os.path.join(folder, "function.txt"), "w") as fh:
            fh.write(" ".join(cols) + "\n")
            for row in zip(*cols.values()):
                fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")


    def write_check(self, folder):
        with open(os.path.join(folder, "trim_check.txt"), "w") as fh:
            fh.write(f"trim_code = 18\nimon_a = {self.imon_trim!r}\n")


def good(gain_1fc=GAIN, gain_5fc=GAIN):
    """The schedule's record with every reset in place; the 1 fC step and the first
    5 fC step are given the gains asked for."""
    w = Wave()
    # power-up: held high until 10.6 us
    w.rst[w.t < 10.6 * US] = VDD
    w.inh[w.t < 11.6 * US] = VDD
    w.step(22 * US, 1, gain=gain_1fc)
    w.step(26 * US, 20)
    w.pulse(31.1 * US)
    w.step(35 * US, 5, gain=gain_5fc)
    w.step(45 * US, 5)
    w.pulse(45.15 * US)
    w.pulse(50.1 * US)
    w.step(50.9 * US, 30)
    w.pulse(51.65 * US)
    return w


def run(folder, w, schedule=SCHEDULE):
    w.write(folder)
    w.write_check(folder)
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as fh:
        fh.write("title\n" + schedule)
    figs = fn.compute([deck, "--vdd", str(VDD)], folder=str(folder))
    return {f[0]: f[1] for f in figs if not isinstance(f, str)}, \
        [f for f in figs if isinstance(f, str)]


def test_good_record_has_no_error(tmp_path):
    f, notes = run(tmp_path, good())
    assert f["errors"] == 0, notes
    assert f["resets_seen"] == f["resets_expected"] == 5
    # byp falls at 8 us (its rise, with the supply, is at 2.5 us), the switch opens at 10.6
    assert f["byp_fall_us"] == pytest.approx(8.0, abs=0.003)
    assert f["byp_margin_us"] == pytest.approx(2.6, abs=0.003)
    assert "trim_errors" not in f and "dropout_return_mv" not in f
    assert f["gain_min_mv_fc"] == pytest.approx(GAIN, rel=0.01)
    assert abs(f["drift_mv"]) < 0.05
    # amp_out after 1 + 20 fC: 0.28 + 21 x 17.0 / 0.93 mV, plus the leakage ramp to 27.9 us
    peak = 0.28 + 21 * GAIN / A_SF * 1e-3 + 0.182e-3 * 27.9
    assert f["fullscale_margin_mv"] == pytest.approx((0.78 - peak) * 1e3, abs=0.05)


def test_window_is_read_from_the_record(tmp_path):
    # vth_hi 0.70 V in the record: the margin of the 20 fC step falls by 80 mV, and
    # amp_out after the 30 fC hold-off step's reset is still inside (0.28 V)
    w = good()
    w.vth_hi[:] = 0.70
    f, notes = run(tmp_path, w)
    peak = 0.28 + 21 * GAIN / A_SF * 1e-3 + 0.182e-3 * 27.9
    assert f["fullscale_margin_mv"] == pytest.approx((0.70 - peak) * 1e3, abs=0.05)
    # vth_lo 0.30 V, above the 0.28 V baseline: every output after a reset is outside
    w = good()
    w.vth_lo[:] = 0.30
    f, notes = run(tmp_path, w)
    assert any("outside the window" in n for n in notes)


def test_window_ignores_kickback_glitches(tmp_path):
    # 12 mV for 100 ns at each comparator edge: the window stays 0.22 / 0.78 V
    w = good()
    for t0 in (31.1, 45.15, 51.65):
        sel = (w.t >= t0 * US) & (w.t < t0 * US + 100e-9)
        w.vth_hi[sel] += 0.012
        w.vth_lo[sel] -= 0.012
    f, notes = run(tmp_path, w)
    assert f["errors"] == 0, notes
    peak = 0.28 + 21 * GAIN / A_SF * 1e-3 + 0.182e-3 * 27.9
    assert f["fullscale_margin_mv"] == pytest.approx((0.78 - peak) * 1e3, abs=0.05)


def test_window_lines_and_bad_thresholds_fail(tmp_path):
    # a schedule line that repeats the thresholds is no longer read: it fails
    with pytest.raises(MeasureError):
        run(tmp_path, good(), schedule="*@ window lo=0.22 hi=0.78\n" + SCHEDULE)
    w = good()                               # a threshold that moves is no threshold
    w.vth_hi[w.t > 30 * US] = 0.77
    with pytest.raises(MeasureError):
        run(tmp_path, w)
    w = good()                               # turned round
    w.vth_lo, w.vth_hi = w.vth_hi.copy(), w.vth_lo.copy()
    with pytest.raises(MeasureError):
        run(tmp_path, w)
    w = good()                               # a threshold column missing
    w.write(tmp_path)
    lines = (tmp_path / "function.txt").read_text().splitlines()
    cut = [" ".join(ln.split()[:8] + ln.split()[9:]) for ln in lines]     # v(vth_lo) out
    assert "v(vth_lo)" not in cut[0]
    (tmp_path / "function.txt").write_text("\n".join(cut) + "\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + SCHEDULE)
    with pytest.raises(MeasureError):
        fn.compute([str(deck), "--vdd", "1.8"], folder=str(tmp_path))


def test_trim_copy_must_match_the_transient(tmp_path):
    f, _ = run(tmp_path, good())
    assert f["trim_imon_ua"] == pytest.approx(10.02, abs=1e-6)
    for ref in (10.02e-6 * 1.004, 10.02e-6 / 1.004):     # 0.4 % off, both ways
        w = good()
        w.imon_trim = ref
        with pytest.raises(MeasureError):
            run(tmp_path, w)
    w = good()
    w.imon_trim = 10.02e-6 * 1.002                        # 0.2 %: the same circuit
    f, _ = run(tmp_path, w)
    assert f["errors"] == 0


def test_trim_check_missing_fails(tmp_path):
    w = good()
    w.write(tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + SCHEDULE)
    with pytest.raises(MeasureError):
        fn.compute([str(deck), "--vdd", "1.8"], folder=str(tmp_path))


def test_missing_reset_counts(tmp_path):
    w = good()
    w.rst[(w.t > 51 * US)] = 0          # the hold-off refire never comes
    f, notes = run(tmp_path, w)
    assert f["errors"] >= 1 and any("missing reset" in n for n in notes)


def test_extra_reset_counts(tmp_path):
    w = good()
    w.pulse(23 * US)                     # after the 1 fC step: must not reset
    f, notes = run(tmp_path, w)
    assert any("extra reset" in n for n in notes)
    assert f["errors"] >= 1


def test_pulse_length_counts(tmp_path):
    w = good()
    w.rst[(w.t >= 31.6 * US) & (w.t < 31.65 * US)] = VDD   # 550 ns instead of 500
    f, notes = run(tmp_path, w)
    assert f["errors"] == 1 and "lasts 550" in " ".join(notes)


@pytest.mark.parametrize("gain,bad", [(GAIN, False), (GAIN * 2, True), (GAIN / 2, True),
                                      (-GAIN, True)])
def test_gain_factor_two_and_sign(tmp_path, gain, bad):
    w = good(gain, gain)
    f, notes = run(tmp_path, w)
    assert (f["errors"] == 2) if bad else (f["errors"] == 0), notes


@pytest.mark.parametrize("first,second", [(1.0, 2.5), (2.5, 1.0)])
def test_gain_extremes_in_both_orders(tmp_path, first, second):
    w = good(GAIN * first / 2, GAIN * second / 2)
    f, _ = run(tmp_path, w)
    assert f["gain_min_mv_fc"] == pytest.approx(GAIN / 2, rel=0.01)
    assert f["gain_max_mv_fc"] == pytest.approx(GAIN * 1.25, rel=0.01)
    assert f["errors"] == 1


def test_fullscale_step_that_resets_counts(tmp_path):
    """A 20 fC step whose output crosses vth_hi and resets: margin negative, extra reset."""
    w = good()
    w.step(26 * US, 20)                  # twice as large: amp_out reaches about 1.0 V
    w.pulse(26.15 * US)
    f, notes = run(tmp_path, w)
    assert f["fullscale_margin_mv"] < 0
    assert any("extra reset" in n for n in notes)


def test_power_up_drift_counts(tmp_path):
    w = good()
    w.amp[(w.t > 11.1 * US) & (w.t < 22 * US)] += np.linspace(
        0, 2e-3, np.count_nonzero((w.t > 11.1 * US) & (w.t < 22 * US)))
    f, notes = run(tmp_path, w)
    assert f["errors"] >= 1 and any("drifts" in n for n in notes)


def test_output_outside_window_counts(tmp_path):
    w = good()
    w.amp[(w.t > 31.6 * US) & (w.t < 34 * US)] = 0.9   # stuck above vth_hi after a reset
    f, notes = run(tmp_path, w)
    assert any("outside the window" in n for n in notes)


def test_missing_and_garbled_inputs_fail(tmp_path):
    w = good()
    with pytest.raises(MeasureError):
        fn.compute([str(tmp_path / "nodeck.sp"), "--vdd", "1.8"], folder=str(tmp_path))
    with pytest.raises(MeasureError):
        run(tmp_path, w, schedule=SCHEDULE.replace("*@ end t=60\n", ""))
    with pytest.raises(MeasureError):
        run(tmp_path, w, schedule=SCHEDULE.replace("q=1 ", "q=one "))
    w.write(tmp_path)
    txt = (tmp_path / "function.txt").read_text().splitlines()
    (tmp_path / "function.txt").write_text("\n".join(txt[:1000]) + "\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + SCHEDULE)
    with pytest.raises(MeasureError):      # record ends before the schedule
        fn.compute([str(deck), "--vdd", "1.8"], folder=str(tmp_path))


def test_command_line_fails_without_record(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + SCHEDULE)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "function.py"),
                        str(deck), "--vdd", "1.8"], cwd=tmp_path, capture_output=True,
                       text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode != 0 and "errors" not in p.stdout


# ---- the bias hold (byp as a hold of the controller): power-up, trim write, drop-out
SCHEDULE_HOLD = """\
*@ powerup release=2 ramp=0
*@ req t=20
*@ trim t=25
*@ dropout t=35 off=10 ramp=5
*@ end t=60
"""
OPEN_AFTER = 0.575e-6        # one full pulse after byp falls: 11.5 clocks


def hold_record(trim_mv=3.0, drop_mv=-4.0, bias_hold=True, trim_open=OPEN_AFTER):
    """rst_n released at 2 us while byp is high (to 8 us); a request at 20 us; a trim write
    at 25 us (imon +3.1 %, byp high 25.1-30 us); a drop-out from 35 us (off 36-46 us, back
    in 5 us, the IP powered from 50.5 us), byp high from 35.2 us until 56 us. amp_out
    comes back trim_mv and drop_mv off its baseline after the two holds.  Without
    bias_hold, the switch follows rst_n and requests only (the controller before R9)."""
    w = Wave(t_end=60.2)
    w.ramp_mv_us = 0.0
    w.dropout(35 * US, 10 * US)
    w.imon[w.t >= 25.05 * US] *= 1.031
    w.byp_hi[(w.t >= 25.1 * US) & (w.t < 30 * US)] = True
    w.byp_hi[(w.t >= 35.2 * US) & (w.t < 56 * US)] = True
    if bias_hold:
        w.rst[w.t < 8 * US + OPEN_AFTER] = VDD
        w.inh[w.t < 9 * US + OPEN_AFTER] = VDD
        w.pulse(20.1 * US)
        w.hold(25.1 * US, 30 * US, open_after=trim_open)
        # the drop: closed while byp reads high, open 0.6 us after the supply is under
        # vdd/2; closed again from 48.5 us (vdd/2 on the ramp) until one pulse after 56 us
        w.rst[(w.t >= 35.21 * US) & (w.t < 36.1 * US)] = VDD
        w.hold(48.5 * US, 56 * US)
    else:
        w.rst[w.t < 2 * US + OPEN_AFTER] = VDD
        w.inh[w.t < 3 * US + OPEN_AFTER] = VDD
        w.pulse(20.1 * US)
    w.amp[w.t >= 30 * US + trim_open] = 0.28 + trim_mv * 1e-3
    w.amp[w.t >= 56 * US + OPEN_AFTER] = 0.28 + drop_mv * 1e-3
    return w


def test_hold_record_known_answers(tmp_path):
    f, notes = run(tmp_path, hold_record(), schedule=SCHEDULE_HOLD)
    assert f["errors"] == 0, notes
    assert f["trim_errors"] == 0 and f["dropout_errors"] == 0
    assert f["resets_seen"] == f["resets_expected"] == 4
    assert f["byp_fall_us"] == pytest.approx(8.0, abs=0.003)
    assert f["byp_margin_us"] == pytest.approx(0.575, abs=0.003)
    assert f["trim_return_mv"] == pytest.approx(3.0, abs=0.01)
    assert f["dropout_return_mv"] == pytest.approx(4.0, abs=0.01)      # |-4 mV|
    # the trim copy's imon is read before the write (after it, imon is 3.1 % up)
    assert f["trim_imon_ua"] == pytest.approx(10.02, abs=1e-6)


@pytest.mark.parametrize("trim_mv,drop_mv", [(6.0, 1.0), (1.0, 6.0), (-6.0, 0.5)])
def test_hold_returns_in_both_orders_and_signs(tmp_path, trim_mv, drop_mv):
    f, notes = run(tmp_path, hold_record(trim_mv, drop_mv), schedule=SCHEDULE_HOLD)
    assert f["trim_return_mv"] == pytest.approx(abs(trim_mv), abs=0.01)
    assert f["dropout_return_mv"] == pytest.approx(abs(drop_mv), abs=0.01)


def test_controller_without_the_bias_hold_fails(tmp_path):
    # the switch opens 0.575 us after rst_n's release, 5.4 us before byp falls; a trim
    # write and a drop-out leave the reset open
    f, notes = run(tmp_path, hold_record(bias_hold=False), schedule=SCHEDULE_HOLD)
    assert f["byp_margin_us"] == pytest.approx(2.575 - 8.0, abs=0.003)
    assert any("switch open while byp is high" in n for n in notes)
    assert f["trim_errors"] >= 1 and f["dropout_errors"] >= 1
    assert "trim_return_mv" not in f and "dropout_return_mv" not in f


def test_hold_too_short_counts_in_its_case(tmp_path):
    # the switch opens 0.2 us after byp falls after the trim write: not one full pulse
    f, notes = run(tmp_path, hold_record(trim_open=0.2e-6), schedule=SCHEDULE_HOLD)
    assert f["trim_errors"] == 1 and f["dropout_errors"] == 0, notes
    assert "0.200 us after byp fell" in " ".join(notes)


def test_extra_reset_after_the_dropout_counts_there(tmp_path):
    w = hold_record()
    w.pulse(58 * US)
    f, notes = run(tmp_path, w, schedule=SCHEDULE_HOLD)
    assert f["dropout_errors"] == 1 and f["trim_errors"] == 0, notes
    at = [float(n.split()[-2]) for n in notes if "extra reset at" in n]
    assert len(at) == 1 and at[0] == pytest.approx(58.0, abs=0.005)


def test_byp_that_never_falls_gives_no_margin(tmp_path):
    w = hold_record()
    w.byp_hi[:] = True
    f, notes = run(tmp_path, w, schedule=SCHEDULE_HOLD)
    assert "byp_margin_us" not in f and f["errors"] >= 1
    assert any("byp never falls" in n for n in notes)


def test_hold_record_not_the_schedule_fails(tmp_path):
    w = hold_record()
    w.imon[:] = 10.02e-6                    # no trim write in the record
    with pytest.raises(MeasureError):
        run(tmp_path, w, schedule=SCHEDULE_HOLD)
    w = hold_record()
    w.sup[w.t >= 30 * US] = VDD             # no drop-out in the record
    with pytest.raises(MeasureError):
        run(tmp_path, w, schedule=SCHEDULE_HOLD)
    for bad in ("*@ dropout t=35 off=10 ramp=5\n", "*@ trim t=25\n"):
        garbled = SCHEDULE_HOLD.replace(bad, bad.replace(" ramp=5", "").replace("t=25", ""))
        with pytest.raises(MeasureError):
            run(tmp_path, hold_record(), schedule=garbled)


@pytest.mark.parametrize("column", ["v(xdut.byp)", "v(vdd)"])
def test_hold_columns_missing_fail(tmp_path, column):
    w = hold_record()
    w.write(tmp_path, drop=(column,))
    w.write_check(tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + SCHEDULE_HOLD)
    with pytest.raises(MeasureError):
        fn.compute([str(deck), "--vdd", "1.8"], folder=str(tmp_path))
