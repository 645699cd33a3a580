"""The loop-gain probe of benches/stability.sp (Tian's double injection, with its
orientation) on a loop with a known answer: tests/cases/tian_check.sp."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "tian_check.sp")


def run_case(tmp_path, text):
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the probe cannot be checked")
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=120)
    out = dict(re.findall(r"^(\w+) = (\S+)$", p.stdout, re.M))
    return {k: float(v) for k, v in out.items()}


def test_probe_matches_exact_loop_gain(tmp_path):
    f = run_case(tmp_path, open(CASE).read())
    for k in ("ratio_mag_10hz", "ratio_mag_100khz", "ratio_mag_10mhz"):
        assert f[k] == pytest.approx(1.0, abs=1e-3), k
    assert abs(f["ratio_ph_10mhz"]) < 0.1
    # exact phase margin of the made-up loop: 53.83 deg at 733 kHz
    assert f["pm_deg"] == pytest.approx(53.83, abs=0.2)


def test_probe_turned_round_is_caught(tmp_path):
    """The probe with its source turned round must not give the loop's T."""
    text = open(CASE).read().replace("Vi x a 0 ac 1", "Vi a x 0 ac 1")
    f = run_case(tmp_path, text)
    assert abs(f["ratio_mag_10hz"] - 1.0) > 0.5
