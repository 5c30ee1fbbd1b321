"""A sample of a big cell's Liberty regenerated at one corner, for the CI check "committed equals regenerated".

The sequential cells cost about 600 s (tables) plus up to 12 x 16 constraint bisections per corner (one
per check and data polarity, msr.char.sim.constraint_cases) on their extracted netlists: `make liberty`
regenerates all of it; CI regenerates, at one corner, the slew rows ROWS of every NLDM and power table
(all loads) and of every clock pin's internal power, the constraint point POINTS (fastest slews) of every
check and the point PULSE_POINTS of every min_pulse_width table, and compares those entries
with the committed file at the same rounding as the whole-file comparison (msr.char.liberty.compare). The
leakage is left out of the sample: one operating point over every state of a flop takes 90-190 s, and the
small cells' regeneration checks the same bench.

    python -m msr.char.sample <cell> [corner]
"""
import re
import sys
from pathlib import Path

from msr.char import characterise, liberty, sim
from msr.char import model as model_mod
from msr.common import BUILD, BuildError, parallel, write_atomic
from msr.corners import LIB_CORNERS, TYP

ROWS = (0,)                      # slew rows of SLEWS_NS: the fastest input edge
_N = len(sim.CONSTRAINT_SLEWS_NS)
POINTS = ((0, 0),)               # the fastest slews (a second point, the slowest, doubled the CI cost)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


PULSE_POINTS = (0,)              # slews of the min_pulse_width tables: the fastest
PASSIVE_TABLES = ("rise_power", "fall_power")     # a clock pin's internal power, one row


def parts(cell):
    pts = [p for p in characterise.parts(cell, split_rows=True)
           if (p[0] in ("tables", "passive") and p[1] in ROWS)
           or (p[0] == "constraint" and (p[3], p[4]) in POINTS)
           or (p[0] == "pulse" and p[2] in PULSE_POINTS)]
    return pts


def _fill(results):
    """Complete the sampled results so that the Liberty writer can run: missing slew rows and constraint
    points take a sampled value (placeholders: compared() leaves them out)."""
    tabs = [r for p, r in results.items() if p[0] == "tables"]
    merged = sim.merge_tables(tabs, complete=False)
    for arc in merged["arcs"]:
        for q in ("delay", "transition", "energy_pj"):
            if arc.get(q) is not None:
                first = next(r for r in arc[q] if r is not None)
                arc[q] = [r if r is not None else first for r in arc[q]]
    out = dict(results)
    for p, r in results.items():
        if p[0] == "pulse":
            for i in range(_N):
                out.setdefault(("pulse", p[1], i), r)
        if p[0] == "passive":
            for e in r["passive"]:
                first = next(x for x in e["energy_pj"] if x is not None)
                e["energy_pj"] = [x if x is not None else first for x in e["energy_pj"]]
        if p[0] == "constraint":
            for i in range(_N):
                for j in range(_N):
                    q = (p[0], p[1], p[2], i, j)
                    near = min(POINTS, key=lambda ij: abs(ij[0] - i) + abs(ij[1] - j))
                    out.setdefault(q, results.get(p[:3] + near, r))
    return merged, out


def compared(key, cell):
    """Whether a flattened Liberty entry (msr.char.liberty.flatten) is one the sample regenerates."""
    if f"/cell({cell})/" not in key:
        return False
    m1 = re.search(rf"/(\w+)\(({liberty.MPW_TEMPLATE}|{liberty.PASSIVE_TEMPLATE})\)/values\[(\d+)\]$", key)
    if m1:      # one-row tables: a clock pin's internal power by slew row, a pulse width by slew point
        table, k = m1.group(1), int(m1.group(3))
        return k in ROWS if table in PASSIVE_TABLES else table in CONSTRAINT_TABLES and k in PULSE_POINTS
    m = re.search(r"/(\w+)\([^)]*\)/values#(\d+)\[(\d+)\]$", key)
    if not m:
        return False
    table, i, j = m.group(1), int(m.group(2)), int(m.group(3))
    if table in TABLES:
        return i in ROWS
    return table in CONSTRAINT_TABLES and (i, j) in POINTS


def coverage(cells, corner=TYP):
    """(entries CI regenerates, numeric entries of the committed Liberty) of `cells` over every corner of
    lib/: the sample regenerates the entries compared() takes, at `corner` only."""
    done = total = 0
    for cn in LIB_CORNERS:
        for k, v in liberty.flatten(characterise.LIB_DIR / f"{characterise.lib_name(cn)}.lib"):
            if isinstance(v, float) and any(f"/cell({c})/" in k for c in cells):
                total += 1
                done += cn == corner and any(compared(k, c) for c in cells)
    return done, total


class _Job:
    def __init__(self, cell, corner, work):
        self.cell, self.corner, self.work = cell, corner, Path(work)

    def __call__(self, part):
        model = characterise.library_cell(self.cell)
        return characterise.run_part(model, LIB_CORNERS[self.corner], part, self.work)


def regenerate(cell, corner=TYP, jobs=None, work=None):
    """Regenerate the sample into <work>/<lib>.lib; returns (committed path, regenerated path)."""
    work = Path(work or BUILD / "char_sample" / corner / cell)
    model = characterise.library_cell(cell)
    res = parallel(_Job(cell, corner, work), parts(model), jobs, f"sample {cell}")
    merged, full = _fill(res)
    # leakage placeholders (not compared): the writer needs one entry per state
    leak = [{"when": liberty.when_string(model, v, st), "power_pw": 0.0, "by_pg": {pg: 0.0 for pg in model.leakage_pins()}}
            for v, st in model_mod.leakage_states(model)]
    data = {**merged, "leakage": leak, "constraints": characterise.constraint_data(model, full),
            "pulse_widths": characterise.pulse_data(model, full),
            "passive": characterise.passive_data([r["passive"] for p, r in full.items() if p[0] == "passive"])}
    name = characterise.lib_name(corner)
    new = work / f"{name}.lib"
    write_atomic(new, liberty.library_text(name, LIB_CORNERS[corner], [(model, data)]))
    return characterise.LIB_DIR / f"{name}.lib", new


def compare(committed, new, cell):
    """None when every sampled entry, and every entry of the cell that is not a number (functions, ff and
    latch groups, timing types and senses, `when` states, pin attributes), equals the committed one; else the
    first difference. Also names an entry one file lacks."""
    ref_all, new_all = liberty.flatten(committed), liberty.flatten(new)
    words = [{k: v for k, v in entries if f"/cell({cell})/" in k and not isinstance(v, float)}
             for entries in (ref_all, new_all)]
    for k in sorted(set(words[0]) | set(words[1])):
        if words[0].get(k) != words[1].get(k):
            return (f"{k}: {words[0][k]!r} in {committed}, {words[1][k]!r} in {new}" if k in words[0] and k in words[1]
                    else f"{k}: in {committed if k in words[0] else new} only")
    ref = {k: v for k, v in ref_all if compared(k, cell)}
    got = {k: v for k, v in new_all if compared(k, cell)}
    if not got:
        raise BuildError(new, f"no sampled entry of {cell}")
    for k, vb in got.items():
        if k not in ref:
            return f"{k}: in {new} only"
        va = ref[k]
        if isinstance(va, float) and isinstance(vb, float):
            if not liberty.within(va, vb):
                return f"{k}: {va:g} in {committed}, {vb:g} in {new}"
        elif va != vb:
            return f"{k}: {va!r} in {committed}, {vb!r} in {new}"
    return None


if __name__ == "__main__":
    cell = sys.argv[1]
    corner = sys.argv[2] if len(sys.argv) > 2 else TYP
    try:
        c, n = regenerate(cell, corner)
        diff = compare(c, n, cell)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    print(diff or f"{cell} {corner}: sampled entries equal the committed {c.name}")
    sys.exit(1 if diff else 0)
