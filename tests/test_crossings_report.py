"""Tests of crossings/report.py, the writer of doc/crossings.md."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def make_run(tmp_path, logs, values=None):
    values = values or {}
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| gain | 15-20 |\n")
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"charge_gain,{c},{v},mV/fC,extracted\n" for (b, c), v in values.items()))
    for (bench, corner), text in logs.items():
        d = tmp_path / "spec" / bench / corner
        d.mkdir(parents=True)
        if text is not None:
            (d / "run.log").write_text(text)
    return tmp_path


def test_worst_margin_both_orders():
    a = {"dc_base_margin_x_v": 0.30, "dc_full_margin_y_v": -0.07, "dc_base_out_v": -5.0}
    b = dict(reversed(list(a.items())))
    assert report.worst_margin(a) == (-0.07, "full", "y")
    assert report.worst_margin(b) == (-0.07, "full", "y")


def test_worst_margin_needs_margins():
    with pytest.raises(ValueError):
        report.worst_margin({"dc_base_out_v": 1.0})


def test_figures_reads_only_name_equals_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                   "gain_mv_fc          =  2.037880e+01\nnote = text\n")
    assert report.figures(log) == {"gain_mv_fc": pytest.approx(20.3788)}


def test_report_lists_failed_and_triode(tmp_path, capsys):
    run = make_run(tmp_path, {
        ("dcplan", "ff_hot_lowv"): "dc_base_margin_q1_v = -0.07\ndc_base_margin_s1_v = 0.2\n",
        ("gain", "ss_cold_plow"): "gain_mv_fc = 20.38\n",
        ("gain", "ff_hot_phigh"): None,               # log missing: a failed run
    }, values={("gain", "ss_cold_plow"): 20.38})
    rc = report.main(["report.py", "test run", str(run)])
    out = capsys.readouterr().out
    assert rc == 1
    assert "gain at ff_hot_phigh" in out.split("## Runs that gave no figure")[1]
    assert "smallest V_DS - V_DSAT -0.070 V (q1, base)" in out
    assert "in triode: q1 (base) -0.070 V" in out
    assert "gain_mv_fc 20.38" in out
    # the row at every crossing: the figure where there is one, "no figure" beside it
    line = [l for l in out.splitlines() if l.startswith("| charge_gain |")][0]
    cells = [c.strip() for c in line.split("|")[1:-1]]
    assert cells[3:8] == ["20.38", "no figure", "no figure", "no figure", "no figure"]
    assert cells[-1] == "extracted"
    # a row of a bench that ran and gave nothing anywhere still has its line
    assert any(l.startswith("| charge_gain_mismatch |") and l.count("no figure") >= 5
               for l in out.splitlines())


def test_report_without_values_fails(tmp_path):
    run = make_run(tmp_path, {("gain", "ss_cold_plow"): "gain_mv_fc = 20.38\n"})
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit) as e:
        report.main(["report.py", "test run", str(run)])
    assert "values.csv" in str(e.value)


def test_report_without_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit) as e:
        report.main(["report.py", "test run", str(tmp_path)])
    assert "missing" in str(e.value)


def test_report_reads_post_and_command_logs(tmp_path, capsys):
    run = make_run(tmp_path, {("function", "ff_hot_lowv"): "no figures here\n",
                              ("trim", "ff_hot_lowv"): None})
    (run / "spec" / "function" / "ff_hot_lowv" / "post.log").write_text("errors = 0\n")
    (run / "spec" / "trim" / "ff_hot_lowv" / "command.log").write_text("bias_err_pct = 1.5\n")
    assert report.main(["report.py", "test run", str(run)]) == 0
    out = capsys.readouterr().out
    assert "errors 0" in out and "bias_err_pct 1.5" in out


def test_rows_left_out_of_values_come_from_the_logs(tmp_path):
    # signoff leaves a row out of values.csv when one crossing failed: the other crossings'
    # figures are read from their logs (words after the number allowed), the failed one
    # says "no figure"
    run = make_run(tmp_path, {("enc", "ss_cold_plow"): "enc_e = 37.5 e rms, estimate from .noise\n",
                              ("enc", "ff_hot_lowv"): "enc_e = 47.0 e rms, estimate from .noise\n",
                              ("enc", "ff_cold_plow"): "error: no figure\n"})
    rows = {"enc": {"figure": "enc.enc_e", "unit": "e rms", "max": 80}}
    vals = report.fill_from_logs([], rows, run, report.CROSSINGS)
    assert sorted((r, c, v) for r, c, v, _u, _n in vals) == [
        ("enc", "ff_hot_lowv", 47.0), ("enc", "ss_cold_plow", 37.5)]
    # a figure already in values.csv is not read again
    vals = report.fill_from_logs([("enc", "ss_cold_plow", 40.0, "e rms", "extracted")],
                                 rows, run, report.CROSSINGS)
    assert ("enc", "ss_cold_plow", 40.0, "e rms", "extracted") in vals
    assert sum(1 for v in vals if v[1] == "ss_cold_plow") == 1
