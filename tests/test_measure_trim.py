"""Tests of measure/trim.py against the ideal stand-in of master_bias in
tests/cases/measure_fake_bias.spice (a test case of the measurement only)."""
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

DEFAULTS = "iref=18u kcsa=1.0 ksf=1.02 khi=0.97 klo=1.0"


def bench(tmp_path, params=DEFAULTS, netlist_text=None):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* test header: no models needed by the ideal stand-in\n"
                   ".temp 27\n.param vdd=1.8\n")
    net = tmp_path / "netlist.spice"
    if netlist_text is None:
        netlist_text = open(FAKE).read().replace(DEFAULTS, params)
        assert params in netlist_text
    net.write_text(netlist_text)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(hdr),
               SIGNOFF_NETLIST=str(net))
    return subprocess.run([sys.executable, os.path.join(MEASURE, "trim.py")],
                          capture_output=True, text=True, env=env, timeout=600)


def figures(stdout):
    return {k.strip(): float(v) for k, v in
            (ln.split(" = ") for ln in stdout.splitlines() if " = " in ln)}


def test_trim_known_code_and_errors(tmp_path):
    # imon = 18 uA (16+c)/32: c = 2 gives 10.125 uA (+1.25%); ib_sf = 1.02x
    # -> 10.3275 uA (+3.275%) is the worst; code 16 gives 18 uA (+80%).
    p = bench(tmp_path)
    assert p.returncode == 0, p.stderr
    fg = figures(p.stdout)
    assert fg["trim_code"] == 2
    assert fg["bias_err_pct"] == pytest.approx(3.275, abs=1e-3)
    assert fg["untrimmed_err_pct"] == pytest.approx(80.0, abs=1e-3)
    for c in range(32):
        assert fg[f"imon_ua_code{c:02d}"] == pytest.approx(18 * (16 + c) / 32, rel=1e-5)


def test_trim_worst_branch_other_order(tmp_path):
    # ib_hi 0.95x -> 9.61875 uA (-3.8125%) now worse than ib_sf (+3.275%).
    p = bench(tmp_path, "iref=18u kcsa=1.0 ksf=1.02 khi=0.95 klo=1.0")
    assert p.returncode == 0, p.stderr
    fg = figures(p.stdout)
    assert fg["trim_code"] == 2
    assert fg["bias_err_pct"] == pytest.approx(3.8125, abs=1e-3)


def test_trim_negative_untrimmed_and_high_code(tmp_path):
    # iref = 8 uA: code 24 gives 10 uA exactly; code 16 gives 8 uA (-20%).
    p = bench(tmp_path, "iref=8u kcsa=1.0 ksf=1.0 khi=1.0 klo=1.03")
    assert p.returncode == 0, p.stderr
    fg = figures(p.stdout)
    assert fg["trim_code"] == 24
    assert fg["bias_err_pct"] == pytest.approx(3.0, abs=1e-3)
    assert fg["untrimmed_err_pct"] == pytest.approx(-20.0, abs=1e-3)


def test_trim_wrong_subckt_fails(tmp_path):
    text = open(FAKE).read().replace("master_bias", "other_bias")
    p = bench(tmp_path, netlist_text=text)
    assert p.returncode != 0
    assert figures(p.stdout) == {}
    assert "error" in p.stderr


def test_trim_syntax_error_fails(tmp_path):
    text = open(FAKE).read().replace("Bimon imon vss I = v(m,vss)",
                                     "Bimon imon vss I = v(m,vss) +* )(")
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


def _row(code, vals):
    return f"TRIMROW {code} " + " ".join(f"{v:.6E}" for v in vals)


def test_parse_log_missing_or_bad_values():
    good = "\n".join(_row(c, [-1e-5] * 5) for c in range(32))
    assert len(trim.parse_log(good)) == 32
    with pytest.raises(mlib.MeasureError):      # a code missing
        trim.parse_log("\n".join(_row(c, [-1e-5] * 5) for c in range(31)))
    with pytest.raises(mlib.MeasureError):      # a value missing
        trim.parse_log(good + "\n" + "TRIMROW 3 1e-5 1e-5")
    with pytest.raises(mlib.MeasureError):      # unexpanded vector
        trim.parse_log(good.replace(_row(5, [-1e-5] * 5),
                                    "TRIMROW 5 $&m_imon 1 1 1 1"))
    with pytest.raises(mlib.MeasureError):      # an ngspice error anywhere
        trim.parse_log(good + "\nError: no such vector m_ib_sf\n")
    with pytest.raises(mlib.MeasureError):
        trim.parse_log(good + "\ndoAnalyses: TRAN:  Timestep too small\n")
