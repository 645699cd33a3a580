"""Shared readers and the command-line frame of the measurement scripts.

Every script reads files from $SIGNOFF_DIR (default: the current folder) and
prints its figures as `name = number` lines, or an error on stderr and no figure.
"""
import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def signoff_dir():
    return os.environ.get("SIGNOFF_DIR") or "."


def in_dir(name, folder=None):
    return os.path.join(folder if folder is not None else signoff_dir(), name)


def _read_text(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, "r", encoding="utf-8", errors="strict") as fh:
        text = fh.read()
    if not text.strip():
        raise MeasureError(f"{path}: empty")
    return text


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not finite: {token!r}")
    return value


def read_wrdata(path, complex_names=(), increasing_scale=True):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict name -> numpy array (float, or complex for a complex vector),
    in header order, the scale first.  A complex vector takes two columns (real,
    imag).  ngspice 45 writes its name twice in the header; a header that names it
    once is accepted for the names listed in `complex_names`.  The scale must
    be strictly increasing unless `increasing_scale` is False.
    """
    text = _read_text(path)
    lines = [ln for ln in text.splitlines() if ln.strip()]
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}: no header")
    try:
        float(names[0])
        raise MeasureError(f"{path}: header line of vector names missing")
    except ValueError:
        pass
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        toks = ln.split()
        rows.append([_number(t, f"{path}:{i}") for t in toks])
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    ncol = len(rows[0])
    for i, r in enumerate(rows, start=2):
        if len(r) != ncol:
            raise MeasureError(f"{path}:{i}: ragged row ({len(r)} columns, expected {ncol})")
    data = np.array(rows, dtype=float)

    # `wrdata FILE all` writes a real scale twice (as the scale and as a vector of its
    # plot): drop the copy, but only where it is the same column.
    if (len(names) == ncol and ncol > 2 and names[1] == names[0] and names[2] != names[0]
            and np.array_equal(data[:, 0], data[:, 1])):
        names = names[:1] + names[2:]
        data = np.delete(data, 1, axis=1)
        ncol -= 1

    # Map header names to columns.
    columns = []  # (name, [col indices])
    if len(names) == ncol:
        j = 0
        while j < ncol:
            if j > 0 and j + 1 < ncol and names[j + 1] == names[j]:
                columns.append((names[j], [j, j + 1]))
                j += 2
            else:
                columns.append((names[j], [j]))
                j += 1
    else:
        j = 0
        for k, nm in enumerate(names):
            width = 2 if (k > 0 and nm in complex_names) else 1
            columns.append((nm, list(range(j, j + width))))
            j += width
        if j != ncol:
            raise MeasureError(
                f"{path}: header names {len(names)} vectors but rows have {ncol} columns")
    out = {}
    for nm, cols in columns:
        if nm in out:
            raise MeasureError(f"{path}: vector {nm!r} appears twice")
        if len(cols) == 2:
            out[nm] = data[:, cols[0]] + 1j * data[:, cols[1]]
        else:
            out[nm] = data[:, cols[0]]
    for nm in complex_names:
        if nm in out and not np.iscomplexobj(out[nm]):
            raise MeasureError(f"{path}: vector {nm!r} must be complex (real, imag columns)")
    scale = out[columns[0][0]]
    if increasing_scale and len(scale) > 1 and np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale {columns[0][0]!r} is not strictly increasing")
    return out


def require(vectors, names, path):
    missing = [n for n in names if n not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing vector(s): {', '.join(missing)}")


_KV = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def read_keyvals(path, required=()):
    """Read `name = value` lines (blank lines and lines starting with * or # skipped)."""
    text = _read_text(path)
    out = {}
    for i, ln in enumerate(text.splitlines(), start=1):
        s = ln.strip()
        if not s or s[0] in "*#":
            continue
        m = _KV.match(s)
        if not m:
            raise MeasureError(f"{path}:{i}: not a `name = value` line: {s!r}")
        key = m.group(1)
        if key in out:
            raise MeasureError(f"{path}:{i}: {key} given twice")
        out[key] = _number(m.group(2), f"{path}:{i}")
    missing = [k for k in required if k not in out]
    if missing:
        raise MeasureError(f"{path}: missing value(s): {', '.join(missing)}")
    return out


# ngspice's notes of its pseudo-transient fallback, the last rung of an .op after Newton, gmin
# stepping and source stepping: "Note: Transient op started", "... finished successfully"
FALLBACK = "Transient op"
# echoed by benches/include/trim_search.sp once it has chosen the word: every .op after it
# (the search's check, and the deck's own) runs at that word
TRIM_MARK = "trim_word_op"


def check_no_fallback(log, mark, where="run.log"):
    """Every operating point after the line `mark` of ngspice's log (text) was Newton's, gmin
    and source stepping included: the log must hold the mark once, on a line of its own, and
    no note of the pseudo-transient fallback after it.  A fallback point is a moment of a
    10 us transient, not a DC state: nodes behind giga-ohms (vcm, the filtered biases, `in`
    on its hold) are left wherever it stopped (doc/failures.md F29, F36, F49).  The .op runs
    before the mark (the trim search's trials, which read imon only) are not judged."""
    lines = log.splitlines()
    marks = [i for i, ln in enumerate(lines) if ln.strip() == mark]
    if len(marks) != 1:
        raise MeasureError(f"{where}: {len(marks)} lines {mark!r}, not one: cannot tell "
                           "which operating points the figure uses")
    after = [ln.strip() for ln in lines[marks[0] + 1:] if FALLBACK in ln]
    if after:
        raise MeasureError(f"{where}: an operating point of the figure (after the mark {mark}) "
                           f"was found only by ngspice's pseudo-transient fallback ({after[0]!r}): "
                           "not a DC state")


def check_run_log(mark=TRIM_MARK, folder=None, name="run.log"):
    """check_no_fallback on the log `name` in the run folder (missing: an error)."""
    path = in_dir(name, folder)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as fh:
        check_no_fallback(fh.read(), mark, name)


def format_figures(figures):
    """figures: list of (name, value), (name, value, words) or plain strings (notes).
    Checks every value; words follow the number on its line (`name = value words`)."""
    lines = []
    for item in figures:
        if isinstance(item, str):
            lines.append(item)
            continue
        name, value, *words = item
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")
        lines.append(" ".join([f"{name} = {value:.6g}", *words]))
    return lines


def run_cli(compute, argv=None):
    """Run compute(argv) -> figures; print them all, or an error and exit 1."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        lines = format_figures(compute(argv))
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    except (OSError, ValueError, UnicodeDecodeError) as exc:
        print(f"error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
