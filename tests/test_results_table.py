"""Tests of doc/results_table.py: a known report, and reports that must fail."""
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "doc", "results_table.py")


def run(*paths):
    return subprocess.run([sys.executable, GEN, *map(str, paths)], capture_output=True, text=True)


def test_known_report(tmp_path):
    rep = {"name": "ip", "checks": {"spec": {"items": [
        {"name": "enc", "status": "pass", "text": "46.5 e rms (at most 80) at ff_hot"},
        {"name": "function", "status": "fail", "text": "1 errors | at ff_hot"},
        {"name": "corners", "status": "pass", "text": "tt"}]}}}
    p = tmp_path / "report.json"
    p.write_text(json.dumps(rep))
    r = run(p)
    assert r.returncode == 0
    lines = r.stdout.splitlines()
    assert lines[2] == "| ip | enc | pass | 46.5 e rms (at most 80) at ff_hot |"
    assert lines[3] == "| ip | function | fail | 1 errors / at ff_hot |"   # a '|' kept out of the cell
    assert len(lines) == 4                                              # no 'corners' line


def test_missing_garbled_or_no_spec_fails(tmp_path):
    assert run(tmp_path / "none.json").returncode == 1
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    assert run(bad).returncode == 1
    nospec = tmp_path / "nospec.json"
    nospec.write_text(json.dumps({"name": "ip", "checks": {}}))
    assert run(nospec).returncode == 1
