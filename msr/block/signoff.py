"""Sign-off of the routed block (build/block/): kit DRC, kit LVS, OpenSTA at three corners, the power
grid of the final database, and the gate-level power-down simulation (msr.block.gls).

    python -m msr.block.signoff [-j N]      # after python -m msr.block.flow; writes build/block/signoff.json

First the parasitics: OpenRCX on the final database, one SPEF per corner with that corner's RC
(msr/block/spec.py RC, parasitics()). Then each check runs in its own process (msr.common.parallel); the
verdicts are measured values, the limits are asserted in tests/test_block.py and listed in report/block.md.
Each corner's STA reads block/msr_block.sdc and writes back what it applied (write_sdc), which is read
against the sign-off table (msr.block.spec).
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from msr.common import (KIT_CDL, KIT_RCX_MAGIC, KIT_RCX_RULES, ROOT, BuildError, kit_lib, parallel, run,
                        write_atomic)
from msr.char import liberty
from msr.block import cells, spec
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
    d = run_drc(final("6_final.gds"), TOP, WORK / "drc")
    return {"ok": d.ok, "count": d.total, "by_rule": d.counts, "report": str(d.report)}


def check_lvs():
    """The kit's LVS (deep) of the final GDS against write_cdl's netlist with the kit's CDL and our schematics."""
    d = WORK / "lvs"
    d.mkdir(parents=True, exist_ok=True)
    ours = [cells.views(c)["schematic"] for c in in_build()]
    cdl = lvs.write_cdl(final("6_final.odb"), [KIT_CDL, *ours], d, TOP)
    r = lvs.run_lvs(final("6_final.gds"), cdl, TOP, d, mode="deep")
    return {"ok": r.ok, "line": r.line, "log": str(r.log)}


SDC = ROOT / "block" / "msr_block.sdc"
RC_DIR = WORK / "rc"

RCX_TCL = """read_db {odb}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
{adjust}
write_spef {spef}
"""


def rc_totals(spef):
    """{"R": ohm, "Cg": pF, "Cc": pF}: the SPEF's resistances, ground and coupling capacitances summed."""
    text = Path(spef).read_text()
    if not re.search(r"^\*C_UNIT 1 PF$", text, re.M) or not re.search(r"^\*R_UNIT 1 OHM$", text, re.M):
        raise BuildError(spef, "not in the units read here (*C_UNIT 1 PF, *R_UNIT 1 OHM)")
    out = {"R": 0.0, "Cg": 0.0, "Cc": 0.0}
    for sec, body in re.findall(r"^\*(CAP|RES)\n(.*?)(?=^\*(?:RES|END))", text, re.M | re.S):
        for f in (line.split() for line in body.splitlines()):
            if sec == "RES" and len(f) == 4:
                out["R"] += float(f[3])
            elif sec == "CAP" and len(f) in (3, 4):
                out["Cg" if len(f) == 3 else "Cc"] += float(f[-1])
    if not all(out.values()):
        raise BuildError(spef, f"no parasitics read: {out}")
    return out


def extract(job):
    """OpenRCX on the final database: job = (name, rules, factors ((quantity, factor), ...) or None, out dir)
    -> (SPEF, rc_totals)."""
    name, rules, factors, out = job
    factors = dict(factors) if factors else None
    out.mkdir(parents=True, exist_ok=True)
    spef, script = out / f"{name}.spef", out / f"{name}.tcl"
    adjust = ("adjust_rc -res_factor {R:.6f} -gndc_factor {Cg:.6f} -cc_factor {Cc:.6f}".format(**factors)
              if factors else "")
    spef.unlink(missing_ok=True)
    write_atomic(script, RCX_TCL.format(odb=final("6_final.odb"), rules=rules, adjust=adjust, spef=spef))
    log = out / f"{name}.log"
    p = run(["openroad", "-no_init", "-no_splash", "-exit", script], log)
    if p.returncode or not spef.exists():
        raise BuildError(log, f"OpenRCX wrote no {spef.name} (exit {p.returncode})")
    return str(spef), rc_totals(spef)


def parasitics(rc=None, out=RC_DIR):
    """One SPEF per corner, out/<corner>.spef, with the RC spec.RC pairs it with (or `rc`): "nominal" is the
    kit's rule file as it is; "max" ("min") is that file with R, ground C and coupling C each scaled by the
    kit's Magic-derived max (min) set over its Magic-derived nominal set, both measured on this layout.
    Writes out/rc.json: the totals of every extraction and the factors of each corner."""
    rc = rc or spec.RC
    # results in the order of the jobs, not of their ending (the report lists them)
    jobs = [("kit_nominal", KIT_RCX_RULES, None, out)] + [(f"kit_magic_{k}", f, None, out) for k, f in KIT_RCX_MAGIC.items()]
    kit = parallel(extract, jobs, label="block rcx")
    sets = {job[0]: kit[job][1] for job in jobs}
    nom = sets["kit_magic_nom"]
    factors = {"nominal": None, **{k: tuple((q, sets[f"kit_magic_{k}"][q] / nom[q]) for q in nom) for k in ("min", "max")}}
    jobs = [(c, KIT_RCX_RULES, factors[r], out) for c, r in rc.items()]
    done = parallel(extract, jobs, label="block rcx")
    corners = {job[0]: {"rc": rc[job[0]], "factors": dict(factors[rc[job[0]]] or ()), "spef": done[job][0],
                        "totals": done[job][1]} for job in jobs}
    result = {"kit": sets, "corners": corners}
    write_atomic(out / "rc.json", json.dumps(result, indent=1))
    return result


def rc_ratios(result):
    """{corner: {quantity: its total over typ's}} of a parasitics() result."""
    typ = result["corners"]["typ"]["totals"]
    return {c: {q: v / typ[q] for q, v in r["totals"].items()} for c, r in result["corners"].items()}


STA_TCL = """read_liberty {kit}
read_liberty {ours}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
write_sdc -no_timestamp {applied}
puts "WNS [sta::worst_slack_cmd max]"
puts "WHS [sta::worst_slack_cmd min]"
puts "SLEW [sta::max_slew_check_slack] [sta::max_slew_violation_count]"
puts "CAP [sta::max_capacitance_check_slack] [sta::max_capacitance_violation_count]"
puts "FANOUT [sta::max_fanout_check_slack] [sta::max_fanout_violation_count]"
foreach p [all_inputs] {{ puts "IN [get_full_name $p]" }}
foreach p [all_outputs] {{ puts "OUT [get_full_name $p]" }}
report_parasitic_annotation -report_unannotated
foreach inst [get_cells -filter "ref_name =~ msr_*"] {{
  foreach pin [get_pins -of_objects $inst] {{
    set dir [get_property $pin direction]
    if {{$dir ni {{input output tristate}}}} {{ continue }}
    puts "PIN [get_full_name $pin] [get_property $inst ref_name] $dir [get_property $pin slack_max] [get_property $pin slack_min]"
  }}
}}
"""


def check_sta(key, sdc=SDC, spef=None, work=WORK / "sta"):
    """At one corner, with its SPEF (parasitics()) and `sdc`: worst setup/hold slack (ns), the worst slack
    against each electrical limit, our msr pins with no constrained path, our instances whose output nets
    carry no parasitics, and the differences of the constraints applied (and of the flow's own
    6_final.sdc) from the sign-off table."""
    corner = cells.SIGNOFF_CORNERS[key]
    spef = Path(spef or RC_DIR / f"{key}.spef")
    if not spef.exists():
        raise BuildError(spef, "missing: run parasitics() first (python -m msr.block.signoff)")
    work.mkdir(parents=True, exist_ok=True)
    script, applied = work / f"{key}.tcl", work / f"{key}.applied.sdc"
    applied.unlink(missing_ok=True)
    write_atomic(script, STA_TCL.format(kit=kit_lib(corner), ours=cells.lib_path(corner), top=TOP,
                                        netlist=final("6_final.v"), sdc=sdc, spef=spef, applied=applied))
    log = work / f"{key}.log"
    p = run(["sta", "-no_init", "-no_splash", "-exit", script], log)
    text = log.read_text()
    m1, m2 = re.search(r"^WNS (\S+)", text, re.M), re.search(r"^WHS (\S+)", text, re.M)
    if p.returncode or not (m1 and m2) or not applied.exists():
        raise BuildError(log, f"sta gave no slack (exit {p.returncode})")
    rules = {k: re.search(rf"^{k} (\S+) (\d+)$", text, re.M) for k in ("SLEW", "CAP", "FANOUT")}
    if not all(rules.values()):
        raise BuildError(log, f"sta gave no limit check for {[k for k, m in rules.items() if not m]}")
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
    ports = {k: re.findall(rf"^{k} (\S+)$", text, re.M) for k in ("IN", "OUT")}
    retn = [p for p, ref, *_ in pins if ref in cells.RETN_CELLS and p.endswith("/RETN")]
    want = spec.expected([p for p in ports["IN"] if p != spec.CLOCK_PORT], ports["OUT"], retn)
    diff = {name: spec.compare(spec.applied(f.read_text()), want)
            for name, f in (("applied", applied), ("flow", final("6_final.sdc")))}
    return {"corner": corner, "wns_ns": float(m1.group(1)) * 1e9, "whs_ns": float(m2.group(1)) * 1e9,
            "slew_slack_ns": float(rules["SLEW"].group(1)), "cap_slack_pf": float(rules["CAP"].group(1)),
            "fanout_slack": float(rules["FANOUT"].group(1)),
            "violations": {k.lower(): int(m.group(2)) for k, m in rules.items()},
            "spef": str(spef), "sdc": str(sdc), "sdc_diff": diff["applied"], "flow_sdc_diff": diff["flow"],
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


# The flow's steps that time and repair the design
REPAIR_LOGS = ("3_4_place_resized.log", "4_1_cts.log", "5_1_grt.log")


def check_flow():
    """What the flow timed and repaired with: the SDC file it names, and the corners and Liberty files
    that each repairing step read (its log's read_liberty lines)."""
    from msr.block.flow import flow_variables, logs_dir
    steps = {}
    for name in REPAIR_LOGS:
        log = logs_dir() / name
        if not log.exists():
            raise BuildError(log, "missing: run python -m msr.block.flow first")
        libs = {}
        for c, lib in re.findall(r"^read_liberty -corner (\S+) (\S+)$", log.read_text(), re.M):
            libs.setdefault(c, []).append(lib)
        steps[name] = libs
    return {"sdc_file": flow_variables(in_build()).get("SDC_FILE", "").strip(), "corners": steps}


def flow_failures(result):
    """One line per way a check_flow() result differs from the sign-off: the SDC the flow names is not
    block/msr_block.sdc, or a repairing step did not read every sign-off corner's Liberty (the kit's, ours)."""
    want = {k: [str(kit_lib(c)), str(cells.lib_path(c))] for k, c in cells.SIGNOFF_CORNERS.items()}
    out = [f"the flow's SDC_FILE is {result['sdc_file']!r}, not {SDC}"] if result["sdc_file"] != str(SDC) else []
    return out + [f"{step} read {got}, not {want}" for step, got in result["corners"].items() if got != want]


def rc_failures(result):
    """The RC gates (msr.block.limits) on a parasitics() result: one line per quantity past its limit."""
    from msr.block import limits
    ratios = rc_ratios(result)
    return limits.RC_SLOW.judge_all(ratios["slow"]) + limits.RC_FAST.judge_all(ratios["fast"])


def check_gls():
    from msr.block import gls
    return gls.simulate(in_build())


def check_rtl():
    from msr.block import gls
    return gls.simulate_rtl()


CHECKS = {"drc": check_drc, "lvs": check_lvs, "grid": check_grid, "gls": check_gls, "rtl": check_rtl, "flow": check_flow,
          **{f"sta_{k}": (lambda k=k: check_sta(k)) for k in cells.SIGNOFF_CORNERS}}


def one(name):
    t0 = time.time()
    r = CHECKS[name]()
    r["seconds"] = round(time.time() - t0, 1)
    return r


def signoff(jobs=None):
    """The parasitics of each corner, then every check of CHECKS on `jobs` processes (default and at most
    msr.common.JOBS)."""
    t0 = time.time()
    rc = parasitics()
    rc["seconds"] = round(time.time() - t0, 1)
    res = parallel(one, list(CHECKS), jobs, "block signoff")
    out = {"rc": rc, **{k: res[k] for k in CHECKS}}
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
