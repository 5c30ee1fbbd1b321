"""Liberty for the msr cells from ngspice runs on their extracted netlists, one file per corner.

    python -m msr.characterise [-j N] [--out DIR] [--corners C ...] [cells ...]

writes <out>/msr_<corner>.lib (default lib/) for every corner of msr.corners.LIB_CORNERS:
msr_typ_1p20V_m40C, msr_typ_1p20V_25C, msr_typ_1p20V_125C, msr_typ_1p20V_<HOT_C>C,
msr_slow_1p08V_125C, msr_slow_1p08V_<HOT_C>C, msr_fast_1p32V_m40C (the kit's naming:
sg13g2_stdcell_typ_1p20V_25C.lib). Netlists: build/<cell>/extract/<cell>.pex.spice (Magic,
R and C), pins and directions from cells/<cell>/<cell>.spice, behaviour from
cells/<cell>/<cell>.char.json (msr.char.model), area from cells/<cell>/<cell>.lef.

One job per (cell, corner) runs in parallel over processes with a progress line each.
A job is two ngspice runs: the NLDM tables (one instance per load, a .control loop over
the slews, every arc of the cell in one stimulus walk; a third run only if an output has
not settled within the step) and the leakage states (all in one operating point).
Sequential cells add the setup/hold search runs (msr.char.sim.constraints).
Per-job data is kept in build/char/<corner>/<cell>.json.
"""
import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

from msr.char import liberty, model, sim
from msr.common import BUILD, CELLS, ROOT, BuildError, cell_names, parallel, write_atomic
from msr.corners import LIB_CORNERS

LIB_DIR = ROOT / "lib"
LIB_PREFIX = "msr_"
SITE_H = 3.78


def lib_name(corner_name, prefix=LIB_PREFIX):
    return f"{prefix}{corner_name}"


def lef_area(lef, cell):
    """Cell area (um^2) from the SIZE of its MACRO in a LEF file."""
    text = Path(lef).read_text()
    m = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise BuildError(lef, f"no SIZE for MACRO {cell}")
    return round(float(m.group(1)) * float(m.group(2)), 6)


def library_cell(cell, netlist_root=None):
    """Model of a library cell on its extracted netlist."""
    root = Path(netlist_root) if netlist_root else BUILD
    net = root / cell / "extract" / f"{cell}.pex.spice"
    if not net.exists():
        raise BuildError(net, "no extracted netlist (run python -m msr.layout and python -m msr.extract)")
    return model.load_cell(cell, net, CELLS / cell / f"{cell}.spice",
                           area=lef_area(CELLS / cell / f"{cell}.lef", cell))


def characterise(cell, corner, work):
    """All numbers of one cell at one corner: {'arcs', 'caps', 'leakage', 'constraints', 'runs', ...}."""
    t0 = time.time()
    bench = sim.Bench(cell, corner, Path(work))
    bench.prepare()
    arcs = model.find_arcs(cell)
    walk = model.plan_walk(cell, arcs)
    tab = sim.tables(bench, arcs, walk)
    states = model.leakage_states(cell)
    leak = sim.leakage(bench, states, model)
    data = {"cell": cell.name, "corner": corner.name, "netlist": str(cell.netlist),
            "walk_steps": len(walk.steps), "step_ns": tab["step_ns"],
            "arcs": tab["arcs"], "caps": tab["caps"],
            "leakage": [{"when": liberty.when_string(cell, v, s), "power_pw": p}
                        for (v, s), p in zip(states, leak)],
            "constraints": [sim.constraints(bench, model, spec) for spec in cell.desc.get("constraints", [])]}
    data["runs"] = bench.runs
    data["seconds"] = round(time.time() - t0, 2)
    return data


class Job:
    """Picklable (cell, corner) job for msr.common.parallel."""

    def __init__(self, netlist_root=None, work_root=None):
        self.netlist_root = netlist_root
        self.work_root = Path(work_root) if work_root else BUILD / "char"

    def __call__(self, item):
        cell_name, corner_name = item
        try:
            cell = library_cell(cell_name, self.netlist_root)
            work = self.work_root / corner_name / cell_name
            data = characterise(cell, LIB_CORNERS[corner_name], work)
            write_atomic(self.work_root / corner_name / f"{cell_name}.json", json.dumps(data) + "\n")
            return Done(True, f"{data['runs']} ngspice runs, {data['seconds']:.1f} s")
        except BuildError as e:       # travels back as a result: see msr.simcheck._CLI
            return Done(False, f"error: {e}")


class Done:
    def __init__(self, ok, text):
        self.ok, self.text = ok, text

    def __str__(self):
        return self.text


def write_libs(cells, corners, out_dir, work_root=None, netlist_root=None, prefix=LIB_PREFIX):
    """Assemble each corner's Liberty from the per-job data; return the written paths."""
    work_root = Path(work_root) if work_root else BUILD / "char"
    paths = []
    for cn in corners:
        entries = []
        for c in cells:
            data = json.loads((work_root / cn / f"{c}.json").read_text())
            entries.append((library_cell(c, netlist_root), data))
        path = Path(out_dir) / f"{lib_name(cn, prefix)}.lib"
        write_atomic(path, liberty.library_text(lib_name(cn, prefix), LIB_CORNERS[cn], entries))
        paths.append(path)
    return paths


def run_all(cells, corners, jobs, out_dir, netlist_root=None, work_root=None):
    """Characterise cells x corners in parallel and write the libraries; (paths, seconds, runs)."""
    t0 = time.time()
    items = [(c, k) for k in corners for c in cells]
    res = parallel(Job(netlist_root, work_root), items, jobs, "characterise")
    bad = [f"{c} {k}: {r}" for (c, k), r in res.items() if not r.ok]
    if bad:
        raise BuildError(out_dir, "characterisation failed: " + "; ".join(bad))
    paths = write_libs(cells, corners, out_dir, work_root, netlist_root)
    wr = Path(work_root) if work_root else BUILD / "char"
    runs = sum(json.loads((wr / k / f"{c}.json").read_text())["runs"] for c, k in items)
    return paths, time.time() - t0, runs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--out", default=str(LIB_DIR), help="directory for the .lib files (default lib/)")
    ap.add_argument("--corners", nargs="*", default=list(LIB_CORNERS), choices=list(LIB_CORNERS))
    ap.add_argument("--netlist-root", default=None,
                    help="where <cell>/extract/<cell>.pex.spice live (default build/)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or cell_names()
    try:
        paths, secs, runs = run_all(cells, a.corners, a.j, a.out, a.netlist_root)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for p in paths:
        print(f"wrote {p}")
    print(f"characterise: {len(cells)} cells x {len(a.corners)} corners, {runs} ngspice runs, "
          f"{secs:.1f} s on {a.j} processes")


if __name__ == "__main__":
    os.environ["PDK"] = "ihp-sg13g2"
    # ngspice's device evaluation is OpenMP-threaded; the jobs already fill the cores.
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    main(sys.argv[1:])
