#!/usr/bin/env python3
"""ENC of the charge amplifier behind a 1 us CR-RC shaper, from .noise and .ac.

Inputs in $SIGNOFF_DIR (written by benches/enc.sp):
  noise.txt     wrdata: frequency, onoise_spectrum [V/rtHz], optional per-device
                onoise.<dev> / onoise_<dev> [V/rtHz] and their generators
  transfer.txt  wrdata: frequency, complex transimpedance input current -> output [V/A]
  checks.txt    amp_out_baseline (reset closed), amp_out_op (reset open) [V],
                diode_current [A, ngspice anode-to-cathode: -10 pA when reverse-biased]
  run.log       the deck's ngspice log (signoff's), with the mark enc_meas_op after the
                baseline .op and before the operating points of the figure (judged by
                mlib.check_no_fallback, the check of every post here)
  cells.spice   (signoff's, optional) the cells of the run: where csa_core is its
                extraction, its devices are named from the schematic for the breakdown
No figure is printed (DR2) when the baseline is at a rail, the open-reset op is more
than 50 mV from it, or the diode current is not -10 pA within 1 %; nor when any operating
point after the mark (the reset-open .op, and those that .noise and .ac solve for
themselves) was found only by ngspice's pseudo-transient fallback: it runs 10 us against
the hold's 0.45-0.6 ms, so its point is a moment of a transient, not the DC state
(doc/failures.md F36).

ENC = sqrt( int S_out(f)^2 |H(f)|^2 df ) / peak(q Z H)  [e rms]
with H(s) = s tau / (1 + s tau)^2 and the peak taken from the inverse transform
of the complex transfer of one electron injected as an impulse at the input.
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import (MeasureError, check_run_log, in_dir, read_keyvals, read_wrdata,  # noqa: E402
                  require, run_cli)
import core_names  # noqa: E402  (schematic names of the extracted core's devices)

Q_E = 1.602e-19          # C, one electron
TAU = 1e-6               # s, CR-RC time constant (peaking time)
PTS_PER_DECADE = 200     # fine grid the coarse .noise/.ac points are interpolated to
MAX_OP_SHIFT = 0.050     # V, amplifier output op against its baseline
DIODE_CURRENT = 10e-12   # A, detector leakage of the bench
DIODE_TOL = 0.01         # relative
WORDS = "e rms, estimate from .noise"   # the text beside every ENC figure
FLICKER_SHOWN = 0.5      # e: the 1/f part of a group is printed from this size
BASELINE_MIN, BASELINE_MAX = 0.15, 0.60   # V: the reset-closed amp_out (0.25-0.30 V planned);
                                         # outside this the amplifier sits at a rail
# Device groups of the whole IP, over the device path after "onoise." / "onoise_"
# (ngspice names a MOS m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8, a kit resistor
# r.xdut.xcore.xfb.xrst.xrs.rbody, a bench element by its own name).  First match wins;
# a device that matches none is printed under "other", so nothing is hidden.
DEFAULT_GROUPS = [
    ("detector_leakage", r"^dleak$"),
    ("input_pair", r"\.xcore\.xamp\.xm[12]\."),
    ("tail", r"\.xcore\.xamp\.xmt\."),
    ("folding_sinks", r"\.xcore\.xamp\.xms\d+\."),
    ("sink_degeneration", r"\.xcore\.xamp\.xrs\d+[a-z]?\."),
    ("bias_filters", r"\.xcore\.xamp\.x(rf\d+|rf[ns]|mfb[ns]?|mcf[tns])\."),
    ("cascodes", r"\.xcore\.xamp\.xm(c|pc)\d+\."),
    ("pmos_load", r"\.xcore\.xamp\.xmp\d+\."),
    ("second_stage", r"\.xcore\.xamp\.xm(n2|l2)\."),
    ("amp_local_bias", r"\.xcore\.xamp\."),
    ("reset_switch_rs", r"\.xcore\.xfb\.xrst\."),
    ("vcm", r"\.xbias\.xcore\.x(mcm|rcm\d+|mpr|mbyp)\."),
    ("master_bias", r"\.xbias\."),
    ("follower", r"\.xsf\."),
    ("comparators", r"\.xc(hi|lo)\."),
    ("logic_cells", r"\.x(r\d+|bhi|blo)\."),
    ("bench_sources_cable", r"^r[a-z0-9_]*$|\.xcab\."),
]


def crrc(f, tau=TAU):
    s = 2j * np.pi * np.asarray(f)
    return s * tau / (1 + s * tau) ** 2


def fine_grid(fmin, fmax, ppd=PTS_PER_DECADE):
    n = max(int(np.ceil(np.log10(fmax / fmin) * ppd)), 2) + 1
    return np.logspace(np.log10(fmin), np.log10(fmax), n)


def interp_loglog(f_new, f, y):
    """Interpolate a positive quantity log-log (zeros are kept at a tiny floor)."""
    y = np.maximum(np.asarray(y, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(y)))


def interp_complex(f_new, f, z):
    """Magnitude log-log, unwrapped phase linear in log f."""
    z = np.asarray(z, dtype=complex)
    mag = interp_loglog(f_new, f, np.abs(z))
    ph = np.interp(np.log(f_new), np.log(f), np.unwrap(np.angle(z)))
    return mag * np.exp(1j * ph)


def noise_rms(f, density, tau=TAU):
    """sqrt( int density^2 |H|^2 df ) over the band of f, density in V/rtHz."""
    f = np.asarray(f, dtype=float)
    if np.any(np.asarray(density) < 0):
        raise MeasureError("negative noise density")
    ff = fine_grid(f[0], f[-1])
    s2 = interp_loglog(ff, f, density) ** 2 * np.abs(crrc(ff, tau)) ** 2
    lnf = np.log(ff)
    return float(np.sqrt(np.trapezoid(s2 * ff, lnf)))


def _segment_weights(theta):
    """int_0^1 (1-x) e^{j theta x} dx and int_0^1 x e^{j theta x} dx."""
    theta = np.asarray(theta, dtype=float)
    small = np.abs(theta) < 1e-3
    th = np.where(small, 1.0, theta)
    e = np.exp(1j * th)
    i0 = (e - 1) / (1j * th)
    i1 = e / (1j * th) - (e - 1) / (1j * th) ** 2
    i0s = 1 + 1j * theta / 2 - theta ** 2 / 6
    i1s = 0.5 + 1j * theta / 3 - theta ** 2 / 8
    i0 = np.where(small, i0s, i0)
    i1 = np.where(small, i1s, i1)
    return i0 - i1, i1


def impulse_response(f, g, t):
    """v(t) = (1/pi) Re int_0^inf G(jw) e^{jwt} dw, G linear in w between the points
    of f (exact oscillatory integral per segment); G is held at its first value
    from w = 0 to the first point."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    g = np.asarray(g, dtype=complex)
    dw = np.diff(w)
    out = np.empty(len(t))
    for k, tk in enumerate(np.atleast_1d(t)):
        a, b = _segment_weights(dw * tk)
        seg = dw * np.exp(1j * w[:-1] * tk) * (g[:-1] * a + g[1:] * b)
        a0, b0 = _segment_weights(np.array([w[0] * tk]))
        low = w[0] * g[0] * (a0[0] + b0[0])
        out[k] = np.real(np.sum(seg) + low) / np.pi
    return out


def signal_peak(f, z, tau=TAU, charge=Q_E):
    """Peak |v(t)| of the shaped output for `charge` injected as an impulse."""
    f = np.asarray(f, dtype=float)
    ff = fine_grid(f[0], f[-1])
    g = charge * interp_complex(ff, f, z) * crrc(ff, tau)
    t = np.linspace(0, 20 * tau, 801)[1:]
    v = np.abs(impulse_response(ff, g, t))
    k = int(np.argmax(v))
    lo, hi = t[max(k - 1, 0)], t[min(k + 1, len(t) - 1)]
    tt = np.linspace(lo, hi, 201)
    vv = np.abs(impulse_response(ff, g, tt))
    return float(np.max(vv)), float(tt[int(np.argmax(vv))])


def check_operating_point(checks):
    """DR2: the noise point must be the amplifier's own, not a rail, and the detector
    diode must carry its 10 pA of reverse current (drawn out of `in`: negative in
    ngspice's anode-to-cathode sense)."""
    base, op = checks["amp_out_baseline"], checks["amp_out_op"]
    if not BASELINE_MIN <= base <= BASELINE_MAX:
        raise MeasureError(
            f"amplifier output with the reset closed is {base:.4g} V, outside "
            f"{BASELINE_MIN:g}-{BASELINE_MAX:g} V: the amplifier sits at a rail")
    shift = abs(op - base)
    if shift > MAX_OP_SHIFT:
        raise MeasureError(
            f"amplifier output op {op:.4g} V is {shift * 1e3:.1f} mV from "
            f"its baseline {base:.4g} V (limit {MAX_OP_SHIFT * 1e3:.0f} mV)")
    idio = checks["diode_current"]
    if abs(idio + DIODE_CURRENT) > DIODE_TOL * DIODE_CURRENT:
        raise MeasureError(
            f"detector diode current {idio:.4g} A is not "
            f"{-DIODE_CURRENT:.3g} A (reverse) within {DIODE_TOL:.0%}")


OP_MARK = "enc_meas_op"            # echoed by benches/enc.sp before its reset-open .op


_CORE_DEV = re.compile(r"\.xcore\.(x\d+)(?=[._])")


def rename_core_devices(noise, names):
    """The extracted core's devices under their schematic paths (.xcore.x0. becomes
    .xcore.xamp.xmt.), so that the groups read the drawn core as the schematic."""
    out = {}
    for k, v in noise.items():
        nk = _CORE_DEV.sub(lambda m: ".xcore." + names.get(m.group(1), m.group(1)), k)
        if nk in out:
            raise MeasureError(f"two devices named {nk!r} after renaming")
        out[nk] = v
    return out


NOISE_PREFIXES = ("onoise.", "onoise_")   # ngspice: "onoise.m.x1.m0" for a MOS, "onoise_r1"


def device_spectra(noise):
    """Per-device output densities.  ngspice writes a device total onoise<sep><dev> and
    one vector per generator, onoise<sep><dev><sep><generator> (sep "." or "_"); a
    generator is dropped where its device total is present."""
    devs = {}
    for k, v in noise.items():
        if k in ("onoise_spectrum",) or k.startswith(("onoise_total", "onoise.total")):
            continue
        for p in NOISE_PREFIXES:
            if k.startswith(p):
                if k[len(p):] in devs:
                    raise MeasureError(f"device {k[len(p):]!r} appears twice")
                devs[k[len(p):]] = v
                break
    names = set(devs)
    keep = {}
    for n in sorted(devs):
        if any(n[:i] in names for i in range(1, len(n)) if n[i] in "._"):
            continue
        keep[n] = devs[n]
    return keep


def flicker_spectra(noise, devices):
    """The 1/f generator of each device, where ngspice wrote it: onoise.<dev>.1overf
    (MOS) or onoise_<dev>_1overf (resistor, diode)."""
    out = {}
    for dev in devices:
        for p in NOISE_PREFIXES:
            for sep in "._":
                k = f"{p}{dev}{sep}1overf"
                if k in noise:
                    out[dev] = noise[k]
    return out


def group_devices(devices, groups):
    out = {}
    for dev in devices:
        for gname, rx in groups:
            if re.search(rx, dev, flags=re.IGNORECASE):
                out.setdefault(gname, []).append(dev)
                break
        else:
            out.setdefault("other", []).append(dev)
    return out


def parse_groups(specs):
    groups = []
    for s in specs:
        if "=" not in s:
            raise MeasureError(f"--group {s!r}: expected name=regex")
        name, rx = s.split("=", 1)
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise MeasureError(f"--group {s!r}: name must be letters, digits, _")
        try:
            re.compile(rx)
        except re.error as exc:
            raise MeasureError(f"--group {s!r}: bad regex: {exc}") from None
        groups.append((name, rx))
    return groups


def enc(noise, transfer, groups=DEFAULT_GROUPS, tau=TAU):
    """Return (enc_e, {group: enc_e}, devices_total_e or None, peak_v,
    {group: enc_e of its 1/f generators})."""
    f = noise["frequency"]
    if f[0] <= 0:
        raise MeasureError("noise frequency must be positive")
    ft = transfer["frequency"]
    if ft[0] <= 0:
        raise MeasureError("transfer frequency must be positive")
    if ft[0] > f[0] * 1.0001 or ft[-1] < f[-1] * 0.9999:
        raise MeasureError("transfer does not cover the noise band")
    fc = 1 / (2 * np.pi * tau)
    if len(f) < 10 or np.log10(f[-1] / f[0]) < 6 or f[0] > fc / 100 or f[-1] < fc * 100:
        raise MeasureError("noise band too narrow: it must span 6 decades and reach two "
                           "decades either side of the shaper's 1/(2 pi tau)")
    zname = [k for k in transfer if k != "frequency"]
    z = transfer[zname[0]]
    if np.all(np.abs(z) == 0):
        raise MeasureError("transfer is zero")
    peak, _ = signal_peak(ft, z, tau)
    total = noise_rms(f, noise["onoise_spectrum"], tau) / peak
    devs = device_spectra(noise)
    by_group, flicker = {}, {}
    dev_total = None
    if devs:
        s2_all = sum(np.asarray(v) ** 2 for v in devs.values())
        s2_tot = np.asarray(noise["onoise_spectrum"]) ** 2
        if np.any(s2_all > 1.02 * s2_tot + 1e-60):
            raise MeasureError("per-device noise exceeds the total: double counted vectors, "
                               "or densities of another unit")
        if np.any(s2_all < 0.98 * s2_tot - 1e-60):
            raise MeasureError("per-device noise misses part of the total: a device vector "
                               "is missing, or densities of another unit")
        fl = flicker_spectra(noise, devs)
        for gname, members in group_devices(devs, groups).items():
            s2 = sum(np.asarray(devs[m]) ** 2 for m in members)
            by_group[gname] = noise_rms(f, np.sqrt(s2), tau) / peak
            f2 = sum(np.asarray(fl[m]) ** 2 for m in members if m in fl)
            if np.any(np.asarray(f2) > 0):
                if np.any(f2 > s2 * 1.0001 + 1e-60):
                    raise MeasureError(f"1/f noise of group {gname} exceeds its total")
                flicker[gname] = noise_rms(f, np.sqrt(f2), tau) / peak
        dev_total = noise_rms(f, np.sqrt(s2_all), tau) / peak
    return total, by_group, dev_total, peak, flicker


def compute(argv, folder=None):
    ap = argparse.ArgumentParser(prog="enc.py", description=__doc__.splitlines()[0])
    ap.add_argument("--group", action="append", default=[],
                    help="name=regex over the device path after onoise. or onoise_ (repeatable; "
                         "first match wins; replaces the default grouping)")
    args = ap.parse_args(argv)
    groups = parse_groups(args.group) if args.group else DEFAULT_GROUPS
    checks = read_keyvals(in_dir("checks.txt", folder),
                          ("amp_out_op", "amp_out_baseline", "diode_current"))
    check_operating_point(checks)
    check_run_log(OP_MARK, folder)
    npath, tpath = in_dir("noise.txt", folder), in_dir("transfer.txt", folder)
    noise = read_wrdata(npath)
    require(noise, ["frequency", "onoise_spectrum"], npath)
    transfer = read_wrdata(tpath)
    require(transfer, ["frequency"], tpath)
    if len(transfer) != 2 or not np.iscomplexobj(list(transfer.values())[1]):
        raise MeasureError(f"{tpath}: expected frequency and one complex vector")
    named_note = None
    cpath = in_dir("cells.spice", folder)
    if os.path.isfile(cpath):
        with open(cpath, encoding="utf-8", errors="replace") as fh:
            names, n_ext = core_names.core_names(fh.read(), core_names.schematic_text())
        if n_ext:
            noise = rename_core_devices(noise, names)
            named_note = (f"note: extracted csa_core: {len(names)} of {n_ext} devices named "
                          "from the schematic (measure/core_names.py); the rest, layout "
                          "dummies, under 'other'")
    total, by_group, dev_total, _, flicker = enc(noise, transfer, groups)
    figs = [("enc_e", total, WORDS)]
    for gname in sorted(by_group, key=lambda g: -by_group[g]):
        figs.append((f"enc_group_{gname}_e", by_group[gname], WORDS))
    for gname in sorted(flicker, key=lambda g: -flicker[g]):
        if flicker[gname] >= FLICKER_SHOWN:
            figs.append((f"enc_flicker_{gname}_e", flicker[gname],
                         WORDS + " (the group's 1/f part)"))
    if dev_total is not None:
        figs.append(("enc_devices_e", dev_total, WORDS + " (sum of the groups)"))
    figs.append("note: ENC estimate from .noise; groups add in quadrature")
    if named_note:
        figs.append(named_note)
    return figs


def main(argv=None):
    def _run(a):
        try:
            return compute(a)
        except SystemExit as exc:  # argparse
            raise MeasureError("bad command line") from exc
    return run_cli(_run, argv)


if __name__ == "__main__":
    sys.exit(main())
