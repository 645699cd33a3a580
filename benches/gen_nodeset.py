#!/usr/bin/env python3
"""Write benches/include/nodeset_op.sp from the node voltages of `nodeset_dump`.

    python3 benches/gen_nodeset.py RUN_FOLDER [OUT]

RUN_FOLDER is the run folder of benches/nodeset_dump.sp (make nodeset); it holds run.log
and nodeset_op.txt (ngspice `wrnodev`: one `.ic v(node) = value` line a node).  The
output holds one `.nodeset` line a node of the IP (the nodes under xdut, and in, amp_out
and out), rounded to 0.1 mV; nodes that a bench drives (the supply, the reset drive,
its gates rst_i and rst_bi, the comparators' digital outputs, and master_bias's kick and
byp, whose state each bench's own drive and timing decide) are left out.  The nodes that
follow a trim bit i (the trim DAC's unit drains u<i> in master_bias_core, 0.61 V with the
bit set, vdd without; the trim-write detector's xrd<i>.rb, td<i>, tdb<i>, tb<i>, wr<i>,
wf<i> in master_bias_valid, a copy of the bit and its inverse) are written as expressions of the harness's bit
parameters b0..b4, {b<i>*V1+(1-b<i>)*V0}, with V1 and V0 the node's level in the dump at a
bit that is 1 and at one that is 0 (the dump's code, from benches/nodeset_dump.sp, must
have both): at another code the fixed levels of code 16 were the wrong logic state for
every flipped bit, and the .op after the trim search fell back to the pseudo-transient
(doc/failures.md F31).  csa_amp's tail-bias nodes are also written with the
schematic's names (xamp.vbt for xamp_vbt), for runs on the schematic core; ngspice warns on
a nodeset of a node that the netlist in use lacks and ignores it.

Fails (exit 1, no output) when the run log shows an error, when a line of
nodeset_op.txt does not parse, when the dump's code is not found or sets every bit alike, or when amp_out, vcm or vcmr (0.25-0.31 V) or imon
(9-11 uA) is not at its operating value at the end of the transient, or vcm is more than
1 mV from vcmr (not settled).
"""
import os
import re
import sys

LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")
FIG = re.compile(r"^(dump_\w+)\s*=\s*(\S+)\s*$")
DRIVEN = re.compile(r"^xdut\.(rst_i|rst_bi|rn|chi|clo|byp|kick)$|^xdut\.xbias\.kick$")
TOP = {"in", "amp_out", "out"}
SCHEMATIC_ALIAS = {"xdut.xcore.xamp_vbt": "xdut.xcore.xamp.vbt",
                   "xdut.xcore.xamp_vbtf": "xdut.xcore.xamp.vbtf",
                   "xdut.xcore.xamp_tail": "xdut.xcore.xamp.tail"}
TRIM_NODE = re.compile(r"^xdut\.xbias\.(?:xvalid\.(?:(xrd)(\d)\.rb|(td|tdb|tb|wr|wf)(\d))"
                       r"|xcore\.(u)(\d))$")
DUMP_DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "nodeset_dump.sp")
NBITS = 5
BOUNDS = {"dump_amp_out_v": (0.25, 0.31), "dump_vcm_v": (0.25, 0.31),
          "dump_vcmr_v": (0.25, 0.31), "dump_imon_ua": (9.0, 11.0)}


class GenError(Exception):
    pass


def read(folder):
    log_path = os.path.join(folder, "run.log")
    op_path = os.path.join(folder, "nodeset_op.txt")
    for p in (log_path, op_path):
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
    return nodes, figs


def dump_code(deck=DUMP_DECK):
    """The trim code of the dump: the deck's `.param code=N` line."""
    if not os.path.isfile(deck):
        raise GenError(f"{deck} missing")
    codes = re.findall(r"(?im)^\.param\s+code\s*=\s*(\d+)\s*$", open(deck, encoding="utf-8").read())
    if len(codes) != 1:
        raise GenError(f"{deck}: not one `.param code=N` line")
    code = int(codes[0])
    if not 0 <= code < 2 ** NBITS:
        raise GenError(f"{deck}: code {code} outside 0..{2 ** NBITS - 1}")
    return code


def trim_levels(nodes, code):
    """{kind: (V0, V1)}: each trim-write node kind's level at a bit 0 and at a bit 1 of
    the dump's code (the lowest such bit)."""
    seen = {}
    for name, value in nodes:
        m = TRIM_NODE.match(name)
        if not m:
            continue
        kind = m.group(1) or m.group(3) or m.group(5)
        bit = int(m.group(2) or m.group(4) or m.group(6))
        state = (code >> bit) & 1
        seen.setdefault(kind, {}).setdefault(state, (bit, value))
        if bit < seen[kind][state][0]:
            seen[kind][state] = (bit, value)
    levels = {}
    for kind, states in seen.items():
        if set(states) != {0, 1}:
            raise GenError(f"code {code} sets every bit alike: the other level of the "
                           f"trim-write nodes {kind}<i> is not in the dump")
        levels[kind] = (states[0][1], states[1][1])
    return levels


def write(nodes, figs, out, code=16):
    lines = ["* nodeset_op: generated by benches/gen_nodeset.py from `make nodeset` (the end of",
             f"* benches/nodeset_dump.sp's power-up transient at tt, code {code}, reset closed,",
             "* extracted core): first",
             "* guesses for the whole IP's .op, included by benches/include/harness.sp (doc/failures.md",
             "* F29).  Do not edit; rerun `make nodeset` after a change of the circuit.",
             f"* that point: amp_out {figs['dump_amp_out_v']:.5f} V, vcm {figs['dump_vcm_v']:.5f} V, "
             f"imon {figs['dump_imon_ua']:.4f} uA"]
    levels = trim_levels(nodes, code)
    for name, value in nodes:
        m = TRIM_NODE.match(name)
        if m:
            kind = m.group(1) or m.group(3) or m.group(5)
            bit = m.group(2) or m.group(4) or m.group(6)
            v0, v1 = levels[kind]
            v0, v1 = (round(v, 4) + 0.0 for v in (v0, v1))   # no "-0.0000" in the expression
            lines.append(f".nodeset v({name})={{b{bit}*{v1:.4f}+(1-b{bit})*{v0:.4f}}}")
            continue
        lines.append(f".nodeset v({name})={value:.4f}")
        if name in SCHEMATIC_ALIAS:
            lines.append(f".nodeset v({SCHEMATIC_ALIAS[name]})={value:.4f}")
    with open(out, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out = argv[2] if len(argv) == 3 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "include", "nodeset_op.sp")
    try:
        nodes, figs = read(argv[1])
        code = dump_code()
        trim_levels(nodes, code)
    except (GenError, ValueError, OSError) as exc:
        print(f"gen_nodeset: error: {exc}", file=sys.stderr)
        return 1
    write(nodes, figs, out, code)
    print(f"gen_nodeset: {len(nodes)} nodes -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
