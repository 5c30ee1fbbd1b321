"""Sign-off of the routed block (build/block/): kit DRC, kit LVS, OpenSTA at three corners, the power
grid of the final database, and the gate-level power-down simulation (msr.block.gls).

    python -m msr.block.signoff [-j N]      # after python -m msr.block.flow; writes build/block/signoff.json

Each check runs in its own process (msr.common.parallel); the verdicts are measured values, the
limits are asserted in tests/test_block.py and listed in report/block.md.
"""
import argparse
import json
import re
import sys
import time

from msr.common import JOBS, KIT_CDL, BuildError, kit_lib, parallel, run, write_atomic
from msr.char import liberty
from msr.block import cells
from msr.block.flow import WORK, results_dir
from msr.signoff.drc import run_drc
from msr.signoff import lvs

TOP = "msr_block"
SUPPLIES = ("VDDAO", "VSS", "VDD")


def final(name):
    p = results_dir() / name
    if not p.exists():
        raise BuildError(p, "missing: run python -m msr.block.flow first")
    return p


def in_build():
    info = WORK / "cells.json"
    if not info.exists():
        raise BuildError(info, "missing: run python -m msr.block.flow first")
    return json.loads(info.read_text())["in_build"]


def check_drc():
    # the block's DRC takes the cores the other checks, one process each, leave
    d = run_drc(final("6_final.gds"), TOP, WORK / "drc", threads=max(1, JOBS - len(CHECKS) + 1))
    return {"ok": d.ok, "count": d.total, "by_rule": d.counts, "report": str(d.report)}


def check_lvs():
    """The kit's LVS (deep) of the final GDS against write_cdl's netlist with the kit's CDL and our schematics."""
    d = WORK / "lvs"
    d.mkdir(parents=True, exist_ok=True)
    ours = [cells.views(c)["schematic"] for c in in_build()]
    cdl = lvs.write_cdl(final("6_final.odb"), [KIT_CDL, *ours], d, TOP)
    r = lvs.run_lvs(final("6_final.gds"), cdl, TOP, d, mode="deep")
    return {"ok": r.ok, "line": r.line, "log": str(r.log)}


STA_TCL = """read_liberty {kit}
read_liberty {ours}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "WNS [sta::worst_slack_cmd max]"
puts "WHS [sta::worst_slack_cmd min]"
report_parasitic_annotation -report_unannotated
foreach inst [get_cells -filter "ref_name =~ msr_*"] {{
  foreach pin [get_pins -of_objects $inst] {{
    set dir [get_property $pin direction]
    if {{$dir ni {{input output tristate}}}} {{ continue }}
    puts "PIN [get_full_name $pin] [get_property $inst ref_name] $dir [get_property $pin slack_max] [get_property $pin slack_min]"
  }}
}}
"""


def check_sta(key):
    """Worst setup/hold slack (ns) at one corner, our msr pins with no constrained path, and our
    instances whose output nets carry no parasitics."""
    corner = cells.SIGNOFF_CORNERS[key]
    d = WORK / "sta"
    d.mkdir(parents=True, exist_ok=True)
    script = d / f"{key}.tcl"
    write_atomic(script, STA_TCL.format(kit=kit_lib(corner), ours=cells.lib_path(corner), top=TOP,
                                        netlist=final("6_final.v"), sdc=final("6_final.sdc"),
                                        spef=final("6_final.spef")))
    log = d / f"{key}.log"
    p = run(["sta", "-no_init", "-no_splash", "-exit", script], log)
    text = log.read_text()
    m1, m2 = re.search(r"^WNS (\S+)", text, re.M), re.search(r"^WHS (\S+)", text, re.M)
    if p.returncode or not (m1 and m2):
        raise BuildError(log, f"sta gave no slack (exit {p.returncode})")
    pins = re.findall(r"^PIN (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    if not pins:
        raise BuildError(log, "no msr instance found in the final netlist")
    # A pin that has a timing arc or check in our Liberty must get a constrained path; a retention pin
    # with none (a latch's RETN: the Liberty standard's retention_pin) cannot, and is listed apart. A
    # pin checked for recovery only (a flop's RESTORE) has no hold slack: one finite slack is a path.
    timed = timed_pins(cells.lib_path(corner))
    unconstrained = [p for p, ref, _, smax, smin in pins
                     if (ref, p.split("/")[-1]) in timed and smax == "INF" and smin == "INF"]
    untimed = [p for p, ref, *_ in pins if (ref, p.split("/")[-1]) not in timed]
    # report_parasitic_annotation lists unannotated drivers by pin name
    unannotated = sorted({m for m in re.findall(r"^\s+(\S+/\S+)\s*$", text, re.M)
                          if m.split("/")[0] in {p.split("/")[0] for p, *_ in pins}})
    return {"corner": corner, "wns_ns": float(m1.group(1)) * 1e9, "whs_ns": float(m2.group(1)) * 1e9,
            "msr_pins": len(pins), "unconstrained": unconstrained, "untimed": untimed, "unannotated": unannotated}


def timed_pins(lib):
    """{(cell, pin)} of the pins with a timing group in `lib`, or named as a timing group's related_pin."""
    out = set()
    for key, v in liberty.flatten(lib):
        m = re.search(r"/cell\((\w+)\)/pin\((\w+)\)/timing\(([^,)]*)", key)
        if m:
            out |= {(m.group(1), m.group(2)), (m.group(1), m.group(3))}
    return out


GRID_TCL = """read_db {odb}
foreach {{net args}} {{VDDAO {{}} VSS {{}} VDD {{-dont_require_terminals}}}} {{
  if {{[catch {{check_power_grid -net $net {{*}}$args}} err]}} {{ puts "GRID $net FAIL $err" }} else {{ puts "GRID $net OK" }}
}}
"""


def check_grid():
    """check_power_grid on every supply net of the final database (all cells placed, fill included)."""
    d = WORK / "grid"
    d.mkdir(parents=True, exist_ok=True)
    script = d / "grid.tcl"
    write_atomic(script, GRID_TCL.format(odb=final("6_final.odb")))
    log = d / "grid.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", script], log)
    text = log.read_text()
    nets = dict(re.findall(r"^GRID (\S+) (OK|FAIL)", text, re.M))
    if set(nets) != set(SUPPLIES):
        raise BuildError(log, f"check_power_grid ran on {sorted(nets)}, not on {list(SUPPLIES)}")
    return {"ok": all(v == "OK" for v in nets.values()), "nets": nets,
            "warnings": len(re.findall(r"PSM-00(38|39)", text)), "log": str(log)}


def check_gls():
    from msr.block import gls
    return gls.simulate(in_build())


def check_rtl():
    from msr.block import gls
    return gls.simulate_rtl()


CHECKS = {"drc": check_drc, "lvs": check_lvs, "grid": check_grid, "gls": check_gls, "rtl": check_rtl,
          **{f"sta_{k}": (lambda k=k: check_sta(k)) for k in cells.SIGNOFF_CORNERS}}


def one(name):
    t0 = time.time()
    r = CHECKS[name]()
    r["seconds"] = round(time.time() - t0, 1)
    return r


def signoff(jobs=None):
    """Every check of CHECKS on `jobs` processes (default and at most msr.common.JOBS)."""
    res = parallel(one, list(CHECKS), jobs, "block signoff")
    out = {k: res[k] for k in CHECKS}
    write_atomic(WORK / "signoff.json", json.dumps(out, indent=1))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=None)
    a = ap.parse_args(argv)
    try:
        signoff(a.j)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
