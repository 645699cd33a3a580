"""Tests of measure/stability.py: the reading of each loop's ngspice log, the deck it
writes, and its exit on a failed run (a stand-in ngspice on PATH)."""
import os
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "measure")
sys.path.insert(0, MEASURE)

import mlib  # noqa: E402
import stability  # noqa: E402

LOOP_NAMES = {loop: names for loop, _, names, _ in stability.LOOPS}
OPEN = LOOP_NAMES["open"]
FOLLOW = LOOP_NAMES["follow"]

# the tail of a reset-open log as ngspice 45 prints it (meas lines padded, echo lines not)
GOOD = """\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
trim_code_open = 20
No. of Data Rows : 1
open_meas_op
No. of Data Rows : 1
stab_amp_out_open_v = 0.2800213
stab_vcm_off_open_mv = -0.0000104
No. of Data Rows : 385
fc                  =  1.734512e+07
ph                  =  -1.12345e+02
t0                  =  3.812e+01
csa_pm_deg = 67.6549
csa_fc_mhz = 17.34512
csa_loop_gain_1khz_db = 38.12
"""


def test_known_answer():
    got = stability.parse_log(GOOD, OPEN)
    assert [n for n, _ in got] == OPEN
    f = dict(got)
    assert f["trim_code_open"] == 20 and isinstance(f["trim_code_open"], int)
    assert f["stab_amp_out_open_v"] == pytest.approx(0.2800213, rel=1e-9)
    assert f["csa_pm_deg"] == pytest.approx(67.6549, rel=1e-9)
    assert f["csa_fc_mhz"] == pytest.approx(17.34512, rel=1e-9)
    assert f["csa_loop_gain_1khz_db"] == pytest.approx(38.12, rel=1e-9)
    # the meas lines (fc in Hz) are not taken for the figures
    assert "fc" not in f


def test_negative_margin_keeps_its_sign():
    got = dict(stability.parse_log(GOOD.replace("csa_pm_deg = 67.6549",
                                                "csa_pm_deg = -7.4"), OPEN))
    assert got["csa_pm_deg"] == pytest.approx(-7.4)


@pytest.mark.parametrize("bad, why", [
    (GOOD.replace("csa_pm_deg = 67.6549\n", ""), "no value for csa_pm_deg"),
    (GOOD.replace("csa_pm_deg = 67.6549", "csa_pm_deg = "), "unreadable"),
    (GOOD.replace("csa_pm_deg = 67.6549", "csa_pm_deg = 6x.7"), "unreadable"),
    (GOOD.replace("csa_pm_deg = 67.6549", "csa_pm_deg = nan"), "not finite"),
    (GOOD + "csa_pm_deg = 70.1\n", "printed twice"),
    (GOOD.replace("trim_code_open = 20", "trim_code_open = 32"), "not a code"),
    (GOOD.replace("trim_code_open = 20", "trim_code_open = 2.5"), "not a code"),
    (GOOD.replace("trim_code_open = 20\n", ""), "no value for trim_code_open"),
    (GOOD + "Error: no such vector pm\n", "ngspice"),
    (GOOD.replace("fc                  =  1.734512e+07",
                  "meas ac fc when tdb=0 fall=1 failed!"), "ngspice"),
    (GOOD.replace("open_meas_op\nNo. of Data Rows : 1",
                  "open_meas_op\nNote: Transient op finished successfully\n"
                  "No. of Data Rows : 1"), "pseudo-transient"),
    (GOOD.replace("open_meas_op\n", ""), "open_meas_op"),
    ("", "no value"),
    ("garbage\n\x00\x01 = =\n", "no value"),
])
def test_bad_logs_fail(bad, why):
    with pytest.raises(mlib.MeasureError, match=why):
        stability.parse_log(bad, OPEN)


def test_fallback_before_the_trim_code_is_allowed():
    """The trim search's own .op runs may fall back: its check at the chosen word judges
    them; only the .op runs after it must be Newton's."""
    text = "Note: Transient op finished successfully\n" + GOOD
    assert dict(stability.parse_log(text, OPEN))["csa_pm_deg"] == pytest.approx(67.6549)


def test_every_loop_prints_its_figures():
    names = [n for _, _, ns, _ in stability.LOOPS for n in ns]
    assert len(names) == len(set(names))
    for want in ("csa_pm_deg", "csa_reset_pm_deg", "bias_pm_deg"):
        assert want in names
    for loop, deck, ns, _ in stability.LOOPS:
        text = open(os.path.join(ROOT, deck)).read()
        assert ns[0] == f"trim_code_{loop}"
        assert f"set tr_params = ( code_{loop} )" in text
        for n in ns[1:]:
            assert f'echo "{n} = ' in text, (deck, n)


def test_written_deck(tmp_path):
    hdr, net = kit_files(tmp_path, "tt", "nom"), tmp_path / "n.spice"
    net.write_text("* n\n")
    out = tmp_path / "d.sp"
    stability.write_deck(str(out), "title\n.include $ROOT/x.sp\nR1 a 0 1\n.end\n",
                         str(hdr), str(net), "open")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("stability_open:")
    assert lines[1] == f'.include "{hdr}"' and lines[2] == f'.include "{net}"'
    assert lines[3] == f".include {ROOT}/x.sp"
    assert "title" not in out.read_text()
    with pytest.raises(mlib.MeasureError):
        stability.write_deck(str(out), ".param x=1\n", str(hdr), str(net), "open")


def _fake_ngspice(tmp_path, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return str(bin_dir)


def _run(tmp_path, ngspice_body):
    hdr, net = kit_files(tmp_path, "tt", "nom"), tmp_path / "n.spice"
    net.write_text("* n\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(hdr),
               SIGNOFF_NETLIST=str(net), SIGNOFF_VDD="1.8",
               PATH=_fake_ngspice(tmp_path, ngspice_body) + os.pathsep + os.environ["PATH"])
    return subprocess.run([sys.executable, os.path.join(MEASURE, "stability.py")],
                          capture_output=True, text=True, env=env, timeout=60)


def test_failed_ngspice_exits_nonzero(tmp_path):
    p = _run(tmp_path, 'echo "error: trim_search: v.xo.vimon is 25.9 % from 10 uA"\nexit 1\n')
    assert p.returncode != 0
    assert p.stdout == ""
    assert "exited 1" in p.stderr


def test_missing_figures_exit_nonzero(tmp_path):
    # ngspice "succeeds" but prints nothing the bench needs
    p = _run(tmp_path, "echo 'Circuit: stability'\nexit 0\n")
    assert p.returncode != 0
    assert p.stdout == ""
    assert "no value for trim_code_follow" in p.stderr


def test_missing_environment_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(MEASURE, "stability.py")],
                       capture_output=True, text=True, env=env, timeout=60)
    assert p.returncode != 0 and "SIGNOFF_HEADER not set" in p.stderr


# ---- the reset-closed deck's first guess, from the reset-open copy's operating point ----
OP = """\
a = 2.8003724429e-01
e.xl.et0#branch = 0.0000000000e+00
in = 2.7171000000e-01
xl.xamp.n1 = 1.2345000000e+00
vdd#branch = -2.9000000000e-03
x = -1.5000000000e-02
"""


def test_parse_op_known_answer():
    got = stability.parse_op(OP)
    assert got == [("a", pytest.approx(0.28003724429, rel=1e-12)),
                   ("in", pytest.approx(0.27171, rel=1e-12)),
                   ("xl.xamp.n1", pytest.approx(1.2345, rel=1e-12)),
                   ("x", pytest.approx(-0.015, rel=1e-12))]


@pytest.mark.parametrize("bad, why", [
    ("", "no node voltage"),
    ("vdd#branch = 1e-3\n", "no node voltage"),
    (OP + "garbage\n", "not 'name = value'"),
    (OP + "y = 0.3x\n", "unreadable"),
    (OP + "y = inf\n", "not finite"),
    (OP + "A = 0.1\n", "named twice"),
])
def test_bad_op_fails(bad, why):
    with pytest.raises(mlib.MeasureError, match=why):
        stability.parse_op(bad)


def test_write_seed(tmp_path):
    with pytest.raises(mlib.MeasureError, match="missing"):
        stability.write_seed(str(tmp_path), "closed", "open")
    (tmp_path / stability.op_file("open")).write_text(OP)
    assert stability.write_seed(str(tmp_path), "closed", "open") == 4
    lines = (tmp_path / stability.seed_file("closed")).read_text().splitlines()
    assert lines[0].startswith("*")
    assert ".nodeset v(a)=0.2800372443" in lines
    assert ".nodeset v(x)=-0.015" in lines
    assert not any("#" in ln for ln in lines[1:])


def test_seeded_decks_take_their_seed():
    """Each seeded deck includes its seed file, and its source deck writes the operating
    point the seed is made from; the source runs before it."""
    order = [loop for loop, _, _, _ in stability.LOOPS]
    seeded = 0
    for loop, deck, _, source in stability.LOOPS:
        if source is None:
            continue
        seeded += 1
        text = open(os.path.join(ROOT, deck)).read()
        assert f".include {stability.seed_file(loop)}" in text
        if source == "harness":
            assert loop == order[0]
            continue
        text = open(os.path.join(ROOT, f"benches/stability_{source}.sp")).read()
        assert f"print all > {stability.op_file(source)}" in text
        assert order.index(source) < order.index(loop)
    assert seeded == 3


# ---- the follower's first guess, from the harness's settled IP under the copy's names ----
HARNESS = """\
* nodeset_op: generated by benches/gen_nodeset.py
.nodeset v(xdut.xbias.vg)=0.6573
.nodeset v(xdut.vcm)=0.2808
.nodeset v(in)=0.2807
.nodeset v(amp_out)=0.2807
.nodeset v(out)=0.7509
.nodeset v(xdut.xcore.xamp_vbtf)=0.7137
.nodeset v(xdut.xcore.xamp.vbtf)=0.7137
.nodeset v(xdut.xcore.xfb_xrst_m)=0.2807
.nodeset v(xdut.xcore.x124.x0.rb)=0.7150
.nodeset v(xdut.xcore.net_92_84_121_13)=0.7150
.nodeset v(xdut.xsf.xrf1.rb)=1.2
.nodeset v(xdut.xchi.tail)=-0.1
"""


def test_harness_nodes_known_answer():
    got = dict(stability.harness_nodes(HARNESS))
    assert got == {"xl.xbias.vg": 0.6573, "xl.vcm": 0.2808, "in": 0.2807, "a": 0.2807,
                   "x": 0.2807, "xl.out": 0.7509, "xl.xamp.vbtf": 0.7137,
                   "xl.xfb.xrst.m": 0.2807, "xl.xsf.xrf1.rb": 1.2, "xl.xchi.tail": -0.1}
    # the extracted core's unlabelled nodes have no name in the copy
    assert not any("x124" in n or "net_" in n for n in got)
    # each node once
    names = [n for n, _ in stability.harness_nodes(HARNESS)]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("node, want", [
    ("in", ["in"]), ("AMP_OUT", ["a", "x"]), ("out", ["xl.out"]),
    ("xdut.xbias.xcore.vcmr", ["xl.xbias.xcore.vcmr"]),
    ("xdut.xcore.xamp_tail", ["xl.xamp.tail"]), ("xdut.xcore.xamp.tail", ["xl.xamp.tail"]),
    ("xdut.xcore.xfb_xrst_m", ["xl.xfb.xrst.m"]), ("xdut.xcore.x13.x0.rb", []),
    ("vref", []), ("t0", []),
])
def test_copy_names(node, want):
    assert stability.copy_names(node) == want


@pytest.mark.parametrize("bad, why", [
    ("", "no node of the loop copy"),
    ("* only a comment\n.nodeset v(vref)=0.5\n", "no node of the loop copy"),
    (HARNESS + ".nodeset v(xdut.vcm)=0.2x8\n", "unreadable"),
    (HARNESS + ".nodeset v(xdut.vcm)=nan\n", "not finite"),
    (HARNESS + ".ic v(xdut.vcm)=0.28\n", "not '.nodeset"),
    (HARNESS + "garbage\n", "not '.nodeset"),
])
def test_bad_harness_nodes_fail(bad, why):
    with pytest.raises(mlib.MeasureError, match=why):
        stability.harness_nodes(bad)


BY_SUPPLY = """\
* each value: vdd under 1.71 V / vdd under 1.89 V / above
.nodeset v(xdut.xcore.xamp_vbt)={vdd < 1.71 ? 0.4114 : vdd < 1.89 ? 0.7154 : 1.0082}
.nodeset v(xdut.xbias.xvalid.td2)={vdd < 1.71 ? (b2*0.0000+(1-b2)*1.6200) : vdd < 1.89 ? (b2*0.0000+(1-b2)*1.8000) : (b2*0.0000+(1-b2)*1.9800)}
.nodeset v(in)={vdd < 1.71 ? 0.2802 : vdd < 1.89 ? 0.2798 : 0.2793}
"""


@pytest.mark.parametrize("vdd, vbt, vin", [(1.62, 0.4114, 0.2802), (1.8, 0.7154, 0.2798),
                                           (1.98, 1.0082, 0.2793)])
def test_harness_nodes_picked_by_supply(vdd, vbt, vin):
    got = dict(stability.harness_nodes(BY_SUPPLY, {"vdd": vdd}))
    # the corner's own values, not a neighbour's; the trim bit's node left out
    assert got == {"xl.xamp.vbt": vbt, "in": vin}


def test_harness_nodes_by_supply_need_the_supply():
    with pytest.raises(mlib.MeasureError, match="unreadable"):
        stability.harness_nodes(BY_SUPPLY)
    with pytest.raises(mlib.MeasureError, match="unreadable"):
        stability.harness_nodes(BY_SUPPLY.replace("? 0.7154 :", "? 0.7x54 :"), {"vdd": 1.8})


# benches/gen_nodeset.py's pick by process, supply and resistor corner (F37)
BY_KIT = """\
.nodeset v(in)={sw_tox_lv_corner < 4.074e-09 ? (vdd < 1.8 ? 0.2801 : (sw_sky130_fd_pr__res_high_po_rs < 323.5 ? 0.2802 : 0.2803)) : sw_tox_lv_corner < 4.224e-09 ? 0.2798 : (sw_sky130_fd_pr__res_high_po_rs < 301 ? (b2*0.0000+(1-b2)*1.6200) : 0.2805)}
"""
TOX = {"ff": 4.0e-9, "tt": 4.148e-9, "ss": 4.3e-9}
RS = {"low": 277.0, "nom": 325.0, "high": 370.0}


@pytest.mark.parametrize("proc, vdd, res, vin", [
    ("ff", 1.62, "low", 0.2801), ("ff", 1.98, "low", 0.2802), ("ff", 1.98, "high", 0.2803),
    ("tt", 1.8, "nom", 0.2798), ("ss", 1.62, "high", 0.2805), ("ss", 1.62, "low", None)])
def test_pick_value_by_kit_parameters(proc, vdd, res, vin):
    env = {"vdd": vdd, "sw_tox_lv_corner": TOX[proc], "sw_sky130_fd_pr__res_high_po_rs": RS[res]}
    text = BY_KIT.split("=", 1)[1].strip()
    assert stability.pick_value(text, env) == vin
    with pytest.raises(ValueError):   # a parameter not given
        stability.pick_value(text, {"vdd": vdd})


def kit_files(tmp_path, proc="ff", res="low"):
    """A header as signoff writes it, and the kit's two parameter files with their lines."""
    step = {"ff": "-1.479999999999999e-10", "tt": "0.0", "ss": "1.5199999999999948e-10"}[proc]
    rstep = {"low": "-48.0", "nom": "0.0", "high": "45.0"}[res]
    fet = tmp_path / f"parameters_fet_{proc}.spice"
    fet.write_text(f".param sw_tox_lv_corner = {{4.148e-09+corner_factor*{step}}}\n")
    rp = tmp_path / f"parameters_res_{res}.spice"
    rp.write_text(f".param sw_sky130_fd_pr__res_high_po_rs = {{325.0+corner_factor*{rstep}}} "
                  "+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* run\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.include {fet}\n"
                      f".include {rp}\n.temp 85\n.param vdd=1.62\n")
    return header


def test_kit_env_known_and_broken(tmp_path):
    header = kit_files(tmp_path)
    env = stability.kit_env(header.read_text(), 1.62)
    assert env["vdd"] == 1.62
    assert env["sw_tox_lv_corner"] == pytest.approx(4.0e-9, rel=1e-9)     # ff, not ss's 4.3e-9
    assert env["sw_sky130_fd_pr__res_high_po_rs"] == pytest.approx(277.0)  # res low
    with pytest.raises(mlib.MeasureError, match="corner_factor"):
        stability.kit_env(header.read_text().replace(".param corner_factor=1\n", ""), 1.62)
    with pytest.raises(mlib.MeasureError, match="parameters_res"):
        stability.kit_env("\n".join(l for l in header.read_text().splitlines()
                                    if "parameters_res" not in l), 1.62)
    (tmp_path / "parameters_fet_ff.spice").write_text(".param other = 1\n")
    with pytest.raises(mlib.MeasureError, match="sw_tox_lv_corner"):
        stability.kit_env(header.read_text(), 1.62)


def test_follower_seed_from_the_harness(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_files(tmp_path, "tt", "nom")))
    monkeypatch.setattr(stability, "HARNESS_SEED", str(tmp_path / "none.sp"))
    with pytest.raises(mlib.MeasureError, match="make nodeset"):
        stability.write_seed(str(tmp_path), "follow", "harness")
    src = tmp_path / "nodeset_op.sp"
    src.write_text(HARNESS)
    monkeypatch.setattr(stability, "HARNESS_SEED", str(src))
    assert stability.write_seed(str(tmp_path), "follow", "harness") == 10
    lines = (tmp_path / stability.seed_file("follow")).read_text().splitlines()
    assert lines[0].startswith("*")
    assert ".nodeset v(xl.vcm)=0.2808" in lines and ".nodeset v(x)=0.2807" in lines


def test_the_committed_harness_seed_reaches_the_copy():
    """The generated benches/include/nodeset_op.sp gives the copy its charge loop, vcm and
    csa_amp's filtered tail bias."""
    env = {"vdd": 1.8, "sw_tox_lv_corner": 4.148e-9, "sw_sky130_fd_pr__res_high_po_rs": 325.0}
    got = dict(stability.harness_nodes(open(stability.HARNESS_SEED).read(), env))
    for n in ("in", "a", "x", "xl.vcm", "xl.xbias.xcore.vcmr", "xl.xamp.vbtf",
              "xl.xamp.tail"):
        assert n in got, n
    assert 0.25 <= got["a"] <= 0.31 and got["a"] == got["x"]


def test_follower_holds_the_open_copy_by_1_ohm():
    """The follower is the reset-open copy with its hold at 1 ohm: the same instance line,
    the same cut, so that its node names are the open deck's."""
    def lines(deck):
        text = open(os.path.join(ROOT, deck)).read()
        return [ln.split() for ln in text.splitlines() if ln[:1] in ("X", "R", "V")]
    follow, open_ = lines("benches/stability_follow.sp"), lines("benches/stability_open.sp")
    xl = [ln for ln in follow if ln[0] == "Xl"][0]
    assert xl[:8] == [ln for ln in open_ if ln[0] == "Xl"][0][:8]
    assert ["Ro_dc", "x", "in", "1", "noisy=0"] in follow
    assert ["Ro_dc", "x", "in", "100Meg", "noisy=0"] in open_


def test_follower_seed_op_is_judged():
    """The follower measures nothing: the search's check .op may fall back before its seed
    .op (marked), the seed .op itself may not, and the mark must be there."""
    fb = "Note: Transient op finished successfully\n"
    head = "trim_code_follow = 12\n"
    tail = "stab_amp_out_follow_v = 0.2796\nstab_vcm_off_follow_mv = 0.00001\n"
    got = stability.parse_log(head + fb + "follow_seed_op\n" + tail, FOLLOW)
    assert dict(got)["trim_code_follow"] == 12
    with pytest.raises(mlib.MeasureError, match="pseudo-transient"):
        stability.parse_log(head + "follow_seed_op\n" + fb + tail, FOLLOW)
    with pytest.raises(mlib.MeasureError, match="follow_seed_op"):
        stability.parse_log(head + tail, FOLLOW)
    with pytest.raises(mlib.MeasureError, match="unity follower"):
        stability.parse_log(head + "follow_seed_op\n" + tail.replace("0.2796", "1.62"), FOLLOW)
    # the open deck's own mark counts for it, the follower's does not
    with pytest.raises(mlib.MeasureError, match="pseudo-transient"):
        marked = "trim_code_open = 20\nfollow_seed_op\n"
        stability.parse_log(GOOD.replace("trim_code_open = 20\n", marked)
                            .replace("open_meas_op\n", "open_meas_op\n" + fb), OPEN)
    got = stability.parse_log(GOOD.replace("trim_code_open = 20\n",
                                           "trim_code_open = 20\n" + fb), OPEN)
    assert dict(got)["csa_pm_deg"] == pytest.approx(67.6549)
    # the bias deck is judged from the trim search's mark on: a fallback after it fails, one
    # before it (a trial's) does not, and the mark must be there once
    bias = LOOP_NAMES["bias"]
    figs = "bias_pm_deg = 67.8\nbias_fc_khz = 1025\nbias_loop_gain_10hz_db = 77.7\n"
    with pytest.raises(mlib.MeasureError, match="pseudo-transient"):
        stability.parse_log("trim_code_bias = 20\ntrim_word_op\n" + fb + figs, bias)
    got = stability.parse_log(fb + "trim_code_bias = 20\ntrim_word_op\n" + figs, bias)
    assert dict(got)["bias_pm_deg"] == pytest.approx(67.8)
    with pytest.raises(mlib.MeasureError, match="trim_word_op"):
        stability.parse_log("trim_code_bias = 20\n" + figs, bias)


@pytest.mark.parametrize("loop, mark", [("follow", "follow_seed_op"), ("open", "open_meas_op"),
                                        ("closed", "closed_meas_op")])
def test_charge_loop_decks_mark_their_op(loop, mark):
    assert stability.FALLBACK_FROM[f"trim_code_{loop}"] == mark
    text = open(os.path.join(ROOT, f"benches/stability_{loop}.sp")).read()
    ctl = text[text.rindex(".control"):]
    assert ctl.count(f'echo "{mark}"') == 1 and ctl.count("\nop\n") == 1
    assert ctl.index(f'echo "{mark}"') < ctl.index("\nop\n") < ctl.index(f"stab_amp_out_{loop}_v")


@pytest.mark.parametrize("v", ["0.61", "0.012", "1.62"])
def test_second_state_fails(v):
    """The second states of F25 (amp_out railed or at 0.47-0.61 V) give no figure."""
    with pytest.raises(mlib.MeasureError, match="unity follower"):
        stability.parse_log(GOOD.replace("stab_amp_out_open_v = 0.2800213",
                                         f"stab_amp_out_open_v = {v}"), OPEN)


@pytest.mark.parametrize("v, ok", [("-0.0000104", True), ("0.95", True), ("-0.95", True),
                                   ("-30.1", False), ("1.2", False), ("-1.2", False)])
def test_unsettled_vcm_fails(v, ok):
    """F25: an .op that left vcm 30 mV under its tap vcmr gives no figure; the limit is
    1 mV either way (a swapped sign or a factor 1000 in the deck's mV would not pass)."""
    text = GOOD.replace("stab_vcm_off_open_mv = -0.0000104", f"stab_vcm_off_open_mv = {v}")
    if ok:
        assert dict(stability.parse_log(text, OPEN))["stab_vcm_off_open_mv"] == float(v)
    else:
        with pytest.raises(mlib.MeasureError, match="vcm is not settled"):
            stability.parse_log(text, OPEN)


def test_charge_loop_decks_print_vcm_off_their_tap():
    for loop in ("follow", "open", "closed"):
        text = open(os.path.join(ROOT, f"benches/stability_{loop}.sp")).read()
        assert "let vcm_off_mv = 1000*(v(xl.vcm) - v(xl.xbias.xcore.vcmr))" in text
        assert f'echo "stab_vcm_off_{loop}_mv = $&vcm_off_mv"' in text
        assert f"stab_vcm_off_{loop}_mv" in stability.VCM_OFF_MV
        # rebuilt by the search's reset: a kept copy left vcm unsettled (F25)
        assert "\nset tr_keep_circuit" not in text


def test_log_keeps_the_order_of_stderr_and_stdout(tmp_path):
    """A fallback note (stderr) after the trim code (stdout) must be seen as after it."""
    body = ("echo 'trim_code_follow = 20'\necho 'follow_seed_op'\n"
            "echo 'Note: Transient op finished successfully' >&2\n"
            "echo 'stab_amp_out_follow_v = 0.28'\necho 'stab_vcm_off_follow_mv = 0'\n"
            "echo 'a = 0.28' > stability_follow_op.txt\nexit 0\n")
    p = _run(tmp_path, body)
    assert p.returncode != 0 and p.stdout == ""
    assert "pseudo-transient" in p.stderr


FAKE_ALL = """\
echo 'Note: Transient op finished successfully' >&2
case "$2" in
stability_follow.sp)
  grep -q 'nodeset v(xl.xbias.xcore.vcmr)=' stability_follow_seed.sp || exit 3
  echo 'trim_code_follow = 20'; echo 'follow_seed_op'; echo 'stab_amp_out_follow_v = 0.28'
  echo 'stab_vcm_off_follow_mv = 0.00002'
  printf 'a = 0.28\\nin = 0.2799\\nx = 0.28\\n' > stability_follow_op.txt;;
stability_open.sp)
  grep -q 'nodeset v(in)=0.2799' stability_open_seed.sp || exit 3
  echo 'trim_code_open = 20'; echo 'open_meas_op'; echo 'stab_amp_out_open_v = 0.28'
  echo 'stab_vcm_off_open_mv = -0.00001'
  printf 'a = 0.28\\nin = 0.279\\nx = 0.28\\n' > stability_open_op.txt
  echo 'csa_pm_deg = 67.6'; echo 'csa_fc_mhz = 17.3'; echo 'csa_loop_gain_1khz_db = 38.1';;
stability_closed.sp)
  grep -q 'nodeset v(in)=0.279$' stability_closed_seed.sp || exit 3
  echo 'trim_code_closed = 20'; echo 'closed_meas_op'; echo 'stab_amp_out_closed_v = 0.281'
  echo 'stab_vcm_off_closed_mv = 0.0003'
  echo 'csa_reset_pm_deg = -7.4'; echo 'csa_reset_fc_mhz = 35.9'
  echo 'csa_reset_loop_gain_10hz_db = 95.8';;
stability_bias.sp)
  echo 'trim_code_bias = 20'; echo 'trim_word_op'; echo 'bias_pm_deg = 67.8'; echo 'bias_fc_khz = 1025'
  echo 'bias_loop_gain_10hz_db = 77.7';;
esac
exit 0
"""


def test_whole_run_with_a_fallback_before_the_trim(tmp_path):
    """Notes of the trim search's .op runs (stderr, before the code on stdout) are allowed;
    the open deck gets the follower's nodesets and the closed deck the open copy's; every
    figure is printed once."""
    p = _run(tmp_path, FAKE_ALL)
    assert p.returncode == 0, p.stderr
    got = dict(ln.split(" = ") for ln in p.stdout.splitlines())
    assert float(got["csa_pm_deg"]) == pytest.approx(67.6)
    assert float(got["csa_reset_pm_deg"]) == pytest.approx(-7.4)
    assert float(got["bias_pm_deg"]) == pytest.approx(67.8)
    assert got["trim_code_closed"] == "20"
    assert float(got["stab_amp_out_follow_v"]) == pytest.approx(0.28)


# ---- the ladder of ways to find an operating point (F25) ----
FAKE_LADDER = FAKE_ALL.replace("""stability_follow.sp)
""", """stability_follow.sp)
  if ! grep -q 'set tr_keep_circuit' stability_follow_rung.sp; then
    echo 'trim_code_follow = 12'; echo 'follow_seed_op'
    echo 'Note: Transient op finished successfully' >&2
    echo 'stab_amp_out_follow_v = 0.28'; echo 'stab_vcm_off_follow_mv = 0'
    printf 'a = 0.43\\nin = 0.43\\nx = 0.43\\n' > stability_follow_op.txt
    exit 0
  fi
""").replace("""stability_open.sp)
""", """stability_open.sp)
  grep -q 'set tr_given = ( 20 )' stability_open_rung.sp || exit 4
""").replace("""stability_closed.sp)
""", """stability_closed.sp)
  grep -q 'set tr_given = ( 20 )' stability_closed_rung.sp || exit 4
""")


def test_ladder_takes_the_first_rung_that_passes(tmp_path):
    """Rung 1 of the follower falls back (its point at 0.43 V): rung 2 (the kept copy) is
    taken, its operating point and its trim word go to the reset-open deck, and the rung
    is printed."""
    p = _run(tmp_path, FAKE_LADDER)
    assert p.returncode == 0, p.stderr
    got = dict(ln.split(" = ") for ln in p.stdout.splitlines())
    assert got["stab_rung_follow"] == "2" and got["stab_rung_open"] == "1"
    assert got["stab_rung_closed"] == "1" and "stab_rung_bias" not in got
    assert got["trim_code_follow"] == "20"
    run = tmp_path / "run"
    assert (run / "stability_follow_rung1.log").is_file()
    assert (run / "stability_follow_rung2.log").is_file()
    assert "0.43" not in (run / stability.seed_file("open")).read_text()


def test_ladder_fails_when_every_rung_fails(tmp_path):
    body = FAKE_LADDER.replace("if ! grep -q 'set tr_keep_circuit' stability_follow_rung.sp",
                               "if true")
    p = _run(tmp_path, body)
    assert p.returncode != 0 and p.stdout == ""
    assert "rung 1:" in p.stderr and "rung 2:" in p.stderr
    assert "pseudo-transient" in p.stderr


def test_the_word_is_the_followers(tmp_path):
    """The reset-open deck is not run without the follower's word."""
    with pytest.raises(mlib.MeasureError, match="no trim word"):
        stability.run_ladder(str(tmp_path), "open", "benches/stability_open.sp",
                             LOOP_NAMES["open"], "h", "n", code=None)


def test_rung_files(tmp_path):
    assert stability.RUNGS["bias"] == [None]
    assert stability.RUNGS["follow"] == ["", "set tr_keep_circuit"]
    for loop in ("open", "closed"):
        assert stability.RUNGS[loop] == ["set tr_given = ( {code} )"]
    for loop in ("follow", "open", "closed"):
        text = open(os.path.join(ROOT, f"benches/stability_{loop}.sp")).read()
        inc = f".include {stability.rung_file(loop)}"
        assert text.index(inc) < text.index("benches/include/trim_search.sp")
    stability.write_rung(str(tmp_path), "follow", 2, "set tr_keep_circuit")
    lines = (tmp_path / stability.rung_file("follow")).read_text().splitlines()
    assert lines[1:] == [".control", "set tr_keep_circuit", ".endc"]
    stability.write_rung(str(tmp_path), "follow", 1, "")
    lines = (tmp_path / stability.rung_file("follow")).read_text().splitlines()
    assert len(lines) == 1 and lines[0].startswith("*")


def test_trim_search_takes_a_given_word():
    text = open(os.path.join(ROOT, "benches/include/trim_search.sp")).read()
    assert "if $?tr_given" in text and "set tr_steps = ( -2 )" in text
    assert "foreach tr_step $tr_steps" in text
