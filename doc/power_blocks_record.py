#!/usr/bin/env python3
"""doc/power_blocks.md from the run folders of `make power-blocks` (benches/power_blocks.sp).

    python3 doc/power_blocks_record.py OUT "RUN DESCRIPTION" CORNER [CORNER ...]

OUT/spec/power_blocks/CORNER/run.log must hold every figure of the deck, once, after the
mark `power_blocks_op`, and no pseudo-transient fallback after that mark (the point would
be a moment of a transient, not the DC state).  Any miss fails (exit 1) and writes nothing.
The table goes to standard output.
"""
import os
import re
import sys

BLOCKS = [("master_bias", "p_master_bias_mw", ["idd_master_bias_ua"]),
          ("csa_core", "p_csa_core_mw", ["idd_csa_core_ua"]),
          ("source_follower", "p_source_follower_mw", ["idd_source_follower_ua"]),
          ("window_comparator x2", "p_comparators_mw",
           ["idd_comparator_hi_ua", "idd_comparator_lo_ua"]),
          ("kit cells (5)", "p_kit_cells_mw", ["idd_kit_cells_ua"])]
NAMES = [b[1] for b in BLOCKS] + [n for b in BLOCKS for n in b[2]] + ["p_total_mw",
                                                                        "p_unassigned_mw"]
MARK = "power_blocks_op"
_FIG = re.compile(r"^([a-z_]+) = (\S+)$")


class RecordError(Exception):
    pass


def read_run(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = fh.read().splitlines()
    if MARK not in [l.strip() for l in lines]:
        raise RecordError(f"{path}: no mark {MARK}")
    after = lines[[l.strip() for l in lines].index(MARK):]
    if any("Transient op started" in l for l in after):
        raise RecordError(f"{path}: the operating point fell back to the pseudo-transient")
    figs = {}
    for line in after:
        m = _FIG.match(line.strip())
        if m and m.group(1) in NAMES:
            if m.group(1) in figs:
                raise RecordError(f"{path}: {m.group(1)} printed twice")
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise RecordError(f"{path}: {m.group(1)} is not a number") from None
    missing = [n for n in NAMES if n not in figs]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return figs


def table(runs, description):
    corners = list(runs)
    out = ["# Power by block", "",
           f"The output of `make power-blocks`: {description}. One `.op` of the whole IP at",
           "the trimmed code, idle (no signal, 10 pA leakage, reset closed, which carries no DC",
           "current), csa_core extracted, the other blocks schematic; each block's supply",
           "current read by a 0 V ammeter in its vdd (benches/power_blocks.sp,",
           "benches/gen_top_ammeters.py).  The row `power` is judged on benches/power.sp's",
           "settled transient; this total is set beside it.", "",
           "| block | " + " | ".join(f"{c}: uA" for c in corners) + " | "
           + " | ".join(f"{c}: mW" for c in corners) + " |",
           "|---|" + "---|" * (2 * len(corners))]
    for name, pkey, ikeys in BLOCKS:
        cur = [" + ".join(f"{runs[c][k]:.1f}" for k in ikeys) for c in corners]
        pw = [f"{runs[c][pkey]:.3f}" for c in corners]
        out.append(f"| {name} | " + " | ".join(cur) + " | " + " | ".join(pw) + " |")
    out.append("| whole IP | " + " | ".join("" for _ in corners) + " | "
               + " | ".join(f"{runs[c]['p_total_mw']:.3f}" for c in corners) + " |")
    out.append("")
    out.append("Power not assigned to a block (the total less the blocks): "
               + ", ".join(f"{c} {runs[c]['p_unassigned_mw']:.2g} mW" for c in corners) + ".")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    out, description, corners = argv[1], argv[2], argv[3:]
    try:
        runs = {c: read_run(os.path.join(out, "spec", "power_blocks", c, "run.log"))
                for c in corners}
    except RecordError as err:
        print(f"power_blocks_record: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(table(runs, description))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
