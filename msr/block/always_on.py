"""Always-on cells through OpenROAD-flow-scripts (issue 15 item 3): run tests/cases/always_on_design.v with
the fragment flow/msr_always_on.tcl and count what the flow did to its always-on instances.

    python -m msr.block.always_on [--work DIR]     (both runs, then their counts)

The counts, read from the flow's last database (and its synthesis database, the baseline):
  present         always-on instances of the design's Verilog still there with their own master
  buffers_around  buffers or inverters the flow added (not in 1_synth.odb) on a signal net of an
                  always-on instance (between an msr_aobuf_1 and its loads, on its input net, ...)
  buffers_added   buffers or inverters the flow added anywhere (the resizer was at work)
  supply          power and ground pins of the present always-on instances on the net of their name
                  (VDD, VDDAO, VSS: the design's rule is flow/msr_always_on.tcl's default)
check() states the limits: every instance present, no buffer around, every supply pin connected.

The run just past the limit is the same flow with the protection lifted from one
msr_aobuf_1 (tests/cases/always_on_minus_one.tcl); it starts from the protected run's synthesis.
Always-on cells are the Liberty's (`always_on : true`), the design's cells its Verilog's instances.
"""
import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from msr import kit
from msr.block import cells, flow
from msr.common import BUILD, ROOT, BuildError, tool_env, write_atomic

CASE = ROOT / "tests" / "cases"
CONFIG = CASE / "always_on_config.mk"
DESIGN = CASE / "always_on_design.v"
MINUS_ONE_HOOK = CASE / "always_on_minus_one.tcl"
NAME = "always_on_design"
WORK = BUILD / "always_on"
STEPS = ("synth", "floorplan", "place", "cts", "grt")
# The last step's database, and the step after which the run just past the limit stops (both
# remove_buffers of the flow have run by then).
LAST_ODB = {"place": "3_place.odb", "cts": "4_cts.odb", "grt": "5_1_grt.odb"}
MINUS_ONE_STEPS = ("floorplan", "place")
# The msr_aobuf_1 of the run just past the limit: on a data input, its output net shared with kit
# cells only (the one on iso also drives the isolation cells' ISO, a dont_touch net of theirs).
MINUS_ONE = "u_ao_d3"


def results_dir(work):
    return work / "results" / "ihp-sg13g2" / NAME / "base"


def design_instances(verilog=DESIGN):
    """{instance: master} of the msr cells the design's Verilog instantiates."""
    text = Path(verilog).read_text()
    found = dict((i, m) for m, i in re.findall(r"^\s*(msr_\w+)\s+(\w+)\s*\(", text, re.M))
    if not found:
        raise BuildError(verilog, "instantiates no msr cell")
    return found


def always_on_cells(lib=None):
    """Cells whose Liberty group says always_on : true (lib/ at the typical sign-off corner)."""
    from liberty.parser import parse_liberty
    lib = lib or cells.lib_path(cells.SIGNOFF_CORNERS["typ"])
    out = set()
    for c in parse_liberty(Path(lib).read_text()).get_groups("cell"):
        if c["always_on"] is not None and str(c["always_on"]).strip('"') == "true":
            out.add(str(c.args[0]).strip('"'))
    if not out:
        raise BuildError(lib, "no cell says always_on : true")
    return out


def expected():
    """{instance: master} of the design's always-on instances."""
    ao = always_on_cells()
    return {i: m for i, m in design_instances().items() if m in ao}


def flow_env(work, hook=None):
    """msr.block.flow's environment with BLOCK_CELLS the msr cells of the design, timed at typ alone as ORFS's
    default (no CORNERS: the test design checks the always-on cells through the resizer, not timing)."""
    env = flow.flow_env(sorted(set(design_instances().values())), "gated", work)
    env.pop("CORNERS")
    if hook:
        env.update(MSR_ALWAYS_ON_TCL=str(hook), MSR_MINUS_ONE=MINUS_ONE)
    return env


def run_flow(work=WORK / "protected", steps=STEPS, hook=None, times=None):
    """ORFS through `steps` in `work`; {step: seconds}."""
    in_build = sorted(set(design_instances().values()))
    for c in in_build:
        # the steps up to global routing read the LEF and the Liberty (the GDS only the finish step)
        miss = [v for v in cells.missing_views(c) if v == "LEF" or v.startswith("Liberty")]
        if miss:
            raise BuildError(cells.views(c)["LEF"].parent, f"{c}: no {', '.join(miss)}: run make lef liberty")
    flow.check_kit(in_build, "gated", work, config=CONFIG)
    env = flow_env(work, hook)
    times = dict(times or {})
    if "synth" in steps:   # ORFS rebuilds by file time only, and the hooks are no prerequisite of it
        for sub in ("results", "logs", "objects", "reports"):
            shutil.rmtree(work / sub, ignore_errors=True)
    times.update(flow.run_steps(flow.make_command(CONFIG), steps, work, env, f"always_on {work.name}"))
    return times


def start_from_synth(src, dst):
    """dst gets src's synthesis (its results and logs but those of the steps after it, its objects) with
    their times, so that ORFS starts dst at the floorplan."""
    for sub in ("results", "logs", "objects", "reports"):
        shutil.rmtree(dst / sub, ignore_errors=True)
    for sub in ("results", "logs"):
        s, d = (w / sub / "ihp-sg13g2" / NAME / "base" for w in (src, dst))
        d.mkdir(parents=True)
        for f in s.iterdir():
            if f.is_file() and not re.match(r"[2-6]_", f.name):
                shutil.copy2(f, d / f.name)
    shutil.copytree(src / "objects", dst / "objects")


DUMP_TCL = r"""
foreach f $::env(MSR_DUMP_LIBS) { read_liberty $f }
read_db $::env(MSR_DUMP_ODB)
set fh [open $::env(MSR_DUMP_OUT) w]
set masters {}
foreach i [[ord::get_db_block] getInsts] {
  set m [[$i getMaster] getName]
  lappend masters $m
  puts $fh [join [list I [$i getName] $m [$i isDoNotTouch]] \t]
  foreach t [$i getITerms] {
    set n [$t getNet]
    puts $fh [join [list T [$i getName] [[$t getMTerm] getName] [$t getSigType] \
                         [expr {$n eq "NULL" ? "" : [$n getName]}]] \t]
  }
}
foreach m [lsort -unique $masters] {
  set lc [get_lib_cells -quiet */$m]
  set buf [expr {$lc eq "" ? 0 : [get_property [lindex $lc 0] is_buffer] || [get_property [lindex $lc 0] is_inverter]}]
  puts $fh [join [list M $m $buf] \t]
}
foreach n [[ord::get_db_block] getNets] { if {[$n isDoNotTouch]} { puts $fh [join [list N [$n getName]] \t] } }
close $fh
"""


def dump(odb, out):
    """The facts the counts need, from one ORFS database (openroad): {"insts": {name: [master, dont_touch]},
    "pins": {inst: {pin: [sig type, net]}}, "buffer_masters": [...], "dont_touch_nets": [...]}."""
    odb, out = Path(odb), Path(out)
    if not odb.exists():
        raise BuildError(odb, "no database: run python -m msr.block.always_on")
    tcl = out.with_suffix(".tcl")
    write_atomic(tcl, DUMP_TCL)
    env = tool_env()
    env.update(MSR_DUMP_ODB=str(odb), MSR_DUMP_OUT=str(out.with_suffix(".tsv")),
               MSR_DUMP_LIBS=" ".join([str(kit.FLOW_FILES["TYP_LIB_FILES"]),
                                       str(cells.lib_path(cells.SIGNOFF_CORNERS["typ"]))]))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], env=env,
                       capture_output=True, text=True)
    if p.returncode:
        raise BuildError(odb, f"openroad could not read it: {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    d = {"insts": {}, "pins": {}, "buffer_masters": [], "dont_touch_nets": []}
    for line in out.with_suffix(".tsv").read_text().splitlines():
        f = line.split("\t")
        if f[0] == "I":
            d["insts"][f[1]] = [f[2], f[3] == "1"]
        elif f[0] == "T":
            d["pins"].setdefault(f[1], {})[f[2]] = [f[3], f[4]]
        elif f[0] == "M" and f[2] == "1":
            d["buffer_masters"].append(f[1])
        elif f[0] == "N":
            d["dont_touch_nets"].append(f[1])
    write_atomic(out, json.dumps(d, indent=0))
    return d


SUPPLY = ("POWER", "GROUND")


def counts(want, synth, final):
    """The counts of the module's docstring for the always-on instances `want` ({inst: master}), from the
    dumps of the synthesis database and of the last one."""
    present = [i for i, m in want.items() if final["insts"].get(i, [None])[0] == m]
    ao_masters = set(want.values())
    nets = {net for i in present for pin, (sig, net) in final["pins"][i].items() if sig not in SUPPLY and net}
    around = sorted(i for i, (m, _) in final["insts"].items()
                    if m in final["buffer_masters"] and m not in ao_masters and i not in synth["insts"]
                    and any(net in nets for sig, net in final["pins"][i].values()))
    pins = [(i, pin, net) for i in present for pin, (sig, net) in final["pins"][i].items() if sig in SUPPLY]
    added = [i for i, (m, _) in final["insts"].items() if m in final["buffer_masters"] and i not in synth["insts"]]
    return {"always_on": len(want), "present": len(present), "buffers_added": len(added),
            "dont_touch": sum(final["insts"][i][1] for i in present),
            "buffers_around": len(around), "buffers_around_names": around[:10],
            "supply_pins": len(pins), "supply_connected": sum(pin == net for i, pin, net in pins),
            "unconnected": [f"{i}/{pin}" for i, pin, net in pins if pin != net][:10],
            "missing": sorted(set(want) - set(present))[:10]}


def check(c):
    """The limits, one line per count past its limit ([] when all are met)."""
    out = []
    if c["present"] != c["always_on"]:
        out.append(f"{c['present']} of {c['always_on']} always-on instances left with their master "
                   f"(missing {', '.join(c['missing'])})")
    if c["buffers_around"]:
        out.append(f"{c['buffers_around']} buffers added on always-on nets ({', '.join(c['buffers_around_names'])})")
    if not c["supply_pins"] or c["supply_connected"] != c["supply_pins"]:
        out.append(f"{c['supply_connected']} of {c['supply_pins']} supply pins of always-on instances on their "
                   f"net ({', '.join(c['unconnected'])})")
    return out


def dump_paths(work, last):
    """Where measure() keeps the dumps of a run's synthesis and last databases."""
    return work / "dump" / "synth.json", work / "dump" / f"{last}.json"


def measure(work, last):
    """counts() of a run in `work` whose last step is `last`."""
    r = results_dir(work)
    s, f = dump_paths(work, last)
    return counts(expected(), dump(r / "1_synth.odb", s), dump(r / LAST_ODB[last], f))


def run_all(work=WORK):
    """The protected run through STEPS and the run just past the limit from its synthesis; writes
    work/counts.json and returns it."""
    prot, minus = work / "protected", work / "minus_one"
    t_prot = run_flow(prot, STEPS[:1])
    start_from_synth(prot, minus)
    t_prot = run_flow(prot, STEPS[1:], times=t_prot)
    t_minus = run_flow(minus, MINUS_ONE_STEPS, hook=MINUS_ONE_HOOK)
    res = {"protected": {"counts": measure(prot, STEPS[-1]), "seconds": t_prot},
           "minus_one": {"counts": measure(minus, MINUS_ONE_STEPS[-1]), "seconds": t_minus,
                         "unprotected": MINUS_ONE}}
    write_atomic(work / "counts.json", json.dumps(res, indent=1))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=WORK)
    a = ap.parse_args(argv)
    try:
        res = run_all(a.work.resolve())
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for k, r in res.items():
        print(f"{k}: {json.dumps(r['counts'])}; {sum(r['seconds'].values()):.0f} s; "
              f"check: {'; '.join(check(r['counts'])) or 'met'}")


if __name__ == "__main__":
    main()
