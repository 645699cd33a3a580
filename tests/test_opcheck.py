"""Tests of the one check that a figure's operating points are Newton's, not ngspice's
pseudo-transient fallback (measure/mlib.py check_no_fallback, check_run_log) and of the
post that runs it alone (measure/opcheck.py): a clean log, a fallback on either side of the
mark, the mark missing, doubled or only inside another line, a missing or garbled log."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import mlib  # noqa: E402

OPCHECK = os.path.join(ROOT, "measure", "opcheck.py")
FB = "Note: Transient op started\nNote: Transient op finished successfully\n"
# a gain run's log as ngspice writes it: the trim search's trials (one fell back), its code
# and mark, the check .op by true gmin stepping, the Ccal probe, the transient
CLEAN = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
         "Note: Starting source stepping\n" + FB + "trim_code = 12\ntrim_word_op\n"
         "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
         "ccal_probe_op\nccal_probe_ff = 52.49\nInitial Transient Solution\n"
         "gain_mv_fc = 17.2969\n")


def run(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, OPCHECK, *args], capture_output=True, text=True,
                          env=env, timeout=60)


def test_clean_log_passes_and_prints_no_figure(tmp_path):
    mlib.check_no_fallback(CLEAN, mlib.TRIM_MARK)
    (tmp_path / "run.log").write_text(CLEAN)
    p = run(tmp_path)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("note:") and "=" not in lines[0]


@pytest.mark.parametrize("where", ["after the mark", "after the probe", "at the end"])
def test_fallback_after_the_mark_fails(tmp_path, where):
    log = {"after the mark": CLEAN.replace("trim_word_op\n", "trim_word_op\n" + FB),
           "after the probe": CLEAN.replace("ccal_probe_ff", FB + "ccal_probe_ff"),
           "at the end": CLEAN + FB}[where]
    with pytest.raises(mlib.MeasureError, match="pseudo-transient"):
        mlib.check_no_fallback(log, mlib.TRIM_MARK)
    (tmp_path / "run.log").write_text(log)
    p = run(tmp_path)
    assert p.returncode == 1 and "pseudo-transient" in p.stderr and not p.stdout


def test_a_fallback_that_failed_counts_too():
    # "started" with no "finished": the fallback ran and failed; still not Newton's point
    log = CLEAN + "Note: Transient op started\nError: Transient op failed, timestep too small\n"
    with pytest.raises(mlib.MeasureError, match="pseudo-transient"):
        mlib.check_no_fallback(log, mlib.TRIM_MARK)


@pytest.mark.parametrize("log", [
    CLEAN.replace("trim_word_op\n", ""),                              # no mark
    CLEAN.replace("trim_word_op\n", "trim_word_op\ntrim_word_op\n"),  # two marks
    CLEAN.replace("trim_word_op\n", "echo trim_word_op done\n"),      # not a line of its own
    "",                                                               # empty
    "\x00\x01garbage\n= =\n",                                         # garbled
])
def test_mark_missing_doubled_or_garbled_log_fails(tmp_path, log):
    with pytest.raises(mlib.MeasureError, match="trim_word_op"):
        mlib.check_no_fallback(log, mlib.TRIM_MARK)
    (tmp_path / "run.log").write_text(log)
    assert run(tmp_path).returncode == 1


def test_missing_log_fails(tmp_path):
    with pytest.raises(mlib.MeasureError, match="missing"):
        mlib.check_run_log(folder=str(tmp_path))
    p = run(tmp_path)
    assert p.returncode == 1 and "missing" in p.stderr


def test_another_mark_judges_from_its_own_line(tmp_path):
    # enc's mark comes after its baseline .op: a fallback between the trim mark and it is
    # accepted with that mark and refused with the trim mark
    log = CLEAN.replace("ccal_probe_op\n", FB + "enc_meas_op\n")
    (tmp_path / "run.log").write_text(log)
    assert run(tmp_path, "enc_meas_op").returncode == 0
    assert run(tmp_path).returncode == 1
    mlib.check_run_log("enc_meas_op", folder=str(tmp_path))


@pytest.mark.parametrize("args", [["a b"], ["x;rm"], ["trim_word_op", "extra"]])
def test_bad_arguments_fail(tmp_path, args):
    (tmp_path / "run.log").write_text(CLEAN)
    assert run(tmp_path, *args).returncode == 1


def test_every_bench_that_prints_its_own_figures_has_the_post():
    """The decks on the harness whose figures start from an .op after the trim search and
    which have no post of their own run this one (signoff/alfchargepreamp.toml)."""
    text = open(os.path.join(ROOT, "signoff", "alfchargepreamp.toml")).read()
    benches = {}
    for block in text.split("[[bench]]")[1:]:
        lines = [ln.strip() for ln in block.splitlines()]
        name = next(ln.split("=", 1)[1].strip().strip('"') for ln in lines
                    if ln.startswith("name"))
        benches[name] = "\n".join(lines)
    for name in ("gain", "loopstep", "startup", "power", "powerup"):
        assert 'post = "python3 measure/opcheck.py"' in benches[name], name
    search = open(os.path.join(ROOT, "benches", "include", "trim_search.sp")).read()
    assert search.count(f'echo "{mlib.TRIM_MARK}"') == 1
