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

Noise (input-referred: the amplifier as a series voltage and a parallel current of its
own, the detector as a current; the three uncorrelated)
    e_n^2(f) = e_w^2 + A_f / f                         [V^2/Hz]
    i_a^2(f) = i_aw^2 + (2 pi f)^2 (q_aw^2 + B_a / f)  [A^2/Hz]
    i_n^2    = 2 q I_L                                 [A^2/Hz],  I_L = 10 pA
    i_eq^2(f) = e_n^2(f) (2 pi f C_t)^2 + i_a^2(f) + i_n^2
    ENC = sqrt( int i_eq^2 |H|^2 / (2 pi f)^2 df ) / (q h_peak)   [e rms]
with the CR-RC shaper H(s) = s tau / (1 + s tau)^2, whose step response t/tau e^(-t/tau)
peaks at h_peak = 1/e.
    e_n is the part of the amplifier's input noise current that grows with C_t, i_a the
part that does not.  The bench separates them from the core's .noise at two detector
capacitances in one run (1 and 10 pF: i^2 = e_n^2 (2 pi f C_t)^2 + i_a^2 at each
frequency, two equations, two unknowns; separate_noise).  The form of i_a^2 is what the
extracted core shows (tt, ss_cold, ff_hot): flat at 2.2-2.8 fA/rtHz from 3 to 30 kHz, the
tail filter's resistors (5 Mohm into 40 pF, corner near 0.8 kHz: above it the tail's
voltage falls as 1/f and the pair's C_gs turns it into a flat current), then rising as
f^2 and a little less steeply from 100 kHz on: the charge of noise voltages behind the
amplifier's own capacitances at `in`, which does not grow with C_det.  So i_aw is white,
q_aw [C/rtHz] a white noise charge and B_a [C^2] its 1/f part.  Not a 1/f^2 current: the
data show none in the shaper's band, and under a CR-RC (a single differentiator, whose
weighting has a non-zero area) its integral diverges at low f.  Under about 1 kHz i_a
falls (to 0.8 of i_aw at 1 kHz, 0.4 at 0.3 kHz: the filter's corner, and the holder); the
model keeps it white there, which adds 2-3 % to the ENC at 10 us and under 0.1 % at 1 us.
    The closed forms: with x = 2 pi f tau, |H|^2 / (2 pi f)^2 = tau^2 / (1 + x^2)^2 and
df = dx / (2 pi tau), and int_0^inf of dx/(1+x^2)^2 and of x^2 dx/(1+x^2)^2 both pi/4,
of x dx/(1+x^2)^2 1/2, the variance of the input-referred charge is
    a white current S:               S tau/(2 pi) int dx/(1+x^2)^2      = S tau / 8
    a white charge, (2 pi f)^2 K:    K/(2 pi tau) int x^2 dx/(1+x^2)^2  = K / (8 tau)
    a 1/f charge, (2 pi f)^2 B / f:  B int x dx/(1+x^2)^2               = B / 2
    a 1/f^2 current, B / f^2:        2 pi B tau^3 int dx/(x^2 (1+x^2)^2), no finite value
and ENC^2 is that over (q h_peak)^2:
    ENC_w^2  = e^2 e_w^2 C_t^2 / (8 tau q^2)     series white
    ENC_f^2  = e^2 A_f C_t^2 / (2 q^2)           series 1/f
    ENC_aw^2 = e^2 i_aw^2 tau / (8 q^2)          the amplifier's white current
    ENC_aq^2 = e^2 q_aw^2 / (8 tau q^2)          its white noise charge
    ENC_af^2 = e^2 B_a / (2 q^2)                 its 1/f noise charge
    ENC_p^2  = e^2 2 q I_L tau / (8 q^2)         the detector's shot noise
(e = 2.718...).  The amplifier's charge terms are the series terms with e_w C_t and
A_f C_t^2 replaced by q_aw and B_a: they do not follow C_det.  Every ENC figure of the
model is an estimate from .noise: its parameters come from ngspice's .noise of the
transistors.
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


def amp_current_psd(f, iaw, qaw, ba):
    """i_a^2(f) = i_aw^2 + (2 pi f)^2 (q_aw^2 + B_a / f)  [A^2/Hz]."""
    f = np.asarray(f, dtype=float)
    return iaw ** 2 + (2 * np.pi * f) ** 2 * (qaw ** 2 + ba / f)


def input_current_psd(f, ct, ew, af, il=I_LEAK, iaw=0.0, qaw=0.0, ba=0.0):
    """i_eq^2(f) = e_n^2 (2 pi f C_t)^2 + i_a^2(f) + 2 q I_L  [A^2/Hz]."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return (series_psd(f, ew, af) * (w * ct) ** 2 + amp_current_psd(f, iaw, qaw, ba)
            + parallel_psd(il))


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


def enc_terms(ct, ew, af, tau, il=I_LEAK, iaw=0.0, qaw=0.0, ba=0.0):
    """ENC by the weighting integrals, term by term and in all [e rms]."""
    w = lambda f: 2 * np.pi * f  # noqa: E731
    white = enc_integral(lambda f: series_psd(f, ew, 0.0) * (w(f) * ct) ** 2, tau)
    flicker = enc_integral(lambda f: series_psd(f, 0.0, af) * (w(f) * ct) ** 2, tau)
    amp_white = enc_integral(lambda f: amp_current_psd(f, iaw, 0.0, 0.0), tau)
    amp_charge = enc_integral(lambda f: amp_current_psd(f, 0.0, qaw, 0.0), tau)
    amp_flicker = enc_integral(lambda f: amp_current_psd(f, 0.0, 0.0, ba), tau)
    par = enc_integral(lambda f: np.full_like(f, parallel_psd(il)), tau)
    total = enc_integral(lambda f: input_current_psd(f, ct, ew, af, il, iaw, qaw, ba), tau)
    return {"total": total, "white": white, "flicker": flicker, "amp_white": amp_white,
            "amp_charge": amp_charge, "amp_flicker": amp_flicker, "parallel": par}


TERMS = ("white", "flicker", "amp_white", "amp_charge", "amp_flicker", "parallel")


def enc_closed_form(ct, ew, af, tau, il=I_LEAK, iaw=0.0, qaw=0.0, ba=0.0):
    """The closed forms of the CR-RC (the check beside the integrals) [e rms]."""
    e = math.e
    t = {"white": e * ew * ct / (math.sqrt(8 * tau) * Q_E),
         "flicker": e * ct * math.sqrt(af / 2) / Q_E,
         "amp_white": e * iaw * math.sqrt(tau / 8) / Q_E,
         "amp_charge": e * qaw / (math.sqrt(8 * tau) * Q_E),
         "amp_flicker": e * math.sqrt(ba / 2) / Q_E,
         "parallel": e * math.sqrt(parallel_psd(il) * tau / 8) / Q_E}
    t["total"] = math.sqrt(sum(t[k] ** 2 for k in TERMS))
    return t


def c_total(p, cdet=None):
    """C_t at detector capacitance cdet: C_det + C_in + C_f + C_cal (C_t less the
    bench's C_det is the amplifier's own part, which does not move with C_det)."""
    cdet = p["cdet_f"] if cdet is None else cdet
    return cdet + p["cin_f"] + p["cf_f"] + p["ccal_f"]


def enc_model(p, cdet=C_DET, tau=TAU):
    """The model's ENC [e rms] at (cdet, tau) from the parameters p."""
    return enc_terms(c_total(p, cdet), p["ew_v_rthz"], p["af_v2"], tau, p["il_a"],
                     p["iaw_a_rthz"], p["qaw_c_rthz"], p["ba_c2"])


def enc_model_closed_form(p, cdet=C_DET, tau=TAU):
    """The model's ENC [e rms] at (cdet, tau) by the closed forms."""
    return enc_closed_form(c_total(p, cdet), p["ew_v_rthz"], p["af_v2"], tau, p["il_a"],
                           p["iaw_a_rthz"], p["qaw_c_rthz"], p["ba_c2"])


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


def amp_noise_current(s_out, s_par, z):
    """The amplifier's input-referred noise current i^2(f) [A^2/Hz]: its output noise (the
    total less the detector diode's, V/rtHz) referred to a current at `in` through the
    transfer z (V/A)."""
    s_out, s_par = np.asarray(s_out, dtype=float), np.asarray(s_par, dtype=float)
    amp2 = s_out ** 2 - s_par ** 2
    if np.any(amp2 <= 0):
        raise ModelError("the detector's noise is not below the total at every frequency: "
                         "swapped or scaled vectors")
    return amp2 / np.abs(np.asarray(z)) ** 2


def separate_noise(f, i2_1, ct1, i2_2, ct2):
    """e_n^2(f) [V^2/Hz] and i_a^2(f) [A^2/Hz] from the amplifier's noise current at two
    detector capacitances (C_t1 < C_t2, from the nodal fits of the same run):
        i_k^2 = e_n^2 (2 pi f C_tk)^2 + i_a^2,   k = 1, 2
        e_n^2 = (i_2^2 - i_1^2) / ((2 pi f)^2 (C_t2^2 - C_t1^2)),
        i_a^2 = i_1^2 - e_n^2 (2 pi f C_t1)^2."""
    if not 0 < ct1 < ct2:
        raise ModelError(f"noise separation: C_t {ct1:.4g} F and {ct2:.4g} F are not two "
                         "rising capacitances")
    f = np.asarray(f, dtype=float)
    i2_1, i2_2 = np.asarray(i2_1, dtype=float), np.asarray(i2_2, dtype=float)
    if not len(f) == len(i2_1) == len(i2_2):
        raise ModelError("noise separation: spectra of unequal length")
    w2 = (2 * np.pi * f) ** 2
    en2 = (i2_2 - i2_1) / (w2 * (ct2 ** 2 - ct1 ** 2))
    ia2 = i2_1 - en2 * w2 * ct1 ** 2
    return en2, ia2


FIT_RESID_MAX = 0.5   # rms relative residual of each noise fit over its band


def _fit_band(f, band):
    b = (f >= band[0]) & (f <= band[1])
    if b.sum() < 5 or f[b][-1] / f[b][0] < 10:
        raise ModelError("noise fit: fewer than 5 points or under a decade in its band")
    return b


def _fit_inputs(f, y, band, what):
    """The arrays of a density fit and its band's mask; fails on unequal lengths or a
    frequency that is not positive and increasing."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(f) != len(y):
        raise ModelError(f"{what}: frequency and density of unequal length")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError(f"{what}: frequency not positive and increasing")
    return f, y, _fit_band(f, band)


def fit_series_noise(f, en2, band):
    """e_w and A_f from e_n^2(f) = e_w^2 + A_f/f: linear least squares over the band,
    each point weighted by 1/e_n^2 (relative residuals, evenly over log f when the
    points are).  Returns (e_w [V/rtHz], A_f [V^2], rms relative residual)."""
    f, en2, b = _fit_inputs(f, en2, band, "noise fit")
    if np.any(~np.isfinite(en2[b])) or np.any(en2[b] <= 0):
        raise ModelError("noise fit: density not positive over its band")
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


def fit_amp_current(f, ia2, band):
    """i_aw, q_aw and B_a from i_a^2(f) = i_aw^2 + (2 pi f)^2 (q_aw^2 + B_a/f): linear least
    squares over the band, each point weighted by 1/i_a^2 (relative residuals).  Returns
    (i_aw [A/rtHz], q_aw [C/rtHz], B_a [C^2], rms relative residual)."""
    f, ia2, b = _fit_inputs(f, ia2, band, "current fit")
    if np.any(~np.isfinite(ia2[b])) or np.any(ia2[b] <= 0):
        raise ModelError("current fit: the amplifier's own current is not positive over its "
                         "band (the two C_det runs swapped or the same)")
    w = 2 * np.pi * f[b]
    m = np.column_stack([np.ones(b.sum()), w ** 2, w ** 2 / f[b]]) / ia2[b][:, None]
    scale = np.linalg.norm(m, axis=0)   # columns 1e12 apart: solved on unit columns
    sol, *_ = np.linalg.lstsq(m / scale, np.ones(b.sum()), rcond=None)
    iaw2, qaw2, ba = sol / scale
    if iaw2 <= 0 or qaw2 <= 0 or ba < 0:
        raise ModelError(f"current fit: i_aw^2 = {iaw2:.3g} A^2/Hz, q_aw^2 = {qaw2:.3g} "
                         f"C^2/Hz, B_a = {ba:.3g} C^2: not white plus a noise charge")
    iaw, qaw = math.sqrt(iaw2), math.sqrt(qaw2)
    resid = float(np.sqrt(np.mean((amp_current_psd(f[b], iaw, qaw, ba) / ia2[b] - 1) ** 2)))
    if resid > FIT_RESID_MAX:
        raise ModelError(f"current fit: rms relative residual {resid:.2f} over "
                         f"{FIT_RESID_MAX}: not white plus a noise charge")
    return iaw, qaw, float(ba), resid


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
    "iaw_a_rthz": ("A/rtHz", 1e-17, 1e-12),
    "qaw_c_rthz": ("C/rtHz", 1e-23, 1e-18),
    "ba_c2": ("C^2", 0.0, 1e-33),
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
