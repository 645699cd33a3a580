"""Tests of the model (model/csa_model.py) and of its bench (model/bench.py): known
answers tight enough to catch a factor of 2, a synthetic core that is exactly the model,
and inputs that must fail without a figure."""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import bench  # noqa: E402
import csa_model as cm  # noqa: E402
import enc  # noqa: E402
import mlib  # noqa: E402

Q = 1.602176634e-19


def near(x, rel=1e-6):
    """pytest.approx by relative error alone: its default absolute tolerance (1e-12)
    would pass any capacitance or noise density."""
    return pytest.approx(x, rel=rel, abs=0)


# ---------------------------------------------------------------- ENC: known spectra
# Hand values, CR-RC with tau = 1 us:
#   white 3 nV/rtHz, C_t 2 pF:  e/sqrt(8) x 3e-9 x 2e-12 / sqrt(1e-6) / q = 35.99 e
#   1/f A_f = 1e-12 V^2, C_t 2 pF:  e x 2e-12 x sqrt(0.5e-12) / q = 23.99 e
#   shot 2 q x 10 pA:  e x sqrt(2 q 10e-12 x 1e-6 / 8) / q = 10.74 e
@pytest.mark.parametrize("ew, af, il, known", [
    (3e-9, 0.0, 0.0, 35.99),
    (0.0, 1e-12, 0.0, 23.99),
    (0.0, 0.0, 10e-12, 10.74),
])
def test_enc_known_spectra_against_closed_forms(ew, af, il, known):
    ct, tau = 2e-12, 1e-6
    integral = cm.enc_terms(ct, ew, af, tau, il)["total"]
    closed = cm.enc_closed_form(ct, ew, af, tau, il)["total"]
    assert integral == near(known, rel=2e-3)
    assert closed == near(known, rel=2e-3)


# The amplifier's own current, i_a^2 = i_aw^2 + (2 pi f)^2 (q_aw^2 + B_a/f), by hand, 1 us:
#   white 2.5 fA/rtHz:  e x sqrt(6.25e-30 x 1e-6 / 8) / q = 15.00 e
#   white charge 4e-21 C/rtHz:  e x 4e-21 / sqrt(8e-6) / q = 23.99 e
#   1/f charge B_a = 8e-37 C^2:  e x sqrt(8e-37 / 2) / q = 10.73 e
# A factor of 2 in any closed form or in the PSD (tau/4, 4 tau, B_a, 2 pi f) is off by
# 41 % or more.
@pytest.mark.parametrize("iaw, qaw, ba, key, known", [
    (2.5e-15, 0.0, 0.0, "amp_white", 15.00),
    (0.0, 4e-21, 0.0, "amp_charge", 23.99),
    (0.0, 0.0, 8e-37, "amp_flicker", 10.73),
])
def test_amplifier_current_terms_against_closed_forms(iaw, qaw, ba, key, known):
    ct, tau = 2e-12, 1e-6
    terms = cm.enc_terms(ct, 0.0, 0.0, tau, 0.0, iaw, qaw, ba)
    closed = cm.enc_closed_form(ct, 0.0, 0.0, tau, 0.0, iaw, qaw, ba)
    assert terms[key] == near(known, rel=2e-3)
    assert closed[key] == near(known, rel=2e-3)
    assert terms["total"] == near(known, rel=2e-3)
    assert closed["total"] == near(known, rel=2e-3)
    # the others stay at zero
    assert all(closed[k] == 0 for k in cm.TERMS if k != key)


@pytest.mark.parametrize("tau", [0.25e-6, 4e-6, 10e-6])
def test_every_closed_form_against_its_integral_at_other_peaking_times(tau):
    ct, ew, af, il, iaw, qaw, ba = 1.7e-12, 2.5e-9, 1.1e-12, 10e-12, 2.3e-15, 2.6e-21, 7.8e-37
    terms = cm.enc_terms(ct, ew, af, tau, il, iaw, qaw, ba)
    closed = cm.enc_closed_form(ct, ew, af, tau, il, iaw, qaw, ba)
    for k in cm.TERMS + ("total",):
        assert terms[k] == near(closed[k], rel=2e-3), k


def test_enc_terms_add_in_quadrature_and_scale_with_tau():
    ct, ew, af, il = 1.7e-12, 2.7e-9, 2.5e-12, 10e-12
    iaw, qaw, ba = 2.3e-15, 2.6e-21, 7.8e-37
    t1 = cm.enc_terms(ct, ew, af, 1e-6, il, iaw, qaw, ba)
    assert t1["total"] ** 2 == near(sum(t1[k] ** 2 for k in cm.TERMS), rel=1e-3)
    t4 = cm.enc_terms(ct, ew, af, 4e-6, il, iaw, qaw, ba)
    assert t4["white"] == near(t1["white"] / 2, rel=2e-3)       # 1/sqrt(tau)
    assert t4["parallel"] == near(t1["parallel"] * 2, rel=2e-3)  # sqrt(tau)
    assert t4["flicker"] == near(t1["flicker"], rel=2e-3)        # independent
    assert t4["amp_white"] == near(t1["amp_white"] * 2, rel=2e-3)     # sqrt(tau)
    assert t4["amp_charge"] == near(t1["amp_charge"] / 2, rel=2e-3)   # 1/sqrt(tau)
    assert t4["amp_flicker"] == near(t1["amp_flicker"], rel=2e-3)     # independent
    # series terms follow C_t, the parallel ones (the amplifier's and the detector's) do not
    t2 = cm.enc_terms(2 * ct, ew, af, 1e-6, il, iaw, qaw, ba)
    assert t2["white"] == near(2 * t1["white"], rel=1e-6)
    assert t2["flicker"] == near(2 * t1["flicker"], rel=1e-6)
    for k in ("parallel", "amp_white", "amp_charge", "amp_flicker"):
        assert t2[k] == near(t1[k], rel=1e-6), k


def test_model_weighting_agrees_with_the_enc_bench():
    """The same spectrum at the output of an ideal integrator, weighted by measure/enc.py
    (the transistors' figure), gives the model's ENC."""
    ct, cf, ew, af, il = 1.7e-12, 53e-15, 2.7e-9, 2.5e-12, 10e-12
    iaw, qaw, ba = 2.3e-15, 2.6e-21, 7.8e-37
    f = np.logspace(1, 9, 8 * 20 + 1)
    z = 1 / (2j * np.pi * f * cf)
    s_out = np.sqrt(cm.input_current_psd(f, ct, ew, af, il, iaw, qaw, ba)) * np.abs(z)
    tr, *_ = enc.enc({"frequency": f, "onoise_spectrum": s_out}, {"frequency": f, "z": z})
    assert cm.enc_terms(ct, ew, af, 1e-6, il, iaw, qaw, ba)["total"] == near(tr, rel=0.01)


# ---------------------------------------------------------------- gain
def test_charge_gain_known_numbers():
    # A_sf 0.9, C_f 50 fF, C_t 2 pF, A_0 1000: beta = 1/40, 1 + 1/(A_0 beta) = 1.04
    g = cm.mv_per_fc(cm.charge_gain(0.9, 50e-15, 2e-12, 1000))
    assert g == near(0.9 / 50 / 1.04 * 1e3, rel=1e-9)   # 17.31 mV/fC
    assert cm.mv_per_fc(cm.charge_gain(0.9, 50e-15, 2e-12, 1e12)) == near(18.0)
    # C_f and C_t are not interchangeable
    assert cm.charge_gain(0.9, 2e-12, 50e-15, 1000) != near(
        cm.charge_gain(0.9, 50e-15, 2e-12, 1000), rel=0.5)


# ---------------------------------------------------------------- INL
def params(**kw):
    p = {"ew_v_rthz": 2.7e-9, "af_v2": 2.5e-12, "iaw_a_rthz": 2.3e-15,
         "qaw_c_rthz": 2.6e-21, "ba_c2": 7.8e-37, "ct_f": 1.7e-12, "cin_f": 0.6e-12,
         "cf_f": 50e-15, "ccal_f": 50e-15, "gf_s": 1e-10, "cdet_f": 1e-12, "a0": 3e4,
         "asf": 0.9, "il_a": 10e-12, "amp_out_base_v": 0.28,
         "core_vin_poly": [0.28], "core_poly_domain": [0.18, 0.78],
         "sf_vfar_poly": [0.75, 0.9], "sf_poly_domain": [0.15, 0.80]}
    p["ct_f"] = p["cdet_f"] + p["cin_f"] + p["cf_f"] + p["ccal_f"]
    p.update(kw)
    return p


def domain_poly(coef, domain):
    """The polynomial with these coefficients in v [V], in the form that the parameter
    file holds it: coefficients over `domain` mapped onto [-1, 1]."""
    return list(np.polynomial.Polynomial(coef).convert(domain=domain).coef)


@pytest.mark.parametrize("k", [0.025, -0.025])
def test_inl_of_a_known_bent_follower(k):
    """v_far = 0.9 (v - base) + k (v - base)^2, core ideal (v = base + q/C_f, C_f 50 fF):
    dv = 0.018 q + c q^2 with c = k/2500 V/fC^2.  Over q = 2..20 fC (x = q/2 = 1..10) the
    line of x^2 is 11 x - 22 and its worst residual 12 at both ends, so
    INL = 100 x 48 |c| / (20 x 0.018 + 352 c) %: 0.1320 % for k = +0.025, 0.1334 % for -0.025."""
    base = 0.28
    p = params(sf_vfar_poly=domain_poly([0.75 - 0.9 * base + k * base ** 2,
                                         0.9 - 2 * k * base, k], [0.15, 0.80]))
    c = k / 2500
    known = 100 * 48 * abs(c) / (20 * 0.018 + 352 * c)
    inl, gain = cm.inl_model(p)
    assert inl == near(known, rel=1e-3)
    assert gain == near(0.018e3 + 22 * c * 1e3, rel=1e-3)


def test_inl_straight_chain_is_zero_and_its_slope_is_the_gain_formula():
    """A core whose input moves as -dV/A_0 and a straight follower: no INL, and the line's
    slope is G = A_sf / (C_f (1 + 1/(A_0 beta)))."""
    a0, base = 300.0, 0.28
    p = params(a0=a0, core_vin_poly=domain_poly([0.28 + base / a0, -1 / a0], [0.18, 0.78]),
               sf_vfar_poly=domain_poly([0.75 - 0.9 * base, 0.9], [0.15, 0.80]))
    inl, gain = cm.inl_model(p)
    assert inl < 1e-6
    g = cm.mv_per_fc(cm.charge_gain(0.9, p["cf_f"], p["ct_f"], a0))
    assert gain == near(g, rel=1e-6)
    assert g < 0.9 / 50 * 1e3 * 0.9          # 1/(A_0 beta) = 11 % at A_0 = 300


def test_inl_past_the_fitted_range_fails():
    p = params(core_poly_domain=[0.18, 0.50])   # 0.22 V over the base: 11 fC at 50 fF
    with pytest.raises(mlib.MeasureError):
        cm.inl_model(p)


# ---------------------------------------------------------------- parameter file
def test_params_round_trip(tmp_path):
    path = str(tmp_path / "p.json")
    cm.save_params(path, params())
    assert cm.load_params(path)["cf_f"] == 50e-15


@pytest.mark.parametrize("change", [
    {"cf_f": None},                 # missing
    {"cf_f": "50f"},                # not a number
    {"cf_f": float("nan")},
    {"cf_f": 50e-12},               # pF for fF: outside its window
    {"ew_v_rthz": 2.7},             # nV read as V
    {"asf": True},
    {"core_vin_poly": []},
    {"sf_poly_domain": [0.8, 0.15]},
    {"cin_f": 1.6e-12},             # C_det + C_in + C_f + C_cal no longer C_t
    {"iaw_a_rthz": None},           # the amplifier's current: missing
    {"qaw_c_rthz": None},
    {"ba_c2": None},
    {"iaw_a_rthz": 2.3},            # fA read as A
    {"iaw_a_rthz": 5.3e-30},        # its square given for the density
    {"qaw_c_rthz": 0.016},          # e/rtHz given for C/rtHz
    {"qaw_c_rthz": 6.8e-42},        # its square
    {"ba_c2": -7.8e-37},            # negative
    {"ba_c2": 7.8e-25},             # in e^2 x q, not C^2
    {"ba_c2": "7.8e-37"},
    {"iaw_a_rthz": float("inf")},
])
def test_garbled_parameters_fail(tmp_path, change):
    p = params()
    for k, v in change.items():
        if v is None:
            del p[k]
        else:
            p[k] = v
    path = tmp_path / "p.json"
    path.write_text(json.dumps(p))
    with pytest.raises(mlib.MeasureError):
        cm.load_params(str(path))


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "ew = 3e-9\n"])
def test_unreadable_parameter_file_fails(tmp_path, text):
    path = tmp_path / "p.json"
    path.write_text(text)
    with pytest.raises(mlib.MeasureError):
        cm.load_params(str(path))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(mlib.MeasureError):
        cm.load_params(str(tmp_path / "none.json"))


# ---------------------------------------------------------------- noise fit
F = np.logspace(1, 9, 8 * 20 + 1)


def test_noise_fit_recovers_white_and_flicker():
    en2 = cm.series_psd(F, 2.7e-9, 2.5e-12)
    ew, af, resid = cm.fit_series_noise(F, en2, bench.NOISE_BAND)
    assert ew == near(2.7e-9, rel=1e-6)
    assert af == near(2.5e-12, rel=1e-6)
    assert resid < 1e-9
    # twice the power reads as sqrt(2) in e_w and 2 in A_f
    ew2, af2, _ = cm.fit_series_noise(F, 2 * en2, bench.NOISE_BAND)
    assert ew2 == near(2.7e-9 * math.sqrt(2), rel=1e-6)
    assert af2 == near(5e-12, rel=1e-6)


def test_noise_fit_of_a_density_instead_of_its_square_is_caught():
    """The density (V/rtHz) given where the power (V^2/Hz) is expected: the fit is not
    white plus 1/f and reads e_w and A_f far off, which the parameter window rejects."""
    en = np.sqrt(cm.series_psd(F, 2.7e-9, 2.5e-12))
    try:
        ew, af, _ = cm.fit_series_noise(F, en, bench.NOISE_BAND)
    except mlib.MeasureError:
        return
    p = params(ew_v_rthz=ew, af_v2=af)
    with pytest.raises(mlib.MeasureError):
        cm.check_params(p)


def test_noise_fit_with_swapped_columns_fails():
    en2 = cm.series_psd(F, 2.7e-9, 2.5e-12)
    with pytest.raises(mlib.MeasureError):
        cm.fit_series_noise(en2, F, bench.NOISE_BAND)


def test_referral_with_swapped_diode_and_total_fails():
    z = 1 / (2j * np.pi * F * 53e-15)
    s_tot = np.sqrt(cm.input_current_psd(F, 1.7e-12, 2.7e-9, 2.5e-12)) * np.abs(z)
    s_d = np.sqrt(cm.parallel_psd()) * np.abs(z)
    i2 = cm.amp_noise_current(s_tot, s_d, z)
    assert np.allclose(i2, cm.series_psd(F, 2.7e-9, 2.5e-12) * (2 * np.pi * F * 1.7e-12) ** 2,
                       rtol=1e-9)
    with pytest.raises(mlib.MeasureError):
        cm.amp_noise_current(s_d, s_tot, z)


# ---------------------------------------------------------------- e_n and i_a apart
IAW, QAW, BA = 2.3e-15, 2.6e-21, 7.8e-37


def amp_i2(ct, ew=2.5e-9, af=1.1e-12):
    """The amplifier's input noise current at C_t: e_n through C_t plus its own i_a."""
    return (cm.series_psd(F, ew, af) * (2 * np.pi * F * ct) ** 2
            + cm.amp_current_psd(F, IAW, QAW, BA))


def test_separation_recovers_series_and_parallel_parts():
    en2, ia2 = cm.separate_noise(F, amp_i2(1.69e-12), 1.69e-12, amp_i2(10.69e-12), 10.69e-12)
    assert np.allclose(en2, cm.series_psd(F, 2.5e-9, 1.1e-12), rtol=1e-6)
    b = (F >= 1e3) & (F <= 1e8)
    assert np.allclose(ia2[b], cm.amp_current_psd(F[b], IAW, QAW, BA), rtol=1e-6)
    ew, af, _ = cm.fit_series_noise(F, en2, bench.NOISE_BAND)
    iaw, qaw, ba, resid = cm.fit_amp_current(F, ia2, bench.NOISE_BAND)
    assert (ew, af) == (near(2.5e-9, rel=1e-6), near(1.1e-12, rel=1e-6))
    assert (iaw, qaw, ba) == (near(IAW, rel=1e-6), near(QAW, rel=1e-6), near(BA, rel=1e-5))
    assert resid < 1e-6
    # twice the power: sqrt(2) in the densities, 2 in B_a
    iaw2, qaw2, ba2, _ = cm.fit_amp_current(F, 2 * ia2, bench.NOISE_BAND)
    assert (iaw2, qaw2, ba2) == (near(IAW * math.sqrt(2), rel=1e-6),
                                 near(QAW * math.sqrt(2), rel=1e-6), near(2 * BA, rel=1e-5))


def test_separation_of_the_lumped_form_finds_no_parallel_part_to_fit():
    """A core whose noise is all series (no i_a) leaves i_a at rounding: no fit."""
    i1 = cm.series_psd(F, 2.5e-9, 1.1e-12) * (2 * np.pi * F * 1.69e-12) ** 2
    i2 = cm.series_psd(F, 2.5e-9, 1.1e-12) * (2 * np.pi * F * 10.69e-12) ** 2
    en2, ia2 = cm.separate_noise(F, i1, 1.69e-12, i2, 10.69e-12)
    assert np.allclose(en2, cm.series_psd(F, 2.5e-9, 1.1e-12), rtol=1e-9)
    with pytest.raises(mlib.MeasureError):
        cm.fit_amp_current(F, ia2, bench.NOISE_BAND)


@pytest.mark.parametrize("case", ["swapped_runs", "swapped_capacitances", "same_capacitance"])
def test_separation_with_runs_mixed_up_fails(case):
    i1, i2 = amp_i2(1.69e-12), amp_i2(10.69e-12)
    with pytest.raises(mlib.MeasureError):
        if case == "swapped_runs":         # the 10 pF spectrum given as the 1 pF one
            en2, ia2 = cm.separate_noise(F, i2, 1.69e-12, i1, 10.69e-12)
            cm.fit_series_noise(F, en2, bench.NOISE_BAND)
            cm.fit_amp_current(F, ia2, bench.NOISE_BAND)
        elif case == "swapped_capacitances":
            cm.separate_noise(F, i1, 10.69e-12, i2, 1.69e-12)
        else:
            cm.separate_noise(F, i1, 1.69e-12, i2, 1.69e-12)


def test_current_fit_of_a_density_instead_of_its_square_is_caught():
    ia = np.sqrt(cm.amp_current_psd(F, IAW, QAW, BA))
    try:
        iaw, qaw, ba, _ = cm.fit_amp_current(F, ia, bench.NOISE_BAND)
    except mlib.MeasureError:
        return
    with pytest.raises(mlib.MeasureError):
        cm.check_params(params(iaw_a_rthz=iaw, qaw_c_rthz=qaw, ba_c2=ba))


# ---------------------------------------------------------------- a synthetic core run
CT, CF, GF, CCAL, A0, FP = 1.7e-12, 53e-15, 1e-10, 52e-15, 3e4, 1e4
EW, AF, BASE = 2.7e-9, 2.5e-12, 0.2797
CT2 = CT + bench.CDET_2 - cm.C_DET


def amp(f):
    return A0 / (1 + 1j * f / FP)


def loop_out(f, drive, ct=CT):
    """v(amp_out) of the charge loop for an admittance-weighted drive at `in`:
    drive = j w C_cal v_cal (cal run) or 1 A (current run)."""
    w = 2 * np.pi * f
    a = amp(f)
    # to ground: C_t less C_f (C_t counts every capacitance at `in`, C_f included)
    return -drive / (1j * w * (ct - CF) / a + (1j * w * CF + GF) * (1 + 1 / a))


def write_wrdata(path, names, cols):
    head, data = [], []
    for n, c in zip(names, cols):
        c = np.asarray(c)
        if np.iscomplexobj(c):
            head += [n, n]
            data += [c.real, c.imag]
        else:
            head.append(n)
            data.append(c)
    with open(path, "w") as fh:
        fh.write(" " + " ".join(head) + "\n")
        for row in zip(*data):
            fh.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")


def synthetic_run(folder, swap=False, sf_gain=0.9, ct2=CT2):
    """A core that is the model: e_n through C_t, the amplifier's own i_a, the diode; the
    second detector's run at C_t = ct2."""
    f = F
    w = 2 * np.pi * f
    for ct, suffix in ((CT, ""), (ct2, "_c2")):
        vo = loop_out(f, 1.0, ct)
        vi = -vo / amp(f)
        if swap:
            vo, vi = vi, vo
        write_wrdata(folder / f"model_cur{suffix}.txt", ["frequency", "v(amp_out)", "v(in)"],
                     [f, vo, vi])
        z = loop_out(f, 1.0, ct)
        s_tot = np.sqrt(cm.input_current_psd(f, ct, EW, AF, cm.I_LEAK, IAW, QAW, BA)) * np.abs(z)
        s_d = np.sqrt(cm.parallel_psd()) * np.abs(z)
        write_wrdata(folder / f"model_noise{suffix}.txt",
                     ["frequency", "onoise_spectrum", "onoise_dleak"], [f, s_tot, s_d])
    ng = amp(f) / (1 + amp(f) * CF / CT)
    write_wrdata(folder / "model_vcm.txt", ["frequency", "v(amp_out)", "v(in)"],
                 [f, ng, ng * CF / CT])
    vc = np.ones_like(f) + 0j
    voc = loop_out(f, 1j * w * CCAL * vc)
    write_wrdata(folder / "model_cal.txt", ["frequency", "v(amp_out)", "v(in)", "v(cal)"],
                 [f, voc, -voc / amp(f), vc])
    isw = np.arange(10e-9, -50.1e-9, -10e-9)
    vout = 0.28 - isw * 10e6
    write_wrdata(folder / "model_dc.txt", ["i-sweep", "v(amp_out)", "v(in)"],
                 [isw, vout, 0.28 - (vout - 0.28) / A0])
    (folder / "checks.txt").write_text(
        f"amp_out_baseline = 0.279689\namp_out_op = {BASE}\ndiode_current = -9.99e-12\n"
        "in_op = 0.279689\n")
    fa = np.logspace(1, 8, 141)
    write_wrdata(folder / "model_sf_ac.txt", ["frequency", "v(far)"],
                 [fa, sf_gain / (1 + 1j * fa / 3e7)])
    vin = np.arange(0, 1.2001, 0.01)
    write_wrdata(folder / "model_sf_dc.txt", ["v-sweep", "v(far)", "v(out)"],
                 [vin, 0.5 + sf_gain * vin, 0.5 + sf_gain * vin])


def test_synthetic_core_recovers_its_parameters(tmp_path):
    synthetic_run(tmp_path)
    p, diag = bench.core_parameters(str(tmp_path))
    assert p["ct_f"] == near(CT, rel=1e-4)
    assert p["cf_f"] == near(CF, rel=1e-4)
    assert p["gf_s"] == near(GF, rel=1e-2)
    assert p["ccal_f"] == near(CCAL, rel=1e-3)
    assert p["cin_f"] == near(CT - 1e-12 - CF - CCAL, rel=1e-3)
    assert p["a0"] == near(A0, rel=1e-3)
    assert p["ew_v_rthz"] == near(EW, rel=1e-3)
    assert p["af_v2"] == near(AF, rel=1e-3)
    assert p["iaw_a_rthz"] == near(IAW, rel=1e-3)
    assert p["qaw_c_rthz"] == near(QAW, rel=1e-3)
    assert p["ba_c2"] == near(BA, rel=1e-3)
    assert diag["ct2_less_cdet2_f"] == near(CT - cm.C_DET, rel=1e-3)
    assert diag["noise_gain_vcm"] == near(CT / CF, rel=1e-2)


@pytest.mark.parametrize("ct2", [CT, CT + 4e-12, CT + 18e-12])
def test_synthetic_core_whose_second_detector_is_not_10_pf_fails(tmp_path, ct2):
    """The second run at the first's C_det (the alter lost), or at another value."""
    synthetic_run(tmp_path, ct2=ct2)
    with pytest.raises(mlib.MeasureError):
        bench.core_parameters(str(tmp_path))


def test_synthetic_core_with_the_two_detector_runs_swapped_fails(tmp_path):
    synthetic_run(tmp_path)
    for stem in ("model_noise", "model_cur"):
        a, b = tmp_path / f"{stem}.txt", tmp_path / f"{stem}_c2.txt"
        text = a.read_text()
        a.write_text(b.read_text())
        b.write_text(text)
    with pytest.raises(mlib.MeasureError):
        bench.core_parameters(str(tmp_path))


def test_synthetic_core_that_is_the_model_agrees_with_its_transistor_enc(tmp_path):
    synthetic_run(tmp_path)
    pc, diag = bench.core_parameters(str(tmp_path))
    ps, dsf = bench.follower_parameters(str(tmp_path))
    diag.update(dsf)
    p = dict(pc, **ps)
    cm.check_params(p)
    figs = {x[0]: x[1] for x in bench.model_figures(p, diag,
                                                    bench.transistor_enc(diag["noise"],
                                                                         diag["cur"]))
            if not isinstance(x, str)}
    assert figs["enc_error_pct"] < 1.0
    assert figs["iaw_fa_rthz"] == near(IAW * 1e15, rel=1e-3)
    assert figs["qaw_e_rthz"] == near(QAW / Q, rel=1e-3)
    assert figs["ba_c2"] == near(BA, rel=1e-3)
    assert figs["enc_closed_form_e"] == near(figs["enc_model_e"], rel=1e-2)
    assert figs["asf"] == near(0.9, rel=1e-4)
    assert figs["gain_model_mv_fc"] == near(
        0.9 / (CF * 1e15) / (1 + CT / (CF * A0)) * 1e3, rel=1e-3)
    assert figs["inl_model_pct"] < 1e-3


def test_synthetic_core_with_swapped_vectors_fails(tmp_path):
    synthetic_run(tmp_path, swap=True)
    with pytest.raises(mlib.MeasureError):
        bench.core_parameters(str(tmp_path))


@pytest.mark.parametrize("name", ["model_noise.txt", "model_cur.txt", "model_cal.txt",
                                  "model_dc.txt", "checks.txt", "model_noise_c2.txt",
                                  "model_cur_c2.txt"])
def test_synthetic_core_missing_file_fails(tmp_path, name):
    synthetic_run(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(mlib.MeasureError):
        bench.core_parameters(str(tmp_path))


def test_synthetic_core_garbled_file_fails(tmp_path):
    synthetic_run(tmp_path)
    text = (tmp_path / "model_cur.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "model_cur.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(mlib.MeasureError):
        bench.core_parameters(str(tmp_path))


def test_synthetic_core_railed_operating_point_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "checks.txt").write_text(
        "amp_out_baseline = 0.279689\namp_out_op = 0.9\ndiode_current = -9.99e-12\n")
    with pytest.raises(mlib.MeasureError):
        bench.core_parameters(str(tmp_path))


def test_follower_that_falls_fails(tmp_path):
    synthetic_run(tmp_path, sf_gain=-0.9)
    with pytest.raises(mlib.MeasureError):
        bench.follower_parameters(str(tmp_path))


# ---------------------------------------------------------------- logs and the command
@pytest.mark.parametrize("log", [
    "Note: Starting dynamic gmin stepping\nenc_meas_op\nNote: Transient op started\n",
    "no mark here\n",
    "enc_meas_op\nError: no such vector v(far)\n",
    "enc_meas_op\nenc_meas_op\n",
])
def test_bad_logs_fail(log):
    with pytest.raises(mlib.MeasureError):
        bench.check_log(log, "model_core.sp")


def test_log_with_a_fallback_before_the_mark_passes():
    bench.check_log("Note: Transient op started\nenc_meas_op\nNo. of Data Rows : 1\n", "x.sp")


def test_command_without_its_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_HEADER", None)
    env.pop("SIGNOFF_NETLIST", None)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")],
                       capture_output=True, text=True, env=env, timeout=60)
    assert p.returncode != 0
    assert " = " not in p.stdout
    assert p.stderr.startswith("error:")
