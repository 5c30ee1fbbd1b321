"""Paths, tool locations and the small helpers every build step shares."""
import concurrent.futures as cf
import fcntl
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ROOT / "cells"
PDK = "ihp-sg13g2"            # the only kit (the Makefile sets $PDK to it; msr.preflight checks it)
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / PDK
KIT_PYTHON = os.environ.get("KIT_PYTHON") or os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
KIT_STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
KIT_TECH_LEF = KIT_STDCELL / "lef" / "sg13g2_tech.lef"
KIT_LEF = KIT_STDCELL / "lef" / "sg13g2_stdcell.lef"
KIT_GDS = KIT_STDCELL / "gds" / "sg13g2_stdcell.gds"
KIT_CDL = KIT_STDCELL / "cdl" / "sg13g2_stdcell.cdl"
KIT_SPICE = KIT_STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_RCX_RULES = KIT / "libs.tech" / "librelane" / "openrcx" / "IHP_rcx_patterns.rules"
# The kit's Magic-derived OpenRCX rule sets beside it (its librelane config.tcl leaves them commented out)
KIT_RCX_MAGIC = {k: KIT_RCX_RULES.with_name(f"ihp-sg13g2.{k}.magic.rules") for k in ("nom", "min", "max")}
KIT_MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"   # `.lib cornerMOSlv.lib` of every deck


def kit_lib(corner):
    """The kit's Liberty file of a corner name of msr.corners (typ_1p20V_25C ...)."""
    return KIT_STDCELL / "lib" / f"sg13g2_stdcell_{corner}.lib"


class BuildError(Exception):
    """A one-line error that names the file and what is wrong."""

    def __init__(self, path, what):
        super().__init__(f"{path}: {what}")
        self.path, self.what = path, what

    def __reduce__(self):  # so a worker process can hand it back to the pool
        return (BuildError, (self.path, self.what))


class Result:
    """A step's verdict for one cell: .ok, and the line printed for it."""

    def __init__(self, ok, text):
        self.ok, self.text = ok, text

    def __repr__(self):
        return self.text


def tool_env():
    """Environment for the kit's tools: the project sets PDK itself ($PDK is sky130A here)."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(PDK_ROOT)
    env["PDK"] = PDK
    return env


def cell_names():
    return sorted(p.name for p in CELLS.iterdir() if (p / f"{p.name}.spice").exists())


def cell_dir(cell):
    return CELLS / cell


def build_dir(cell, *sub):
    d = BUILD.joinpath(cell, *sub)
    d.mkdir(parents=True, exist_ok=True)
    return d


def run(cmd, log, cwd=None, env=None):
    """Run a tool, its output to `log`; return the completed process (no check on exit code). `env`: variables
    set over tool_env(). No limit by time: a tool's own limits are by count."""
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        return subprocess.run([str(c) for c in cmd], stdout=fh, stderr=subprocess.STDOUT,
                              cwd=cwd, env={**tool_env(), **(env or {})}, stdin=subprocess.DEVNULL)


def once(out, make, after=()):
    """`out`, made by make() when it is missing or older than a file of `after`. Several processes (xdist
    workers, parallel jobs) may ask for it at once: one makes it under an fcntl lock beside it
    (.<name>.lock), the others wait and find it made."""
    out = Path(out)

    def fresh():
        return out.exists() and all(out.stat().st_mtime >= Path(a).stat().st_mtime for a in after)

    if not fresh():
        out.parent.mkdir(parents=True, exist_ok=True)
        with open(out.with_name(f".{out.name}.lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not fresh():
                make()
    return out


def write_atomic(path, text):
    """Write through a temporary file so a failure leaves no half-written output."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")   # (two processes may write the same file)
    tmp.write_text(text)
    tmp.replace(path)


# The cores this process may run on (what `nproc` prints; os.cpu_count() ignores taskset and cgroups'
# cpusets, and a 2-core CI run with 8 workers per step would thrash).
NPROC = len(os.sched_getaffinity(0))
# The processes (or tool threads) one process of this run may start at once: the cores shared by the
# pytest-xdist workers running side by side (PYTEST_XDIST_WORKER_COUNT), so workers x JOBS <= nproc.
WORKERS = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
JOBS = max(1, NPROC // WORKERS)


def parallel(fn, items, jobs=None, label="job"):
    """Run fn over items on `jobs` processes, printing progress; return {item: result}."""
    items = list(items)
    jobs = min(jobs or JOBS, JOBS)      # never past this process's share of the cores
    results, t0 = {}, time.time()
    with cf.ProcessPoolExecutor(max_workers=max(1, min(jobs, len(items) or 1))) as ex:
        futs = {ex.submit(fn, it): it for it in items}
        for n, fut in enumerate(cf.as_completed(futs), 1):
            it = futs[fut]
            results[it] = fut.result()
            print(f"[{label} {n}/{len(items)} {time.time() - t0:6.1f}s] {it}: {results[it]}", flush=True)
    return results


def main_over_cells(fn, label, argv=None):
    """Command-line entry shared by the per-cell steps: `-j N cell...`; exit 1 if any cell fails."""
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=JOBS)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or cell_names()
    try:
        res = parallel(fn, cells, a.j, label)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    bad = [c for c, r in res.items() if not getattr(r, "ok", True)]
    if bad:
        print(f"{label}: failed for {' '.join(bad)}", file=sys.stderr)
        sys.exit(1)
