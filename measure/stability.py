#!/usr/bin/env python3
"""Stability bench: the loop gain of each feedback loop, each loop in a circuit of its own.

Three plain decks, one a loop, each run by an ngspice -b of its own in $SIGNOFF_DIR, after
a fourth that measures nothing:
  benches/stability_follow.sp  the reset-open copy held by 1 ohm: its operating point only
  benches/stability_open.sp    charge loop, reset open, 1 pF detector (csa_pm_deg)
  benches/stability_closed.sp  charge loop, reset closed (csa_reset_pm_deg)
  benches/stability_bias.sp    master_bias's V-to-I loop (bias_pm_deg)
Each has its own trim search (benches/include/trim_search.sp) and its own .op: in one
circuit the three had no joint operating point at ss_cold, though each alone has one
(doc/failures.md F25).  The deck run is the bench's deck after $SIGNOFF_HEADER (models,
.temp, .param vdd) and $SIGNOFF_NETLIST (master_bias, source_follower, window_comparator
and the kit's buffer); $ROOT is the project's root (the folder above this file's).  To run
one by hand: ROOT=<root> ngspice -b stability_follow.sp in the run folder, with signoff's
.spiceinit (SPICE_USERINIT_DIR); stability_open.sp and stability_closed.sp need the
stability_open_seed.sp and stability_closed_seed.sp that this script wrote there.

The decks run in the order of LOOPS, each seeding the next charge-loop copy.  The follower
(the reset-open copy with its DC hold at 1 ohm in place of 100 Mohm, the same DC point)
takes as nodesets every node of the harness's settled IP (benches/include/nodeset_op.sp,
make nodeset, F29) that the copy has, under the copy's names (stability_follow_seed.sp,
written here; copy_names): with only the filter nodes guessed, its .op fell back to the
pseudo-transient at tt and ff_hot on a copy with R_s at 50 kohm (F25).  It writes every
node voltage of its operating point (stability_follow_op.txt), which the reset-open deck
takes as nodesets (stability_open_seed.sp): with the mended comparator the 100 Mohm copy's
.op runs fell back at tt and ss_cold without them.  The reset-open deck writes its own
(stability_open_op.txt) for the reset-closed deck (stability_closed_seed.sp): at ss_cold
its .op runs found only a second state (amp_out 0.61 V) without them (F25).  All three are
the same copy under the same node names.  A nodeset steers Newton's first iterations only,
so the point found is still each circuit's own, and this script checks it.

ngspice runs under `stdbuf -o0 -e0` with its stderr into its stdout, so that its log keeps
the order of its notes (stderr) and the deck's echo lines (stdout): a fallback note is
then placed against the analysis it belongs to.

A run fails (exit 1, no figure) on: an ngspice exit code other than 0 (the trim search
quits 1 when its check fails), an ngspice error line, an operating point after the trim
search that only ngspice's pseudo-transient fallback found (F25: it rails the copy; for a
charge-loop deck, its own .op after the search's check .op, which reads imon only), a
charge-loop copy's amp_out outside 0.20-0.40 V (the unity follower's point is vcm, 0.25 to
0.30 V by the DC plan; the second states of F25 were 12 mV, 0.47-0.61 V and 1.62 V), a
charge-loop copy's vcm more than 1 mV off its tap vcmr (no DC current flows in the R_f
chain, so such a point is one Newton left unsettled: F25, 30 mV), a missing or unreadable
operating-point file or harness nodeset file, a figure missing, repeated or unreadable, or a
trim code outside 0..31.

Figures: trim_code_follow, stab_amp_out_follow_v, stab_vcm_off_follow_mv (the follower's);
then every one the single deck printed before, with each copy's vcm less vcmr:
trim_code_open, stab_amp_out_open_v, stab_vcm_off_open_mv, csa_pm_deg, csa_fc_mhz,
csa_loop_gain_1khz_db; trim_code_closed, stab_amp_out_closed_v, stab_vcm_off_closed_mv,
csa_reset_pm_deg, csa_reset_fc_mhz, csa_reset_loop_gain_10hz_db; trim_code_bias,
bias_pm_deg, bias_fc_khz, bias_loop_gain_10hz_db.
"""
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import TRIM_MARK, MeasureError, check_no_fallback, run_cli, signoff_dir  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# (loop, deck, its figures in the order printed (the first is its trim code), the loop whose
# operating point is its first guess), in the order run
LOOPS = [
    ("follow", "benches/stability_follow.sp",
     ["trim_code_follow", "stab_amp_out_follow_v", "stab_vcm_off_follow_mv"], "harness"),
    ("open", "benches/stability_open.sp",
     ["trim_code_open", "stab_amp_out_open_v", "stab_vcm_off_open_mv", "csa_pm_deg",
      "csa_fc_mhz", "csa_loop_gain_1khz_db"], "follow"),
    ("closed", "benches/stability_closed.sp",
     ["trim_code_closed", "stab_amp_out_closed_v", "stab_vcm_off_closed_mv",
      "csa_reset_pm_deg", "csa_reset_fc_mhz", "csa_reset_loop_gain_10hz_db"], "open"),
    ("bias", "benches/stability_bias.sp",
     ["trim_code_bias", "bias_pm_deg", "bias_fc_khz", "bias_loop_gain_10hz_db"], None),
]
NCODES = 32
TIMEOUT_S = 1500
# a charge-loop copy's amp_out at its operating point: around vcm (0.25-0.30 V)
AMP_OUT_V = {"stab_amp_out_follow_v": (0.20, 0.40), "stab_amp_out_open_v": (0.20, 0.40),
             "stab_amp_out_closed_v": (0.20, 0.40)}
# vcm less vcmr at a charge-loop copy's operating point, mV: every junction on vcm sits in
# the p-well at vcmr, so at DC no current flows in the R_f chain; a point with vcm off its
# tap is one that Newton left unsettled behind the chain's 1e13-1e20 ohm (F25: 30 mV)
VCM_OFF_MV = {"stab_vcm_off_follow_mv": 1.0, "stab_vcm_off_open_mv": 1.0,
              "stab_vcm_off_closed_mv": 1.0}


def op_file(loop):
    """The operating point written by benches/stability_<loop>.sp (`print all`)."""
    return f"stability_{loop}_op.txt"


def seed_file(loop):
    """The nodesets included by benches/stability_<loop>.sp, written here."""
    return f"stability_{loop}_seed.sp"


_NODE = re.compile(r"^\s*([A-Za-z_][\w.#\[\]]*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"(^\s*error\b|\berror:|simulation\(s\) aborted|no convergence|"
                    r"timestep too small|singular matrix|could not find|unknown subckt|"
                    r"fatal|undefined parameter|no such vector|failed!)", re.IGNORECASE)
_FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
# where the check for a fallback starts (mlib.check_no_fallback, the check of every post
# here): the mark each charge-loop deck echoes before its own .op, after the trim search's
# check .op (which reads imon only and has its own check; the copy is rebuilt by the
# search's `reset`, and at ff_hot the fresh copy's check .op fell back where the deck's .op
# after it converged: F25); the bias deck from the search's mark trim_word_op on
FALLBACK_FROM = {"trim_code_follow": "follow_seed_op", "trim_code_open": "open_meas_op",
                 "trim_code_closed": "closed_meas_op"}


def write_deck(path, deck_text, header, netlist, loop):
    """The bench's deck with its title replaced and signoff's header and cells first."""
    lines = deck_text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise MeasureError(f"the deck of loop {loop} has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    text = "\n".join([
        f"stability_{loop}: written by measure/stability.py from benches/stability_{loop}.sp",
        f'.include "{os.path.abspath(header)}"',
        f'.include "{os.path.abspath(netlist)}"',
        body, ""])
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(text)


def parse_log(text, names):
    """The figures `names` of one loop's ngspice log, as [(name, value)] in that order.

    The first name is the loop's trim code (an integer 0..31).  Raises on an ngspice
    error line, an .op after the trim search that converged only by the pseudo-transient
    fallback, and a figure missing, repeated or unreadable."""
    errs = [ln.strip() for ln in text.splitlines() if _ERROR.search(ln)]
    if errs:
        raise MeasureError("ngspice: " + "; ".join(errs[:5]))
    found = {}
    for ln in text.splitlines():
        m = _FIGURE.match(ln.strip())
        if not m or m.group(1) not in names:
            continue
        name = m.group(1)
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise MeasureError(f"{name}: unreadable value {m.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name}: value not finite")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    code = found[names[0]]
    if code != int(code) or not 0 <= code < NCODES:
        raise MeasureError(f"{names[0]} = {code} is not a code 0..{NCODES - 1}")
    # the trim search prints its code, then its check .op; the deck's own .op follows
    after = text[text.index(f"{names[0]} = "):]
    check_no_fallback(after, FALLBACK_FROM.get(names[0], TRIM_MARK),
                      f"the log after {names[0]}")
    for n, (lo, hi) in AMP_OUT_V.items():
        if n in found and not lo <= found[n] <= hi:
            raise MeasureError(f"{n} = {found[n]} V is outside {lo}-{hi} V: the copy's "
                               "operating point is not the unity follower's")
    for n, lim in VCM_OFF_MV.items():
        if n in found and not abs(found[n]) <= lim:
            raise MeasureError(f"{n} = {found[n]} mV is over {lim} mV: vcm is not settled on "
                               "its tap (vcmr) at the copy's operating point")
    return [(n, int(found[n]) if n == names[0] else found[n]) for n in names]


def parse_op(text):
    """The node voltages of an ngspice `print all` of an operating point, as
    [(node, volts)]: branch currents (names with '#') are left out.  Raises on a line
    that is not `name = number`, a value not finite, a node named twice, or no node."""
    nodes, seen = [], set()
    for k, ln in enumerate(text.splitlines(), start=1):
        if not ln.strip():
            continue
        m = _NODE.match(ln)
        if not m:
            raise MeasureError(f"operating point, line {k}: not 'name = value': {ln.strip()!r}")
        name = m.group(1).lower()
        try:
            value = float(m.group(2))
        except ValueError:
            raise MeasureError(f"operating point, line {k}: unreadable value "
                               f"{m.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"operating point, line {k}: {name} not finite")
        if "#" in name:
            continue
        if name in seen:
            raise MeasureError(f"operating point: {name} named twice")
        seen.add(name)
        nodes.append((name, value))
    if not nodes:
        raise MeasureError("operating point: no node voltage")
    return nodes


# the harness's first guesses: the whole IP settled after a power-up transient (make nodeset,
# benches/gen_nodeset.py, doc/failures.md F29), under the top's names (xdut.*)
HARNESS_SEED = os.path.join(ROOT, "benches", "include", "nodeset_op.sp")
_NODESET = re.compile(r"^\.nodeset\s+v\(([^()\s]+)\)\s*=\s*(\{[^{}]*\}|\S+)\s*$",
                      re.IGNORECASE)
# benches/gen_nodeset.py's value picked by process, supply and resistor corner, a chain
# {P < X1 ? v1 : P < X2 ? v2 : v3} of the kit's parameters sw_tox_lv_corner and
# sw_sky130_fd_pr__res_high_po_rs and of vdd, each v a number, a trim bit's expression
# (b<i>*V1+(1-b<i>)*V0) or a chain in parentheses (doc/failures.md F32, F37)
_COND = re.compile(r"^([A-Za-z_]\w*)\s*<\s*([-+0-9.eE]+)\s*\?\s*")
_BIT_EXPR = re.compile(r"^\(b\d\*[-+0-9.eE]+\+\(1-b\d\)\*[-+0-9.eE]+\)$")
# the kit's parameters that pick, and their lines in the kit's files: {base+corner_factor*step}
KIT_PARAMS = {"fet": "sw_tox_lv_corner", "res": "sw_sky130_fd_pr__res_high_po_rs"}
_KIT_FILE = re.compile(r"^\.include\s+\"?(\S*/parameters_(fet|res)_\w+\.spice)\"?\s*$", re.I)
_CFACTOR = re.compile(r"^\.param\s+corner_factor\s*=\s*(\S+)\s*$", re.I)


def _outer(s):
    """s without parentheses that enclose all of it."""
    while s.startswith("(") and s.endswith(")"):
        depth = 0
        for i, ch in enumerate(s):
            depth += {"(": 1, ")": -1}.get(ch, 0)
            if depth == 0 and i < len(s) - 1:
                return s
        s = s[1:-1].strip()
    return s


def _choose(expr, env, text):
    s = expr.strip()
    inner = _outer(s)
    m = _COND.match(inner)
    if not m:
        return s
    name = m.group(1)
    if env.get(name) is None:
        raise ValueError(f"{text}: picked by {name}, which is not given")
    rest = inner[m.end():]
    depth = 0
    for i, ch in enumerate(rest):     # the ':' of this '?', outside parentheses
        depth += {"(": 1, ")": -1}.get(ch, 0)
        if depth == 0 and rest.startswith(":", i):
            yes, no = rest[:i], rest[i + 1:]
            break
    else:
        raise ValueError(f"{text}: '?' without ':'")
    return _choose(yes if env[name] < float(m.group(2)) else no, env, text)


def pick_value(text, env):
    """A nodeset value of benches/include/nodeset_op.sp at env ({"vdd": volts,
    "sw_tox_lv_corner": m, "sw_sky130_fd_pr__res_high_po_rs": ohm/sq}; kit_env): a float,
    or None for a trim bit's expression (the copy's own trim word is not known when its
    first guesses are written).  Raises ValueError on a value that does not parse or that
    picks by a parameter env lacks."""
    text = text.strip()
    if text.startswith("{"):
        if not text.endswith("}"):
            raise ValueError(text)
        value = _choose(text[1:-1], env or {}, text)
    else:
        value = text
    if _BIT_EXPR.match(value):
        return None
    return float(value)


def kit_env(header_text, vdd):
    """The parameters that pick a nodeset value, from signoff's header (its corner_factor
    and its includes of the kit's parameters_fet_*.spice and parameters_res_*.spice, whose
    lines read {base+corner_factor*step}) and the supply.  Raises MeasureError where one is
    missing or does not parse."""
    lines = header_text.splitlines()
    factors = [float(m.group(1)) for m in map(_CFACTOR.match, lines) if m]
    if len(set(factors)) != 1:
        raise MeasureError("header: not one value of .param corner_factor")
    env = {"vdd": vdd}
    files = {}
    for m in map(_KIT_FILE.match, lines):
        if m:
            files.setdefault(m.group(2).lower(), set()).add(m.group(1))
    for kind, param in KIT_PARAMS.items():
        if len(files.get(kind, ())) != 1:
            raise MeasureError(f"header: not one include of the kit's parameters_{kind}_*.spice")
        path = files[kind].pop()
        pat = re.compile(r"^\.param\s+" + param + r"\s*=\s*\{\s*([-+\d.eE]+)\s*\+\s*"
                         r"corner_factor\s*\*\s*([-+\d.eE]+)\s*\}", re.I)
        try:
            with open(path, encoding="utf-8") as fh:
                found = [m for m in map(pat.match, fh) if m]
        except OSError:
            raise MeasureError(f"header: {path} unreadable") from None
        if len(found) != 1:
            raise MeasureError(f"{path}: {param} not found as {{base+corner_factor*step}}")
        env[param] = float(found[0].group(1)) + factors[0] * float(found[0].group(2))
    return env


def copy_names(node):
    """The loop copy's names (benches/include/stability_loop.sp, instance Xl, cut at amp_out
    into a and x) of a node of the harness's IP, or [] for one the copy lacks: the
    extracted core's unlabelled nodes (xdut.xcore.x124...).  The core's labelled nodes are
    csa_amp's and the reset switch's: xdut.xcore.xamp_d1 is xl.xamp.d1 (a schematic core's
    dotted name, xdut.xcore.xamp.vbt, is xl.xamp.vbt)."""
    node = node.lower()
    if node == "in":
        return ["in"]
    if node == "amp_out":
        return ["a", "x"]
    if node == "out":
        return ["xl.out"]
    if not node.startswith("xdut."):
        return []
    rest = node[len("xdut."):]
    if rest.startswith("xcore."):
        core = rest[len("xcore."):]
        if core.startswith("xamp_"):
            return ["xl.xamp." + core[len("xamp_"):]]
        if core.startswith("xamp."):
            return ["xl." + core]
        if core == "xfb_xrst_m":
            return ["xl.xfb.xrst.m"]
        return []
    return ["xl." + rest]


def harness_nodes(text, env=None):
    """The harness's nodesets (text of benches/include/nodeset_op.sp) under the copy's names,
    as [(node, volts)] at env (pick_value), each node once (the first value); the trim bits' nodes
    are left out.  Raises on a .nodeset line that does not parse, a value not finite, or no
    node of the copy."""
    nodes, seen = [], set()
    for k, ln in enumerate(text.splitlines(), start=1):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        m = _NODESET.match(s)
        if not m:
            raise MeasureError(f"harness nodesets, line {k}: not '.nodeset v(node)=value': "
                               f"{s!r}")
        try:
            value = pick_value(m.group(2), env)
        except ValueError:
            raise MeasureError(f"harness nodesets, line {k}: unreadable value "
                               f"{m.group(2)!r}") from None
        if value is None:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"harness nodesets, line {k}: value not finite")
        for name in copy_names(m.group(1)):
            if name not in seen:
                seen.add(name)
                nodes.append((name, value))
    if not nodes:
        raise MeasureError("harness nodesets: no node of the loop copy")
    return nodes


def write_seed(folder, loop, source):
    """stability_<loop>_seed.sp: a .nodeset of every node of the operating point that the
    deck of loop `source` wrote, for the deck of `loop` (the same copy, the same names);
    for source "harness", of every node of the harness's settled IP that the copy has."""
    if source == "harness":
        if not os.path.isfile(HARNESS_SEED):
            raise MeasureError(f"{os.path.relpath(HARNESS_SEED, ROOT)} missing "
                               "(make nodeset)")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise MeasureError("SIGNOFF_VDD not set or unreadable: the harness's first "
                               "guesses are picked by the supply") from None
        header = os.environ.get("SIGNOFF_HEADER")
        if not header or not os.path.isfile(header):
            raise MeasureError("SIGNOFF_HEADER not set or missing: the harness's first "
                               "guesses are picked by the kit's parameters")
        with open(header, encoding="utf-8") as fh:
            env = kit_env(fh.read(), vdd)
        with open(HARNESS_SEED, encoding="utf-8") as fh:
            nodes = harness_nodes(fh.read(), env)
        lines = [f"* first guess of benches/stability_{loop}.sp: the harness's settled IP "
                 "(benches/include/nodeset_op.sp) under the copy's names "
                 "(measure/stability.py)"]
        lines += [f".nodeset v({n})={v:.10g}" for n, v in nodes]
        with open(os.path.join(folder, seed_file(loop)), "w", encoding="utf-8") as fh:
            fh.write("\n".join(lines) + "\n")
        return len(nodes)
    path = os.path.join(folder, op_file(source))
    if not os.path.isfile(path):
        raise MeasureError(f"{op_file(source)} missing: the {source} deck wrote no "
                           "operating point")
    with open(path, encoding="utf-8") as fh:
        nodes = parse_op(fh.read())
    lines = [f"* first guess of benches/stability_{loop}.sp: the operating point of "
             f"benches/stability_{source}.sp (measure/stability.py)"]
    lines += [f".nodeset v({n})={v:.10g}" for n, v in nodes]
    with open(os.path.join(folder, seed_file(loop)), "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines) + "\n")
    return len(nodes)


# The ladder of ways a charge-loop deck finds its operating point, tried in this order; the
# first rung whose run passes every check is taken (its figures, its operating-point file),
# so the choice is fixed by the circuit and the corner.  The follower: rung 1, the copy
# rebuilt by the trim search's `reset` (its .op from the first guesses alone); rung 2, kept
# as the trials left it (tr_keep_circuit).  The reset-open and reset-closed decks take the
# follower's trim word ({code}: tr_given, no trials of their own), so that each starts from
# the operating point of the same copy at the same word: searched again, the reset-open
# copy came to code 12 at ff_hot where the follower's search had come to 11, and from the
# follower's point at 11 its .op runs fell back, rebuilt or kept; kept, its .op left vcm
# 30 mV off its tap at tt (F25).  A rung that fell back, railed or left vcm unsettled is
# never taken; a run where every rung failed fails.
RUNGS = {"follow": ["", "set tr_keep_circuit"], "open": ["set tr_given = ( {code} )"],
         "closed": ["set tr_given = ( {code} )"], "bias": [None]}


def rung_file(loop):
    """The control lines of one rung, included by benches/stability_<loop>.sp."""
    return f"stability_{loop}_rung.sp"


def write_rung(folder, loop, k, lines):
    text = (f"* rung {k} of measure/stability.py's ladder for benches/stability_{loop}.sp\n"
            + (f".control\n{lines}\n.endc\n" if lines else ""))
    with open(os.path.join(folder, rung_file(loop)), "w", encoding="utf-8") as fh:
        fh.write(text)


def run_ladder(folder, loop, deck_rel, names, header, netlist, code=None):
    """run_loop on each rung of RUNGS[loop] in order, up to the first that passes; its
    log and operating point are left under the deck's own names, each rung's log as
    stability_<loop>_rung<k>.log.  `code` is the follower's trim word, for the rungs that
    take it.  Returns its figures and its rung (1, 2, ...)."""
    errors = []
    for k, lines in enumerate(RUNGS[loop], start=1):
        if lines is not None:
            if "{code}" in lines:
                if code is None:
                    raise MeasureError(f"loop {loop}: no trim word of the follower to take")
                lines = lines.format(code=code)
            write_rung(folder, loop, k, lines)
        # a failed rung's operating point is never a first guess
        stale = os.path.join(folder, op_file(loop))
        if os.path.exists(stale):
            os.remove(stale)
        try:
            figs = run_loop(folder, loop, deck_rel, names, header, netlist)
        except MeasureError as exc:
            errors.append(f"rung {k}: {exc}")
            continue
        finally:
            log = os.path.join(folder, f"stability_{loop}.log")
            if os.path.isfile(log):
                shutil.copyfile(log, os.path.join(folder, f"stability_{loop}_rung{k}.log"))
        return figs, k
    raise MeasureError("; ".join(errors))


def run_loop(folder, loop, deck_rel, names, header, netlist):
    deck_path = os.path.join(ROOT, deck_rel)
    if not os.path.isfile(deck_path):
        raise MeasureError(f"{deck_rel} missing")
    with open(deck_path, encoding="utf-8") as fh:
        deck_text = fh.read()
    deck = f"stability_{loop}.sp"
    log = f"stability_{loop}.log"
    write_deck(os.path.join(folder, deck), deck_text, header, netlist, loop)
    env = dict(os.environ, OMP_NUM_THREADS="1", ROOT=ROOT)
    if shutil.which("stdbuf") is None:
        raise MeasureError("stdbuf not found on PATH (it keeps ngspice's log in order)")
    if shutil.which("ngspice", path=env.get("PATH")) is None:
        raise MeasureError("ngspice not found on PATH")
    try:
        proc = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", deck], cwd=folder,
                              env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"loop {loop}: ngspice ran over {TIMEOUT_S} s") from None
    text = proc.stdout
    with open(os.path.join(folder, log), "w", encoding="utf-8") as fh:
        fh.write(text)
    if proc.returncode != 0:
        raise MeasureError(f"loop {loop}: ngspice exited {proc.returncode} (see {log})")
    try:
        return parse_log(text, names)
    except MeasureError as exc:
        raise MeasureError(f"loop {loop}: {exc} (see {log})") from None


def compute(argv):
    if argv:
        raise MeasureError(f"unexpected arguments: {argv}")
    folder = signoff_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, p in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not p:
            raise MeasureError(f"{name} not set")
        if not os.path.isfile(p):
            raise MeasureError(f"{name}: {p} missing")
    if not os.path.isdir(folder):
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    for loop, _, _, _ in LOOPS:
        for stale in (op_file(loop), seed_file(loop), rung_file(loop)):
            if os.path.exists(os.path.join(folder, stale)):
                os.remove(os.path.join(folder, stale))
    figures = []
    code = None
    for loop, deck_rel, names, source in LOOPS:
        if source is not None:
            write_seed(folder, loop, source)
        figs, k = run_ladder(folder, loop, deck_rel, names, header, netlist, code)
        if loop == "follow":
            code = dict(figs)["trim_code_follow"]
        figures += figs
        if RUNGS[loop] != [None]:
            figures.append((f"stab_rung_{loop}", k))
    return figures


def main(argv=None):
    return run_cli(compute, argv)


if __name__ == "__main__":
    sys.exit(main())
