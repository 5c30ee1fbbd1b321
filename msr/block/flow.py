"""Run OpenROAD-flow-scripts on block/ into build/block/, one make target per step, timed.

    python -m msr.block.flow [--stripes gated|all] [--from STEP] [--work DIR]

Prints which library cells are in the build and which are missing (and why), then each step's time;
the times go to build/block/times.json for the report. Before the first step, the variables the flow
will use are read back from ORFS (flow_variables) and every kit view they name must be the kit's
(msr.kit.check_flow): a flow that would read the platform's copy stops with one line.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from msr import kit
from msr.common import BUILD, JOBS, ROOT, BuildError, tool_env, write_atomic
from msr.block import cells

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
CONFIG = ROOT / "block" / "config.mk"
WORK = BUILD / "block"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")


def results_dir(work=WORK):
    return work / "results" / "ihp-sg13g2" / "msr_block" / "base"


def logs_dir(work=WORK):
    return work / "logs" / "ihp-sg13g2" / "msr_block" / "base"


def flow_env(in_build, stripes, work=WORK):
    env = tool_env()
    env.update(FLOW_HOME=str(FLOW_HOME), WORK_HOME=str(work), NUM_CORES=str(JOBS),
               BLOCK_CELLS=" ".join(in_build), MSR_DEFINES=" ".join(cells.defines(in_build)),
               VDDAO_STRIPES=stripes, CORNERS=" ".join(cells.SIGNOFF_CORNERS))
    env.update({f"KIT_{var}": str(path) for var, path in kit.FLOW_FILES.items() if var != "LIB_FILES"})
    return env


def make_command(config=CONFIG):
    return ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={config}"]


def run_steps(make, steps, work, env, label):
    """Each ORFS step of `steps` as its own make target, its output into work/make_<step>.log: {step: seconds}.
    A failing step stops with its log's last lines and a one-line BuildError."""
    times = {}
    work.mkdir(parents=True, exist_ok=True)
    for step in steps:
        t0 = time.time()
        log = work / f"make_{step}.log"
        with open(log, "w") as fh:
            p = subprocess.run(make + [step], cwd=FLOW_HOME, env=env, stdout=fh, stderr=subprocess.STDOUT)
        times[step] = round(time.time() - t0, 1)
        print(f"[{label} {step}] {times[step]:7.1f} s  exit {p.returncode}  ({log})", flush=True)
        if p.returncode:
            print("\n".join(log.read_text().splitlines()[-15:]), file=sys.stderr)
            raise BuildError(log, f"ORFS step {step} failed (exit {p.returncode})")
    return times


def flow_variables(in_build, stripes="gated", work=WORK, config=CONFIG):
    """{variable: value} of every variable ORFS sets from its makefiles and ours (its ISSUE_VARIABLES),
    as the flow's steps will see them."""
    p = subprocess.run(make_command(config) + ["print-ISSUE_VARIABLES"], cwd=FLOW_HOME,
                       env=flow_env(in_build, stripes, work), capture_output=True, text=True)
    if p.returncode:
        raise BuildError(config, f"ORFS cannot read it: {(p.stderr.strip().splitlines() or ['exit %d' % p.returncode])[-1]}")
    values = dict(re.findall(r"^\s+([A-Za-z_]\w*)=(.*)$", p.stdout, re.M))
    if "TECH_LEF" not in values:
        raise BuildError(config, "ORFS printed no TECH_LEF: cannot check the flow's kit files")
    return values


def check_kit(in_build, stripes="gated", work=WORK, config=CONFIG):
    """The flow reads the kit's views from $PDK_ROOT/ihp-sg13g2 only (msr.kit.check_flow)."""
    kit.check_flow(flow_variables(in_build, stripes, work, config), config, own=(ROOT, work))


def announce():
    in_build, missing = cells.available()
    print(f"block: {len(in_build)} of {len(cells.LIBRARY)} library cells: {' '.join(in_build)}", flush=True)
    for c, why in missing.items():
        print(f"block: MISSING {c} ({', '.join(why)}): left out of the block", flush=True)
    return in_build, missing


INPUTS = "inputs.json"


def record_inputs(start, work):
    """The digests of the inputs the run is made from (msr.provenance; report/block.md is stamped with
    them). A run from a later step keeps the first steps' record only while the inputs are still those."""
    from msr import provenance
    now = provenance.snapshot("report/block.md")
    f = work / INPUTS
    if start == "synth":
        write_atomic(f, json.dumps(now, indent=1))
    elif f.exists() and json.loads(f.read_text()) != now:
        f.unlink()      # the report then refuses: the steps were made from different inputs


def run_flow(stripes="gated", start="synth", work=WORK):
    in_build, missing = announce()
    for c in cells.LIBRARY[:9]:
        if c in missing:
            raise BuildError(cells.views(c)["LEF"].parent, f"{c}: {', '.join(missing[c])}: run make layout lef liberty")
    check_kit(in_build, stripes, work)
    env = flow_env(in_build, stripes, work)
    work.mkdir(parents=True, exist_ok=True)
    record_inputs(start, work)
    for stale in ("cells.json", "signoff.json"):   # a failed run must not leave the last verdicts behind
        (work / stale).unlink(missing_ok=True)
    times_file = work / "times.json"
    times = json.loads(times_file.read_text()) if start != "synth" and times_file.exists() else {}
    todo = STEPS[STEPS.index(start):]
    make = make_command()
    if start == "synth":
        for sub in ("results", "logs", "objects", "reports"):
            shutil.rmtree(work / sub, ignore_errors=True)
    else:   # ORFS rebuilds by file time only: drop the steps to redo
        subprocess.run(make + [f"clean_{s}" for s in todo], cwd=FLOW_HOME, env=env,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    times.update(run_steps(make, todo, work, env, "block"))
    write_atomic(times_file, json.dumps(times, indent=1))
    write_atomic(work / "cells.json", json.dumps({"in_build": in_build, "missing": missing,
                                                   "stripes": stripes}, indent=1))
    return times


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--stripes", choices=("gated", "all"), default="gated")
    ap.add_argument("--from", dest="start", choices=STEPS, default="synth")
    ap.add_argument("--work", type=Path, default=WORK, help="another work folder (a trial beside the sign-off run)")
    a = ap.parse_args(argv)
    try:
        run_flow(a.stripes, a.start, a.work.resolve())
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
