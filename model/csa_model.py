"""Model of the alfchargepreamp channel: charge gain, nonlinearity and noise.

Its parameters come from block simulations at one corner (model/bench.py writes them to
model_params.json in the run folder): the extracted csa_core alone, and source_follower
into the 1 m cable and the receiver.

Charge gain
    G = A_sf / (C_f (1 + 1/(A_0 beta))),   beta = C_f / C_t,
    C_t = C_det + C_in + C_f + C_cal  (every capacitance at `in`).

Nonlinearity
    charge conservation at `in` (reset open):  Q = C_f dV_out - C_t dV_in(V_out),
    with dV_in(V_out) the core's fitted DC transfer (its input error) and
    V_far(V_out) the follower's fitted DC transfer; INL as measure/linearity.py
    defines it (least-squares line over 2..20 fC, max residual in % of the line's
    20 fC output).

Noise (input-referred, the amplifier as a series voltage and the detector as a current)
    e_n^2(f) = e_w^2 + A_f / f                 [V^2/Hz]
    i_n^2    = 2 q I_L                         [A^2/Hz],  I_L = 10 pA
    i_eq^2(f) = e_n^2(f) (2 pi f C_t)^2 + i_n^2
    ENC = sqrt( int i_eq^2 |H|^2 / (2 pi f)^2 df ) / (q h_peak)   [e rms]
with the CR-RC shaper H(s) = s tau / (1 + s tau)^2, whose step response t/tau e^(-t/tau)
peaks at h_peak = 1/e.  The closed forms of the three terms:
    ENC_w^2 = e^2 e_w^2 C_t^2 / (8 tau q^2)
    ENC_f^2 = e^2 A_f C_t^2 / (2 q^2)
    ENC_p^2 = e^2 2 q I_L tau / (8 q^2)
(e = 2.718...).  Every ENC figure of the model is an estimate from .noise: its
parameters come from ngspice's .noise of the transistors.
"""
import json
import math
import os
import sys

import numpy as np

_MEASURE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure")
sys.path.insert(0, _MEASURE)
from mlib import MeasureError  # noqa: E402
import enc as _enc            # noqa: E402  (the CR-RC weighting of the enc bench)
import linearity as _lin      # noqa: E402  (the INL definition of the linearity bench)

Q_E = 1.602176634e-19      # C
H_PEAK = 1 / math.e        # peak of the CR-RC step response
I_LEAK = 10e-12            # A, the detector's leakage (bench model)
C_DET = 1e-12              # F, the detector (bench model)
TAU = 1e-6                 # s, the shaper of the main figure

ModelError = MeasureError


# ---------------------------------------------------------------- charge gain
def charge_gain(asf, cf, ct, a0):
    """G = A_sf / (C_f (1 + 1/(A_0 beta))), beta = C_f/C_t  [V/C]."""
    beta = cf / ct
    return asf / (cf * (1 + 1 / (a0 * beta)))


def mv_per_fc(g_v_per_c):
    return g_v_per_c * 1e-12


# ---------------------------------------------------------------- noise spectra
def series_psd(f, ew, af):
    """e_n^2(f) = e_w^2 + A_f / f  [V^2/Hz]."""
    return ew ** 2 + af / np.asarray(f, dtype=float)


def parallel_psd(il=I_LEAK):
    """i_n^2 = 2 q I_L  [A^2/Hz]."""
    return 2 * Q_E * il


def input_current_psd(f, ct, ew, af, il=I_LEAK):
    """i_eq^2(f) = e_n^2 (2 pi f C_t)^2 + 2 q I_L  [A^2/Hz]."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return series_psd(f, ew, af) * (w * ct) ** 2 + parallel_psd(il)


# ---------------------------------------------------------------- ENC
def _grid(tau, ppd=200, decades=5):
    fc = 1 / (2 * np.pi * tau)
    n = 2 * decades * ppd + 1
    return np.logspace(np.log10(fc) - decades, np.log10(fc) + decades, n)


def enc_integral(i2_of_f, tau):
    """ENC [e rms] of an input current density i2(f) [A^2/Hz] behind the CR-RC:
    sqrt( int i2 |H|^2 / (2 pi f)^2 df ) / (q h_peak), over 10 decades about 1/(2 pi tau)."""
    f = _grid(tau)
    h2 = np.abs(_enc.crrc(f, tau)) ** 2
    integrand = i2_of_f(f) * h2 / (2 * np.pi * f) ** 2
    var = np.trapezoid(integrand * f, np.log(f))
    return math.sqrt(var) / (Q_E * H_PEAK)


def enc_terms(ct, ew, af, tau, il=I_LEAK):
    """ENC by the weighting integrals, term by term and in all [e rms]."""
    white = enc_integral(lambda f: series_psd(f, ew, 0.0) * (2 * np.pi * f * ct) ** 2, tau)
    flicker = enc_integral(lambda f: series_psd(f, 0.0, af) * (2 * np.pi * f * ct) ** 2, tau)
    par = enc_integral(lambda f: np.full_like(f, parallel_psd(il)), tau)
    total = enc_integral(lambda f: input_current_psd(f, ct, ew, af, il), tau)
    return {"total": total, "white": white, "flicker": flicker, "parallel": par}


def enc_closed_form(ct, ew, af, tau, il=I_LEAK):
    """The closed forms of the CR-RC (the check beside the integrals) [e rms]."""
    e = math.e
    white = e * ew * ct / (math.sqrt(8 * tau) * Q_E)
    flicker = e * ct * math.sqrt(af / 2) / Q_E
    par = e * math.sqrt(parallel_psd(il) * tau / 8) / Q_E
    return {"total": math.sqrt(white ** 2 + flicker ** 2 + par ** 2),
            "white": white, "flicker": flicker, "parallel": par}


def c_total(p, cdet=None):
    """C_t at detector capacitance cdet: C_det + C_in + C_f + C_cal (C_t less the
    bench's C_det is the amplifier's own part, which does not move with C_det)."""
    cdet = p["cdet_f"] if cdet is None else cdet
    return cdet + p["cin_f"] + p["cf_f"] + p["ccal_f"]


def enc_model(p, cdet=C_DET, tau=TAU):
    """The model's ENC [e rms] at (cdet, tau) from the parameters p."""
    return enc_terms(c_total(p, cdet), p["ew_v_rthz"], p["af_v2"], tau, p["il_a"])


# ---------------------------------------------------------------- fits from the core's runs
def fit_capacitances(f, v_out, v_in, band):
    """The nodal equation at `in` with a 1 A AC current into it:
        1 = j w C_t v_in - j w C_f v_out - G_f (v_out - v_in)
    (C_t: every capacitance from `in` to AC ground, C_f included; C_f and G_f: what
    joins `in` to amp_out, the MIM, wiring and the operating-point holder).  A least-
    squares fit of the three constants over the band, real and imaginary parts.
    Returns (C_t, C_f, G_f, rms residual of the equation, as a fraction of 1 A)."""
    f = np.asarray(f, dtype=float)
    b = (f >= band[0]) & (f <= band[1])
    if b.sum() < 5:
        raise ModelError("capacitance fit: fewer than 5 points in its band")
    w = 2 * np.pi * f[b]
    vo, vi = np.asarray(v_out)[b], np.asarray(v_in)[b]
    m = np.column_stack([1j * w * vi, -1j * w * vo, -(vo - vi)])
    a = np.vstack([m.real, m.imag])
    rhs = np.concatenate([np.ones(b.sum()), np.zeros(b.sum())])
    sol, *_ = np.linalg.lstsq(a, rhs, rcond=None)
    resid = float(np.sqrt(np.mean((a @ sol - rhs) ** 2)))
    ct, cf, gf = (float(x) for x in sol)
    return ct, cf, gf, resid


def open_loop_gain(v_out, v_in):
    """A(f) = -v(amp_out) / v(in) with the current into `in` and vcm AC-quiet."""
    return -np.asarray(v_out) / np.asarray(v_in)


def cal_capacitance(f, v_out, v_in, v_cal, ct, cf, gf, band):
    """C_cal from a run driven at `cal` (no current into `in`): the nodal equation at `in`
        0 = j w C_t v_in - j w C_cal v_cal - j w C_f v_out - G_f (v_out - v_in),
    C_t counting C_cal to AC ground as in the current-driven run.  Median over the band."""
    f = np.asarray(f, dtype=float)
    b = (f >= band[0]) & (f <= band[1])
    if b.sum() < 5:
        raise ModelError("C_cal: fewer than 5 points in its band")
    w = 2 * np.pi * f[b]
    vo, vi, vc = (np.asarray(x)[b] for x in (v_out, v_in, v_cal))
    y = (1j * w * ct * vi - 1j * w * cf * vo - gf * (vo - vi)) / (1j * w * vc)
    return float(np.median(y.real))


def series_noise_density(f, s_out, s_par, z, ct):
    """e_n^2(f) [V^2/Hz] of the amplifier: its output noise (the total less the detector
    diode's, V/rtHz) referred to an input current through the transfer z (V/A), then to
    a series voltage through the input capacitance: e_n = i / (2 pi f C_t)."""
    s_out, s_par = np.asarray(s_out, dtype=float), np.asarray(s_par, dtype=float)
    amp2 = s_out ** 2 - s_par ** 2
    if np.any(amp2 <= 0):
        raise ModelError("the detector's noise is not below the total at every frequency: "
                         "swapped or scaled vectors")
    i2 = amp2 / np.abs(np.asarray(z)) ** 2
    return i2 / (2 * np.pi * np.asarray(f, dtype=float) * ct) ** 2


FIT_RESID_MAX = 0.5   # rms relative residual of the white + 1/f fit over its band


def fit_series_noise(f, en2, band):
    """e_w and A_f from e_n^2(f) = e_w^2 + A_f/f: linear least squares over the band,
    each point weighted by 1/e_n^2 (relative residuals, evenly over log f when the
    points are).  Returns (e_w [V/rtHz], A_f [V^2], rms relative residual)."""
    f = np.asarray(f, dtype=float)
    en2 = np.asarray(en2, dtype=float)
    if len(f) != len(en2):
        raise ModelError("noise fit: frequency and density of unequal length")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError("noise fit: frequency not positive and increasing")
    if np.any(~np.isfinite(en2)) or np.any(en2 <= 0):
        raise ModelError("noise fit: density not positive")
    b = (f >= band[0]) & (f <= band[1])
    if b.sum() < 5 or f[b][-1] / f[b][0] < 10:
        raise ModelError("noise fit: fewer than 5 points or under a decade in its band")
    wts = 1 / en2[b]
    m = np.column_stack([np.ones(b.sum()), 1 / f[b]]) * wts[:, None]
    (ew2, af), *_ = np.linalg.lstsq(m, en2[b] * wts, rcond=None)
    if ew2 <= 0 or af < 0:
        raise ModelError(f"noise fit: e_w^2 = {ew2:.3g} V^2/Hz, A_f = {af:.3g} V^2: "
                         "the spectrum is not white plus 1/f")
    resid = float(np.sqrt(np.mean((series_psd(f[b], math.sqrt(ew2), af) / en2[b] - 1) ** 2)))
    if resid > FIT_RESID_MAX:
        raise ModelError(f"noise fit: rms relative residual {resid:.2f} over "
                         f"{FIT_RESID_MAX}: the spectrum is not white plus 1/f")
    return math.sqrt(ew2), float(af), resid


# ---------------------------------------------------------------- DC transfers and INL
def fit_transfer(x, y, lo, hi, degree):
    """Least-squares polynomial y(x) over lo..hi; returns it and its worst residual."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    b = (x >= lo) & (x <= hi)
    if b.sum() < degree + 2:
        raise ModelError(f"DC transfer: {b.sum()} points in {lo:.3g}..{hi:.3g} V, "
                         f"need {degree + 2}")
    poly = np.polynomial.Polynomial.fit(x[b], y[b], degree)
    return poly, float(np.max(np.abs(poly(x[b]) - y[b])))


CHARGES_FC = np.arange(2.0, 20.01, 2.0)   # the linearity bench's fit points


def output_for_charge(q, base, cf, ct, core_vin, vmax):
    """amp_out for read charge q [C]: root of Q(V) = C_f (V - base) - C_t (v_in(V) -
    v_in(base)) on a fine grid (Q rises with V), core_vin the fitted input transfer."""
    v = np.linspace(base, vmax, 4001)
    qv = cf * (v - base) - ct * (core_vin(v) - core_vin(base))
    if np.any(np.diff(qv) <= 0):
        raise ModelError("the core's charge transfer is not rising over the range")
    q = np.atleast_1d(q)
    if np.any(q > qv[-1]):
        raise ModelError(f"{q.max() * 1e15:.1f} fC is past the core's fitted range "
                         f"({qv[-1] * 1e15:.1f} fC)")
    return np.interp(q, qv, v)


def inl_model(p, charges_fc=CHARGES_FC):
    """INL [%] and the line's gain [mV/fC] of the model's far-end output over charges."""
    core = np.polynomial.Polynomial(p["core_vin_poly"], domain=p["core_poly_domain"],
                                    window=[-1, 1])
    sf = np.polynomial.Polynomial(p["sf_vfar_poly"], domain=p["sf_poly_domain"],
                                  window=[-1, 1])
    base = p["amp_out_base_v"]
    vmax = min(p["core_poly_domain"][1], p["sf_poly_domain"][1])
    q = np.asarray(charges_fc, dtype=float) * 1e-15
    v = output_for_charge(q, base, p["cf_f"], c_total(p), core, vmax)
    dv = sf(v) - sf(base)
    inl, _, slope, _ = _lin.linearity(charges_fc, dv)
    return inl, slope * 1e3


# ---------------------------------------------------------------- parameter file
PARAMS = {
    # name: (unit, low, high) -- a plausibility window: a value outside it is garbled
    "ew_v_rthz": ("V/rtHz", 1e-10, 1e-7),
    "af_v2": ("V^2", 0.0, 1e-9),
    "ct_f": ("F", 1e-13, 1e-10),
    "cin_f": ("F", 0.0, 1e-10),
    "cf_f": ("F", 1e-14, 2e-13),
    "ccal_f": ("F", 1e-14, 2e-13),
    "gf_s": ("S", 0.0, 1e-8),
    "cdet_f": ("F", 1e-14, 1e-10),
    "a0": ("V/V", 10.0, 1e8),
    "asf": ("V/V", 0.3, 1.2),
    "il_a": ("A", 0.0, 1e-9),
    "amp_out_base_v": ("V", 0.0, 2.0),
}
ARRAYS = ("core_vin_poly", "core_poly_domain", "sf_vfar_poly", "sf_poly_domain")


def save_params(path, p):
    check_params(p)
    with open(path, "w", encoding="utf-8") as fh:
        json.dump(p, fh, indent=1, sort_keys=True)
        fh.write("\n")


def check_params(p):
    if not isinstance(p, dict):
        raise ModelError("parameters: not a table")
    for k, (unit, lo, hi) in PARAMS.items():
        if k not in p:
            raise ModelError(f"parameters: {k} missing")
        v = p[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"parameters: {k} = {v!r} is not a number")
        if not lo <= v <= hi:
            raise ModelError(f"parameters: {k} = {v:.4g} {unit} outside {lo:g}..{hi:g}")
    for k in ARRAYS:
        a = p.get(k)
        if (not isinstance(a, list) or not a
                or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                           and math.isfinite(x) for x in a)):
            raise ModelError(f"parameters: {k} missing or not a list of numbers")
    for k in ("core_poly_domain", "sf_poly_domain"):
        if len(p[k]) != 2 or p[k][0] >= p[k][1]:
            raise ModelError(f"parameters: {k} is not a range")
    if c_total(p) > p["ct_f"] * 1.001 or c_total(p) < p["ct_f"] * 0.999:
        raise ModelError("parameters: C_det + C_in + C_f + C_cal differs from C_t")


def load_params(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    try:
        with open(path, encoding="utf-8") as fh:
            p = json.load(fh)
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ModelError(f"{path}: not a parameter file ({exc})") from None
    check_params(p)
    return p
