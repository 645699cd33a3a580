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
stab_amp_out_open_v = 0.2800213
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
    (GOOD.replace("No. of Data Rows : 1",
                  "Note: Transient op finished successfully\nNo. of Data Rows : 1"),
     "pseudo-transient"),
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
    hdr, net = tmp_path / "h.spice", tmp_path / "n.spice"
    hdr.write_text("* h\n")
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
    hdr, net = tmp_path / "h.spice", tmp_path / "n.spice"
    hdr.write_text("* h\n")
    net.write_text("* n\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_HEADER=str(hdr),
               SIGNOFF_NETLIST=str(net),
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
        text = open(os.path.join(ROOT, f"benches/stability_{source}.sp")).read()
        assert f"print all > {stability.op_file(source)}" in text
        assert order.index(source) < order.index(loop)
    assert seeded == 2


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
    head, tail = "trim_code_follow = 12\n", "stab_amp_out_follow_v = 0.2796\n"
    got = stability.parse_log(head + fb + "follow_seed_op\n" + tail, FOLLOW)
    assert dict(got)["trim_code_follow"] == 12
    with pytest.raises(mlib.MeasureError, match="pseudo-transient"):
        stability.parse_log(head + "follow_seed_op\n" + fb + tail, FOLLOW)
    with pytest.raises(mlib.MeasureError, match="follow_seed_op"):
        stability.parse_log(head + tail, FOLLOW)
    with pytest.raises(mlib.MeasureError, match="unity follower"):
        stability.parse_log(head + "follow_seed_op\nstab_amp_out_follow_v = 1.62\n", FOLLOW)
    # the open deck has no such mark: a fallback anywhere after its trim code fails
    with pytest.raises(mlib.MeasureError, match="pseudo-transient"):
        marked = "trim_code_open = 20\n" + fb + "follow_seed_op\n"
        stability.parse_log(GOOD.replace("trim_code_open = 20\n", marked), OPEN)


def test_follower_deck_marks_its_seed_op():
    text = open(os.path.join(ROOT, "benches/stability_follow.sp")).read()
    ctl = text[text.rindex(".control"):]
    assert ctl.index('echo "follow_seed_op"') < ctl.index("\nop\n") < ctl.index("print all")


@pytest.mark.parametrize("v", ["0.61", "0.012", "1.62"])
def test_second_state_fails(v):
    """The second states of F25 (amp_out railed or at 0.47-0.61 V) give no figure."""
    with pytest.raises(mlib.MeasureError, match="unity follower"):
        stability.parse_log(GOOD.replace("stab_amp_out_open_v = 0.2800213",
                                         f"stab_amp_out_open_v = {v}"), OPEN)


def test_log_keeps_the_order_of_stderr_and_stdout(tmp_path):
    """A fallback note (stderr) after the trim code (stdout) must be seen as after it."""
    body = ("echo 'trim_code_follow = 20'\necho 'follow_seed_op'\n"
            "echo 'Note: Transient op finished successfully' >&2\n"
            "echo 'stab_amp_out_follow_v = 0.28'\n"
            "echo 'a = 0.28' > stability_follow_op.txt\nexit 0\n")
    p = _run(tmp_path, body)
    assert p.returncode != 0 and p.stdout == ""
    assert "pseudo-transient" in p.stderr


FAKE_ALL = """\
echo 'Note: Transient op finished successfully' >&2
case "$2" in
stability_follow.sp)
  echo 'trim_code_follow = 20'; echo 'follow_seed_op'; echo 'stab_amp_out_follow_v = 0.28'
  printf 'a = 0.28\\nin = 0.2799\\nx = 0.28\\n' > stability_follow_op.txt;;
stability_open.sp)
  grep -q 'nodeset v(in)=0.2799' stability_open_seed.sp || exit 3
  echo 'trim_code_open = 20'; echo 'stab_amp_out_open_v = 0.28'
  printf 'a = 0.28\\nin = 0.279\\nx = 0.28\\n' > stability_open_op.txt
  echo 'csa_pm_deg = 67.6'; echo 'csa_fc_mhz = 17.3'; echo 'csa_loop_gain_1khz_db = 38.1';;
stability_closed.sp)
  grep -q 'nodeset v(in)=0.279$' stability_closed_seed.sp || exit 3
  echo 'trim_code_closed = 20'; echo 'stab_amp_out_closed_v = 0.281'
  echo 'csa_reset_pm_deg = -7.4'; echo 'csa_reset_fc_mhz = 35.9'
  echo 'csa_reset_loop_gain_10hz_db = 95.8';;
stability_bias.sp)
  echo 'trim_code_bias = 20'; echo 'bias_pm_deg = 67.8'; echo 'bias_fc_khz = 1025'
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
