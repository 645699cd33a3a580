"""Tests of the measurement scripts in measure/: known answers, both orders of
every worst-case pick, and inputs that must fail without a figure."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "measure")
sys.path.insert(0, MEASURE)

import enc  # noqa: E402
import linearity  # noqa: E402
import mlib  # noqa: E402
import reset  # noqa: E402
import rise  # noqa: E402

Q = 1.602e-19
TAU = 1e-6
E = 2.718


# ---------------------------------------------------------------- helpers
def write_wrdata(path, names, columns):
    """Write as ngspice wrdata does: one header of names, a complex vector as
    two columns (real, imag) with its name given twice."""
    head, cols = [], []
    for n, c in zip(names, columns):
        c = np.asarray(c)
        if np.iscomplexobj(c):
            head += [n, n]
            cols += [c.real, c.imag]
        else:
            head.append(n)
            cols.append(c)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{h:<15}" for h in head) + "\n")
        for row in zip(*cols):
            fh.write(" " + " ".join(f"{x: .8e}" for x in row) + "\n")


def write_kv(path, **kv):
    with open(path, "w") as fh:
        for k, v in kv.items():
            fh.write(f"{k} = {v}\n")


def run(script, folder, *args, env=None):
    e = dict(os.environ, SIGNOFF_DIR=str(folder))
    if env:
        e.update(env)
    p = subprocess.run([sys.executable, os.path.join(MEASURE, script), *args],
                       capture_output=True, text=True, env=e, timeout=300)
    return p


def figures(stdout):
    out = {}
    for ln in stdout.splitlines():
        if " = " in ln and not ln.startswith("note:"):
            k, v = ln.split(" = ", 1)
            out[k.strip()] = float(v.split()[0])
    return out


def assert_fails(p):
    assert p.returncode != 0
    assert figures(p.stdout) == {}, p.stdout
    assert p.stderr.strip().startswith("error:")


# ---------------------------------------------------------------- reader
def test_reader_complex_and_real(tmp_path):
    f = np.array([1.0, 10.0])
    write_wrdata(tmp_path / "a.txt", ["frequency", "v(out)", "x"],
                 [f, np.array([1 + 2j, 3 - 4j]), np.array([5.0, 6.0])])
    d = mlib.read_wrdata(str(tmp_path / "a.txt"))
    assert list(d) == ["frequency", "v(out)", "x"]
    assert d["v(out)"][1] == 3 - 4j and d["x"][0] == 5.0


def test_reader_complex_named_once(tmp_path):
    (tmp_path / "a.txt").write_text("frequency v(out)\n1 2 3\n10 4 5\n")
    with pytest.raises(mlib.MeasureError):
        mlib.read_wrdata(str(tmp_path / "a.txt"))
    d = mlib.read_wrdata(str(tmp_path / "a.txt"), complex_names=("v(out)",))
    assert d["v(out)"][1] == 4 + 5j


@pytest.mark.parametrize("text", [
    "", "   \n", "time v\n", "time v\n0 1\n1 nan\n", "time v\n0 1\n1 x\n",
    "time v\n0 1\n1 2 3\n", "time v\n0 1\n0 2\n", "1 2\n3 4\n", "time v\n0 1\n1 inf\n"])
def test_reader_rejects_garbage(tmp_path, text):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(mlib.MeasureError):
        mlib.read_wrdata(str(tmp_path / "a.txt"))


def test_reader_drops_the_repeated_scale_of_wrdata_all(tmp_path):
    # `wrdata FILE all` writes a real scale twice; the copy is dropped only if identical
    (tmp_path / "a.txt").write_text("frequency frequency onoise_spectrum\n"
                                    "1 1 2e-9\n10 10 3e-9\n")
    d = mlib.read_wrdata(str(tmp_path / "a.txt"))
    assert list(d) == ["frequency", "onoise_spectrum"]
    assert d["onoise_spectrum"][1] == 3e-9
    (tmp_path / "b.txt").write_text("frequency frequency onoise_spectrum\n"
                                    "1 1 2e-9\n10 11 3e-9\n")
    with pytest.raises(mlib.MeasureError):
        mlib.read_wrdata(str(tmp_path / "b.txt"))


def test_reader_missing_file(tmp_path):
    with pytest.raises(mlib.MeasureError):
        mlib.read_wrdata(str(tmp_path / "none.txt"))


def test_keyvals(tmp_path):
    write_kv(tmp_path / "k.txt", a="1e-3", b="-2")
    assert mlib.read_keyvals(str(tmp_path / "k.txt"), ("a",)) == {"a": 1e-3, "b": -2}
    with pytest.raises(mlib.MeasureError):
        mlib.read_keyvals(str(tmp_path / "k.txt"), ("c",))
    (tmp_path / "g.txt").write_text("a = 1\na = 2\n")
    with pytest.raises(mlib.MeasureError):
        mlib.read_keyvals(str(tmp_path / "g.txt"))
    (tmp_path / "h.txt").write_text("a: 1\n")
    with pytest.raises(mlib.MeasureError):
        mlib.read_keyvals(str(tmp_path / "h.txt"))


# ---------------------------------------------------------------- enc
F = np.logspace(0, 9, 9 * 30 + 1)   # 1 Hz..1 GHz, 30 points a decade


def integrator(cf):
    return 1 / (2j * np.pi * F * cf)


def enc_case(folder, onoise, z, devices=None, **checks):
    names, cols = ["frequency", "onoise_spectrum"], [F, onoise]
    for n, c in (devices or {}).items():
        names.append("onoise_" + n)
        cols.append(c)
    write_wrdata(folder / "noise.txt", names, cols)
    write_wrdata(folder / "transfer.txt", ["frequency", "v(out)"], [F, z])
    kv = dict(amp_out_op=0.30, amp_out_baseline=0.28, diode_current=-10e-12)
    kv.update(checks)
    write_kv(folder / "checks.txt", **kv)
    (folder / "run.log").write_text(ENC_LOG)


# the shape of an enc run's log: the trim search's .op runs and the baseline .op may fall
# back, the ones after the mark must not
ENC_LOG = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Transient op started\nNote: Transient op finished successfully\n"
           "trim_code = 21\nNote: Transient op started\n"
           "Note: Transient op finished successfully\nNo. of Data Rows : 1\n"
           "enc_meas_op\nNo. of Data Rows : 1\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
           "enc_amp_out_baseline = 0.279569\nenc_amp_out_op = 0.293981\n")


def shot_enc():
    i_n = np.sqrt(2 * Q * 10e-12)
    return i_n, np.sqrt(E ** 2 / 8 * i_n ** 2 * TAU / Q ** 2)


def test_enc_shot_noise_known_answer(tmp_path):
    i_n, expect = shot_enc()
    assert expect == pytest.approx(10.7, abs=0.05)
    z = integrator(50e-15)
    enc_case(tmp_path, i_n * np.abs(z), z)
    p = run("enc.py", tmp_path)
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["enc_e"] == pytest.approx(expect, rel=0.02)
    for ln in p.stdout.splitlines():
        if ln.startswith("enc"):
            assert "e rms, estimate from .noise" in ln, ln


@pytest.mark.parametrize("log", [
    ENC_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n",
    ENC_LOG.replace("enc_meas_op\n", ""),
    ENC_LOG.replace("enc_meas_op\n", "enc_meas_op\nenc_meas_op\n"),
    ENC_LOG.replace("enc_meas_op\n", "echo enc_meas_op done\n"),
    None])
def test_enc_fails_on_a_pseudo_transient_op_or_no_mark(tmp_path, log):
    i_n, _ = shot_enc()
    z = integrator(50e-15)
    enc_case(tmp_path, i_n * np.abs(z), z)
    if log is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(log)
    assert_fails(run("enc.py", tmp_path))


def test_enc_fallback_check_reads_only_after_the_mark():
    mlib.check_no_fallback(ENC_LOG, enc.OP_MARK)     # fallbacks before the mark: accepted
    with pytest.raises(mlib.MeasureError, match="pseudo-transient"):
        mlib.check_no_fallback(ENC_LOG + "Note: Transient op started\n", enc.OP_MARK)


def test_enc_series_noise_known_answer_and_cf_scaling():
    en, ct = 2e-9, 2e-12
    expect = E / np.sqrt(8) * en * ct / np.sqrt(TAU) / Q
    results = {}
    for cf in (50e-15, 100e-15):
        noise = {"frequency": F, "onoise_spectrum": np.full_like(F, en * ct / cf)}
        results[cf] = enc.enc(noise, {"frequency": F, "v(out)": integrator(cf)})[0]
    assert results[50e-15] == pytest.approx(expect, rel=0.02)
    assert results[100e-15] == pytest.approx(expect, rel=0.02)


def test_enc_factor_two_in_cf_moves_enc_by_two():
    # Same output noise, feedback capacitor doubled in the transfer: the signal
    # peak halves, so the ENC doubles.
    i_n, _ = shot_enc()
    onoise = i_n * np.abs(integrator(50e-15))
    a = enc.enc({"frequency": F, "onoise_spectrum": onoise},
                {"frequency": F, "v(out)": integrator(50e-15)})[0]
    b = enc.enc({"frequency": F, "onoise_spectrum": onoise},
                {"frequency": F, "v(out)": integrator(100e-15)})[0]
    assert b / a == pytest.approx(2.0, rel=0.01)


def test_enc_signal_peak_is_q_over_e_cf_and_sign_free():
    cf = 50e-15
    peak, tpk = enc.signal_peak(F, integrator(cf))
    assert peak == pytest.approx(Q / (cf * np.e), rel=0.002)
    assert tpk == pytest.approx(TAU, rel=0.02)
    peak_inv, _ = enc.signal_peak(F, -integrator(cf))   # inverting amplifier
    assert peak_inv == pytest.approx(peak, rel=1e-6)


PAIR = "m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8"    # ngspice: onoise.<MOS>.<gen>
RS = "r.xdut.xcore.xfb.xrst.xrs.rbody"                        # ngspice: onoise_<R>_<gen>


def test_enc_groups_both_orders(tmp_path):
    i_n, expect = shot_enc()
    z = integrator(50e-15)
    tot = i_n * np.abs(z)
    big, small = tot * np.sqrt(0.8), tot * np.sqrt(0.2)
    for d1, d2 in ((big, small), (small, big)):
        # device totals and their generators, in both of ngspice's spellings
        enc_case(tmp_path, tot, z, devices={"." + PAIR: d1, "." + PAIR + ".id": d1,
                                            "_" + RS: d2, "_" + RS + "_thermal": d2})
        p = run("enc.py", tmp_path, "--group", "input=xm1", "--group", "feedback=xrs")
        assert p.returncode == 0, p.stderr
        fg = figures(p.stdout)
        assert fg["enc_group_input_e"] == pytest.approx(
            expect * np.sqrt(0.8 if d1 is big else 0.2), rel=0.02)
        assert fg["enc_group_feedback_e"] == pytest.approx(
            expect * np.sqrt(0.2 if d1 is big else 0.8), rel=0.02)
        assert fg["enc_devices_e"] == pytest.approx(expect, rel=0.02)
        # the IP's own grouping by device path
        fg = figures(run("enc.py", tmp_path).stdout)
        assert fg["enc_group_input_pair_e"] == pytest.approx(
            expect * np.sqrt(0.8 if d1 is big else 0.2), rel=0.02)
        assert fg["enc_group_reset_switch_rs_e"] == pytest.approx(
            expect * np.sqrt(0.2 if d1 is big else 0.8), rel=0.02)


def test_enc_flicker_part_of_a_group(tmp_path):
    i_n, expect = shot_enc()
    z = integrator(50e-15)
    tot = i_n * np.abs(z)
    half = tot * np.sqrt(0.5)
    enc_case(tmp_path, tot, z, devices={"." + PAIR: tot, "." + PAIR + ".1overf": half,
                                        "." + PAIR + ".id": half})
    fg = figures(run("enc.py", tmp_path).stdout)
    assert fg["enc_flicker_input_pair_e"] == pytest.approx(expect * np.sqrt(0.5), rel=0.02)
    assert fg["enc_group_input_pair_e"] == pytest.approx(expect, rel=0.02)
    enc_case(tmp_path, tot, z, devices={"." + PAIR: tot, "." + PAIR + ".1overf": 2 * tot})
    assert_fails(run("enc.py", tmp_path))


def test_enc_default_groups_name_the_blocks():
    names = {PAIR: "input_pair", RS: "reset_switch_rs", "dleak": "detector_leakage",
             "m.xdut.xcore.xamp.xms2.msky130_fd_pr__nfet_01v8": "folding_sinks",
             "m.xdut.xcore.xamp.xmpc1.msky130_fd_pr__pfet_01v8": "cascodes",
             "m.xdut.xcore.xamp.xmc2.msky130_fd_pr__nfet_01v8": "cascodes",
             "m.xdut.xcore.xamp.xmp2.msky130_fd_pr__pfet_01v8": "pmos_load",
             "m.xdut.xcore.xamp.xmt.msky130_fd_pr__pfet_01v8": "tail",
             "m.xdut.xcore.xamp.xmn2.msky130_fd_pr__nfet_01v8": "second_stage",
             "r.xdut.xcore.xamp.xrs2b.rbody": "sink_degeneration",
             "r.xdut.xcore.xamp.xrf3.rbody": "bias_filters",
             "r.xdut.xcore.xamp.xrfs.rhead": "bias_filters",
             "m.xdut.xcore.xamp.xmbn.msky130_fd_pr__nfet_01v8": "amp_local_bias",
             "r.xdut.xbias.xcore.xrcm3.rbody": "vcm",
             "m.xdut.xbias.xcore.xmpass.msky130_fd_pr__pfet_01v8": "master_bias",
             "m.xdut.xsf.xmf.msky130_fd_pr__pfet_01v8_lvt": "follower",
             "r.xcab.r3": "bench_sources_cable", "rvref": "bench_sources_cable",
             "m.xdut.xnew.xm9.msky130_fd_pr__nfet_01v8": "other"}
    got = enc.group_devices(list(names), enc.DEFAULT_GROUPS)
    assert {d: g for g, ds in got.items() for d in ds} == names


def test_enc_missing_device_vector_fails(tmp_path):
    i_n, _ = shot_enc()
    z = integrator(50e-15)
    tot = i_n * np.abs(z)
    enc_case(tmp_path, tot, z, devices={"_r1": tot * np.sqrt(0.5)})
    assert_fails(run("enc.py", tmp_path))


def test_enc_narrow_band_fails():
    i_n, _ = shot_enc()
    keep = (F >= 1e4) & (F <= 1e8)          # 4 decades, misses the low skirt
    z = integrator(50e-15)[keep]
    with pytest.raises(mlib.MeasureError):
        enc.enc({"frequency": F[keep], "onoise_spectrum": i_n * np.abs(z)},
                {"frequency": F[keep], "v(out)": z})


def test_enc_double_counted_devices_fail(tmp_path):
    i_n, _ = shot_enc()
    z = integrator(50e-15)
    tot = i_n * np.abs(z)
    enc_case(tmp_path, tot, z, devices={"r1": tot, "r2": tot})
    assert_fails(run("enc.py", tmp_path))


@pytest.mark.parametrize("checks", [
    dict(amp_out_op=1.79),                      # railed
    dict(amp_out_op=0.0),                       # railed low
    dict(amp_out_op=0.331),                     # 51 mV over the baseline
    dict(amp_out_op=0.229),                     # 51 mV under it
    dict(amp_out_op=0.0, amp_out_baseline=0.0),     # railed with the reset closed too
    dict(amp_out_op=1.79, amp_out_baseline=1.79),
    dict(diode_current=-10.2e-12),
    dict(diode_current=-9.8e-12),
    dict(diode_current=10e-12),                 # forward, or the diode turned round
    dict(diode_current=0.0),
])
def test_enc_bad_operating_point_fails(tmp_path, checks):
    i_n, _ = shot_enc()
    z = integrator(50e-15)
    enc_case(tmp_path, i_n * np.abs(z), z, **checks)
    assert_fails(run("enc.py", tmp_path))


def test_enc_op_within_limits_passes(tmp_path):
    i_n, _ = shot_enc()
    z = integrator(50e-15)
    for op, idio in ((0.329, -10.09e-12), (0.231, -9.91e-12)):
        enc_case(tmp_path, i_n * np.abs(z), z, amp_out_op=op, diode_current=idio)
        assert run("enc.py", tmp_path).returncode == 0


@pytest.mark.parametrize("victim", ["noise.txt", "transfer.txt", "checks.txt"])
def test_enc_missing_or_garbled_input_fails(tmp_path, victim):
    i_n, _ = shot_enc()
    z = integrator(50e-15)
    enc_case(tmp_path, i_n * np.abs(z), z)
    (tmp_path / victim).unlink()
    assert_fails(run("enc.py", tmp_path))
    enc_case(tmp_path, i_n * np.abs(z), z)
    text = (tmp_path / victim).read_text().splitlines()
    text[min(3, len(text) - 1)] += " garbage"
    (tmp_path / victim).write_text("\n".join(text) + "\n")
    assert_fails(run("enc.py", tmp_path))


def test_enc_real_transfer_fails(tmp_path):
    i_n, _ = shot_enc()
    z = integrator(50e-15)
    enc_case(tmp_path, i_n * np.abs(z), z)
    write_wrdata(tmp_path / "transfer.txt", ["frequency", "vm"], [F, np.abs(z)])
    assert_fails(run("enc.py", tmp_path))


# ---------------------------------------------------------------- linearity
QS = np.arange(2.0, 33.0, 2.0)
# the log of a deck that runs the trim search: a trial's fallback before the search's mark is
# not judged; every .op after it converged (gmin stepping included)
TRIM_LOG = ("Note: Starting source stepping\nNote: Transient op started\n"
            "Note: Transient op finished successfully\ntrim_code = 12\ntrim_word_op\n"
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
            "ccal_probe_op\nInitial Transient Solution\n")
TRIM_LOG_FALLBACK = TRIM_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n"


def lin_case(folder, q, v, nominal=None, log=TRIM_LOG):
    if log is not None:
        (folder / "run.log").write_text(log)
    if nominal is None:
        write_wrdata(folder / "linearity.txt", ["charge_fc", "out_v"], [q, v])
    else:
        write_wrdata(folder / "linearity.txt", ["nominal_fc", "charge_fc", "out_v"],
                     [nominal, q, v])
    return run("linearity.py", folder)


def test_linearity_perfect_line(tmp_path):
    p = lin_case(tmp_path, QS, 0.018 * QS + 0.001)
    assert p.returncode == 0, p.stderr
    fg = figures(p.stdout)
    assert fg["inl_pct"] == pytest.approx(0, abs=1e-6)
    assert fg["swing_v"] == pytest.approx(0.018 * 32 + 0.001, rel=1e-6)


def test_linearity_quadratic_bow():
    # v = a q + b q^2 on q = 2k, k = 1..10: the least-squares line of k^2 is
    # 11 k - 22, residual max 12 (k = 1, 10) -> 48 b in volts; line(20 fC)
    # = 20 a + 4 b (110 - 22) = 20 a + 352 b.
    a, b = 0.018, -2e-5
    q = QS[QS <= 20]
    expect = 100 * 48 * abs(b) / (20 * a + 352 * b)
    inl, _, _, _ = linearity.linearity(q, a * q + b * q ** 2)
    assert inl == pytest.approx(expect, rel=1e-6)
    assert expect == pytest.approx(0.272, abs=0.001)


def test_linearity_clipping_swing_and_order(tmp_path):
    v = np.minimum(0.018 * QS, 0.45)          # 24 fC -> 0.432 V still on the line
    v[-1] = 0.018 * 32                         # back on the line after a failure: ignored
    for order in (slice(None), slice(None, None, -1)):
        p = lin_case(tmp_path, QS[order], v[order])
        assert p.returncode == 0, p.stderr
        fg = figures(p.stdout)
        assert fg["swing_v"] == pytest.approx(0.432, rel=1e-6)
        assert fg["inl_pct"] == pytest.approx(0, abs=1e-6)


def test_linearity_swing_band_is_one_percent_of_full_scale():
    # The band is 1 % of the fitted 20 fC output (0.36 V -> 3.6 mV), not of the local
    # value: 24 fC 3.2 mV low counts; 26 fC 4.0 mV low stops, though that is only 0.85 %
    # of its local 0.468 V (a local band would have let it pass).
    v = 0.018 * QS
    v[QS == 24] -= 3.2e-3
    v[QS == 26] -= 4.0e-3
    _, swing, _, edge = linearity.linearity(QS, v)
    assert edge and swing == pytest.approx(0.018 * 24 - 3.2e-3, rel=1e-9)


def test_linearity_small_step_offset_keeps_the_swing():
    # 0.5 mV off at 2 fC is 1.4 % of the local 36 mV but 0.14 % of full scale: the walk
    # goes on to the top, and the swing is a lower bound (no edge found).
    v = 0.018 * QS
    v[QS == 2] += 0.5e-3
    _, swing, _, edge = linearity.linearity(QS, v)
    assert not edge and swing == pytest.approx(0.018 * 32, rel=1e-3)


def test_linearity_selects_by_nominal_and_fits_flowed_charge(tmp_path):
    # flowed charge 3 % under nominal: the fit and the INL use it, the selection does not
    q = QS * 0.97
    v = 0.018 * q
    v[QS == 10] += 1.8e-3                       # 0.5 % of the 20 fC output
    for order in (slice(None), slice(None, None, -1)):
        p = lin_case(tmp_path, q[order], v[order], nominal=QS[order])
        assert p.returncode == 0, p.stderr
        fg = figures(p.stdout)
        # residual of one raised point against the least-squares line over 10 points
        fit = QS <= 20
        sl, ic = np.polyfit(q[fit], v[fit], 1)
        expect = 100 * np.max(np.abs(v[fit] - (sl * q[fit] + ic))) / (sl * 20 + ic)
        assert fg["inl_pct"] == pytest.approx(expect, rel=1e-6)
        assert 0.4 < fg["inl_pct"] < 0.5
        assert fg["lin_gain_mv_fc"] == pytest.approx(18.0, rel=0.01)


def test_linearity_charge_far_from_nominal_fails(tmp_path):
    q = QS.copy()
    q[QS == 12] = 6.0                            # a broken step or swapped column
    assert_fails(lin_case(tmp_path, q, 0.018 * q, nominal=QS))


def test_linearity_negative_sign_fails(tmp_path):
    assert_fails(lin_case(tmp_path, QS, -0.018 * QS))
    assert_fails(lin_case(tmp_path, -QS, 0.018 * QS))
    # a rising cal step: negative charge and excursion, whose ratio alone looks right
    assert_fails(lin_case(tmp_path, -QS, -0.018 * QS, nominal=QS))
    v = 0.018 * QS
    v[QS == 30] = -0.01                          # one step that moved the wrong way
    assert_fails(lin_case(tmp_path, QS, v))


def test_linearity_missing_and_short(tmp_path):
    assert_fails(run("linearity.py", tmp_path))
    assert_fails(lin_case(tmp_path, QS[QS <= 10], 0.018 * QS[QS <= 10]))


# ---------------------------------------------------------------- rise
T = np.linspace(0, 4e-6, 40001)
T_STEP = 0.5e-6


def step(tau, amp, t=T, delay=0.0):
    t0 = T_STEP + delay
    return 0.9 + amp * np.where(t >= t0, 1 - np.exp(-(t - t0) / tau), 0.0)


def rise_case(folder, vs, vl, t=T, log=TRIM_LOG):
    if log is not None:
        (folder / "run.log").write_text(log)
    write_wrdata(folder / "rise_small.txt", ["time", "v_out"], [t, vs])
    write_wrdata(folder / "rise_large.txt", ["time", "v_out"], [t, vl])
    write_kv(folder / "rise_info.txt", t_step=T_STEP)
    return run("rise.py", folder)


def test_rise_exponential_known_answer():
    tau = 30e-9
    r, amp = rise.step_rise(T, step(tau, 0.036), T_STEP)
    assert r == pytest.approx(tau * np.log(9), rel=0.005)
    assert amp == pytest.approx(0.036, rel=1e-3)


def test_rise_timed_from_the_waveform_not_from_t_step():
    # the output starts 100 ns after the source edge: the 10-90 % time is unchanged
    tau = 30e-9
    r, _ = rise.step_rise(T, step(tau, 0.036, delay=100e-9), T_STEP)
    assert r == pytest.approx(tau * np.log(9), rel=0.005)


@pytest.mark.parametrize("slow", ["small", "large"])
def test_rise_worse_of_two_both_orders(tmp_path, slow):
    fast, slo = 20e-9, 40e-9
    vs = step(slo if slow == "small" else fast, 0.036)
    vl = step(slo if slow == "large" else fast, 0.36)
    p = rise_case(tmp_path, vs, vl)
    assert p.returncode == 0, p.stderr
    fg = figures(p.stdout)
    assert fg["rise_ns"] == pytest.approx(slo * np.log(9) * 1e9, rel=0.005)
    assert fg["rise_small_ns"] == pytest.approx(
        (slo if slow == "small" else fast) * np.log(9) * 1e9, rel=0.005)
    assert fg["rise_large_ns"] == pytest.approx(
        (slo if slow == "large" else fast) * np.log(9) * 1e9, rel=0.005)
    assert fg["step_small_mv"] == pytest.approx(36, rel=1e-3)
    assert fg["step_large_mv"] == pytest.approx(360, rel=1e-3)


@pytest.mark.parametrize("which", ["small", "large"])
def test_rise_falling_step_fails(tmp_path, which):
    vs = step(20e-9, -0.036 if which == "small" else 0.036)
    vl = step(20e-9, -0.36 if which == "large" else 0.36)
    assert_fails(rise_case(tmp_path, vs, vl))


def test_rise_swapped_files_fail(tmp_path):
    assert_fails(rise_case(tmp_path, step(20e-9, 0.36), step(20e-9, 0.036)))


def test_rise_record_too_short_fails(tmp_path):
    keep = T <= T_STEP + 1.2e-6
    assert_fails(rise_case(tmp_path, step(20e-9, 0.036)[keep], step(20e-9, 0.36)[keep],
                           t=T[keep]))


@pytest.mark.parametrize("victim", ["rise_small.txt", "rise_large.txt", "rise_info.txt"])
def test_rise_missing_or_garbled_input_fails(tmp_path, victim):
    assert_fails(run("rise.py", tmp_path))
    rise_case(tmp_path, step(20e-9, 0.036), step(20e-9, 0.36))
    assert run("rise.py", tmp_path).returncode == 0
    text = (tmp_path / victim).read_text().splitlines()
    text[min(3, len(text) - 1)] += " garbage"
    (tmp_path / victim).write_text("\n".join(text) + "\n")
    assert_fails(run("rise.py", tmp_path))
    (tmp_path / victim).unlink()
    assert_fails(run("rise.py", tmp_path))


@pytest.mark.parametrize("log", [None, TRIM_LOG_FALLBACK, TRIM_LOG.replace("trim_word_op\n", ""),
                                 TRIM_LOG.replace("trim_word_op", "trim_word_op\ntrim_word_op")])
def test_rise_and_linearity_refuse_a_fallback_op_or_no_mark(tmp_path, log):
    # the same clean waveforms give figures with the clean log (the tests above) and none
    # with a pseudo-transient .op after the trim search's mark, a log without the mark
    # or with two, or no log at all
    (tmp_path / "r").mkdir()
    (tmp_path / "l").mkdir()
    assert_fails(rise_case(tmp_path / "r", step(20e-9, 0.036), step(20e-9, 0.36), log=log))
    assert_fails(lin_case(tmp_path / "l", QS, 0.018 * QS + 0.001, log=log))


# ---------------------------------------------------------------- reset
T_CLOSE = 1.0e-6
T_OPEN = 1.5e-6
TR = np.arange(0, T_OPEN + 12e-6, 2e-9)
# the second case (a signal just past vth_hi) follows the first one's record
T_CLOSE_HI = T_OPEN + 13e-6
T_OPEN_HI = T_CLOSE_HI + 0.5e-6
TR_HI = np.arange(TR[-1] + 2e-9, T_OPEN_HI + 10.5e-6, 2e-9)


def reset_wave(closed, pedestal, slope, transient, signal=0.17, tau_dis=30e-9, t=TR,
               t_close=T_CLOSE, t_open=T_OPEN):
    """signal held before t_close, discharged with tau_dis while closed, then the
    pedestal, the leakage slope and a transient after t_open."""
    v = np.full_like(t, closed + signal)
    on = (t >= t_close) & (t < t_open)
    v[on] = closed + signal * np.exp(-(t[on] - t_close) / tau_dis)
    after = t >= t_open
    x = t[after] - t_open
    v[after] = closed + pedestal + slope * x + transient(x)
    return v


def hi_wave(pedestal=0.0, transient=lambda x: 0 * x, signal=0.48, t=TR_HI):  # noqa: E731
    return reset_wave(0.75, pedestal, 2e2, transient, signal=signal, t=t,
                      t_close=T_CLOSE_HI, t_open=T_OPEN_HI)


# ngspice's log of a clean run: the fallback of a trial .op (before the trim search's mark)
# is not judged; the check .op, the Ccal probe's .op and both transients' converged
RESET_LOG = """Note: Starting source stepping
Note: Transient op started
Note: Transient op finished successfully
trim_code = 16
trim_word_op
Note: Starting true gmin stepping
Note: True gmin stepping completed
ccal_probe_op
Note: Starting source stepping
ccal_probe_ff = 52.52
reset_probe_tran
Initial Transient Solution
reset_cf_ff = 53.16
reset_main_tran
Initial Transient Solution
"""


def reset_case(folder, t, v, t2=TR_HI, v2=None, log=RESET_LOG, **info):
    """The record of both cases: (t, v) for the 10 fC case, (t2, v2) for the one just
    past vth_hi (a clean one unless given), and ngspice's log (none if log is None)."""
    v2 = hi_wave() if v2 is None else v2
    if log is not None:
        (folder / "run.log").write_text(log)
    write_wrdata(folder / "reset.txt", ["time", "v_out"],
                 [np.concatenate([t, t2]), np.concatenate([v, v2])])
    kv = dict(t_close=T_CLOSE, t_open=T_OPEN, t_close_hi=T_CLOSE_HI, t_open_hi=T_OPEN_HI,
              amp_hi_v=0.795, vth_hi_v=0.78)
    kv.update(info)
    write_kv(folder / "reset_info.txt", **kv)
    return run("reset.py", folder)


def test_reset_exponential_known_answer(tmp_path):
    a, tau = 0.1, 0.3e-6
    v = reset_wave(0.75, 0.0, 0.0, lambda x: a * np.exp(-x / tau))
    p = reset_case(tmp_path, TR, v)
    assert p.returncode == 0, p.stderr
    fg = figures(p.stdout)
    expect = tau * np.log(a / 5e-3) * 1e6
    assert fg["settle_10fc_us"] == pytest.approx(expect, rel=0.005)
    assert fg["settle_start_10fc_us"] == pytest.approx(expect + 0.5, rel=0.005)
    assert fg["settle_hi_us"] == 0.0
    assert fg["settle_start_hi_us"] == pytest.approx(0.5, abs=1e-6)
    assert fg["settle_us"] == pytest.approx(expect, rel=0.005)
    assert fg["pedestal_mv"] == pytest.approx(0, abs=1e-3)
    assert fg["signal_10fc_mv"] == pytest.approx(170, rel=1e-3)
    assert fg["signal_hi_mv"] == pytest.approx(480, rel=1e-3)
    assert fg["hi_over_mv"] == pytest.approx(15, abs=1e-6)


@pytest.mark.parametrize("slow", ["10fc", "hi"])
def test_reset_worse_case_in_both_orders(tmp_path, slow):
    # one case settles with 0.6 us and leaves 4 mV of pedestal, the other with 0.2 us
    # and 1 mV: settle_us and pedestal_mv are the slow case's, whichever it is
    def tr(tau):
        return lambda x: 0.1 * np.exp(-x / tau)
    v1 = reset_wave(0.75, 0.004 if slow == "10fc" else 0.001, 2e2,
                    tr(0.6e-6 if slow == "10fc" else 0.2e-6))
    v2 = hi_wave(pedestal=0.001 if slow == "10fc" else 0.004,
                 transient=tr(0.2e-6 if slow == "10fc" else 0.6e-6))
    p = reset_case(tmp_path, TR, v1, v2=v2)
    assert p.returncode == 0, p.stderr
    fg = figures(p.stdout)
    assert fg["settle_us"] == pytest.approx(0.6 * np.log(20), rel=0.005)
    assert fg[f"settle_{slow}_us"] == pytest.approx(0.6 * np.log(20), rel=0.005)
    # (the 0.6 us tail still lifts the 6-10 us line by a few uV)
    assert fg["pedestal_mv"] == pytest.approx(4, abs=0.02)
    other = "hi" if slow == "10fc" else "10fc"
    assert fg[f"settle_{other}_us"] == pytest.approx(0.2 * np.log(20), rel=0.005)
    assert fg[f"pedestal_{other}_mv"] == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("amp_hi", [0.779, 0.78, 0.831])
def test_reset_second_case_not_just_past_vth_hi_fails(tmp_path, amp_hi):
    # under or at vth_hi the controller would not have reset; 51 mV over is not its level
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x)
    assert_fails(reset_case(tmp_path, TR, v, amp_hi_v=amp_hi))


@pytest.mark.parametrize("log", [
    None,                                                         # no log
    RESET_LOG.replace("trim_code = 16\n", ""),                     # trim search unfinished
    RESET_LOG.replace("reset_main_tran\n", ""),                    # main run missing
    RESET_LOG.replace("reset_probe_tran\n", "") + "reset_probe_tran\n",  # out of order
    RESET_LOG.replace("reset_main_tran\n", "reset_main_tran\nNote: Transient op started\n"
                      "Note: Transient op finished successfully\n"),   # main .op fell back
    RESET_LOG.replace("ccal_probe_op\n", "Note: Transient op finished successfully\n"
                      "ccal_probe_op\n"),                          # check .op fell back
    RESET_LOG.replace("ccal_probe_op\n", ""),                      # no Ccal probe mark
    RESET_LOG.replace("reset_probe_tran\n", "reset_probe_tran\n"
                      "Note: Transient op finished successfully\n"),  # probe's .op fell back
    RESET_LOG.replace("ccal_probe_ff", "Note: Transient op started\n"
                      "Note: Transient op finished successfully\nccal_probe_ff"),  # Ccal probe's
    RESET_LOG.replace("trim_word_op\n", ""),                       # no trim search mark
    RESET_LOG.replace("trim_word_op\n", "trim_word_op\ntrim_word_op\n"),   # two marks
])
def test_reset_log_fallback_or_missing_marks_fail(tmp_path, log):
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x)
    assert_fails(reset_case(tmp_path, TR, v, log=log))


def test_reset_log_fallback_before_the_trim_code_is_allowed(tmp_path):
    v = reset_wave(0.75, 0.003, 0.0, lambda x: 0 * x)
    p = reset_case(tmp_path, TR, v)
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["pedestal_10fc_mv"] == pytest.approx(3.0, abs=0.05)


def test_reset_second_case_overlapping_the_first_fails(tmp_path):
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x)
    assert_fails(reset_case(tmp_path, TR, v, t_close_hi=T_OPEN + 9e-6,
                            t_open_hi=T_OPEN + 9.5e-6))


def test_reset_second_case_slow_is_caught(tmp_path):
    # the 10 fC case clean, the second case's output never back within 5 mV
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x)
    v2 = hi_wave(transient=lambda x: 0.02 * np.cos(2 * np.pi * 1e6 * x))
    assert_fails(reset_case(tmp_path, TR, v, v2=v2))


def test_reset_second_record_too_short_fails(tmp_path):
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x)
    keep = TR_HI <= T_OPEN_HI + 8e-6
    assert_fails(reset_case(tmp_path, TR, v, t2=TR_HI[keep], v2=hi_wave()[keep]))


def test_reset_closed_level_is_the_settled_one():
    # the discharge inside the pulse must not bias the closed level: a mean over the
    # whole 500 ns pulse would read 10 mV high here
    v = reset_wave(0.75, 0.003, 0.0, lambda x: 0 * x)
    settle, ped, sig = reset.reset_figures(TR, v, T_CLOSE, T_OPEN)
    assert ped == pytest.approx(0.003, rel=1e-3)
    assert sig == pytest.approx(0.17, rel=1e-3)
    assert settle == 0.0


def test_reset_figures_judge_only_their_own_case():
    # the record of both cases: the first case's figures ignore the second's signal
    t = np.concatenate([TR, TR_HI])
    v = np.concatenate([reset_wave(0.75, 0.002, 0.0, lambda x: 0 * x), hi_wave()])
    settle, ped, sig = reset.reset_figures(t, v, T_CLOSE, T_OPEN)
    assert (settle, ped, sig) == (0.0, pytest.approx(0.002, rel=1e-3),
                                  pytest.approx(0.17, rel=1e-3))
    settle, ped, sig = reset.reset_figures(t, v, T_CLOSE_HI, T_OPEN_HI)
    assert settle == 0.0 and sig == pytest.approx(0.48, rel=1e-3)


def test_reset_ringing_known_answer():
    a, tau, fr = 0.1, 0.4e-6, 3e6
    ring = lambda x: a * np.exp(-x / tau) * np.cos(2 * np.pi * fr * x)   # noqa: E731
    settle, _, _ = reset.reset_figures(TR, reset_wave(0.75, 0.0, 0.0, ring), T_CLOSE, T_OPEN)
    x = np.arange(0, 5e-6, 1e-12)                                        # brute force
    expect = x[np.nonzero(np.abs(ring(x)) > 5e-3)[0][-1]]
    assert settle == pytest.approx(expect, abs=3e-9)


@pytest.mark.parametrize("pedestal", [0.012, -0.012])
def test_reset_pedestal_with_leakage_slope(pedestal):
    slope = 2e2        # V/s = 0.2 mV/us of leakage after opening
    v = reset_wave(0.75, pedestal, slope, lambda x: 0.05 * np.exp(-x / 0.2e-6))
    settle, ped, _ = reset.reset_figures(TR, v, T_CLOSE, T_OPEN)
    assert ped == pytest.approx(abs(pedestal), rel=1e-3)
    assert settle == pytest.approx(0.2e-6 * np.log(10), rel=0.01)


def test_reset_not_settled_while_closed_fails(tmp_path):
    # a discharge of 200 ns still moves the output by mV at the end of the pulse
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x, tau_dis=200e-9)
    assert_fails(reset_case(tmp_path, TR, v))


@pytest.mark.parametrize("signal", [0.0, -0.17])
def test_reset_without_read_charge_signal_fails(tmp_path, signal):
    # no signal to reset, or the signal's sign swapped
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x, signal=signal)
    assert_fails(reset_case(tmp_path, TR, v))


def test_reset_bad_times_fail(tmp_path):
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x)
    assert_fails(reset_case(tmp_path, TR, v, t_close=T_OPEN, t_open=T_CLOSE))  # swapped
    assert_fails(reset_case(tmp_path, TR, v, t_close=T_OPEN - 50e-9))         # pulse too short


def test_reset_window_too_short_fails(tmp_path):
    keep = TR <= T_OPEN + 8e-6
    v = reset_wave(0.75, 0.01, 0.0, lambda x: 0 * x)
    assert_fails(reset_case(tmp_path, TR[keep], v[keep], t2=TR_HI[:0], v2=TR_HI[:0]))


def test_reset_never_settles_fails():
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0.02 * np.cos(2 * np.pi * 1e6 * x))
    with pytest.raises(mlib.MeasureError):
        reset.reset_figures(TR, v, T_CLOSE, T_OPEN)


@pytest.mark.parametrize("victim", ["reset.txt", "reset_info.txt"])
def test_reset_missing_or_garbled_input_fails(tmp_path, victim):
    assert_fails(run("reset.py", tmp_path))
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x)
    assert reset_case(tmp_path, TR, v).returncode == 0
    text = (tmp_path / victim).read_text().splitlines()
    text[min(1, len(text) - 1)] += " garbage"
    (tmp_path / victim).write_text("\n".join(text) + "\n")
    assert_fails(run("reset.py", tmp_path))
    (tmp_path / victim).unlink()
    assert_fails(run("reset.py", tmp_path))


def test_reset_info_missing_the_second_case_fails(tmp_path):
    v = reset_wave(0.75, 0.0, 0.0, lambda x: 0 * x)
    assert reset_case(tmp_path, TR, v).returncode == 0
    lines = [ln for ln in (tmp_path / "reset_info.txt").read_text().splitlines()
             if not ln.startswith("amp_hi_v")]
    (tmp_path / "reset_info.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run("reset.py", tmp_path))