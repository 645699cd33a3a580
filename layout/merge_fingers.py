#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extracted csa_core into multi-finger devices.

    python3 layout/merge_fingers.py build/extracted/csa_core.spice build/extracted/csa_core_merged.spice

Magic extracts each gate of a drawn multi-finger transistor as a device of its own: the
drawn core comes out with 527 MOSFETs where the schematic has 43, and every bench on it
runs five to ten times slower than on the schematic.  The fingers of one transistor share
their gate, bulk and the pair {drain, source} (a finger may have them swapped), and they
have one length and one finger width.  Such a group is written back as the schematic
writes a transistor: one device of total width W = n x w with nf = n, and the junction
areas and perimeters summed onto the terminal that each finger's drain or source really
joins.  That is the same device to the model: BSIM4 bins and scales by W/nf, the junction
charge and leakage are linear in AD, AS, PD and PS, and the kit's mismatch term
(slope / sqrt(l w mult)) draws once for the whole area n x w x l, as n independent
fingers average out to.

Every other line (capacitors, resistors, MIM capacitors, the port list) is copied as it
is, so the wiring capacitance that Magic extracted is all kept.  The output's first line
says that it is generated, and by what.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAM = re.compile(r"(\w+)=(\S+)")


class MergeError(Exception):
    pass


def parse_value(text):
    """A SPICE number with an optional scale suffix (Magic writes plain numbers and 'k')."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def fmt(x):
    return f"{x:.6g}"


def merge(lines):
    """Return the merged netlist lines and (fingers in, devices out)."""
    out = []
    groups = OrderedDict()
    n_in = 0
    body_started = False
    for line in lines:
        s = line.rstrip("\n")
        if s.startswith("+"):
            raise MergeError("continuation lines are not expected in Magic's netlist")
        if s.lower().startswith(".subckt"):
            body_started = True
        m = MOS.match(s)
        if not m:
            if s.lower().startswith(".ends"):
                for key, g in groups.items():
                    out.append(write_group(key, g))
                groups.clear()
            out.append(s)
            continue
        if not body_started:
            raise MergeError("a device before .subckt")
        name, d, g, src, b, model, rest = m.groups()
        params = dict((k.lower(), v) for k, v in PARAM.findall(rest))
        for k in ("w", "l", "ad", "as", "pd", "ps"):
            if k not in params:
                raise MergeError(f"{name}: no {k}=")
        if params.get("nf", "1") not in ("1", "1.0") or "m" in params or "mult" in params:
            raise MergeError(f"{name}: already a multi-finger or multiplied device")
        w = parse_value(params["w"])
        l = parse_value(params["l"])
        lo, hi = sorted((d, src))
        key = (model, g, b, lo, hi, params["w"], params["l"])
        grp = groups.setdefault(key, {"name": name, "n": 0, "w": w, "l": l,
                                      "a_lo": 0.0, "a_hi": 0.0, "p_lo": 0.0, "p_hi": 0.0})
        ad, as_ = parse_value(params["ad"]), parse_value(params["as"])
        pd, ps = parse_value(params["pd"]), parse_value(params["ps"])
        if d == lo:
            grp["a_lo"] += ad; grp["p_lo"] += pd; grp["a_hi"] += as_; grp["p_hi"] += ps
        else:
            grp["a_lo"] += as_; grp["p_lo"] += ps; grp["a_hi"] += ad; grp["p_hi"] += pd
        grp["n"] += 1
        n_in += 1
    if groups:
        raise MergeError("devices after the last .ends")
    n_out = sum(1 for s in out if MOS.match(s))
    return out, n_in, n_out


def write_group(key, g):
    model, gate, bulk, lo, hi, _, _ = key
    n = g["n"]
    return (f"{g['name']} {lo} {gate} {hi} {bulk} {model} ad={fmt(g['a_lo'])} pd={fmt(g['p_lo'])} "
            f"as={fmt(g['a_hi'])} ps={fmt(g['p_hi'])} w={fmt(n * g['w'])} l={fmt(g['l'])} nf={n}")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            lines = f.readlines()
        if not lines or not any(s.lower().startswith(".subckt") for s in lines):
            raise MergeError(f"{src}: no .subckt")
        out, n_in, n_out = merge(lines)
        if n_in == 0:
            raise MergeError(f"{src}: no transistors")
    except (OSError, MergeError) as e:
        print(f"merge_fingers: error: {e}", file=sys.stderr)
        return 1
    head = (f"* Generated by layout/merge_fingers.py from {src}: {n_in} extracted fingers merged "
            f"into {n_out} devices; capacitors and resistors as extracted.")
    with open(dst, "w") as f:
        f.write(head + "\n" + "\n".join(out) + "\n")
    print(f"merge_fingers: {n_in} fingers -> {n_out} devices, {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
