#!/usr/bin/env python3
"""Records of the model too long for CI: ENC against C_det and peaking time, INL over the
range, with transistor points beside them (make model-records).

    python3 model/records.py --sim SIMDIR --work WORKDIR --md doc/model_records.md
                             --png doc/enc_model.png --run "what ran, commit, date"

SIMDIR is the --out folder of `signoff sim signoff/alfchargepreamp.toml model --corner
tt,ss_cold,ff_hot`: each corner's run folder holds model_params.json (the fitted
parameters), the core run's model_noise.txt and model_cur.txt, and the header and cells
that signoff wrote for it.  From the parameters, the model (model/csa_model.py):
ENC at 1 us against C_det 0.5-10 pF, ENC at 1 pF against the peaking time 0.25-10 us, and
the INL residuals over 0-20 fC.  The transistor points: the peaking times from the core
run of the bench itself (measure/enc.py's weighting at that tau), the detector
capacitances from the core deck of model/bench.py run again in WORKDIR/CORNER on the same
header and cells with C_det stepped (one ngspice -b a corner, one after the other).
Every ENC is an estimate from .noise; the transistors are the extracted csa_core alone.

Exits 1 after writing the record when a corner gave no parameters or a run failed; each
such miss is written into the record.
"""
import argparse
import os
import shutil
import sys
import traceback

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "measure"))
import bench  # noqa: E402
import csa_model as cm  # noqa: E402
from mlib import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CDET_CURVE = np.logspace(np.log10(0.5e-12), np.log10(10e-12), 40)
TAU_CURVE = np.logspace(np.log10(0.25e-6), np.log10(10e-6), 40)
CDET_POINTS = [0.5e-12, 2e-12, 5e-12, 10e-12]     # transistor points at 1 us (and 1 pF)
TAU_POINTS = [0.25e-6, 4e-6, 10e-6]               # transistor points at 1 pF (and 1 us)
AGREEMENT_PCT = 15.0                              # the row's bound, read against each point


def run_folder(sim, corner):
    return os.path.join(sim, "spec", "model", corner)


def transistor_cdet_points(folder, work):
    """The core deck again with C_det stepped, on the corner's own header and cells."""
    os.makedirs(work, exist_ok=True)
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))),
                        "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise MeasureError(f"{init} missing: the run's ngspice settings")
    shutil.copyfile(init, os.path.join(work, ".spiceinit"))
    header = os.path.join(folder, "header.spice")
    cells = os.path.join(folder, "cells.spice")
    for p in (header, cells):
        if not os.path.isfile(p):
            raise MeasureError(f"{p} missing")
    bench.run_ngspice(work, bench.CORE_DECK, bench.core_deck(header, cells, CDET_POINTS))
    out = {}
    for k, c in enumerate(CDET_POINTS):
        noise = bench.read(work, f"model_noise_cdet{k}.txt",
                           ["frequency", "onoise_spectrum", "onoise_dleak"])
        cur = bench.read(work, f"model_cur_cdet{k}.txt", ["frequency", "v(amp_out)", "v(in)"])
        out[c] = bench.transistor_enc(noise, cur)
    noise = bench.read(work, "model_noise.txt", ["frequency", "onoise_spectrum", "onoise_dleak"])
    cur = bench.read(work, "model_cur.txt", ["frequency", "v(amp_out)", "v(in)"])
    out[cm.C_DET] = bench.transistor_enc(noise, cur)
    return out


def transistor_tau_points(folder):
    noise = bench.read(folder, "model_noise.txt", ["frequency", "onoise_spectrum", "onoise_dleak"])
    cur = bench.read(folder, "model_cur.txt", ["frequency", "v(amp_out)", "v(in)"])
    return {t: bench.transistor_enc(noise, cur, tau=t) for t in TAU_POINTS + [cm.TAU]}


def inl_residuals(p, charges_fc):
    """Residual of the model's far-end output from its least-squares line over 2-20 fC,
    in % of the line's 20 fC output, at each charge (0 fC included)."""
    core = np.polynomial.Polynomial(p["core_vin_poly"], domain=p["core_poly_domain"],
                                    window=[-1, 1])
    sf = np.polynomial.Polynomial(p["sf_vfar_poly"], domain=p["sf_poly_domain"],
                                  window=[-1, 1])
    base = p["amp_out_base_v"]
    vmax = min(p["core_poly_domain"][1], p["sf_poly_domain"][1])
    q = np.asarray(charges_fc, dtype=float)
    v = cm.output_for_charge(q * 1e-15, base, p["cf_f"], cm.c_total(p), core, vmax)
    dv = sf(v) - sf(base)
    fit = (q >= 2) & (q <= 20)
    slope, icpt = np.polyfit(q[fit], dv[fit], 1)
    full = slope * 20 + icpt
    return 100 * (dv - (slope * q + icpt)) / full


def fmt(x, nd=2):
    return "—" if x is None else f"{x:.{nd}f}"


def pct(model, tr):
    return 100 * (model - tr) / tr


def differences(results):
    """(corner, model less transistors in %, where) at every transistor point."""
    out = []
    for corner, r in results.items():
        p = r.get("params")
        if p is None:
            continue
        for x, t in sorted((r.get("tr_cdet") or {}).items()):
            out.append((corner, pct(cm.enc_model(p, x, cm.TAU)["total"], t),
                        f"{x * 1e12:g} pF, 1 us"))
        for x, t in sorted((r.get("tr_tau") or {}).items()):
            out.append((corner, pct(cm.enc_model(p, cm.C_DET, x)["total"], t),
                        f"1 pF, {x * 1e6:g} us"))
    return out


def worst_points(results):
    """Each corner's largest difference, by magnitude."""
    worst = {}
    for corner, d, where in differences(results):
        if corner not in worst or abs(d) > abs(worst[corner][0]):
            worst[corner] = (d, where)
    return [(c, d, w) for c, (d, w) in worst.items()]


def write_png(path, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    colours = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}
    for corner, r in results.items():
        if "params" not in r:
            continue
        col = colours.get(corner, "k")
        a1.plot(CDET_CURVE * 1e12, [cm.enc_model(r["params"], c, cm.TAU)["total"]
                                    for c in CDET_CURVE], color=col, label=f"model, {corner}")
        a2.plot(TAU_CURVE * 1e6, [cm.enc_model(r["params"], cm.C_DET, t)["total"]
                                  for t in TAU_CURVE], color=col, label=f"model, {corner}")
        if r.get("tr_cdet"):
            xs = sorted(r["tr_cdet"])
            a1.plot(np.array(xs) * 1e12, [r["tr_cdet"][c] for c in xs], "o", color=col,
                    mfc="none", label=f"transistors, {corner}")
        if r.get("tr_tau"):
            xs = sorted(r["tr_tau"])
            a2.plot(np.array(xs) * 1e6, [r["tr_tau"][t] for t in xs], "o", color=col,
                    mfc="none", label=f"transistors, {corner}")
    a1.set_xscale("log")
    a1.set_yscale("log")
    a1.set_xlabel("C_det [pF]  (tau = 1 us)")
    a1.set_ylabel("ENC [e rms], estimate from .noise")
    a2.set_xscale("log")
    a2.set_xlabel("peaking time tau [us]  (C_det = 1 pF)")
    a2.set_ylabel("ENC [e rms], estimate from .noise")
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
    a2.legend(fontsize=6, ncol=2)
    fig.suptitle("alfchargepreamp: model (lines) and extracted csa_core .noise (points)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def write_md(path, run, results, misses, png_name):
    L = ["# Model records: ENC against C_det and peaking time, INL over the range", "",
         f"Run: {run}.", "",
         "Model: model/csa_model.py with its parameters fitted at each corner by the model "
         "bench (model/bench.py: the extracted csa_core alone, and the schematic "
         "source_follower into the 1 m cable and the receiver). Transistors: the extracted "
         "csa_core alone in the model bench's core deck (ENC by measure/enc.py's CR-RC "
         "weighting; the peaking times from the bench's own core run, the detector "
         "capacitances from the same deck run again with C_det stepped). Every ENC is an "
         "estimate from .noise. The transistor figures are the core alone (the enc bench's "
         "whole IP reads 0.1-0.5 e more).", "",
         f"![ENC of the model and of the transistors]({png_name})", ""]
    L += ["## Misses", ""]
    if misses:
        L += [f"- {m}" for m in misses]
    else:
        L += ["None: every transistor point within 15 % of the model, every run gave its figures."]
    L += ["", "## Fitted parameters", "",
          "e_n^2 = e_w^2 + A_f/f through C_t; the amplifier's own current i_a^2 = i_aw^2 + "
          "(2 pi f)^2 (q_aw^2 + B_a/f), from the core's .noise at C_det 1 and 10 pF in one run "
          "(model/csa_model.py).", "",
          "| corner | e_w [nV/rtHz] | A_f [V^2] | i_aw [fA/rtHz] | q_aw [e/rtHz] | B_a [C^2] "
          "| C_t [pF] | C_in [pF] | C_f [fF] | C_cal [fF] "
          "| A_0 [dB] | A_sf | G model [mV/fC] | INL model [%] |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, r in results.items():
        p = r.get("params")
        if p is None:
            L.append(f"| {corner} | no parameters | | | | | | | | | | | | |")
            continue
        g = cm.mv_per_fc(cm.charge_gain(p["asf"], p["cf_f"], cm.c_total(p), p["a0"]))
        inl, _ = cm.inl_model(p)
        L.append(f"| {corner} | {p['ew_v_rthz'] * 1e9:.3f} | {p['af_v2']:.3g} | "
                 f"{p['iaw_a_rthz'] * 1e15:.3f} | {p['qaw_c_rthz'] / cm.Q_E:.4f} | "
                 f"{p['ba_c2']:.3g} | {cm.c_total(p) * 1e12:.3f} | {p['cin_f'] * 1e12:.3f} | {p['cf_f'] * 1e15:.2f} | "
                 f"{p['ccal_f'] * 1e15:.2f} | {20 * np.log10(p['a0']):.1f} | {p['asf']:.4f} | "
                 f"{g:.3f} | {inl:.3f} |")
    for title, key, pts, unit, scale, fixed in (
            ("ENC against C_det at tau = 1 us", "tr_cdet", [cm.C_DET] + CDET_POINTS, "pF", 1e12,
             "cdet"),
            ("ENC against the peaking time at C_det = 1 pF", "tr_tau", TAU_POINTS[:1] + [cm.TAU]
             + TAU_POINTS[1:], "us", 1e6, "tau")):
        L += ["", f"## {title}", "",
              "e rms, estimates from .noise; model and transistors (extracted csa_core), "
              "model less transistors in %.", ""]
        head = "| corner | " + " | ".join(f"{x * scale:g} {unit}" for x in sorted(pts)) + " |"
        L += [head, "|---|" + "---|" * len(pts)]
        for corner, r in results.items():
            p = r.get("params")
            cells = []
            for x in sorted(pts):
                m = None if p is None else (cm.enc_model(p, x, cm.TAU)["total"] if fixed == "cdet"
                                            else cm.enc_model(p, cm.C_DET, x)["total"])
                t = (r.get(key) or {}).get(x)
                if m is None:
                    cells.append("—")
                elif t is None:
                    cells.append(f"model {m:.1f} / transistors —")
                else:
                    cells.append(f"model {m:.1f} / transistors {t:.1f} ({pct(m, t):+.1f} %)")
            L.append(f"| {corner} | " + " | ".join(cells) + " |")
    charges = np.arange(0.0, 20.01, 2.0)
    L += ["", "## INL over 0-20 fC (model)", "",
          "Residual of the far-end output from its least-squares line over 2-20 fC, in % of "
          "the line's 20 fC output, from the fitted DC transfers of the core and the follower "
          "(measure/linearity.py's definition; its inl_pct is the largest over 2-20 fC).", "",
          "| corner | " + " | ".join(f"{q:g} fC" for q in charges) + " |",
          "|---|" + "---|" * len(charges)]
    for corner, r in results.items():
        p = r.get("params")
        if p is None:
            L.append(f"| {corner} | " + " | ".join("—" for _ in charges) + " |")
            continue
        res = inl_residuals(p, charges)
        L.append(f"| {corner} | " + " | ".join(f"{x:+.3f}" for x in res) + " |")
    L += ["", "## Where the model holds", "",
          "The amplifier's input noise is two parts: e_n through C_t, which grows with "
          "C_det, and its own current i_a, which does not (the tail filter's resistors "
          "through the pair's C_gs, flat from a few kHz, and noise charge behind the "
          "amplifier's own capacitances at `in`, rising as f^2 from about 100 kHz). The bench "
          "separates them from two detector capacitances of one core run. Under about 1 kHz "
          "i_a falls (the tail filter's corner), which the model does not follow: it adds "
          "2-3 % at 10 us.", ""]
    worst = worst_points(results)
    if worst:
        L.append("Largest differences, model less transistors (estimates from .noise): "
                 + "; ".join(f"{c}: {d:+.1f} % at {where}" for c, d, where in worst) + ".")
        L.append("")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(L))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--sim", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--md", required=True)
    ap.add_argument("--png", required=True)
    ap.add_argument("--run", required=True)
    args = ap.parse_args(argv)
    results, misses, failed = {}, [], []
    for corner in CORNERS:
        r = results.setdefault(corner, {})
        folder = run_folder(args.sim, corner)
        try:
            r["params"] = cm.load_params(os.path.join(folder, bench.PARAMS_FILE))
        except MeasureError as exc:
            failed.append(f"{corner}: no model parameters ({exc})")
            continue
        try:
            r["tr_tau"] = transistor_tau_points(folder)
        except MeasureError as exc:
            failed.append(f"{corner}: no transistor points against tau ({exc})")
        try:
            r["tr_cdet"] = transistor_cdet_points(folder, os.path.join(args.work, corner))
        except MeasureError as exc:
            failed.append(f"{corner}: no transistor points against C_det ({exc})")
        except Exception:   # a crash is a miss too, and is written down
            failed.append(f"{corner}: the C_det run crashed: "
                          + traceback.format_exc().strip().splitlines()[-1])
        p = r["params"]
        for key, label, unit, scale in (("tr_cdet", "C_det", "pF", 1e12),
                                        ("tr_tau", "tau", "us", 1e6)):
            for x, t in sorted((r.get(key) or {}).items()):
                m = (cm.enc_model(p, x, cm.TAU) if key == "tr_cdet"
                     else cm.enc_model(p, cm.C_DET, x))["total"]
                if abs(pct(m, t)) > AGREEMENT_PCT:
                    misses.append(f"{corner}, {label} = {x * scale:g} {unit}: model {m:.1f} e "
                                  f"against transistors {t:.1f} e ({pct(m, t):+.1f} %, over "
                                  f"{AGREEMENT_PCT:g} %), estimates from .noise")
    misses = failed + misses
    write_png(args.png, results)
    write_md(args.md, args.run, results, misses, os.path.basename(args.png))
    print(f"model records: {args.md}, {args.png}; {len(misses)} misses")
    for m in misses:
        print(f"  miss: {m}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
