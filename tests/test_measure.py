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
            k, v = ln.split(" = ")
            out[k.strip()] = float(v)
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
    kv = dict(amp_out_op=0.92, amp_out_baseline=0.90, diode_current=-10e-12)
    kv.update(checks)
    write_kv(folder / "checks.txt", **kv)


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
    assert "note: estimate from .noise" in p.stdout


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


def test_enc_groups_both_orders(tmp_path):
    i_n, expect = shot_enc()
    z = integrator(50e-15)
    tot = i_n * np.abs(z)
    big, small = tot * np.sqrt(0.8), tot * np.sqrt(0.2)
    for d1, d2 in ((big, small), (small, big)):
        enc_case(tmp_path, tot, z, devices={"m.xcsa.xm1.msky130_fd_pr__nfet_01v8": d1,
                                            "r.xcsa.rf": d2,
                                            "r.xcsa.rf_thermal": d2})
        p = run("enc.py", tmp_path, "--group", "input=xm1", "--group", "feedback=rf")
        assert p.returncode == 0, p.stderr
        fg = figures(p.stdout)
        assert fg["enc_group_input_e"] == pytest.approx(
            expect * np.sqrt(0.8 if d1 is big else 0.2), rel=0.02)
        assert fg["enc_group_feedback_e"] == pytest.approx(
            expect * np.sqrt(0.2 if d1 is big else 0.8), rel=0.02)
        assert fg["enc_devices_e"] == pytest.approx(expect, rel=0.02)
    # default grouping by device type
    p = run("enc.py", tmp_path)
    assert {"enc_group_mos_e", "enc_group_res_e"} <= set(figures(p.stdout))


def test_enc_double_counted_devices_fail(tmp_path):
    i_n, _ = shot_enc()
    z = integrator(50e-15)
    tot = i_n * np.abs(z)
    enc_case(tmp_path, tot, z, devices={"r1": tot, "r2": tot})
    assert_fails(run("enc.py", tmp_path))


@pytest.mark.parametrize("checks", [
    dict(amp_out_op=1.79),                      # railed
    dict(amp_out_op=0.0),                       # railed low
    dict(amp_out_op=0.951),                     # 51 mV off
    dict(diode_current=10.2e-12),
    dict(diode_current=-9.8e-12),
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
    enc_case(tmp_path, i_n * np.abs(z), z, amp_out_op=0.949, diode_current=10.09e-12)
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


def lin_case(folder, q, v):
    write_wrdata(folder / "linearity.txt", ["charge_fc", "out_v"], [q, v])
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
    inl, _, _ = linearity.linearity(q, a * q + b * q ** 2)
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


def test_linearity_soft_compression_threshold():
    # 1% deviation threshold: a point 0.9% low counts, the next 1.2% low stops.
    v = 0.018 * QS
    v[QS == 24] *= 0.991
    v[QS == 26] *= 0.988
    _, swing, _ = linearity.linearity(QS, v)
    assert swing == pytest.approx(0.018 * 24 * 0.991, rel=1e-9)


def test_linearity_negative_sign_fails(tmp_path):
    assert_fails(lin_case(tmp_path, QS, -0.018 * QS))
    assert_fails(lin_case(tmp_path, -QS, 0.018 * QS))


def test_linearity_missing_and_short(tmp_path):
    assert_fails(run("linearity.py", tmp_path))
    assert_fails(lin_case(tmp_path, QS[QS <= 10], 0.018 * QS[QS <= 10]))


# ---------------------------------------------------------------- rise
T = np.linspace(0, 4e-6, 40001)
T_STEP = 0.5e-6


def step(tau, amp, t=T):
    return 0.9 + amp * np.where(t >= T_STEP, 1 - np.exp(-(t - T_STEP) / tau), 0.0)


def rise_case(folder, vs, vl):
    write_wrdata(folder / "rise.txt", ["time", "v_small", "v_large"], [T, vs, vl])
    write_kv(folder / "rise_info.txt", t_step=T_STEP)
    return run("rise.py", folder)


def test_rise_exponential_known_answer():
    tau = 30e-9
    assert rise.rise_time(T, step(tau, 0.036), T_STEP) == pytest.approx(tau * np.log(9), rel=0.005)


@pytest.mark.parametrize("slow", ["v_small", "v_large"])
def test_rise_worse_of_two_both_orders(tmp_path, slow):
    fast, slo = 20e-9, 40e-9
    vs = step(slo if slow == "v_small" else fast, 0.036)
    vl = step(slo if slow == "v_large" else fast, 0.36)
    p = rise_case(tmp_path, vs, vl)
    assert p.returncode == 0, p.stderr
    assert figures(p.stdout)["rise_ns"] == pytest.approx(slo * np.log(9) * 1e9, rel=0.005)


def test_rise_falling_step_fails(tmp_path):
    assert_fails(rise_case(tmp_path, step(20e-9, 0.036), step(20e-9, -0.36)))


def test_rise_missing_inputs_fail(tmp_path):
    assert_fails(run("rise.py", tmp_path))
    rise_case(tmp_path, step(20e-9, 0.036), step(20e-9, 0.36))
    (tmp_path / "rise_info.txt").unlink()
    assert_fails(run("rise.py", tmp_path))


# ---------------------------------------------------------------- reset
T_OPEN = 1e-6
TR = np.arange(0, T_OPEN + 12e-6, 2e-9)


def reset_wave(closed, pedestal, slope, transient):
    after = TR >= T_OPEN
    v = np.full_like(TR, closed)
    v[after] = closed + pedestal + slope * (TR[after] - T_OPEN) + transient(TR[after] - T_OPEN)
    return v


def reset_case(folder, t, v):
    write_wrdata(folder / "reset.txt", ["time", "v_out"], [t, v])
    write_kv(folder / "reset_info.txt", t_open=T_OPEN)
    return run("reset.py", folder)


def test_reset_exponential_known_answer(tmp_path):
    a, tau = 0.1, 0.3e-6
    v = reset_wave(0.9, 0.0, 0.0, lambda x: a * np.exp(-x / tau))
    p = reset_case(tmp_path, TR, v)
    assert p.returncode == 0, p.stderr
    fg = figures(p.stdout)
    assert fg["settle_us"] == pytest.approx(tau * np.log(a / 5e-3) * 1e6, rel=0.005)
    assert fg["pedestal_mv"] == pytest.approx(0, abs=1e-6)


def test_reset_ringing_known_answer():
    a, tau, fr = 0.1, 0.4e-6, 3e6
    ring = lambda x: a * np.exp(-x / tau) * np.cos(2 * np.pi * fr * x)   # noqa: E731
    settle, _ = reset.reset_figures(TR, reset_wave(0.9, 0.0, 0.0, ring), T_OPEN)
    x = np.arange(0, 5e-6, 1e-12)                                        # brute force
    expect = x[np.nonzero(np.abs(ring(x)) > 5e-3)[0][-1]]
    assert settle == pytest.approx(expect, abs=3e-9)


@pytest.mark.parametrize("pedestal", [0.012, -0.012])
def test_reset_pedestal_with_leakage_slope(pedestal):
    slope = 2e3        # V/s = 2 mV/us of leakage after opening
    v = reset_wave(0.9, pedestal, slope, lambda x: 0.05 * np.exp(-x / 0.2e-6))
    settle, ped = reset.reset_figures(TR, v, T_OPEN)
    assert ped == pytest.approx(abs(pedestal), rel=1e-3)
    assert settle == pytest.approx(0.2e-6 * np.log(10), rel=0.01)


def test_reset_window_too_short_fails(tmp_path):
    keep = TR <= T_OPEN + 8e-6
    v = reset_wave(0.9, 0.01, 0.0, lambda x: 0 * x)
    assert_fails(reset_case(tmp_path, TR[keep], v[keep]))


def test_reset_never_settles_fails():
    v = reset_wave(0.9, 0.0, 0.0, lambda x: 0.02 * np.cos(2 * np.pi * 1e6 * x))
    with pytest.raises(mlib.MeasureError):
        reset.reset_figures(TR, v, T_OPEN)


def test_reset_missing_fails(tmp_path):
    assert_fails(run("reset.py", tmp_path))
