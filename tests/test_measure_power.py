"""measure/power.py: the power bench's operating points must be Newton's."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "power.py")

# ngspice's log of a clean run: the trial .op runs of the trim search may fall back (before
# the code line, not judged); the check .op and the transient's own point converged
POWER_LOG = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
trim_code = 16
Note: Starting true gmin stepping
Note: True gmin stepping completed
power_tran
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
power_mw = 5.19688
power_drift_pct = 0.000885
"""


def run(folder, log):
    if log is not None:
        (folder / "run.log").write_text(log)
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=60)


def test_power_clean_log_passes(tmp_path):
    p = run(tmp_path, POWER_LOG)
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == ""


FELL_BACK = "Note: Transient op started\nNote: Transient op finished successfully\n"


@pytest.mark.parametrize("log, words", [
    (None, "missing"),                                                    # no log
    ("", "empty"),                                                        # empty log
    (POWER_LOG.replace("trim_code = 16\n", ""), "trim_code"),             # search unfinished
    (POWER_LOG.replace("power_tran\n", ""), "0 lines"),                   # no mark
    (POWER_LOG.replace("power_tran\n", "power_tran\npower_tran\n"), "2 lines"),
    (POWER_LOG.replace("power_tran\n", "echo power_tran\n"), "0 lines"),  # not its own line
    (POWER_LOG.replace("power_tran\n", "").replace("trim_code = 16\n",
                                                  "power_tran\ntrim_code = 16\n"),
     "before the trim code"),
    (POWER_LOG.replace("Initial Transient Solution\n", FELL_BACK), "transient's own"),
    (POWER_LOG.replace("power_tran\n", FELL_BACK + "power_tran\n"), "check .op"),
])
def test_power_fallback_or_missing_marks_fail(tmp_path, log, words):
    p = run(tmp_path, log)
    assert p.returncode != 0
    assert p.stdout.strip() == ""
    assert p.stderr.startswith("error:") and words in p.stderr, p.stderr


def test_power_arguments_refused(tmp_path):
    (tmp_path / "run.log").write_text(POWER_LOG)
    p = subprocess.run([sys.executable, SCRIPT, "extra"], capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    assert p.returncode != 0 and "unexpected arguments" in p.stderr
