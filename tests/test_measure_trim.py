"""Tests of measure/trim.py against the ideal stand-in of master_bias in
tests/cases/measure_fake_bias.spice (a test case of the measurement only).

Known answers: with iref = 18 uA, imon(code) = 18 uA * (16 + code)/32, so code 2
gives 10.125 uA (+1.25 %), code 1 9.5625 uA; code 16 gives 18 uA (+80 %)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "measure")
FAKE = os.path.join(ROOT, "tests", "cases", "measure_fake_bias.spice")
sys.path.insert(0, MEASURE)

import mlib  # noqa: E402
import trim  # noqa: E402

DEFAULTS = "iref=18u kcsa=1.0 ksf=1.02 khi=0.97 klo=1.0 gcsa=0 gsf=0 ghi=0 glo=0"


def fake_text(params=DEFAULTS):
    text = open(FAKE).read()
    assert DEFAULTS in text
    return text.replace(DEFAULTS, params)


def bench(tmp_path, params=DEFAULTS, netlist_text=None):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* test header: no models needed by the ideal stand-in\n"
                   ".temp 27\n.param vdd=1.8\n")
    net = tmp_path / "netlist.spice"
    net.write_text(fake_text(params) if netlist_text is None else netlist_text)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(hdr),
               SIGNOFF_NETLIST=str(net))
    return subprocess.run([sys.executable, os.path.join(MEASURE, "trim.py")],
                          capture_output=True, text=True, env=env, timeout=600)


def figures(stdout):
    return {k.strip(): float(v) for k, v in
            (ln.split(" = ") for ln in stdout.splitlines() if " = " in ln)}


def ok(p):
    assert p.returncode == 0, p.stderr
    return figures(p.stdout)


def test_trim_known_code_and_errors(tmp_path):
    # code 2: ib_sf = 1.02 x 10.125 = 10.3275 uA (+3.275 %) is the worst, ib_hi
    # 0.97 x 10.125 = 9.82125 uA (-1.7875 %) the smaller error of opposite sign.
    fg = ok(bench(tmp_path))
    assert fg["trim_code"] == 2
    assert fg["imon_ua"] == pytest.approx(10.125, abs=1e-4)
    assert fg["bias_err_pct"] == pytest.approx(3.275, abs=1e-3)
    assert fg["untrimmed_err_pct"] == pytest.approx(80.0, abs=1e-3)
    assert fg["vcm_v"] == pytest.approx(0.28, abs=1e-4)
    for c in range(32):
        assert fg[f"imon_ua_code{c:02d}"] == pytest.approx(18 * (16 + c) / 32, rel=1e-5)
    # one step is 18/32 uA = 5.625 % of 10 uA
    assert fg["step_pct_min"] == pytest.approx(5.625, abs=1e-3)
    assert fg["step_pct_max"] == pytest.approx(5.625, abs=1e-3)


def test_trim_worst_branch_other_order(tmp_path):
    # ib_hi 0.95x -> 9.61875 uA (-3.8125 %) now worse than ib_sf (+3.275 %).
    fg = ok(bench(tmp_path, DEFAULTS.replace("khi=0.97", "khi=0.95")))
    assert fg["trim_code"] == 2
    assert fg["bias_err_pct"] == pytest.approx(3.8125, abs=1e-3)


def test_trim_negative_untrimmed_and_high_code(tmp_path):
    # iref = 8 uA: code 24 gives 10 uA exactly; code 16 gives 8 uA (-20 %).
    fg = ok(bench(tmp_path, "iref=8u kcsa=1.0 ksf=1.0 khi=1.0 klo=1.03 "
                            "gcsa=0 gsf=0 ghi=0 glo=0"))
    assert fg["trim_code"] == 24
    assert fg["imon_ua"] == pytest.approx(10.0, abs=1e-4)
    assert fg["bias_err_pct"] == pytest.approx(3.0, abs=1e-3)
    assert fg["untrimmed_err_pct"] == pytest.approx(-20.0, abs=1e-3)


def test_trim_compliance_worst_at_high_pin(tmp_path):
    # iref 8 uA, code 24; ib_sf = 1.01 x (1 + 0.1 (v - 0.6)): 0.9898x at 0.4 V
    # (-1.02 %), 1.0302x at 0.8 V (+3.02 %): the 0.8 V point is the worst.
    fg = ok(bench(tmp_path, "iref=8u kcsa=1.0 ksf=1.01 khi=1.0 klo=1.0 "
                            "gcsa=0 gsf=0.1 ghi=0 glo=0"))
    assert fg["trim_code"] == 24
    assert fg["bias_err_pct"] == pytest.approx(3.02, abs=1e-3)


def test_trim_compliance_worst_at_low_pin(tmp_path):
    # ib_lo = 0.99 x (1 + 0.1 (v - 0.6)): 0.9702x at 0.4 V (-2.98 %), 1.0098x at
    # 0.8 V (+0.98 %): the 0.4 V point is the worst.
    fg = ok(bench(tmp_path, "iref=8u kcsa=1.0 ksf=1.0 khi=1.0 klo=0.99 "
                            "gcsa=0 gsf=0 ghi=0 glo=0.1"))
    assert fg["trim_code"] == 24
    assert fg["bias_err_pct"] == pytest.approx(2.98, abs=1e-3)


def test_trim_reversed_branch_reads_as_error(tmp_path):
    # ib_csa sinks 10.125 uA instead of sourcing it: -201.25 %, not +1.25 %.
    fg = ok(bench(tmp_path, DEFAULTS.replace("kcsa=1.0", "kcsa=-1.0")))
    assert fg["trim_code"] == 2
    assert fg["bias_err_pct"] == pytest.approx(201.25, abs=1e-3)


def test_trim_reversed_imon_stops_the_run(tmp_path):
    # imon sinks: -18 (16 + c)/32 uA, under 10 uA at every code, so the search climbs
    # to code 31 (-26.4375 uA, 364 % from 10 uA); the search's own check at the chosen
    # word (within 4 % of 10 uA) stops ngspice, and the bench prints no figure.
    text = fake_text().replace("Bimon vss imon", "Bimon imon vss")
    p = bench(tmp_path, netlist_text=text)
    assert p.returncode != 0
    assert "ngspice exited" in p.stderr
    assert "bias_err_pct" not in p.stdout
    log = (tmp_path / "run" / "trim_ngspice.log").read_text()
    assert "trim_search" in log and "% from 10 uA at the chosen word" in log


def test_trim_judges_the_code_the_search_picks(tmp_path):
    # A DAC whose MSB weighs 12, not 16: imon = iref (16 + c')/32 with c' = code - 4 for
    # codes 16-31, so codes 13 and 17 both give c' = 13 (9.8636 uA at iref 10.884 uA).
    # The search (16 kept, 24, 20, 18 rejected, 17 kept; 18 is farther) picks 17; a
    # nearest-of-the-sweep rule would pick 13 (the lower on a tie).  Worst output at 17:
    # ib_hi 0.97 x 9.8636 = 9.5677 uA (-4.3228 %).
    text = fake_text("iref=10.884u kcsa=1.0 ksf=1.02 khi=0.97 klo=1.0 "
                     "gcsa=0 gsf=0 ghi=0 glo=0")
    text = text.replace("16*(v(t4,vss) > v(vdd,vss)/2)", "12*(v(t4,vss) > v(vdd,vss)/2)")
    fg = ok(bench(tmp_path, netlist_text=text))
    assert fg["trim_code"] == 17
    assert fg["imon_ua"] == pytest.approx(10.884 * 29 / 32, abs=1e-4)
    assert fg["bias_err_pct"] == pytest.approx((1 - 0.97 * 10.884 * 29 / 320) * 100, abs=1e-3)
    # the step from code 15 (c' 15) to 16 (c' 12) is negative: -3 x 10.884/32 uA
    assert fg["step_pct_min"] == pytest.approx(-3 * 10.884 / 32 * 10, abs=1e-3)
    assert fg["step_pct_max"] == pytest.approx(10.884 / 32 * 10, abs=1e-3)


def test_trim_wrong_subckt_fails(tmp_path):
    text = fake_text().replace("master_bias", "other_bias")
    p = bench(tmp_path, netlist_text=text)
    assert p.returncode != 0
    assert figures(p.stdout) == {}
    assert "error" in p.stderr


def test_trim_syntax_error_fails(tmp_path):
    text = fake_text().replace("Bimon vss imon I = v(m,vss)",
                               "Bimon vss imon I = v(m,vss) +* )(")
    p = bench(tmp_path, netlist_text=text)
    assert p.returncode != 0
    assert figures(p.stdout) == {}


def test_trim_failed_operating_point_fails(tmp_path):
    # two voltage sources in parallel: the .op cannot be solved
    text = fake_text().replace(".ends master_bias",
                               "Vq1 q vss 1\nVq2 q vss 2\n.ends master_bias")
    p = bench(tmp_path, netlist_text=text)
    assert p.returncode != 0
    assert figures(p.stdout) == {}


def test_trim_missing_environment_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_HEADER", None)
    env.pop("SIGNOFF_NETLIST", None)
    p = subprocess.run([sys.executable, os.path.join(MEASURE, "trim.py")],
                       capture_output=True, text=True, env=env, timeout=60)
    assert p.returncode != 0 and p.stdout == ""


def test_trim_missing_netlist_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    p = subprocess.run([sys.executable, os.path.join(MEASURE, "trim.py")],
                       capture_output=True, text=True, env=env, timeout=60)
    assert p.returncode != 0 and p.stdout == ""


def _op(code, k, vals, plot=None):
    plot = plot or f"op{2 * code + k + 1}"
    return f"TRIMOP {code} {k} {plot} " + " ".join(f"{v:.6E}" for v in vals)


GOOD = [1e-5] * 5 + [0.28]


def _log(vals=lambda c, k: GOOD, skip=()):
    return "\n".join(_op(c, k, vals(c, k)) for c in range(32) for k in (0, 1)
                     if (c, k) not in skip)


def test_parse_log_reads_signed_values_in_order():
    # imon and the branches of the first point, the branches of the second, vcm
    def vals(c, k):
        return [(-1) ** c * 1e-6 * (c + 1), 1e-6, 2e-6, 3e-6, 4e-6, 0.27 + k] if k == 0 \
            else [9e-6, 5e-6, 6e-6, 7e-6, 8e-6, 0.5]
    rows = trim.parse_log(_log(vals))
    assert rows[3][0] == pytest.approx(-4e-6)
    assert rows[4][0] == pytest.approx(5e-6)
    assert rows[4][1:9] == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6])
    assert rows[0][-1] == pytest.approx(0.27)


def test_parse_log_missing_or_bad_values():
    good = _log()
    assert len(trim.parse_log(good)) == 32
    with pytest.raises(mlib.MeasureError):      # a code missing
        trim.parse_log(_log(skip={(31, 0), (31, 1)}))
    with pytest.raises(mlib.MeasureError):      # one of its two points missing
        trim.parse_log(_log(skip={(12, 1)}))
    with pytest.raises(mlib.MeasureError):      # a value missing
        trim.parse_log(_log(lambda c, k: GOOD[:5] if c == 7 else GOOD))
    with pytest.raises(mlib.MeasureError):      # a point twice
        trim.parse_log(good + "\n" + _op(3, 0, GOOD, "op90"))
    with pytest.raises(mlib.MeasureError):      # unexpanded vector
        trim.parse_log(good.replace(_op(5, 0, GOOD),
                                    "TRIMOP 5 0 op11 $&i(vimon)" + " 1" * 5))
    with pytest.raises(mlib.MeasureError):      # an .op that made no new plot
        trim.parse_log(good.replace(_op(9, 1, GOOD), _op(9, 1, GOOD, "op19")))
    with pytest.raises(mlib.MeasureError):      # not finite
        trim.parse_log(good.replace(_op(6, 0, GOOD),
                                    _op(6, 0, GOOD).replace("2.800000E-01", "nan")))
    with pytest.raises(mlib.MeasureError):      # an ngspice error anywhere
        trim.parse_log(good + "\nError: no such vector m_ib_sf\n")
    with pytest.raises(mlib.MeasureError):
        trim.parse_log(good + "\nop simulation(s) aborted\n")


def test_parse_code_one_good_line():
    assert trim.parse_code("x\ntrim_code = 7\ny") == 7
    assert trim.parse_code("trim_code = 31") == 31


def test_parse_code_missing_repeated_or_garbled_fails():
    for text in ("", "trim_code = ", "trim_code = 3\ntrim_code = 4", "trim_code = 32",
                 "trim_code = 1.5", "trim_code = $tr_code", "trim_code = -1"):
        with pytest.raises(mlib.MeasureError):
            trim.parse_code(text)


def test_trim_figures_need_the_picked_code():
    rows = {c: [1e-5 * (16 + c) / 24] * 9 + [0.28] for c in range(32)}
    figs = dict(trim.trim_figures(rows, 8))
    assert figs["trim_code"] == 8 and figs["bias_err_pct"] == pytest.approx(0, abs=1e-9)
    figs = dict(trim.trim_figures(rows, 9))
    assert figs["bias_err_pct"] == pytest.approx(100 / 24, abs=1e-9)
    with pytest.raises(mlib.MeasureError):
        trim.trim_figures(rows, 40)
