"""Liberty for the msr cells from ngspice runs on their extracted netlists, one file per corner.

    python -m msr.char.characterise [-j N] [--out DIR] [--corners C ...] [cells ...]

writes <out>/msr_<corner>.lib (default lib/) for every corner of msr.corners.LIB_CORNERS:
msr_typ_1p20V_m40C, msr_typ_1p20V_25C, msr_typ_1p20V_125C, msr_typ_1p20V_<HOT_C>C,
msr_slow_1p08V_125C, msr_slow_1p08V_<HOT_C>C, msr_fast_1p32V_m40C (the kit's naming:
sg13g2_stdcell_typ_1p20V_25C.lib). Netlists: build/<cell>/extract/<cell>.pex.spice (Magic,
R and C), pins and directions from cells/<cell>/<cell>.spice, behaviour from
cells/<cell>/<cell>.char.json (msr.char.model), area from cells/<cell>/<cell>.lef.

Every (cell, corner) splits into independent jobs that run in parallel over processes, each
with a progress line: the NLDM tables (one ngspice run: an instance per load, the slews as
successive transients with `alter` of the PWL sources, every arc of the cell in one stimulus
walk; a slew row whose outputs have not settled within the walk's step runs again with a
longer step), the leakage (one operating-point run, an instance per state, each supply's
share apart; a header's switched rail discharged while it is off), and for
sequential cells every point of the setup/hold tables (msr.char.sim.constraint_point).
Per-cell data is kept in build/char/<corner>/<cell>.json.
`--netlist-root schematic --out build/...` runs the same flow on the hand-written schematics (a
trial before a cell has a layout; its data goes to build/char_schematic/).
"""
import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

from msr.char import clockpins, liberty, model, sim
from msr.common import BUILD, JOBS, KIT_CDL, KIT_LEF, ROOT, BuildError, cell_dir, cell_names, once, parallel, write_atomic
from msr.corners import LIB_CORNERS

LIB_DIR = ROOT / "lib"
LIB_PREFIX = "msr_"


def sequential(cell):
    """A flop or latch (an ff or latches group in its .char.json): CI regenerates a sample of its Liberty
    (msr.char.sample), `make liberty` all of it."""
    desc = model.description(cell)[1]
    return bool(desc.get("ff") or desc.get("latches"))


def lib_name(corner_name, prefix=LIB_PREFIX):
    return f"{prefix}{corner_name}"


def lef_area(lef, cell):
    """Cell area (um^2) from the SIZE of its MACRO in a LEF file."""
    text = Path(lef).read_text()
    m = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise BuildError(lef, f"no SIZE for MACRO {cell}")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def ensure_extracted(cell):
    """build/<cell>/extract/<cell>.pex.spice, made (msr.views.lef.ensure_gds, msr.signoff.extract) when it is
    missing or older than the layout; one process builds while concurrent ones wait (msr.common.once)."""
    from msr.signoff import extract
    from msr.views import lef
    gds = lef.ensure_gds(cell)
    return once(BUILD / cell / "extract" / f"{cell}.pex.spice", lambda: extract.extract_cell(cell), after=[gds])


def library_cell(cell, netlist_root=None):
    """Model of a library cell on its extracted netlist (default: build/, made if missing);
    netlist_root "schematic": on cells/<cell>/<cell>.spice, area from its LEF if there is one
    (a trial of the flow before the layout exists; never for lib/)."""
    if netlist_root == "schematic":
        lef = cell_dir(cell) / f"{cell}.lef"
        return model.load_cell(cell, cell_dir(cell) / f"{cell}.spice",
                               area=lef_area(lef, cell) if lef.exists() else 0.0)
    if netlist_root is None:
        ensure_extracted(cell)
    root = Path(netlist_root) if netlist_root else BUILD
    net = root / cell / "extract" / f"{cell}.pex.spice"
    if not net.exists():
        raise BuildError(net, "no extracted netlist (run python -m msr.layout.generate and python -m msr.signoff.extract)")
    return model.load_cell(cell, net, cell_dir(cell) / f"{cell}.spice",
                           area=lef_area(cell_dir(cell) / f"{cell}.lef", cell))


def kit_cell(cell):
    """Model of a kit cell on the kit's schematic (CDL) netlist, for validation."""
    return model.load_cell(cell, KIT_CDL, area=lef_area(KIT_LEF, cell))


def load(cell, source, netlist_root=None):
    return kit_cell(cell) if source == "kit" else library_cell(cell, netlist_root)


def parts(cell, split_rows=False):
    """The independent pieces of one cell's characterisation at one corner (each one job):
    the tables (one piece, or one per slew row for big cells), the leakage, and every
    (check, slew, slew) point of every setup/hold table."""
    rows = [(i,) for i in range(len(sim.SLEWS_NS))] if split_rows else [tuple(range(len(sim.SLEWS_NS)))]
    out = [("tables",) + r for r in rows] + [("leakage",)]
    if cell.clock_pins():
        out += [("passive",) + r for r in rows]
    n = len(sim.CONSTRAINT_SLEWS_NS)
    for k, spec in enumerate(cell.desc.get("constraints", [])):
        out += [("constraint", k, case, i, j) for case in range(len(sim.constraint_cases(cell, model, spec)))
                for i in range(n) for j in range(n)]
    out += [("pulse", k, i) for k in range(len(clockpins.pulse_cases(cell, model))) for i in range(n)]
    return out


def run_part(cell, corner, part, work):
    """Run one piece; returns its JSON-able result (with the ngspice run count)."""
    bench = sim.Bench(cell, corner, Path(work) / "_".join(map(str, part)))
    bench.prepare()
    if part[0] == "tables":
        arcs = model.find_arcs(cell)
        res = sim.tables(bench, arcs, model.plan_walk(cell, arcs), rows=part[1:])
    elif part[0] == "passive":
        res = {"passive": clockpins.passive_power(bench, model, rows=part[1:])}
    elif part[0] == "pulse":
        res = {"value": clockpins.pulse_point(bench, model, part[1], part[2])}
    elif part[0] == "leakage":
        states = model.leakage_states(cell)
        res = {"leakage": [{"when": liberty.when_string(cell, v, s), "power_pw": sum(p.values()), "by_pg": p}
                           for (v, s), p in zip(states, sim.leakage(bench, states, model))]}
    else:
        _, k, case, i, j = part
        spec = cell.desc["constraints"][k]
        res = {"value": sim.constraint_point(bench, model, spec, case, i, j)}
    res["runs"] = bench.runs
    return res


def merge(cell, corner, results):
    """Combine the pieces ({part: result}) into the cell's data for the Liberty writer."""
    tabs = [r for p, r in results.items() if p[0] == "tables"]
    data = {"cell": cell.name, "corner": corner.name, "netlist": str(cell.netlist),
            **sim.merge_tables(tabs),
            "leakage": next(r for p, r in results.items() if p[0] == "leakage")["leakage"],
            "constraints": constraint_data(cell, results),
            "pulse_widths": pulse_data(cell, results),
            "passive": passive_data([r["passive"] for p, r in results.items() if p[0] == "passive"])}
    data["runs"] = sum(r["runs"] for r in results.values())
    data["seconds"] = round(sum(r.get("seconds", 0) for r in results.values()), 2)
    return data


def constraint_data(cell, results):
    """The setup/hold/recovery/removal tables of the cell's "constraints" from the constraint pieces of
    `results` ({part: result}): each point the larger of the check's cases (its data polarities,
    msr.char.sim.constraint_cases)."""
    out = []
    for k, spec in enumerate(cell.desc.get("constraints", [])):
        cases = sim.constraint_cases(cell, model, spec)
        vals = {}
        for p, r in results.items():
            if p[0] == "constraint" and p[1] == k:
                check, edge = cases[p[2]][:2]
                key = (check, edge, p[3], p[4])
                vals[key] = max(vals.get(key, r["value"]), r["value"])
        out.append(sim.constraint_tables(vals, spec, cell))
    return out


def pulse_data(cell, results):
    """[{"pin", "high": [ns per constrained-pin slew] or None, "low": ...}] from the pulse pieces of
    `results`: a clock or asynchronous pin's minimum pulse widths (msr.char.clockpins.pulse_cases)."""
    n = len(sim.CONSTRAINT_SLEWS_NS)
    out = {}
    for k, (pin, level, *_) in enumerate(clockpins.pulse_cases(cell, model)):
        vals = [results.get(("pulse", k, i), {}).get("value") for i in range(n)]
        if any(v is not None for v in vals):
            out.setdefault(pin, {"pin": pin, "high": None, "low": None})["high" if level else "low"] = vals
    return [out[p] for p in sorted(out)]


def passive_data(parts):
    """The clock edges' energies of runs over disjoint slew rows, merged: [{"pin", "edge", "when",
    "energy_pj": [pJ per slew, None where no run had the row]}]."""
    if not parts:
        return []
    out = [dict(e) for e in parts[0]]
    for e, *others in zip(out, *parts[1:]):
        e["energy_pj"] = [next((x["energy_pj"][i] for x in [e, *others] if x["energy_pj"][i] is not None), None)
                          for i in range(len(sim.SLEWS_NS))]
        e["moved"] = sorted({i for x in [e, *others] for i in x.get("moved", [])})
    return out


def characterise(cell, corner, work, split_rows=False):
    """All numbers of one cell at one corner, in this process (pieces one after another)."""
    results = {}
    for part in parts(cell, split_rows):
        t0 = time.time()
        results[part] = run_part(cell, corner, part, work)
        results[part]["seconds"] = time.time() - t0
    return merge(cell, corner, results)


class Job:
    """Picklable (cell, corner, part) job for msr.common.parallel."""

    def __init__(self, source="lib", netlist_root=None, work_root=None):
        self.source, self.netlist_root = source, netlist_root
        self.work_root = Path(work_root) if work_root else BUILD / "char"

    def __call__(self, item):
        cell_name, corner_name, part = item
        t0 = time.time()
        try:
            cell = load(cell_name, self.source, self.netlist_root)
            res = run_part(cell, LIB_CORNERS[corner_name], part, self.work_root / corner_name / cell_name)
        except BuildError as e:       # travels back as a result: see msr.signoff.simcheck._CLI
            return Done(False, f"error: {e}")
        res["seconds"] = round(time.time() - t0, 2)
        return Done(True, f"{res['runs']} ngspice run{'s' * (res['runs'] > 1)}, {res['seconds']:.1f} s", res)


class Done:
    def __init__(self, ok, text, result=None):
        self.ok, self.text, self.result = ok, text, result

    def __str__(self):
        return self.text


def characterise_all(cells, corners, jobs, source="lib", netlist_root=None, work_root=None,
                     split_rows=False, label="characterise", reuse=False):
    """Every piece of every (cell, corner) in parallel; returns {(cell, corner): data}.
    The per-cell data is also written to <work_root>/<corner>/<cell>.json; `reuse` keeps that data where
    it is newer than the cell's netlist and .char.json."""
    work_root = Path(work_root) if work_root else BUILD / "char"
    models = {c: load(c, source, netlist_root) for c in cells}
    out = {}
    if reuse:       # data newer than the netlist and the description: kept (make's rule, per cell and corner)
        for k in corners:
            for c in cells:
                js = work_root / k / f"{c}.json"
                srcs = [models[c].netlist, cell_dir(c) / f"{c}.char.json"]
                if js.exists() and all(js.stat().st_mtime > Path(f).stat().st_mtime for f in srcs):
                    out[(c, k)] = json.loads(js.read_text())
                    print(f"[{label}] {c} {k}: kept {js}")
    items = [(c, k, p) for k in corners for c in cells if (c, k) not in out
             for p in parts(models[c], split_rows)]
    # longest first, so that the pool does not end on one long job
    items.sort(key=lambda it: (it[2][0] != "tables", -len(it[2])))
    res = parallel(Job(source, netlist_root, work_root), items, jobs, label)
    bad = [f"{c} {k} {'_'.join(map(str, p))}: {r}" for (c, k, p), r in res.items() if not r.ok]
    failed = {(c, k) for (c, k, p), r in res.items() if not r.ok}
    for k in corners:
        for c in cells:
            if (c, k) in out or (c, k) in failed:
                continue
            # each complete (cell, corner) is kept even when another failed (--reuse picks it up)
            pieces = {p: r.result for (c2, k2, p), r in res.items() if (c2, k2) == (c, k)}
            out[(c, k)] = merge(models[c], LIB_CORNERS[k], pieces)
            write_atomic(work_root / k / f"{c}.json", json.dumps(out[(c, k)]) + "\n")
    if bad:
        raise BuildError(work_root, "characterisation failed: " + "; ".join(bad))
    return out, models


_CELL_GROUP = re.compile(r"^  cell \((\w+)\) \{$", re.M)


def _split_library(text):
    """(header, {cell: its group's text}) of a library written by liberty.library_text."""
    starts = list(_CELL_GROUP.finditer(text))
    end = text.rindex("}")
    groups = {m.group(1): text[m.start():(starts[i + 1].start() if i + 1 < len(starts) else end)]
              for i, m in enumerate(starts)}
    return text[:starts[0].start() if starts else end], groups


def write_libs(data, models, corners, out_dir, prefix=LIB_PREFIX, merge=False):
    """One Liberty file per corner from characterise_all's data; returns the paths. merge: the cells of
    `data` replace their groups in the existing files, the other cells' groups are kept (a run of some
    cells of the library); the header must come out the same or a part of the file's, else the whole library is to be run."""
    paths = []
    for cn in corners:
        entries = [(models[c], d) for (c, k), d in data.items() if k == cn]
        path = Path(out_dir) / f"{lib_name(cn, prefix)}.lib"
        text = liberty.library_text(lib_name(cn, prefix), LIB_CORNERS[cn], entries)
        if merge and path.exists():
            head, groups = _split_library(text)
            old_head, old_groups = _split_library(path.read_text())
            # the cells run here may need less of the header (a combinational cell: no constraint template)
            # but nothing the file's header lacks
            if head != old_head and not set(head.splitlines()) <= set(old_head.splitlines()):
                raise BuildError(path, "library header differs from a new run's: characterise every cell")
            groups = {**old_groups, **groups}
            text = old_head + "".join(groups[c] for c in sorted(groups)) + "}\n"
        write_atomic(path, text)
        paths.append(path)
    return paths


def run_all(cells, corners, jobs, out_dir, netlist_root=None, work_root=None, reuse=False, merge=False):
    """Characterise cells x corners in parallel and write the libraries; (paths, seconds, runs)."""
    t0 = time.time()
    data, models = characterise_all(cells, corners, jobs, "lib", netlist_root, work_root, reuse=reuse)
    paths = write_libs(data, models, corners, out_dir, merge=merge)
    return paths, time.time() - t0, sum(d["runs"] for d in data.values())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=JOBS)
    ap.add_argument("--out", default=str(LIB_DIR), help="directory for the .lib files (default lib/)")
    ap.add_argument("--corners", nargs="*", default=list(LIB_CORNERS), choices=list(LIB_CORNERS))
    ap.add_argument("--netlist-root", default=None,
                    help="where <cell>/extract/<cell>.pex.spice live (default build/); `schematic`: "
                         "the cells' schematics (a trial: --out must not be lib/)")
    ap.add_argument("--reuse", action="store_true",
                    help="keep build/char/<corner>/<cell>.json where newer than the netlist and .char.json")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    if a.netlist_root == "schematic" and Path(a.out).resolve() == LIB_DIR.resolve():
        print("error: schematic Liberty is a trial: give --out under build/", file=sys.stderr)
        sys.exit(1)
    cells = a.cells or cell_names()
    try:
        work = BUILD / "char_schematic" if a.netlist_root == "schematic" else None
        # some cells named: their groups replace the old ones, the other cells' stay
        merge = set(cells) != set(cell_names())
        paths, secs, runs = run_all(cells, a.corners, a.j, a.out, a.netlist_root, work, a.reuse, merge)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for p in paths:
        print(f"wrote {p}")
    print(f"characterise: {len(cells)} cells x {len(a.corners)} corners, {runs} ngspice runs, "
          f"{secs:.1f} s on {a.j} processes")


if __name__ == "__main__":
    os.environ["PDK"] = "ihp-sg13g2"
    main(sys.argv[1:])
