#!/usr/bin/env python3
"""Model bench: the model's parameters from block runs at this corner, and the model's ENC
against the transistors' at 1 pF and 1 us (row model_agreement).

Environment: SIGNOFF_DIR (decks, logs, data and model_params.json written there),
SIGNOFF_HEADER (models, .temp, .param vdd), SIGNOFF_NETLIST (csa_core, the extracted
layout, and source_follower).  Two ngspice -b runs, one after the other:

model_core.sp: csa_core alone, with the bench sources of benches/core_enc.sp through
  their impedances (ib_csa 10 uA with 10 Mohm across it; vcm 0.28 V through 10 kohm into
  10 nF; byp low through 10 kohm; rst and rst_b through 1 kohm; cal at 0.9 V through
  50 ohm), the detector (1 pF, and a 10 pA diode at temp=27 for 2 q I_L with its DC
  cancelled), the noiseless 10 Gohm holder from amp_out to in (DR2), gmin 1e-15.
  After the reset-closed baseline .op and the mark, with the reset open:
    .noise v(amp_out) from a 1 A AC current into `in`: model_noise.txt (the total and
      the diode's own density);
    .ac with that current: model_cur.txt, v(amp_out) and v(in): the transfer Z = v(amp_out)
      per ampere, the open-loop gain A(f) = -v(amp_out)/v(in), and the capacitances
      from the nodal equation at `in` (model/csa_model.py, fit_capacitances);
    the same .noise and .ac with the detector at 10 pF (model_noise_c2.txt,
      model_cur_c2.txt), then back to 1 pF: the second C_det that separates the
      amplifier's noise current into its part that grows with C_t and its part that
      does not (e_n and i_a, csa_model.separate_noise);
    .ac with 1 V in series with vcm at the core's pin (the current off): model_vcm.txt,
      the noise gain that a source at the non-inverting input sees (printed only, see below);
    .ac with 1 V at the calibration source: model_cal.txt, C_cal;
    .dc of the current into `in` with the holder at 10 Mohm (each 10 nA moves amp_out
      0.1 V, whatever picoamperes of junction leakage sit on `in`): model_dc.txt, the
      core's DC transfer v(in) against v(amp_out) from 0.18 to 0.78 V.
model_follower.sp: source_follower from 100 ohm (amp_out's closed-loop output), ib 10 uA
  with 10 Mohm across it, byp low through 10 kohm, into the 1 m cable
  (benches/include/cable.sp) and the receiver (1 Mohm || 15 pF): .ac at the 0.28 V
  baseline (A_sf at the lowest frequency, far end over input) and .dc of the input from
  0 to 1.2 V (its DC transfer at the far end).

What holds for the noise referral (extracted core at tt, this deck run with C_det at 0.5,
1, 2, 5 and 10 pF by `make model-records` on commit cbcb8c7): the nodal fit over 10 kHz-
1 MHz gives C_t less C_det of 0.687-0.690 pF at every C_det, with G_f at 1/(9.6 Gohm), the
holder (from 1 to 10 MHz 0.733-0.738 pF, the holder no longer resolved).  A source in
series with vcm sees a noise gain of 23.3 instead of C_t/C_f = 31.7: the tail follows the
non-inverting input and the pair's C_gs carries it into `in`, so that gain is printed
(noise_gain_vcm beside ct_over_cf) and not used (doc/failures.md F39).  The amplifier's
input noise current i^2 = (total less diode) / |Z|^2 at the five C_det is C_t^2 e_n^2
(2 pi f)^2 plus a rest i_a^2 that does not move with C_det (the deck with C_det stepped at
tt, ss_cold and ff_hot on 55d45b0: from 3 kHz to 10 MHz a term linear in C_t, a
correlation, is -10 to +4 % of i^2 at 1 pF, -6 to +4 % at tt): the two runs at 1 and 10 pF
give e_n^2 and i_a^2 at each frequency (csa_model.separate_noise), fitted over 10 kHz-
10 MHz as e_w^2 + A_f/f and i_aw^2 + (2 pi f)^2 (q_aw^2 + B_a/f).  Lumped into e_n at one
C_det, as the first model did, i_a made it read up to 35 % high at 10 pF and 23 % low at
10 us (doc/failures.md F40).

No figure (exit 1) when: ngspice exits non-zero or logs an error; an operating point after
a deck's mark came from ngspice's pseudo-transient fallback (measure/mlib.py,
check_no_fallback); the reset-open amp_out is off its baseline or the diode's current is
not 10 pA (measure/enc.py, check_operating_point); a data file is missing or garbled; a
fit leaves a residual over its bound; a parameter falls outside its plausible window
(model/csa_model.py, PARAMS); the weighting integrals and the closed forms disagree (any
term by 1 %); the two C_det runs are not 9 pF apart in their fitted C_t (within 1 %); or
either noise fit leaves a negative coefficient.

Figures: enc_error_pct (|model - transistors| / transistors x 100), enc_model_e and its
terms, enc_closed_form_e, enc_transistor_e; ew_nv_rthz, af_v2, iaw_fa_rthz, qaw_e_rthz,
ba_c2, ct_pf, ct2_less_cdet2_pf, cin_pf, cf_ff, ccal_ff, gf_ns, a0_db, asf,
gain_model_mv_fc, inl_model_pct, lin_gain_model_mv_fc, noise_gain_vcm, ct_over_cf, and the
fits' residuals.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, HERE)
import csa_model as cm  # noqa: E402
import enc as enc_bench  # noqa: E402
from mlib import (MeasureError, check_no_fallback, read_keyvals, read_wrdata,  # noqa: E402
                  require, run_cli, signoff_dir)

CORE_DECK, FOLLOWER_DECK = "model_core.sp", "model_follower.sp"
PARAMS_FILE = "model_params.json"
CABLE = os.path.join(ROOT, "benches", "include", "cable.sp")
MARK = enc_bench.OP_MARK
TIMEOUT_S = 900
R_HOLD = 10e9            # ohm, the operating-point holder
R_HOLD_DC = 10e6         # ohm, the holder during the DC sweep
CAP_BAND = (1e4, 1e6)    # Hz, the nodal fit: the loop gain still large, the holder's pole far under
CAP_RESID_MAX = 1e-2     # of the 1 A drive
NOISE_BAND = (1e4, 1e7)  # Hz, both noise fits: the shaper's band for 0.25-10 us, and the white floor
CDET_2 = 10e-12          # F, the second detector: the records' largest, the widest lever on e_n
CDET_2_TOL = 0.01        # relative: C_t2 - C_t1 against CDET_2 - C_DET
GF_WINDOW = (0.3, 3.0)   # G_f against 1/R_HOLD: the holder is the only conductance expected
CORE_SPAN = (-0.05, 0.45)       # V about the reset-open baseline that the core's DC sweep must
                                # span: 20 fC at the low-Cf corner is 0.44 V
CORE_DEGREE = 3                 # the core's input transfer over the whole sweep
SF_FIT = (0.15, 0.80, 7)        # V, degree: the follower's far-end transfer over amp_out
                                # from under the baseline to past full scale at the low-Cf
                                # corner (0.28 + 0.44 V); at ss_cold its source leaves
                                # saturation over 0.8 V (slope 0.93 at 0.8 V, 0.80 at 0.9 V)
CORE_FIT_RESID_MAX = 10e-6      # V of v(in): 0.3 mV at amp_out through C_t/C_f, 0.1 % of 20 fC
SF_FIT_RESID_MAX = 0.1e-3       # V at the far end
CLOSED_FORM_TOL = 0.01          # relative: integrals against closed forms
WORDS_MODEL = "e rms, model (parameters from the extracted core and the follower), estimate from .noise"
WORDS_TR = "e rms, transistors (extracted core), estimate from .noise"
_ERROR = re.compile(r"(^\s*error\b|\berror:|simulation\(s\) aborted|no convergence|"
                    r"timestep too small|singular matrix|could not find|unknown subckt|"
                    r"no such vector|fatal)", re.IGNORECASE)


# ---------------------------------------------------------------- decks
def core_deck(header, netlist, cdets=()):
    """The core deck; cdets: more detector capacitances [F] whose .noise and .ac are run
    after the main figure's (the records' transistor points), files model_*_cdetK.txt."""
    extra = []
    for k, c in enumerate(cdets):
        extra += [f"alter cdet = {c:.6g}",
                  "noise v(amp_out) iac dec 20 10 1G 1",
                  "setplot previous",
                  f"wrdata model_noise_cdet{k}.txt onoise_spectrum onoise_dleak",
                  "ac dec 20 10 1G",
                  f"wrdata model_cur_cdet{k}.txt v(amp_out) v(in)"]
    if cdets:
        extra = ["alter rhold = %g" % R_HOLD, "alter iac dc = 0", "alter iac ac = 1"] + extra
    lines = [
        "model: csa_core alone, the model's parameters (written by model/bench.py)",
        f'.include "{os.path.abspath(header)}"',
        f'.include "{os.path.abspath(netlist)}"',
        "Vdd vdd 0 {vdd}",
        "Xcore in cal amp_out vcm rst rst_b ib_csa byp vdd 0 csa_core",
        "* bench sources through their impedances (as benches/core_enc.sp)",
        "Iib vdd ib_csa dc 10u",
        "Rib vdd ib_csa 10Meg",
        "Vcm vcmsrc 0 0.28",
        "Rcm vcmsrc vcmf 10k",
        "Ccm vcmf 0 10n",
        "* 0 V in series with the core's vcm pin: 1 V AC in the vcm-side run only",
        "Vser vcmf vcm dc 0 ac 0",
        "Vbyp bypsrc 0 0",
        "Rbyp bypsrc byp 10k",
        "Vrst rstsrc 0 {vdd}",
        "Vrstb rstbsrc 0 0",
        "Rrst rstsrc rst 1k",
        "Rrstb rstbsrc rst_b 1k",
        "Vcal calsrc 0 dc 0.9 ac 0",
        "Rcal calsrc cal 50",
        "* detector: 1 pF, 10 pA of shot noise at any corner, its DC cancelled",
        "Cdet in 0 1p",
        ".model dleak d(is=10p n=1 rs=0 cjo=0)",
        "Dleak 0 in dleak temp=27",
        "Ican 0 in dc 10p",
        "* operating-point holder, noiseless (DR2)",
        f"Rhold amp_out in {R_HOLD:g} noisy=0",
        "* signal: AC current into `in`; its DC value is the DC sweep's",
        "Iac 0 in dc 0 ac 1",
        ".option gmin=1e-15",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        'set base = "$&v(amp_out)"',
        "* every operating point after the mark must be Newton's (measure/enc.py)",
        f'echo "{MARK}"',
        "alter vrst dc = 0",
        "alter vrstb dc = $&vdd",
        "op",
        'set opv = "$&v(amp_out)"',
        'set inv = "$&v(in)"',
        'set idio = "$&@dleak[id]"',
        'echo "model_amp_out_baseline = $base"',
        'echo "model_amp_out_op = $opv"',
        'echo "model_diode_a = $idio"',
        "echo amp_out_baseline = $base > checks.txt",
        "echo amp_out_op = $opv >> checks.txt",
        "echo diode_current = $idio >> checks.txt",
        "echo in_op = $inv >> checks.txt",
        "noise v(amp_out) iac dec 20 10 1G 1",
        "setplot previous",
        "wrdata model_noise.txt onoise_spectrum onoise_dleak",
        "ac dec 20 10 1G",
        "wrdata model_cur.txt v(amp_out) v(in)",
        "* the second detector capacitance (e_n and i_a apart), then back to 1 pF",
        f"alter cdet = {CDET_2:.6g}",
        "noise v(amp_out) iac dec 20 10 1G 1",
        "setplot previous",
        "wrdata model_noise_c2.txt onoise_spectrum onoise_dleak",
        "ac dec 20 10 1G",
        "wrdata model_cur_c2.txt v(amp_out) v(in)",
        f"alter cdet = {cm.C_DET:.6g}",
        "alter iac ac = 0",
        "alter vser ac = 1",
        "ac dec 20 10 1G",
        "wrdata model_vcm.txt v(amp_out) v(in)",
        "alter vser ac = 0",
        "alter vcal ac = 1",
        "ac dec 20 10 1G",
        "wrdata model_cal.txt v(amp_out) v(in) v(cal)",
        "alter vcal ac = 0",
        f"alter rhold = {R_HOLD_DC:g}",
        "dc iac 10n -50n -10n",
        "wrdata model_dc.txt v(amp_out) v(in)",
        *extra,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def follower_deck(header, netlist):
    lines = [
        "model: source_follower into the cable, its gain and DC transfer (model/bench.py)",
        f'.include "{os.path.abspath(header)}"',
        f'.include "{os.path.abspath(netlist)}"',
        f'.include "{CABLE}"',
        "Vdd vdd 0 {vdd}",
        "Xsf in out ib byp vdd 0 source_follower",
        "Iib vdd ib dc 10u",
        "Rib vdd ib 10Meg",
        "Vbyp bypsrc 0 0",
        "Rbyp bypsrc byp 10k",
        "* amp_out: the baseline, from about the core's closed-loop output impedance",
        "Vin ins 0 dc 0.28 ac 1",
        "Rin ins in 100",
        "Xcab out far 0 cable",
        "Rfar far 0 1Meg",
        "Cfar far 0 15p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f'echo "{MARK}"',
        "op",
        'echo "model_sf_out_op = $&v(out)"',
        "ac dec 20 10 100Meg",
        "wrdata model_sf_ac.txt v(far)",
        "dc vin 0 1.2 0.01",
        "wrdata model_sf_dc.txt v(far) v(out)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- running
def run_ngspice(folder, deck, text):
    with open(os.path.join(folder, deck), "w", encoding="utf-8") as fh:
        fh.write(text)
    log = deck.replace(".sp", ".log")
    for tool in ("stdbuf", "ngspice"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", deck], cwd=folder,
                              env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran over {TIMEOUT_S} s") from None
    with open(os.path.join(folder, log), "w", encoding="utf-8") as fh:
        fh.write(proc.stdout)
    check_log(proc.stdout, deck)
    if proc.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited {proc.returncode} (see {log})")
    return proc.stdout


def check_log(text, deck):
    errs = [ln.strip() for ln in text.splitlines() if _ERROR.search(ln)]
    if errs:
        raise MeasureError(f"{deck}: ngspice: " + "; ".join(errs[:3]))
    check_no_fallback(text, MARK, deck)


def read(folder, name, vectors, **kw):
    path = os.path.join(folder, name)
    d = read_wrdata(path, **kw)
    require(d, vectors, path)
    return d


# ---------------------------------------------------------------- parameters
def core_parameters(folder, cdet=cm.C_DET):
    """Fit the core's parameters from its run files; returns (params, diagnostics)."""
    checks = read_keyvals(os.path.join(folder, "checks.txt"),
                          ("amp_out_op", "amp_out_baseline", "diode_current"))
    enc_bench.check_operating_point(checks)
    noise = read(folder, "model_noise.txt", ["frequency", "onoise_spectrum", "onoise_dleak"])
    cur = read(folder, "model_cur.txt", ["frequency", "v(amp_out)", "v(in)"])
    noise2 = read(folder, "model_noise_c2.txt", ["frequency", "onoise_spectrum", "onoise_dleak"])
    cur2 = read(folder, "model_cur_c2.txt", ["frequency", "v(amp_out)", "v(in)"])
    vcm = read(folder, "model_vcm.txt", ["frequency", "v(amp_out)", "v(in)"])
    cal = read(folder, "model_cal.txt", ["frequency", "v(amp_out)", "v(in)", "v(cal)"])
    dc = read(folder, "model_dc.txt", ["v(amp_out)", "v(in)"], increasing_scale=False)
    f = cur["frequency"]
    for name, d in (("model_noise.txt", noise), ("model_vcm.txt", vcm), ("model_cal.txt", cal),
                    ("model_noise_c2.txt", noise2), ("model_cur_c2.txt", cur2)):
        if len(d["frequency"]) != len(f) or np.any(np.abs(d["frequency"] / f - 1) > 1e-9):
            raise MeasureError(f"{name}: not the frequencies of model_cur.txt")
    for name, d, keys in (("model_cur.txt", cur, ["v(amp_out)", "v(in)"]),
                          ("model_cur_c2.txt", cur2, ["v(amp_out)", "v(in)"]),
                          ("model_vcm.txt", vcm, ["v(amp_out)"]),
                          ("model_cal.txt", cal, ["v(amp_out)", "v(cal)"])):
        for k in keys:
            if not np.iscomplexobj(d[k]):
                raise MeasureError(f"{name}: {k} is not complex")
    if f[0] > 100:
        raise MeasureError("model_cur.txt starts over 100 Hz: no open-loop DC gain")
    vo, vi = cur["v(amp_out)"], cur["v(in)"]
    ct, cf, gf, cresid = cm.fit_capacitances(f, vo, vi, CAP_BAND)
    if cresid > CAP_RESID_MAX:
        raise MeasureError(f"nodal fit at `in`: residual {cresid:.2g} of the drive, over "
                           f"{CAP_RESID_MAX:g}")
    if not GF_WINDOW[0] <= gf * R_HOLD <= GF_WINDOW[1]:
        raise MeasureError(f"nodal fit at `in`: G_f = {gf:.3g} S against the holder's "
                           f"{1 / R_HOLD:.3g} S")
    a = cm.open_loop_gain(vo, vi)
    a0 = float(np.abs(a[0]))
    ccal = cm.cal_capacitance(f, cal["v(amp_out)"], cal["v(in)"], cal["v(cal)"], ct, cf, gf,
                              CAP_BAND)
    cin = ct - cdet - cf - ccal
    # the second detector: its C_t from its own nodal fit, 9 pF over the first
    ct2, _, _, cresid2 = cm.fit_capacitances(f, cur2["v(amp_out)"], cur2["v(in)"], CAP_BAND)
    if cresid2 > CAP_RESID_MAX:
        raise MeasureError(f"nodal fit at `in`, C_det {CDET_2 * 1e12:g} pF: residual "
                           f"{cresid2:.2g} of the drive, over {CAP_RESID_MAX:g}")
    if abs((ct2 - ct) / (CDET_2 - cdet) - 1) > CDET_2_TOL:
        raise MeasureError(f"the two C_det runs: C_t {ct * 1e12:.4f} and {ct2 * 1e12:.4f} pF, "
                           f"not {(CDET_2 - cdet) * 1e12:g} pF apart")
    # the amplifier's noise current at both, separated into e_n (grows with C_t) and i_a
    i2_1 = cm.amp_noise_current(noise["onoise_spectrum"], noise["onoise_dleak"], vo)
    i2_2 = cm.amp_noise_current(noise2["onoise_spectrum"], noise2["onoise_dleak"],
                                cur2["v(amp_out)"])
    en2, ia2 = cm.separate_noise(f, i2_1, ct, i2_2, ct2)
    ew, af, nresid = cm.fit_series_noise(f, en2, NOISE_BAND)
    iaw, qaw, ba, aresid = cm.fit_amp_current(f, ia2, NOISE_BAND)
    # the core's DC transfer: v(in) against v(amp_out) about the reset-open operating point
    base = checks["amp_out_op"]
    order = np.argsort(dc["v(amp_out)"])
    vout_dc, vin_dc = dc["v(amp_out)"][order], dc["v(in)"][order]
    if np.any(np.diff(vout_dc) <= 0):
        raise MeasureError("model_dc.txt: amp_out repeats across the sweep")
    lo, hi = base + CORE_SPAN[0], base + CORE_SPAN[1]
    if vout_dc[0] > lo or vout_dc[-1] < hi:
        raise MeasureError(f"model_dc.txt: amp_out {vout_dc[0]:.3f}-{vout_dc[-1]:.3f} V does "
                           f"not span {lo:.3f}-{hi:.3f} V")
    core_poly, core_res = cm.fit_transfer(vout_dc, vin_dc, vout_dc[0], vout_dc[-1], CORE_DEGREE)
    if core_res > CORE_FIT_RESID_MAX:
        raise MeasureError(f"core DC transfer: fit residual {core_res * 1e6:.1f} uV over "
                           f"{CORE_FIT_RESID_MAX * 1e6:.0f} uV")
    k = int(np.argmin(np.abs(f - 1e5)))
    ng_vcm = float(np.abs(vcm["v(amp_out)"][k]))
    p = {"ew_v_rthz": ew, "af_v2": af, "iaw_a_rthz": iaw, "qaw_c_rthz": qaw, "ba_c2": ba,
         "ct_f": ct, "cin_f": cin, "cf_f": cf, "ccal_f": ccal,
         "gf_s": gf, "cdet_f": cdet, "a0": a0, "il_a": cm.I_LEAK, "amp_out_base_v": base,
         "core_vin_poly": [float(x) for x in core_poly.coef],
         "core_poly_domain": [float(x) for x in core_poly.domain]}
    diag = {"cap_fit_resid": cresid, "cap_fit_resid_c2": cresid2, "noise_fit_resid": nresid,
            "current_fit_resid": aresid, "ct2_less_cdet2_f": ct2 - CDET_2,
            "core_dc_resid_v": core_res,
            "noise_gain_vcm": ng_vcm, "noise": noise, "cur": cur}
    return p, diag


def follower_parameters(folder):
    ac = read(folder, "model_sf_ac.txt", ["frequency", "v(far)"])
    dc = read(folder, "model_sf_dc.txt", ["v-sweep", "v(far)", "v(out)"])
    if not np.iscomplexobj(ac["v(far)"]):
        raise MeasureError("model_sf_ac.txt: v(far) is not complex")
    if ac["frequency"][0] > 100:
        raise MeasureError("model_sf_ac.txt starts over 100 Hz")
    asf = float(np.abs(ac["v(far)"][0]))
    vin, vfar = dc["v-sweep"], dc["v(far)"]
    lo, hi, deg = SF_FIT
    b = (vin >= lo) & (vin <= hi)
    if np.any(np.diff(vfar[b]) <= 0):
        raise MeasureError("follower DC transfer: the far end does not rise with the input")
    poly, res = cm.fit_transfer(vin, vfar, lo, hi, deg)
    if res > SF_FIT_RESID_MAX:
        raise MeasureError(f"follower DC transfer: fit residual {res * 1e3:.3f} mV over "
                           f"{SF_FIT_RESID_MAX * 1e3:.1f} mV")
    p = {"asf": asf, "sf_vfar_poly": [float(x) for x in poly.coef],
         "sf_poly_domain": [float(x) for x in poly.domain]}
    return p, {"sf_dc_resid_v": res}


def transistor_enc(noise, cur, tau=cm.TAU):
    """The transistors' .noise ENC of the same core run, by measure/enc.py's weighting."""
    total, *_ = enc_bench.enc({"frequency": noise["frequency"],
                               "onoise_spectrum": noise["onoise_spectrum"]},
                              {"frequency": cur["frequency"], "z": cur["v(amp_out)"]}, tau=tau)
    return total


def model_figures(p, diag, enc_tr):
    terms = cm.enc_model(p)
    ct = cm.c_total(p)
    closed = cm.enc_model_closed_form(p)
    for k in cm.TERMS + ("total",):
        if abs(terms[k] - closed[k]) > CLOSED_FORM_TOL * closed[k]:
            raise MeasureError(f"ENC {k}: weighting integral {terms[k]:.4g} e against the "
                               f"closed form {closed[k]:.4g} e")
    gain = cm.mv_per_fc(cm.charge_gain(p["asf"], p["cf_f"], ct, p["a0"]))
    inl, lin_gain = cm.inl_model(p)
    err = abs(terms["total"] - enc_tr) / enc_tr * 100
    return [
        ("enc_error_pct", err, "% (model against transistors, 1 pF, 1 us)"),
        ("enc_model_e", terms["total"], WORDS_MODEL),
        ("enc_transistor_e", enc_tr, WORDS_TR),
        ("enc_model_white_e", terms["white"], WORDS_MODEL),
        ("enc_model_flicker_e", terms["flicker"], WORDS_MODEL),
        ("enc_model_amp_white_e", terms["amp_white"], WORDS_MODEL),
        ("enc_model_amp_charge_e", terms["amp_charge"], WORDS_MODEL),
        ("enc_model_amp_flicker_e", terms["amp_flicker"], WORDS_MODEL),
        ("enc_model_parallel_e", terms["parallel"], WORDS_MODEL),
        ("enc_closed_form_e", closed["total"], WORDS_MODEL + " (closed forms)"),
        ("ew_nv_rthz", p["ew_v_rthz"] * 1e9, "nV/rtHz"),
        ("af_v2", p["af_v2"], "V^2"),
        ("iaw_fa_rthz", p["iaw_a_rthz"] * 1e15, "fA/rtHz, the amplifier's white current"),
        ("qaw_e_rthz", p["qaw_c_rthz"] / cm.Q_E, "e/rtHz, its white noise charge"),
        ("ba_c2", p["ba_c2"], "C^2, its 1/f noise charge"),
        ("ct_pf", ct * 1e12, "pF"),
        ("ct2_less_cdet2_pf", diag["ct2_less_cdet2_f"] * 1e12, "pF, the 10 pF run"),
        ("cin_pf", p["cin_f"] * 1e12, "pF"),
        ("cf_ff", p["cf_f"] * 1e15, "fF"),
        ("ccal_ff", p["ccal_f"] * 1e15, "fF"),
        ("gf_ns", p["gf_s"] * 1e9, "nS"),
        ("a0_db", 20 * math.log10(p["a0"]), "dB"),
        ("asf", p["asf"], "V/V"),
        ("gain_model_mv_fc", gain, "mV/fC, model"),
        ("inl_model_pct", inl, "%, model, 2-20 fC"),
        ("lin_gain_model_mv_fc", lin_gain, "mV/fC, model, the INL line's slope"),
        ("noise_gain_vcm", diag["noise_gain_vcm"], "V/V at 100 kHz, not used"),
        ("ct_over_cf", ct / p["cf_f"], "V/V"),
        ("cap_fit_resid", diag["cap_fit_resid"]),
        ("cap_fit_resid_c2", diag["cap_fit_resid_c2"]),
        ("noise_fit_resid", diag["noise_fit_resid"]),
        ("current_fit_resid", diag["current_fit_resid"]),
        ("core_dc_resid_uv", diag["core_dc_resid_v"] * 1e6, "uV"),
        ("sf_dc_resid_uv", diag["sf_dc_resid_v"] * 1e6, "uV"),
        "note: each ENC figure is an estimate from .noise; the model's parameters come from "
        "the .noise, .ac and .dc of the extracted csa_core and the schematic source_follower",
    ]


def compute(argv):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    folder = signoff_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path:
            raise MeasureError(f"{name} not set")
        if not os.path.isfile(path):
            raise MeasureError(f"{name}: {path} missing")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    stale = ["checks.txt", PARAMS_FILE] + [f"model_{n}.txt" for n in
                                           ("noise", "cur", "noise_c2", "cur_c2", "vcm",
                                            "cal", "dc", "sf_ac", "sf_dc")]
    for name in stale:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    run_ngspice(folder, CORE_DECK, core_deck(header, netlist))
    run_ngspice(folder, FOLLOWER_DECK, follower_deck(header, netlist))
    pc, diag = core_parameters(folder)
    ps, dsf = follower_parameters(folder)
    diag.update(dsf)
    params = dict(pc, **ps)
    params["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    path = os.path.join(folder, PARAMS_FILE)
    cm.save_params(path, params)
    p = cm.load_params(path)
    return model_figures(p, diag, transistor_enc(diag["noise"], diag["cur"]))


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
