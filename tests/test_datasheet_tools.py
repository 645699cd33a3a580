"""Tests of the datasheet's generators: benches/gen_top_ammeters.py (the top with supply
ammeters), doc/power_blocks_record.py (power by block) and the readers of
doc/datasheet_plots.py (the curves)."""
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(rel, name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, rel))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


gen = load("benches/gen_top_ammeters.py", "gen_top_ammeters")
rec = load("doc/power_blocks_record.py", "power_blocks_record")
plots = load("doc/datasheet_plots.py", "datasheet_plots")

TOP = """* a top
.subckt alfchargepreamp vdd vss in out
Xa in out vdd vss blk_a
+ p=1
* a comment with vdd in it
Xb out vss vss vdd vdd y sky130_fd_sc_hd__inv_1
Cw y vss 5f
.ends alfchargepreamp
"""


def test_ammeters_in_each_supply_and_nothing_else():
    text, names = gen.with_ammeters(TOP)
    assert names == ["xa", "xb"]
    lines = text.splitlines()
    assert "Xa in out vdd_xa vss blk_a p=1" in lines           # continuation joined
    assert "Xb out vss vss vdd_xb vdd_xb y sky130_fd_sc_hd__inv_1" in lines
    assert "Vam_xa vdd vdd_xa 0" in lines and "Vam_xb vdd vdd_xb 0" in lines
    assert "Cw y vss 5f" in lines                               # other elements untouched
    assert "* a comment with vdd in it" in lines
    assert lines[-1] == ".ends alfchargepreamp"


def test_the_real_top_gets_one_ammeter_an_instance():
    with open(os.path.join(ROOT, "ip", "alfchargepreamp.spice")) as fh:
        text, names = gen.with_ammeters(fh.read())
    for inst in ("xbias", "xcore", "xsf", "xchi", "xclo"):
        assert inst in names
    assert text.count("Vam_") == len(names)


@pytest.mark.parametrize("bad", [
    TOP.replace(".subckt alfchargepreamp", ".subckt other"),        # no top
    TOP.replace(".ends alfchargepreamp", ""),                       # never ends
    TOP.replace("vdd vss in out", "vcc vss in out"),                # no port vdd
    TOP.replace("Xa in out vdd vss", "Xa in out vcc vss"),          # an instance off vdd
])
def test_ammeters_refuse_a_top_they_cannot_read(bad):
    with pytest.raises(gen.GenError):
        gen.with_ammeters(bad)


def run_log(tmp_path, corner, body):
    d = tmp_path / "spec" / "power_blocks" / corner
    d.mkdir(parents=True)
    (d / "run.log").write_text(body)


FIGS = {"p_master_bias_mw": 0.2, "p_csa_core_mw": 3.0, "p_source_follower_mw": 1.8,
        "p_comparators_mw": 0.1, "p_kit_cells_mw": 0.0, "idd_master_bias_ua": 111.1,
        "idd_csa_core_ua": 1666.7, "idd_source_follower_ua": 1000.0,
        "idd_comparator_hi_ua": 31.0, "idd_comparator_lo_ua": 29.0,
        "idd_kit_cells_ua": 0.0, "p_total_mw": 5.1, "p_unassigned_mw": 0.0}


def good_log(figs=FIGS, before="Note: Transient op started\n"):
    return before + "power_blocks_op\n" + "".join(f"{k} = {v}\n" for k, v in figs.items())


def test_record_table(tmp_path):
    run_log(tmp_path, "tt", good_log())
    run_log(tmp_path, "ff_hot", good_log({**FIGS, "p_csa_core_mw": 3.3}))
    runs = {c: rec.read_run(str(tmp_path / "spec" / "power_blocks" / c / "run.log"))
            for c in ("tt", "ff_hot")}
    table = rec.table(runs, "a test run")
    assert "| csa_core | 1666.7 | 1666.7 | 3.000 | 3.300 |" in table
    assert "| window_comparator x2 | 31.0 + 29.0 | 31.0 + 29.0 |" in table
    assert "a test run" in table


@pytest.mark.parametrize("log", [
    good_log({k: v for k, v in FIGS.items() if k != "p_total_mw"}),          # missing
    good_log({**FIGS, "p_csa_core_mw": "nan?"}),                              # garbled
    good_log(before="") + "p_csa_core_mw = 3\n",                              # twice
    "".join(f"{k} = {v}\n" for k, v in FIGS.items()),                         # no mark
    good_log(before="") .replace("power_blocks_op\n",
                                 "power_blocks_op\nNote: Transient op started\n"),  # fallback
])
def test_record_refuses_a_bad_log(tmp_path, log):
    run_log(tmp_path, "tt", log)
    with pytest.raises(rec.RecordError):
        rec.read_run(str(tmp_path / "spec" / "power_blocks" / "tt" / "run.log"))


def test_record_command_fails_on_a_missing_corner(tmp_path):
    run_log(tmp_path, "tt", good_log())
    r = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "power_blocks_record.py"),
                        str(tmp_path), "x", "tt", "ss_cold"], capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""


def test_trim_curve_reads_every_code_and_refuses_a_gap(tmp_path):
    lines = [f"imon_ua_code{c:02d} = {5 + 0.3 * c}" for c in range(32)] + ["trim_code = 17"]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    imon, code = plots.trim_curve(str(tmp_path))
    assert code == 17 and imon[0] == pytest.approx(5.0) and imon[31] == pytest.approx(14.3)
    (tmp_path / "command.log").write_text("\n".join(lines[:12] + lines[13:]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.trim_curve(str(tmp_path))


def test_line_fit_takes_the_2_to_20_fc_steps():
    nominal = np.arange(2.0, 34.0, 2.0)
    q = nominal * 1.001
    v = 0.0175 * q + 0.001
    v[nominal > 20] -= 0.05                       # clipped past 20 fC: must not enter the fit
    slope, icpt = plots.line_fit(nominal, q, v)
    assert slope == pytest.approx(0.0175, rel=1e-9) and icpt == pytest.approx(0.001, abs=1e-12)


def test_columns_refuse_garbled_or_short_files(tmp_path):
    p = tmp_path / "x.txt"
    p.write_text("t v\n0 1\n1 oops\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(str(p), 2, header=True)
    p.write_text("t v\n0 1\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(str(p), 2, header=True)
    with pytest.raises(plots.PlotError):
        plots.read_columns(str(tmp_path / "none.txt"), 2)


tab = load("doc/datasheet_table.py", "datasheet_table")
ROWS = {"enc": {"name": "enc", "max": 80, "unit": "e rms"},
        "gain": {"name": "gain", "min": 15, "max": 20, "unit": "mV/fC"},
        "margin": {"name": "margin", "min": 45, "unit": "deg"}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_is_the_one_nearest_its_limit_in_either_order(order):
    s = [("tt sample 1", 40.0), ("tt sample 2", 60.0), ("tt sample 3", 50.0)][::order]
    assert tab.worst(ROWS["enc"], s) == ("tt sample 2", 60.0)
    assert tab.worst(ROWS["margin"], s) == ("tt sample 1", 40.0)
    g = [("tt sample 1", 15.5), ("tt sample 2", 19.0), ("tt sample 3", 17.0)][::order]
    assert tab.worst(ROWS["gain"], g) == ("tt sample 1", 15.5)     # 0.5 from 15, 1.0 from 20


def test_table_puts_corners_and_samples_in_their_columns():
    values = [("enc", "tt", 42.0, "e rms", "extracted"), ("enc", "ff_hot", 46.4, "e rms", "extracted"),
              ("gain", "tt sample 1", 17.2, "mV/fC", "extracted"),
              ("gain", "tt sample 2", 17.4, "mV/fC", "extracted")]
    lines = tab.table(values, ROWS, "a run")
    assert "| enc | at most 80 | e rms | 42 |  | 46.4 |  | extracted |" in lines
    assert any(l.startswith("| gain | 15 to 20 | mV/fC |  |  |  | 17.2 to 17.4 (2; worst 17.2 at tt sample 1)")
               for l in lines)


def test_table_refuses_unknown_rows_places_and_garbled_values(tmp_path):
    with pytest.raises(tab.TableError):
        tab.table([("nope", "tt", 1.0, "x", "schematic")], ROWS, "r")
    with pytest.raises(tab.TableError):
        tab.table([("enc", "somewhere", 1.0, "x", "schematic")], ROWS, "r")
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\nenc,tt,fast,e rms,extracted\n")
    with pytest.raises(tab.TableError):
        tab.read_values(str(p))
    p.write_text("row,where,value\nenc,tt,1\n")
    with pytest.raises(tab.TableError):
        tab.read_values(str(p))


def test_splice_needs_its_two_markers():
    doc = "a\n<!-- table begin -->\nold\n<!-- table end -->\nb\n"
    out = tab.splice(doc, ["new"])
    assert "old" not in out and "new" in out and out.endswith("<!-- table end -->\nb\n")
    with pytest.raises(tab.TableError):
        tab.splice("a\nb\n", ["new"])
    with pytest.raises(tab.TableError):
        tab.splice("<!-- table end -->\n<!-- table begin -->\n", ["new"])


def test_hand_trim_code_on_a_known_law():
    # I = I_ref (16 + code) / 32 with I_ref = 8.9 uA: I_16 = 8.9 uA, 10 uA at code 19.96
    imon = np.array([8.9 * (16 + c) / 32 for c in range(32)])
    assert plots.computed_code(imon[16]) == 20
    assert plots.hand_code(imon) == 20
    hi = np.array([11.55 * (16 + c) / 32 for c in range(32)])      # 15.5 % high
    assert plots.computed_code(hi[16]) == 12 and plots.hand_code(hi) == 12
    # a curve the formula misjudges by one: step 4 moves to the nearer neighbour
    bent = imon.copy()
    bent[20] = 10.40
    bent[19] = 9.9
    assert plots.hand_code(bent) == 19
    with pytest.raises(plots.PlotError):
        plots.computed_code(0.0)
    assert plots.computed_code(2.0) == 31 and plots.computed_code(40.0) == 0
