"""Gate-level simulation of the routed block with the power-pin models (Icarus).

The netlist is written from the final database with its supply connections (write_verilog
-include_pwr_gnd, physical-only cells left out). The kit's Verilog models have no supply ports, so
the kit instances lose theirs; our cells keep VDD, VDDAO and VSS, and their USE_POWER_PINS models
(cells/<cell>/<cell>.v) make the switched VDD of the region real: the headers drive it from VDDAO
while SLEEP is 0 and release it (z) while SLEEP is 1. The testbench is block/msr_block_tb.v.
"""
import re
from pathlib import Path

from msr.common import KIT_STDCELL, ROOT, BuildError, run, write_atomic
from msr.block import cells
from msr.block.flow import WORK, results_dir

TB = ROOT / "block" / "msr_block_tb.v"
KIT_MODELS = [KIT_STDCELL / "verilog" / "sg13g2_stdcell.v", KIT_STDCELL / "verilog" / "sg13g2_udp.v"]

NETLIST_TCL = """read_db {odb}
set phys {{}}
foreach lib [[ord::get_db] getLibs] {{ foreach m [$lib getMasters] {{
  set sig 0
  foreach t [$m getMTerms] {{ if {{[$t getSigType] eq "SIGNAL"}} {{ incr sig }} }}
  if {{$sig == 0}} {{ lappend phys [$m getName] }}
}} }}
write_verilog -include_pwr_gnd -remove_cells $phys {out}
"""


def strip_kit_supplies(text):
    """Drop the .VDD/.VSS connections of kit instances (their models have no supply ports)."""
    def fix(m):
        body = m.group(0)
        if not body.lstrip().startswith("sg13g2_"):
            return body
        return re.sub(r"\.(VDD|VSS)\s*\(\s*\w+\s*\)\s*,?\s*", "", body).replace(",\n    )", ")").replace(", )", ")")
    out = re.sub(r"^\s*sg13g2_\w+\s+\S+\s*\(.*?\);", fix, text, flags=re.S | re.M)
    return re.sub(r",(\s*)\);", r"\1);", out)


def power_netlist(d):
    odb = results_dir() / "6_final.odb"
    if not odb.exists():
        raise BuildError(odb, "missing: run python -m msr.block.flow first")
    raw = d / "msr_block_pwr_raw.v"
    write_atomic(d / "netlist.tcl", NETLIST_TCL.format(odb=odb, out=raw))
    p = run(["openroad", "-no_init", "-no_splash", "-exit", d / "netlist.tcl"], d / "netlist.log")
    if p.returncode or not raw.exists():
        raise BuildError(d / "netlist.log", f"write_verilog failed (exit {p.returncode})")
    net = d / "msr_block_pwr.v"
    write_atomic(net, strip_kit_supplies(raw.read_text()))
    return net


def run_tb(d, sources, defines, retention):
    """Compile the testbench with `sources`, run it, return its verdict."""
    exe = d / "tb.vvp"
    p = run(["iverilog", "-g2012", "-o", exe, *defines, TB, *sources, *KIT_MODELS], d / "iverilog.log")
    if p.returncode:
        raise BuildError(d / "iverilog.log", f"iverilog failed (exit {p.returncode})")
    log = d / "vvp.log"
    run(["vvp", "-n", exe], log, cwd=d)
    text = log.read_text(errors="replace")
    m = re.search(r"^GLS (PASS|FAIL)\b.*$", text, re.M)
    if not m:
        raise BuildError(log, "the testbench printed no GLS verdict")
    checks = re.findall(r"^CHECK (ok|FAIL)\s+(.*?) \(t=", text, re.M)
    return {"ok": m.group(1) == "PASS" and all(v == "ok" for v, _ in checks), "line": m.group(0),
            "checks": len(checks), "failed": [w for v, w in checks if v != "ok"],
            "retention_checked": retention, "log": str(log)}


def simulate(in_build, model_override=None, work=None):
    """The routed block with supplies. `model_override` {cell: path} swaps a cell's model (a damaged
    copy), `work` keeps such a run out of build/block/gls."""
    d = Path(work) if work else WORK / "gls"
    d.mkdir(parents=True, exist_ok=True)
    net = power_netlist(d)
    models = [(model_override or {}).get(c, cells.views(c)["Verilog"]) for c in in_build]
    return run_tb(d, [net, *models], ["-DUSE_POWER_PINS", *cells.defines(in_build)],
                  [c for c in in_build if c in cells.RETENTION])


def simulate_rtl(design=None, work=None):
    """The sequence on the RTL (block/msr_block.v, or another copy `design`) with every cell that has a
    model, the retention rivals included before their layout and Liberty exist: no supplies, the same
    checks otherwise."""
    have = [c for c in cells.LIBRARY if cells.views(c)["Verilog"].exists()]
    d = Path(work) if work else WORK / "rtl"
    d.mkdir(parents=True, exist_ok=True)
    return run_tb(d, [design or ROOT / "block" / "msr_block.v", *(cells.views(c)["Verilog"] for c in have)],
                  cells.defines(have), [c for c in have if c in cells.RETENTION])
