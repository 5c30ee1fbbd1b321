"""Validate the characteriser against a library nobody here wrote: the kit's typ Liberty.

    python -m msr.char.kit_validation [-j N]

runs msr.char.characterise's machinery (same benches, same writer) on the kit's schematic netlists
(sg13g2_stdcell.cdl) of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbp_1 at tt 1.20 V 25 C,
writes build/kitval/msr_kitval_typ_1p20V_25C.lib, and compares it table by table with
sg13g2_stdcell_typ_1p20V_25C.lib: every entry of every cell_rise/cell_fall (delay) and
rise/fall_transition table, every input pin's capacitance, rise_capacitance and fall_capacitance,
every leakage state and cell_leakage_power, every min_pulse_width entry, and every setup/hold table
entry (absolute difference: the values cross zero). Deviation = ours / kit - 1. Every one of those kit
entries that ours lacks (a pin, an arc, a table, an attribute, a leakage state matched by none or
several of ours), and every other constraint table of the kit's timing groups (recovery, removal: no
target here), is listed as missing. The kit's internal_power, *_capacitance_range, max_capacitance and
max_transition are not compared.
"""
import argparse
import json
import os
import re
import statistics
import sys
import time
from collections import namedtuple
from pathlib import Path

from msr.char.characterise import characterise_all, write_libs
from msr.char.liberty import _unq
from msr.common import JOBS, BUILD, BuildError, kit_lib, write_atomic
from msr.corners import TYP
from msr.gates import Gate

KIT_LIB = kit_lib(TYP)
CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1"]
WORK = BUILD / "kitval"


def _targets(q, unit, median, worst, step):
    return tuple(Gate(f"kit validation {q}: {which} |ours - kit|", unit, hi=lim, step=step, agreement=True)
                 for which, lim in (("median", median), ("worst", worst)))


# The targets we hold the characteriser to: (median, worst) |ours / kit - 1| over all entries.
TARGETS = {
    "delay": _targets("delay", "of the reference", 0.10, 0.30, 0.001),
    "transition": _targets("transition", "of the reference", 0.10, 0.30, 0.001),
    "capacitance": _targets("capacitance", "of the reference", 0.15, 0.30, 0.001),
    "leakage": _targets("leakage", "of the reference", 0.30, 0.45, 0.001),
    # The kit's criterion for a pulse is not published: at the slow slews both are about the ramp's full
    # swing time (ours: msr.char.clockpins.pulse_point), at 18.6 ps ours measured 0.62 to 1.13 x the kit's.
    "min_pulse_width": _targets("min_pulse_width", "of the reference", 0.10, 0.45, 0.001),
}
# median and worst |ours - kit| of the setup/hold entries, in ps
SETUP_HOLD_TARGET = _targets("setup_hold", "ps", 30, 80, 1)
QUANTITIES = (*TARGETS, "setup_hold")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


class Missing(namedtuple("Missing", "pin related timing_type table")):
    """A kit entry ours has no counterpart for (leakage: timing_type "leakage_power", table its `when`)."""

    def __str__(self):
        return " ".join(x for x in self if x)


def cell_blocks(path, cells):
    """The library header and the text of the named cells, cut out of a big Liberty file."""
    text = Path(path).read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    header = text[:first.start()]
    blocks = []
    for c in cells:
        m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(c)}\"?\s*\)\s*{{", text, re.M)
        if not m:
            raise BuildError(path, f"no cell {c}")
        depth, k = 0, m.end() - 1
        while True:
            if text[k] == "{":
                depth += 1
            elif text[k] == "}":
                depth -= 1
                if depth == 0:
                    break
            k += 1
        blocks.append(text[m.start():k + 1])
    return header + "\n".join(blocks) + "\n}\n"


def parse_cells(path, cells):
    from liberty.parser import parse_liberty
    lib = parse_liberty(cell_blocks(path, cells))
    return {_unq(c.args[0]): c for c in lib.get_groups("cell")}


def _vals(group, attr="values"):
    rows = group[attr]
    rows = [] if rows is None else rows if isinstance(rows, list) else [rows]
    return [float(x) for r in rows for x in _unq(r).replace("\\", "").split(",") if x.strip()]


def _norm_when(w):
    return frozenset(x.strip() for x in re.split(r"[&*]", _unq(w).replace(" ", "")))


def _same_state(ours, kit, outputs):
    """A kit `when` matches ours if it names the same inputs; outputs only where it names them."""
    return kit <= ours and all(l.lstrip("!") in outputs for l in ours - kit)


def _quantity(timing_type, table):
    """The quantity a kit table of a timing group is compared under; None for the constraints with no target."""
    if table in ("cell_rise", "cell_fall"):
        return "delay"
    if table in ("rise_transition", "fall_transition"):
        return "transition"
    if table in ("rise_constraint", "fall_constraint") and timing_type.startswith(("setup_", "hold_")):
        return "setup_hold"
    if table in ("rise_constraint", "fall_constraint") and timing_type == "min_pulse_width":
        return "min_pulse_width"
    return None


def _arcs(pin, where):
    """{(related pin, timing_type): timing group} of one pin."""
    arcs = {}
    for t in pin.get_groups("timing") if pin is not None else []:
        key = (_unq(t["related_pin"]), _unq(t["timing_type"]) if t["timing_type"] else "combinational")
        if key in arcs:
            raise BuildError(where, f"pin {_unq(pin.args[0])}: two timing groups {key}")
        arcs[key] = t
    return arcs


def compare_cell(ours, kit):
    """({quantity: [(where, ours, kit)]}, [Missing]) for one cell: every kit entry of the module docstring
    is compared or missing."""
    out = {q: [] for q in QUANTITIES}
    missing = []
    mine_pins = {_unq(p.args[0]): p for p in ours.get_groups("pin")}
    for pin in kit.get_groups("pin"):
        name = _unq(pin.args[0])
        mine = mine_pins.get(name)
        if _unq(pin["direction"]) == "input":
            for attr in CAPACITANCES:
                if pin[attr] is None:
                    continue
                if mine is None or mine[attr] is None:
                    missing.append(Missing(name, "", "", attr))
                else:
                    out["capacitance"].append((f"{name}.{attr}", float(mine[attr]), float(pin[attr])))
        mine_arcs = _arcs(mine, "ours")
        for key, t in _arcs(pin, KIT_LIB).items():
            m = mine_arcs.get(key)
            for g in t.groups:
                tab = g.group_name
                q = _quantity(key[1], tab)
                a = m.get_groups(tab) if m is not None else []
                if q is None or not a:
                    missing.append(Missing(name, key[0], key[1], tab))
                    continue
                va, vb = _vals(a[0]), _vals(g)
                if len(va) != len(vb) or any(_vals(a[0], i) != _vals(g, i) for i in ("index_1", "index_2")):
                    raise BuildError(KIT_LIB, f"{name} {key} {tab}: table indices differ from ours")
                for k, (x, y) in enumerate(zip(va, vb)):
                    out[q].append((f"{key[0]}->{name} {key[1]} {tab}[{k}]", x, y))
    outputs = {_unq(p.args[0]) for p in kit.get_groups("pin") if _unq(p["direction"]) == "output"}
    mine_leak = [(_norm_when(g["when"]), float(g["value"])) for g in ours.get_groups("leakage_power")]
    for g in kit.get_groups("leakage_power"):
        w = _norm_when(g["when"])
        hit = [v for m, v in mine_leak if _same_state(m, w, outputs)]
        if len(hit) == 1:
            out["leakage"].append(("leakage " + "&".join(sorted(w)), hit[0], float(g["value"])))
        else:
            missing.append(Missing("", "", "leakage_power", "&".join(sorted(w))))
    if ours["cell_leakage_power"] is None:
        missing.append(Missing("", "", "cell_leakage_power", ""))
    else:
        out["leakage"].append(("cell_leakage_power", float(ours["cell_leakage_power"]),
                               float(kit["cell_leakage_power"])))
    return out, missing


def stats(entries, absolute=False):
    """(n, median, worst entry) of |ours/kit - 1| (or |ours - kit| in ps when absolute)."""
    if not entries:
        return None
    dev = [((abs(a - b) * 1000) if absolute else abs(a / b - 1), w, a, b) for w, a, b in entries]
    worst = max(dev)
    return {"n": len(dev), "median": statistics.median(d[0] for d in dev),
            "worst": worst[0], "worst_at": worst[1], "worst_ours": worst[2], "worst_kit": worst[3],
            "mean_signed": statistics.mean((a - b) * 1000 if absolute else a / b - 1 for _, a, b in entries)}


def compare(lib, cells=CELLS):
    """Our Liberty file `lib` against the kit's (no simulation):
    {'overall': {quantity: stats}, 'cells': {cell: {quantity: stats}}, 'missing': ["cell entry"]}."""
    ours = parse_cells(lib, cells)
    kit = parse_cells(KIT_LIB, cells)
    per_cell = {c: compare_cell(ours[c], kit[c]) for c in cells}
    return {"overall": {q: stats([e for c in cells for e in per_cell[c][0][q]], absolute=q == "setup_hold")
                        for q in QUANTITIES},
            "cells": {c: {q: stats(v, absolute=q == "setup_hold") for q, v in per_cell[c][0].items()}
                      for c in cells},
            "missing": [f"{c} {m}" for c in cells for m in per_cell[c][1]]}


def validate(jobs=None, work=WORK):
    """Characterise the kit cells (tables, leakage and setup/hold points in one pool) and compare:
    compare()'s result with 'seconds', 'runs' (ngspice) and 'lib'."""
    t0 = time.time()
    data, models = characterise_all(CELLS, [TYP], jobs, "kit", work_root=work, split_rows=True,
                                    label="kit validation")
    lib = write_libs(data, models, [TYP], work, prefix="msr_kitval_")[0]
    res = {**compare(lib), "seconds": round(time.time() - t0, 1),
           "runs": sum(d["runs"] for d in data.values()), "lib": str(lib)}
    write_atomic(Path(work) / "validation.json", json.dumps(res, indent=1) + "\n")
    return res


def failures(res):
    """{quantity: one line} for each quantity outside its target or with no entries."""
    bad = {}
    for q in QUANTITIES:
        s = res["overall"][q]
        if s is None:
            bad[q] = f"{q}: no entries compared"
            continue
        med, worst = SETUP_HOLD_TARGET if q == "setup_hold" else TARGETS[q]
        out = [m for m in (med.judge(s["median"]), worst.judge(s["worst"])) if m]
        if out:
            bad[q] = f"{'; '.join(out)} at {s['worst_at']}"
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=JOBS)
    a = ap.parse_args(argv)
    try:
        res = validate(a.j)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for q, s in res["overall"].items():
        if s is None:
            continue
        f = (lambda x: f"{x:.0f} ps") if q == "setup_hold" else (lambda x: f"{x:.1%}")
        print(f"{q:12s} n={s['n']:4d} median {f(s['median'])}  worst {f(s['worst'])} at {s['worst_at']} "
              f"(ours {s['worst_ours']:.4g}, kit {s['worst_kit']:.4g}); mean signed "
              f"{s['mean_signed']:+.3g}")
    print(f"{res['runs']} ngspice runs, {res['seconds']} s")
    bad = failures(res)
    for b in bad.values():
        print("OUTSIDE TARGET: " + b)
    for m in res["missing"]:
        print("MISSING: " + m)
    sys.exit(1 if bad or res["missing"] else 0)


if __name__ == "__main__":
    os.environ["PDK"] = "ihp-sg13g2"
    main(sys.argv[1:])
