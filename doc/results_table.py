#!/usr/bin/env python3
"""Print the README's results table from signoff's reports.

    python3 doc/results_table.py REPORT.json [REPORT.json ...]

Each REPORT.json is build/signoff/<configuration>/report.json of one `signoff run`.  One
line a [[spec]] row of each report: the configuration, the row, signoff's status and its
own text (worst figure, limit, where, and the range over corners and samples), as it
printed them.  The stretch rows are in the reports' notes, not rows; they are left out.
Fails (exit 1) on a missing or unreadable report or one without a spec check.
"""
import json
import sys


def rows(path):
    with open(path, encoding="utf-8") as fh:
        rep = json.load(fh)
    spec = rep.get("checks", {}).get("spec")
    if not spec or "items" not in spec:
        raise ValueError(f"{path}: no spec check")
    name = rep.get("name", "?")
    for it in spec["items"]:
        if it.get("name") == "corners":
            continue
        text = it.get("text", "").replace("|", "/")
        yield f"| {name} | {it['name']} | {it['status']} | {text} |"


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    out = ["| configuration | row | status | figure (signoff's line) |", "|---|---|---|---|"]
    try:
        for p in argv[1:]:
            out.extend(rows(p))
    except (OSError, ValueError, KeyError) as exc:
        print(f"results_table: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
