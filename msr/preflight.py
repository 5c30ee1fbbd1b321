"""Before anything runs (make test, make all): the kit and the machine's EDA tools are there.

    python -m msr.preflight      # make preflight; exit 1 with one line naming what is missing

Checks $PDK (the Makefile sets it to ihp-sg13g2 over the machine's environment; a command line may still
name another kit), that $PDK_ROOT/ihp-sg13g2 holds every kit file the project reads (KIT_FILES, each
path defined once where the step that reads it lives), and every tool of TOOLS. Writes nothing.
"""
import os
import re
import shutil
import subprocess
import sys

from msr import kit
from msr.block import gls
from msr.block.flow import FLOW_HOME
from msr.common import KIT, KIT_MODELS, KIT_PYTHON, KIT_SPICE, PDK, PDK_ROOT
from msr.signoff import drc, extract, lvs
from msr import spice

KIT_FILES = [*dict.fromkeys(kit.FLOW_FILES.values()), KIT_SPICE, KIT_MODELS, spice.SPICEINIT,
             drc.RUN_DRC, lvs.RUN_LVS, extract.MAGICRC, *gls.KIT_MODELS]
# tool: (command that prints its version, pattern of the version, version needed) or None (found on PATH)
TOOLS = {
    "ngspice": (["ngspice", "-v"], r"ngspice-(\d+)", "45"),
    "magic": None, "netgen": None, "klayout": None,
    "openroad": None, "sta": None, "yosys": None, "iverilog": None, "vvp": None,
}


def pdk_problem():
    pdk = os.environ.get("PDK", PDK)
    if pdk != PDK:
        return f"PDK={pdk}: this project runs on {PDK} only (the Makefile sets PDK={PDK})"
    return None


def kit_problem():
    missing = [p for p in KIT_FILES if not p.is_file()]
    if not KIT.is_dir():
        return f"{KIT}: missing: no {PDK} kit under PDK_ROOT={PDK_ROOT}"
    if missing:
        more = f" and {len(missing) - 1} more kit files" if len(missing) > 1 else ""
        return f"{missing[0]}: missing{more} (PDK_ROOT={PDK_ROOT})"
    return None


def tool_problems():
    out = []
    for tool, version in TOOLS.items():
        if not shutil.which(tool):
            out.append(f"{tool}: not found on PATH")
        elif version:
            cmd, pattern, needed = version
            p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
            m = re.search(pattern, p.stdout + p.stderr)
            if not m or m.group(1) != needed:
                out.append(f"{tool}: version {m.group(1) if m else 'unknown'} ({shutil.which(tool)}), {needed} needed")
    p = subprocess.run([KIT_PYTHON, "-c", "import klayout.db"], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL) if shutil.which(KIT_PYTHON) else None
    if p is None or p.returncode:
        out.append(f"{KIT_PYTHON} ($PYTHON_EXE, the kit decks' Python): " +
                   ("not found" if p is None else "no klayout module (import klayout.db fails)"))
    if not (FLOW_HOME / "Makefile").is_file():
        out.append(f"{FLOW_HOME / 'Makefile'} (OpenROAD-flow-scripts, $FLOW_HOME): missing")
    return out


def problems():
    """Everything missing, in one list (empty: ready)."""
    pdk = pdk_problem()
    found = [pdk] if pdk else []
    k = kit_problem()
    if k:
        found.append(k)
    return found + tool_problems()


def main():
    found = problems()
    if found:
        print("preflight: " + "; ".join(found), file=sys.stderr)
        sys.exit(1)
    print(f"preflight: kit {KIT} and {len(TOOLS) + 2} tools found")


if __name__ == "__main__":
    main()
