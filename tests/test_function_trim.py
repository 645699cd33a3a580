"""Tests of measure/function_trim.py: the copy of the function deck that the trim search
runs on, the reading of its log, and the rawfile that the deck loads."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import function_trim as ft  # noqa: E402
from mlib import MeasureError  # noqa: E402

DECK = """* run at tt
.param vdd=1.8
R1 a 0 1k
Xrc clk rst_n bias_invalid above below req rstsrc inhibit vdd 0 reset_ctrl_dig
Vdd vdd 0 DC {vdd} pwl(0 0 5u {vdd})
.control
shell python3 measure/function_trim.py
tran 2n 65u
.endc
.control
echo second block
.endc
.end
"""


def test_trim_deck_drops_controller_and_control_blocks():
    out = ft.trim_deck(DECK, search="/x/trim_search.sp")
    lines = out.splitlines()
    assert "Xrc" not in out and "reset_ctrl_dig" not in out
    assert "shell" not in out and "tran 2n" not in out and "second block" not in out
    # the supply held at its DC value in the copy (its power-up waveform dropped)
    assert "R1 a 0 1k" in lines and "Vdd vdd 0 {vdd}" in lines and "pwl(0 0 5u" not in out
    assert "Vtrim_rst rstsrc 0 {vdd}" in lines
    assert '.include "/x/trim_search.sp"' in lines
    assert lines.count(".control") == 1 and lines[-1] == ".end"
    # the search comes after the circuit and before the .op that reads imon
    assert lines.index('.include "/x/trim_search.sp"') < lines.index("op")


@pytest.mark.parametrize("bad", [
    DECK.replace("Xrc clk", "* no controller\n*Xrc clk"),                  # none
    DECK.replace("R1 a 0 1k", "Xrc2 a b c d e f g h i j reset_ctrl_dig"),     # two
    DECK.replace(".endc\n.control\necho", ".control\necho"),              # nested
    DECK.replace(".end\n", ""),                                           # no .end
    DECK.replace("Vdd vdd 0 DC {vdd} pwl(0 0 5u {vdd})", "Vdd vdd 0 1.8"),  # supply not found
])
def test_trim_deck_garbled_fails(bad):
    with pytest.raises(MeasureError):
        ft.trim_deck(bad)


def test_parse_run_reads_code_and_imon():
    assert ft.parse_run("x\ntrim_code = 20\ntrim_imon_a = 1.0021e-05\n") == (20, 1.0021e-05)


@pytest.mark.parametrize("log", [
    "trim_imon_a = 1e-05\n",                                     # no code
    "trim_code = 20\n",                                          # no imon
    "trim_code = 20\ntrim_imon_a = 1e-05\ntrim_imon_a = 1e-05",  # twice
    "trim_code = 20\ntrim_imon_a = -1e-05\n",                    # reversed
    "trim_code = 20\ntrim_imon_a = $&i(vimon)\n",                # not expanded
    "trim_code = 20\ntrim_imon_a = 1e-05\nError: no such vector\n",
])
def test_parse_run_bad_logs_fail(log):
    with pytest.raises(MeasureError):
        ft.parse_run(log)


def test_rawfile_loads_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the rawfile cannot be checked")
    (tmp_path / "trim_code.raw").write_text(ft.raw_text(23))
    (tmp_path / "deck.sp").write_text(
        "load test\n.param code=16\nV1 a 0 {code}\nR1 a 0 1k\n.control\n"
        "load trim_code.raw\nset tcode = \"$&trimcode\"\nalterparam code = $tcode\n"
        "reset\nop\necho \"va = $&v(a)\"\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert "va = 23" in p.stdout, p.stdout + p.stderr


def test_missing_deck_fails_and_writes_nothing(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "function_trim.py")],
                       cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert not (tmp_path / "trim_code.raw").exists()
    assert not (tmp_path / "trim_check.txt").exists()
