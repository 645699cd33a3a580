#!/usr/bin/env python3
"""Write benches/include/nodeset_op.sp from the node voltages of `nodeset_dump`.

    python3 benches/gen_nodeset.py [-o OUT] RUN_FOLDER [RUN_FOLDER ...]

Each RUN_FOLDER is a run folder of benches/nodeset_dump.sp (make nodeset: one a corner); it
holds run.sp (signoff's deck: its `.param vdd=` names the supply, its includes of the kit's
parameters_fet_<process>.spice and parameters_res_<corner>.spice the process and the
resistor corner), run.log and nodeset_op.txt (ngspice `wrnodev`: one `.ic v(node) = value`
line a node).  The output holds one `.nodeset` line a node of the IP (the nodes under xdut,
and in, amp_out and out), rounded to 0.1 mV.  With more than one folder its value is an
expression that picks a corner by the kit's own parameters and the supply:

    {sw_tox_lv_corner < T1 ? (vdd < V1 ? (sw_sky130_fd_pr__res_high_po_rs < R1 ? v : v)
                                       : ...) : ...}

process by sw_tox_lv_corner (ff 4.000 nm, tt 4.148 nm, ss 4.300 nm at corner_factor 1), then
supply, then resistor corner by sw_sky130_fd_pr__res_high_po_rs (277 / 325 / 370 ohm/sq for
res low / nom / high), each edge midway between two dumped values, read from the kit's files
that each run.sp includes.  A deck takes the dump of its own process, supply and resistor
corner; where there is none (a cell of that grid that no dump fills), the fallback chain:
the same process (there always is one: the grid spans the dumped processes), then the
nearest supply, then the nearest resistor sheet value, then the lower supply and the lower
sheet value.  The temperature is not in the key: ngspice cannot read it in a .param or
.nodeset expression ("Undefined parameter [temper]"), so two dumps with the same process,
supply and resistor corner (ss_cold and ss_hot_phigh, ff_hot and ff_cold_plow) fail.

Nodes that a bench drives (the supply, the reset drive, its gates rst_i and rst_bi, the
comparators' digital outputs, and master_bias's kick and byp, whose state each bench's own
drive and timing decide) are left out, and so are the nodes that follow a trim bit i (the
trim DAC's unit drains u<i> in master_bias_core, 0.61 V with the bit set, vdd without; the
trim-write detector's xrd<i>.rb, td<i>, tdb<i>, tb<i>, wr<i>, wf<i> in master_bias_valid, a
copy of the bit and its inverse): a .nodeset value is read once, with the deck, while the
trim search sets each trial's word through the gains of the bit sources, so any guess of
these nodes is the wrong logic state at some trial. Written as fixed levels, they were
wrong at every code other than the dump's (doc/failures.md F31); written as expressions of
the harness's bit parameters b0..b4, they were wrong at every trial whose bits differ from
the deck's `code` (every trial at ff_hot, codes 8, 12, 14 and 15 at tt), and each such .op
fell back to the pseudo-transient (F49). Newton finds these logic nodes from the bits
alone.

Every deck on the extracted core includes the file; a deck on the schematic core must not:
ngspice ignores a plain `.nodeset` on a node that the netlist lacks, but stops with a
syntax error on one whose value is an expression (doc/failures.md F32).

Fails (exit 1, no output) when a run log shows an error, when a line of nodeset_op.txt does
not parse, when run.sp names no supply, process or resistor corner (or the kit's line for
it does not parse), when two folders have the same process, supply and resistor corner,
when a run log has no trim_code, or when amp_out, vcm or vcmr (0.25-0.31 V) or imon (9-11
uA) is not at its operating value at the end of the transient, or vcm is more than 1 mV
from vcmr (not settled).
"""
import os
import re
import sys

LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")
FIG = re.compile(r"^(dump_\w+|trim_code)\s*=\s*(\S+)\s*$")
VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I)
CFACTOR = re.compile(r"^\.param\s+corner_factor\s*=\s*(\S+)\s*$", re.I)
KIT_FILE = re.compile(r"^\.include\s+\"?(\S*/parameters_(fet|res)_(\w+)\.spice)\"?\s*$", re.I)
# the kit's parameter that tells each axis apart, and its value: {base+corner_factor*step}
# (the res line's "+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,...)" adds nothing: its nominal
# is 0, and signoff's decks set MC_PR_SWITCH=0, with mismatch too)
KIT_PARAM = {"fet": "sw_tox_lv_corner", "res": "sw_sky130_fd_pr__res_high_po_rs"}
KIT_VALUE = r"^\.param\s+{}\s*=\s*\{{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\s*\}}"
DRIVEN = re.compile(r"^xdut\.(rst_i|rst_bi|rn|chi|clo|byp|kick)$|^xdut\.xbias\.kick$")
TOP = {"in", "amp_out", "out"}
# the nodes that follow a trim bit: left out (F49)
TRIM_NODE = re.compile(r"^xdut\.xbias\.(?:xvalid\.(?:xrd\d\.rb|(?:td|tdb|tb|wr|wf)\d)|xcore\.u\d)$")
NBITS = 5
BOUNDS = {"dump_amp_out_v": (0.25, 0.31), "dump_vcm_v": (0.25, 0.31),
          "dump_vcmr_v": (0.25, 0.31), "dump_imon_ua": (9.0, 11.0)}


class GenError(Exception):
    pass


def read(folder):
    log_path = os.path.join(folder, "run.log")
    op_path = os.path.join(folder, "nodeset_op.txt")
    deck_path = os.path.join(folder, "run.sp")
    for p in (log_path, op_path, deck_path):
        if not os.path.isfile(p):
            raise GenError(f"{p} missing")
    log = open(log_path, encoding="utf-8", errors="replace").read()
    if re.search(r"(?im)^\s*error\b", log):
        raise GenError("ngspice reported an error")
    figs = {m.group(1): float(m.group(2)) for m in map(FIG.match, log.splitlines()) if m}
    for name, (lo, hi) in BOUNDS.items():
        if name not in figs:
            raise GenError(f"{name} missing from run.log")
        if not lo <= figs[name] <= hi:
            raise GenError(f"{name} = {figs[name]:g}, outside {lo:g}..{hi:g}")
    if abs(figs["dump_vcm_v"] - figs["dump_vcmr_v"]) > 1e-3:
        raise GenError("vcm is more than 1 mV from vcmr: not settled")
    nodes = []
    for ln in open(op_path, encoding="utf-8"):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        m = LINE.match(s)
        if not m:
            raise GenError(f"unparsed line in nodeset_op.txt: {s!r}")
        name, value = m.group(1).lower(), float(m.group(2))
        if ((name.startswith("xdut.") or name in TOP) and not DRIVEN.match(name)
                and not TRIM_NODE.match(name)):
            nodes.append((name, value))
    if not nodes:
        raise GenError("no node of the IP in nodeset_op.txt")
    deck = open(deck_path, encoding="utf-8").read().splitlines()
    vdds = {float(m.group(1)) for m in map(VDD.match, deck) if m}
    if len(vdds) != 1:
        raise GenError(f"{deck_path}: {len(vdds)} values of .param vdd, not one")
    figs["vdd"] = vdds.pop()
    figs.update(kit_key(deck, deck_path))
    return nodes, figs


def kit_key(deck, deck_path):
    """{"process", "res": the corners' names; "tox", "rs": the kit's sw_tox_lv_corner and
    sw_sky130_fd_pr__res_high_po_rs in that deck}, from the kit files run.sp includes."""
    factors = {float(m.group(1)) for m in map(CFACTOR.match, deck) if m}
    if len(factors) != 1:
        raise GenError(f"{deck_path}: {len(factors)} values of .param corner_factor, not one")
    factor = factors.pop()
    found = {}
    for m in map(KIT_FILE.match, deck):
        if m:
            found.setdefault(m.group(2).lower(), set()).add((m.group(1), m.group(3).lower()))
    key = {}
    for kind, (name_key, value_key) in {"fet": ("process", "tox"), "res": ("res", "rs")}.items():
        files = found.get(kind, set())
        if len(files) != 1:
            raise GenError(f"{deck_path}: {len(files)} includes of the kit's "
                           f"parameters_{kind}_*.spice, not one")
        path, corner = files.pop()
        if not os.path.isfile(path):
            raise GenError(f"{path} missing")
        pat = re.compile(KIT_VALUE.format(KIT_PARAM[kind]), re.I)
        vals = [m for m in map(pat.match, open(path, encoding="utf-8")) if m]
        if len(vals) != 1:
            raise GenError(f"{path}: {KIT_PARAM[kind]} not found as {{base+corner_factor*step}}")
        key[name_key] = corner
        key[value_key] = float(vals[0].group(1)) + factor * float(vals[0].group(2))
    return key


def values(nodes, figs):
    """{node: value text} of one corner (the dump's trim code checked: the header names
    it)."""
    if "trim_code" not in figs:
        raise GenError("trim_code missing from run.log")
    code = int(figs["trim_code"])
    if not 0 <= code < 2 ** NBITS:
        raise GenError(f"trim_code {code} outside 0..{2 ** NBITS - 1}")
    return {name: f"{value:.4f}" for name, value in nodes}


AXES = (("sw_tox_lv_corner", "tox", "{:.4g}"), ("vdd", "vdd", "{:.4g}"),
        ("sw_sky130_fd_pr__res_high_po_rs", "rs", "{:.4g}"))


def pick(figs_list, tox, vdd, rs):
    """Index of the dump that a deck at (tox, vdd, rs) takes, each one a dumped level: its
    own; else, of its process, the nearest supply, then the nearest resistor sheet value,
    then the lower supply and the lower sheet value (the fallback chain)."""
    same = [i for i, f in enumerate(figs_list) if f["tox"] == tox]
    if not same:
        raise GenError(f"no dump at sw_tox_lv_corner {tox:g}")
    return min(same, key=lambda i: (round(abs(figs_list[i]["vdd"] - vdd), 9),
                                    round(abs(figs_list[i]["rs"] - rs), 9),
                                    figs_list[i]["vdd"], figs_list[i]["rs"]))


def chain(param, fmt, levels, branches):
    """{param < e1 ? b1 : param < e2 ? b2 : b3}, each edge midway between two levels whose
    branches differ (neighbours alike share one branch); one branch where all are alike."""
    kept = [(None, branches[0])]          # (the level where a branch starts, the branch)
    for i in range(1, len(levels)):
        if branches[i] != kept[-1][1]:
            kept.append(((levels[i - 1] + levels[i]) / 2, branches[i]))
    if len(kept) == 1:
        return kept[0][1]
    expr = kept[-1][1]
    for i in range(len(kept) - 2, -1, -1):
        expr = f"{param} < {fmt.format(kept[i + 1][0])} ? {kept[i][1]} : {expr}"
    return "(" + expr + ")"


def write(runs, out):
    """runs: [(nodes, figs)], one a corner."""
    runs = sorted(runs, key=lambda r: (r[1]["tox"], r[1]["vdd"], r[1]["rs"]))
    figs_list = [f for _, f in runs]
    keys = [(f["tox"], f["vdd"], f["rs"]) for f in figs_list]
    for i, k in enumerate(keys):
        if k in keys[:i]:
            f = figs_list[i]
            raise GenError(f"two runs at {f['process']}, {f['vdd']:g} V, res {f['res']}: the "
                           f"expression cannot tell them apart (the temperature is not readable)")
    lines = ["* nodeset_op: generated by benches/gen_nodeset.py from `make nodeset` (the end of",
             "* benches/nodeset_dump.sp's power-up transient at each corner, at the trimmed code,",
             "* reset closed, extracted core): first guesses for the whole IP's .op, included after the",
             "* harness by every deck on the extracted core (doc/failures.md F29, F32, F37).  The",
             "* nodes that follow a trim bit have no guess: the trim search's trial words differ (F49).",
             "* Do not edit; rerun `make nodeset` after a change of the circuit.  The points:"]
    vals = [values(nodes, f) for nodes, f in runs]
    for _, f in runs:
        lines.append(f"*   {f['process']}, {f['vdd']:g} V, res {f['res']} (sw_tox_lv_corner "
                     f"{f['tox']:.4g}, res_high_po_rs {f['rs']:g}), code {f['trim_code']:g}: "
                     f"amp_out {f['dump_amp_out_v']:.5f} V, vcm {f['dump_vcm_v']:.5f} V, "
                     f"imon {f['dump_imon_ua']:.4f} uA")
    if len(runs) == 1:
        for name, _ in runs[0][0]:
            lines.append(f".nodeset v({name})={vals[0][name]}")
    else:
        names = [n for n, _ in runs[0][0]]
        for v in vals[1:]:
            if set(v) != set(names):
                raise GenError("the runs hold different sets of nodes: not the same circuit")
        levels = [sorted({k[a] for k in keys}) for a in range(3)]
        # the dump each cell of the grid takes, process x supply x resistor corner
        grid = {(t, v, r): pick(figs_list, t, v, r)
                for t in levels[0] for v in levels[1] for r in levels[2]}
        lines.append("* each value picks by process (sw_tox_lv_corner), then supply (vdd), then")
        lines.append("* resistor corner (sw_sky130_fd_pr__res_high_po_rs); cells without a dump of")
        lines.append("* their own take:")
        for (t, v, r), i in grid.items():
            if (t, v, r) not in keys:
                f = figs_list[i]
                lines.append(f"*   tox {t:.4g}, {v:g} V, rs {r:g}: {f['process']}, "
                             f"{f['vdd']:g} V, res {f['res']}")
        # one line a node: ngspice's .if ... .endif blocks here left the kit's own
        # parameters undefined (F32)
        for name in names:
            def level(axis, fixed):
                if axis == 3:
                    return vals[grid[tuple(fixed)]][name]
                param, _, fmt = AXES[axis]
                return chain(param, fmt, levels[axis],
                             [level(axis + 1, fixed + [x]) for x in levels[axis]])
            expr = level(0, [])
            if expr.startswith("(") and expr.endswith(")"):
                expr = expr[1:-1]
            lines.append(f".nodeset v({name})={{{expr}}}" if "?" in expr
                         else f".nodeset v({name})={expr}")
    with open(out, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv):
    args = argv[1:]
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "include", "nodeset_op.sp")
    if len(args) >= 2 and args[0] == "-o":
        out, args = args[1], args[2:]
    if not args:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        runs = [read(folder) for folder in args]
        write(runs, out)
    except (GenError, ValueError, OSError) as exc:
        print(f"gen_nodeset: error: {exc}", file=sys.stderr)
        return 1
    print(f"gen_nodeset: {len(runs)} corner(s), {sum(len(n) for n, _ in runs)} nodes -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
