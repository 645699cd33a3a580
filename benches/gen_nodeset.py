#!/usr/bin/env python3
"""Write benches/include/nodeset_op.sp from the node voltages of `nodeset_dump`.

    python3 benches/gen_nodeset.py [-o OUT] RUN_FOLDER [RUN_FOLDER ...]

Each RUN_FOLDER is a run folder of benches/nodeset_dump.sp (make nodeset: one a corner); it
holds run.sp (signoff's deck, whose `.param vdd=` names the supply), run.log and
nodeset_op.txt (ngspice `wrnodev`: one `.ic v(node) = value` line a node).  The output holds
one `.nodeset` line a node of the IP (the nodes under xdut, and in, amp_out and out),
rounded to 0.1 mV; with more than one folder its value is an expression that picks the
corner by the supply, {vdd < X1 ? v1 : vdd < X2 ? v2 : v3} with each X midway between two
corners' supplies, so a deck at another corner of the same supply (a crossing) takes that
corner's guesses.  Nodes that
a bench drives (the supply, the reset drive, its gates rst_i and rst_bi, the comparators'
digital outputs, and master_bias's kick and byp, whose state each bench's own drive and
timing decide) are left out.  The nodes that follow a trim bit i (the trim DAC's unit
drains u<i> in master_bias_core, 0.61 V with the bit set, vdd without; the trim-write
detector's xrd<i>.rb, td<i>, tdb<i>, tb<i>, wr<i>, wf<i> in master_bias_valid, a copy of
the bit and its inverse) are written as expressions of the harness's bit parameters
b0..b4, (b<i>*V1+(1-b<i>)*V0), V1 and V0 the node kind's level in that corner's dump at a
bit that is 1 and at one that is 0 (the dump's trimmed code must have both): at another
code fixed levels were the wrong logic state for every flipped bit, and the .op after the
trim search fell back to the pseudo-transient (doc/failures.md F31).  Every deck on the
extracted core includes the file; a deck on
the schematic core must not: ngspice ignores a plain `.nodeset` on a node that the netlist
lacks, but stops with a syntax error on one whose value is an expression (doc/failures.md
F32).

Fails (exit 1, no output) when a run log shows an error, when a line of nodeset_op.txt
does not parse, when run.sp names no supply or two folders the same one, when a run log has no trim_code
or its code sets every bit alike, or when amp_out,
vcm or vcmr (0.25-0.31 V) or imon (9-11 uA) is not at its operating value at the end of the
transient, or vcm is more than 1 mV from vcmr (not settled).
"""
import os
import re
import sys

LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")
FIG = re.compile(r"^(dump_\w+|trim_code)\s*=\s*(\S+)\s*$")
VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I)
DRIVEN = re.compile(r"^xdut\.(rst_i|rst_bi|rn|chi|clo|byp|kick)$|^xdut\.xbias\.kick$")
TOP = {"in", "amp_out", "out"}
TRIM_NODE = re.compile(r"^xdut\.xbias\.(?:xvalid\.(?:(xrd)(\d)\.rb|(td|tdb|tb|wr|wf)(\d))"
                       r"|xcore\.(u)(\d))$")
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
        if (name.startswith("xdut.") or name in TOP) and not DRIVEN.match(name):
            nodes.append((name, value))
    if not nodes:
        raise GenError("no node of the IP in nodeset_op.txt")
    vdds = {float(m.group(1)) for m in map(VDD.match, open(deck_path, encoding="utf-8"))
            if m}
    if len(vdds) != 1:
        raise GenError(f"{deck_path}: {len(vdds)} values of .param vdd, not one")
    figs["vdd"] = vdds.pop()
    return nodes, figs


def trim_node(name):
    """(kind, bit) of a node that follows a trim bit, or None."""
    m = TRIM_NODE.match(name)
    if not m:
        return None
    return (m.group(1) or m.group(3) or m.group(5)), int(m.group(2) or m.group(4) or m.group(6))


def trim_levels(nodes, code):
    """{kind: (V0, V1)}: each trim node kind's level at a bit 0 and at a bit 1 of the
    dump's code (the lowest such bit)."""
    seen = {}
    for name, value in nodes:
        tk = trim_node(name)
        if tk is None:
            continue
        kind, bit = tk
        state = (code >> bit) & 1
        if state not in seen.setdefault(kind, {}) or bit < seen[kind][state][0]:
            seen[kind][state] = (bit, value)
    levels = {}
    for kind, states in seen.items():
        if set(states) != {0, 1}:
            raise GenError(f"code {code} sets every bit alike: the other level of the "
                           f"trim nodes {kind}<i> is not in the dump")
        levels[kind] = (states[0][1], states[1][1])
    return levels


def values(nodes, figs):
    """{node: value text} of one corner: a number, or for a trim node an expression of
    its bit."""
    if "trim_code" not in figs:
        raise GenError("trim_code missing from run.log")
    code = int(figs["trim_code"])
    if not 0 <= code < 2 ** NBITS:
        raise GenError(f"trim_code {code} outside 0..{2 ** NBITS - 1}")
    levels = trim_levels(nodes, code)
    out = {}
    for name, value in nodes:
        tk = trim_node(name)
        if tk is None:
            out[name] = f"{value:.4f}"
        else:
            v0, v1 = (round(v, 4) + 0.0 for v in levels[tk[0]])   # no "-0.0000"
            out[name] = f"(b{tk[1]}*{v1:.4f}+(1-b{tk[1]})*{v0:.4f})"
    return out


def write(runs, out):
    """runs: [(nodes, figs)], one a corner; written lowest supply first."""
    runs = sorted(runs, key=lambda r: r[1]["vdd"])
    vdds = [f["vdd"] for _, f in runs]
    if len(set(vdds)) != len(vdds):
        raise GenError(f"two runs at the same supply: {vdds}")
    lines = ["* nodeset_op: generated by benches/gen_nodeset.py from `make nodeset` (the end of",
             "* benches/nodeset_dump.sp's power-up transient at each corner, at the trimmed code,",
             "* reset closed, extracted core): first guesses for the whole IP's .op, included after the",
             "* harness by every deck on the extracted core (doc/failures.md F29, F32).  Do not edit; rerun",
             "* `make nodeset` after a change of the circuit.  The points:"]
    vals = [values(nodes, f) for nodes, f in runs]   # each needs its run's trim_code
    for _, f in runs:
        lines.append(f"*   vdd {f['vdd']:g} V, code {f['trim_code']:g}: amp_out "
                     f"{f['dump_amp_out_v']:.5f} V, vcm {f['dump_vcm_v']:.5f} V, "
                     f"imon {f['dump_imon_ua']:.4f} uA")
    if len(runs) == 1:
        for name, _ in runs[0][0]:
            v = vals[0][name]
            lines.append(f".nodeset v({name})={{{v}}}" if v.startswith("(") else
                         f".nodeset v({name})={v}")
    else:
        # one line a node, its value picked by the supply: {vdd < X1 ? v1 : vdd < X2 ? v2 : v3}
        # (ngspice's .if ... .endif blocks here left the kit's own parameters undefined)
        names = [n for n, _ in runs[0][0]]
        for v in vals[1:]:
            if set(v) != set(names):
                raise GenError("the runs hold different sets of nodes: not the same circuit")
        edges = [(vdds[i] + vdds[i + 1]) / 2 for i in range(len(vdds) - 1)]
        merged = []
        for name in names:
            expr = vals[-1][name]
            for i in range(len(edges) - 1, -1, -1):
                expr = f"vdd < {edges[i]:.4g} ? {vals[i][name]} : {expr}"
            merged.append((name, "{" + expr + "}"))
        lines.append("* each value: " + " / ".join(f"vdd under {e:.4g} V" for e in edges)
                     + " / above")
        for name, expr in merged:
            lines.append(f".nodeset v({name})={expr}")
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
