#!/usr/bin/env python3
"""Schematic names for the devices of an extracted csa_core.

    python3 measure/core_names.py CELLS.spice        prints "x0 xamp.xmt" lines

Magic numbers the devices of the drawn core (X0, X20, ...); the enc bench's breakdown
groups devices by their schematic path (xcore.xamp.xm1, ...).  This finds, for each
extracted transistor and resistor, the schematic device it is: csa_core of ip/*.spice
flattened, each leaf device with its path (xamp.xmt) and its nets as Magic labels them
(a port by its name, an inner net as path_net: xamp_vbt, xfb_xrst_m), then matched on

  - the device: the same kit device (a resistor's width from the model's suffix,
    res_high_po_0p35 = W 0.35), total width and length within 2 %;
  - the nets: gate and bulk, and drain and source as a pair (a finger may swap them);
    a resistor's two ends as a pair, its body net (third terminal) as written.  A net that
    Magic left unlabelled (no name of the schematic's) matches an inner net that it did
    not label elsewhere.

A device that only one schematic device fits is taken first (each schematic device
once), and so on while that binds more unlabelled nets; where several still fit, the first
is taken.  One that none fits (a layout dummy) stays unnamed (its Magic name), and the
caller says how many.  Capacitors are not matched
(no noise).  Fails on a missing or garbled schematic, or a cells file without csa_core.
"""
import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mlib import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "csa_core"
TOL = 0.02
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
RES = re.compile(r"^sky130_fd_pr__res_\w+$")
RES_W = re.compile(r"^(sky130_fd_pr__res_\w+?)_(\d+)p(\d+)$")
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def _num(text):
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    m = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[kmunpf])?", text.lower())
    if not m:
        raise MeasureError(f"not a number: {text!r}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def _lines(text):
    """Logical lines: continuations joined, comments and $ tails dropped."""
    out = []
    for raw in text.splitlines():
        ln = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+"):
            if not out:
                raise MeasureError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + ln.lstrip()[1:]
        else:
            out.append(ln.strip())
    return out


def parse_subckts(text):
    """{name: (ports, [instance lines])}, names lower-case."""
    subs, cur = {}, None
    for ln in _lines(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            f = ln.split()
            if len(f) < 2:
                raise MeasureError(f"garbled .subckt line: {ln!r}")
            cur = (f[1].lower(), [p.lower() for p in f[2:] if "=" not in p], [])
            subs[cur[0]] = (cur[1], cur[2])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and low.startswith("x"):
            cur[2].append(ln)
    return subs


def _device(fields, params):
    """(kind, model, w, l) of a leaf line, or None for a subcircuit call."""
    model = fields[-1].lower()
    if MOS.match(model):
        w = _num(params["w"]) * _num(params.get("mult", "1"))
        return ("mos", model, w, _num(params["l"]))
    m = RES_W.match(model)
    if m:
        return ("res", m.group(1), float(f"{m.group(2)}.{m.group(3)}"), _num(params["l"]))
    if RES.match(model):
        return ("res", model, _num(params["w"]), _num(params["l"]))
    if model.startswith("sky130_fd_pr__"):
        return ("other", model, 0.0, 0.0)
    return None


def _split(line):
    params = {k.lower(): v for k, v in PARAM.findall(line)}
    fields = [f for f in re.sub(r"\w+\s*=\s*\S+", " ", line).split()]
    return fields, params


def flatten(subs, top=TOP):
    """Leaf devices of `top`: [(path, kind, model, w, l, nets)], nets as Magic names them."""
    if top not in subs:
        raise MeasureError(f"no .subckt {top} in the schematics")
    out = []

    def walk(name, path, netmap):
        ports, body = subs[name]
        for ln in body:
            fields, params = _split(ln)
            inst = fields[0].lower()
            here = f"{path}.{inst}" if path else inst
            try:
                dev = _device(fields, params)
            except KeyError as exc:
                raise MeasureError(f"{ln!r}: no {exc} parameter") from None
            conns = fields[1:-1]

            def net(n):
                n = n.lower()
                if n in netmap:
                    return netmap[n]
                return f"{path.replace('.', '_')}_{n}" if path else n
            if dev is None:
                sub = fields[-1].lower()
                if sub not in subs:
                    raise MeasureError(f"{ln!r}: no .subckt {sub} in the schematics")
                sports = subs[sub][0]
                if len(sports) != len(conns):
                    raise MeasureError(f"{ln!r}: {len(conns)} nets for {len(sports)} ports")
                walk(sub, here, {p: net(c) for p, c in zip(sports, conns)})
            elif dev[0] != "other":
                out.append((here, dev[0], dev[1], dev[2], dev[3], [net(c) for c in conns]))

    walk(top, "", {p: p for p in subs[top][0]})
    return out


def extracted_devices(cells_text, top=TOP):
    """Devices of the extracted `top` in a cells file: [(name, kind, model, w, l, nets)]."""
    subs = parse_subckts(cells_text)
    if top not in subs:
        raise MeasureError(f"the cells file has no .subckt {top}")
    out = []
    for ln in subs[top][1]:
        fields, params = _split(ln)
        try:
            dev = _device(fields, params)
        except KeyError as exc:
            raise MeasureError(f"{ln!r}: no {exc} parameter") from None
        if dev is not None and dev[0] != "other":
            out.append((fields[0].lower(),) + dev + ([c.lower() for c in fields[1:-1]],))
    return out


def _close(a, b):
    return abs(a - b) <= TOL * max(abs(a), abs(b))


def match(extracted, schematic):
    """{extracted name: schematic path}; names none fits are left out.  An unlabelled
    extracted net, once matched to an inner net, stands for that net alone."""
    known = {n for d in schematic for n in d[5]}
    labelled = {n for d in extracted for n in d[5]}
    bound, used = {}, set()          # unlabelled extracted net <-> schematic inner net

    def same(e, s, new):
        if e == s:
            return True
        if e in known or "_" not in s or s in labelled:
            return False
        if e in bound or e in new:
            return (bound.get(e) or new.get(e)) == s
        if s in used or s in new.values():
            return False
        new[e] = s
        return True

    def pairs_fit(en, sn, idx_pairs, fixed):
        new = {}
        if not all(same(en[i], sn[j], new) for i, j in fixed):
            return None
        for order in idx_pairs:
            trial = dict(new)
            if all(same(en[i], sn[j], trial) for i, j in order):
                return trial
        return None

    def fits(e, s):
        if e[1] != s[1] or e[2] != s[2] or not _close(e[3], s[3]) or not _close(e[4], s[4]):
            return None
        en, sn = e[5], s[5]
        if len(en) != len(sn):
            return None
        if e[1] == "mos":     # gate and bulk as written; drain and source either way
            return pairs_fit(en, sn, [((0, 0), (2, 2)), ((0, 2), (2, 0))], [(1, 1), (3, 3)])
        rest = [(i, i) for i in range(2, len(en))]
        return pairs_fit(en, sn, [((0, 0), (1, 1)), ((0, 1), (1, 0))], rest)

    taken, names = set(), {}
    todo = list(extracted)
    while todo:
        progress, pending = False, []
        for e in todo:
            cands = [(i, nb) for i, s in enumerate(schematic)
                     if i not in taken and (nb := fits(e, s)) is not None]
            # a unique fit, or several that bind no net (the same nets: any is right)
            if len(cands) == 1 or (cands and all(not nb for _i, nb in cands)):
                i, nb = cands[0]
                taken.add(i)
                names[e[0]] = schematic[i][0]
                bound.update(nb)
                used.update(nb.values())
                progress = True
            elif cands:
                pending.append(e)
        if not progress:
            # no unique fit left: take the first fit of the first device, then go on
            if not pending:
                break
            e = pending[0]
            for i, s in enumerate(schematic):
                if i not in taken:
                    nb = fits(e, s)
                    if nb is not None:
                        taken.add(i)
                        names[e[0]] = s[0]
                        bound.update(nb)
                        used.update(nb.values())
                        break
            pending = pending[1:]
        todo = pending
    return names


def schematic_text(root=ROOT):
    files = sorted(glob.glob(os.path.join(root, "ip", "*.spice")))
    if not files:
        raise MeasureError(f"no schematics in {os.path.join(root, 'ip')}")
    return "\n".join(open(f, encoding="utf-8").read() for f in files)


def core_names(cells_text, sch_text):
    """({Magic name: schematic path}, number of extracted devices) for an extracted core;
    ({}, 0) where the cells file holds csa_core as its schematic (no X<number> devices)."""
    ext = extracted_devices(cells_text)
    if not any(re.fullmatch(r"x\d+", d[0]) for d in ext):
        return {}, 0
    return match(ext, flatten(parse_subckts(sch_text))), len(ext)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as fh:
            names, n = core_names(fh.read(), schematic_text())
    except (OSError, MeasureError) as exc:
        print(f"core_names: error: {exc}", file=sys.stderr)
        return 1
    for k in sorted(names, key=lambda s: int(s[1:]) if s[1:].isdigit() else 0):
        print(k, names[k])
    print(f"# {len(names)} of {n} devices named", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
