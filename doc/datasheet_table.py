#!/usr/bin/env python3
"""The datasheet's table of every row at every corner, from one signoff run's values.

    python3 doc/datasheet_table.py VALUES.csv RUN_NAME DATASHEET.md [CONFIG.toml ...]

VALUES.csv is spec/values.csv of a `signoff run` (build/signoff/<configuration>/spec/),
one line a figure: row, where (a corner, or "CORNER sample N"), value, unit, netlist.
The limits and words of each row come from the configurations (their included locked
limits first): min, max, unit, about, stretch.  The table replaces the text between the
lines `<!-- table begin ... -->` and `<!-- table end -->` of DATASHEET.md, and names the
run.  Columns: the row, its limit, the figure at tt, ss_cold and ff_hot, the range over
the mismatch samples (with the worst sample's place), and the netlist word that signoff
wrote beside the figure.  Fails (exit 1), writing nothing, on a missing or garbled file,
a row without a limit in the configurations, or a value that does not parse.
"""
import csv
import os
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = re.compile(r"^<!-- table begin.*-->$")
END = "<!-- table end -->"
_SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class TableError(Exception):
    pass


def load_rows(configs):
    """name -> spec table, over the configurations and the files they include."""
    rows, seen = {}, set()

    def visit(path):
        path = os.path.normpath(path)
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as fh:
                data = tomllib.load(fh)
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise TableError(f"{path}: {err}") from None
        inc = data.get("include")
        for p in ([inc] if isinstance(inc, str) else inc or []):
            visit(p)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec

    for c in configs:
        visit(c)
    return rows


def read_values(path, allow_empty=False):
    try:
        with open(path, newline="", encoding="utf-8") as fh:
            reader = csv.DictReader(fh)
            need = {"row", "where", "value", "unit", "netlist"}
            if not reader.fieldnames or not need <= set(reader.fieldnames):
                raise TableError(f"{path}: columns {sorted(need)} expected")
            out = []
            for k, rec in enumerate(reader):
                try:
                    value = float(rec["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: line {k + 2}: value {rec['value']!r}") from None
                out.append((rec["row"], rec["where"].strip(), value, rec["unit"],
                            rec["netlist"]))
    except OSError as err:
        raise TableError(f"{path}: {err}") from None
    if not out and not allow_empty:
        raise TableError(f"{path}: no values")
    return out


def fmt(v):
    return f"{v:.4g}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    if hi is not None:
        return f"at most {fmt(hi)}"
    if lo is not None:
        return f"at least {fmt(lo)}"
    return "reported"


def worst(spec, values):
    """the value farthest past (or nearest to) the limit: the max of a max row, the min of a
    min row, for a window the one nearer to either end; for no limit, the largest magnitude"""
    lo, hi = spec.get("min"), spec.get("max")

    def margin(v):
        m = []
        if hi is not None:
            m.append(hi - v)
        if lo is not None:
            m.append(v - lo)
        return min(m) if m else -abs(v)
    return min(values, key=lambda wv: margin(wv[1]))


def table(values, rows, run_name, corners=CORNERS, note=None, empty="", benches=None):
    """Markdown lines: a row a line, a column a corner of `corners`, the mismatch samples'
    range, the netlist.  A corner that gave a row no figure shows `empty`, beside the
    others.  With `benches`, every row whose figure comes from one of them has a line, a
    row with no figure at any corner too."""
    by_row = {}
    for row, where, value, unit, netlist in values:
        by_row.setdefault(row, []).append((where, value, unit, netlist))
    if benches is not None:
        for r, spec in rows.items():
            if spec.get("figure", "").split(".")[0] in benches:
                by_row.setdefault(r, [])
    order = [r for r in rows if r in by_row] + sorted(r for r in by_row if r not in rows)
    if note is None:
        note = ["a row of a command bench with no corner (logic, flow) stands in the tt column."]
    lines = [f"Figures of {run_name}, as signoff printed them (spec/values.csv). ENC figures",
             "are estimates from .noise. The last column is the netlist word that signoff",
             "wrote beside each figure (\"configured\": a command bench's figure taken as",
             "printed); which netlist each block was is said beside the table. An empty",
             "cell: no figure at that corner; " + " ".join(note), "",
             "| row | limit | unit | " + " | ".join(corners)
             + " | mismatch samples: range (worst) | netlist (signoff) |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in order:
        if row not in rows:
            raise TableError(f"row {row} has no [[spec]] in the configurations")
        spec = rows[row]
        recs = by_row[row]
        unit = spec.get("unit", recs[0][2] if recs else "")
        corner = {}
        samples = []
        for where, value, _u, _n in recs:
            m = _SAMPLE.match(where)
            if m:
                samples.append((where, value))
            elif where in corners:
                corner[where] = value
            else:
                raise TableError(f"row {row}: where {where!r} is neither a corner nor a sample")
        cells = [fmt(corner[c]) if c in corner else empty for c in corners]
        if samples:
            w = worst(spec, samples)
            vals = [v for _w, v in samples]
            mism = f"{fmt(min(vals))} to {fmt(max(vals))} ({len(vals)}; worst {fmt(w[1])} at {w[0]})"
        else:
            mism = ""
        nets = sorted({n for _w, _v, _u, n in recs})
        name = row + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(spec)} | {unit} | " + " | ".join(cells)
                     + f" | {mism} | {', '.join(nets) if nets else empty} |")
    return lines


def splice(doc_text, block):
    lines = doc_text.splitlines()
    starts = [k for k, l in enumerate(lines) if BEGIN.match(l.strip())]
    ends = [k for k, l in enumerate(lines) if l.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TableError("the datasheet needs one '<!-- table begin ... -->' line and one "
                         f"'{END}' line after it")
    head = lines[:starts[0]] + ["<!-- table begin: generated by doc/datasheet_table.py; "
                                "do not edit by hand -->"]
    return "\n".join(head + block + lines[ends[0]:]) + "\n"


def main(argv):
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    values_path, run_name, doc_path, configs = argv[1], argv[2], argv[3], argv[4:]
    try:
        rows = load_rows(configs)
        block = table(read_values(values_path), rows, run_name)
        with open(doc_path, encoding="utf-8") as fh:
            text = splice(fh.read(), block)
    except (OSError, TableError) as err:
        print(f"datasheet_table: {err}", file=sys.stderr)
        return 1
    with open(doc_path, "w", encoding="utf-8") as fh:
        fh.write(text)
    print(f"datasheet_table: {len(block) - 7} rows into {doc_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
