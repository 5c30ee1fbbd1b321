"""Generate each cell's layout: lclayout from our technology file, then the klayout.db finishing pass.

Per-cell layout source lives in cells/<cell>/layout.json: the gate pitch (nm) and placer lclayout
is run with, optionally a placement file and a cap on the router's iterations (a congested
placement then fails fast), or "frozen": a klayout.db script holding an lclayout result whose routing
is not reproducible (msr.layout.freeze). Output: build/<cell>/<cell>.gds and build/<cell>/layout.json
(the measured lclayout run time and width).
"""
import json
import re
import subprocess
import time
from pathlib import Path

from msr.common import Result, BuildError, ROOT, build_dir, cell_dir, main_over_cells, tool_env, write_atomic
from msr.layout import compose, compose_mixed, compose_split, finish, freeze

TECH = ROOT / "tech" / "sg13g2_lclayout.py"
LCLAYOUT = ROOT / ".venv" / "bin" / "lclayout"


def layout_source(cell):
    path = cell_dir(cell) / "layout.json"
    try:
        src = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise BuildError(path, f"cannot read layout source: {e}")
    if src.get("composer", "mixed") != "mixed" or ("composer" in src) != ("parts" in src) or \
            not all(isinstance(p, dict) and p.get("name") for p in src.get("parts", [])):
        raise BuildError(path, 'a mixed cell needs "composer": "mixed" and a list of named "parts"')
    for part in [src] + src.get("parts", []):
        if not isinstance(part.get("gate_pitch"), int) or part["gate_pitch"] % 120:
            raise BuildError(path, "gate_pitch must be an integer number of nm, a multiple of 120")
    return src


def lclayout_netlist(cell, out):
    """lclayout tells NMOS from PMOS by the model's first letter: rename the kit's models."""
    src = cell_dir(cell) / f"{cell}.spice"
    text = src.read_text()
    if not re.search(rf"^\.subckt\s+{cell}\b", text, re.I | re.M):
        raise BuildError(src, f"no .SUBCKT {cell}")
    text = re.sub(r"\bsg13_lv_nmos\b", "nmos", text)
    text = re.sub(r"\bsg13_lv_pmos\b", "pmos", text)
    src = layout_source(cell)
    if src.get("lclayout_devices"):
        # a header: lclayout draws only its buffer (msr.layout.compose_header draws the rest); the extra
        # ports give the nets the composition must reach a pin
        keep = set(src["lclayout_devices"])
        text = "\n".join(l for l in text.splitlines() if not re.match(r"^[MX]\S*", l, re.I) or
                         re.match(r"^[MX]?(\S+)", l).group(1) in keep or l.split()[0] in keep) + "\n"
        extra = " ".join(src.get("lclayout_ports", []))
        text = re.sub(rf"^(\.subckt\s+{cell}\s+\S+)", rf"\1 {extra}", text, flags=re.I | re.M)
    if src.get("always_on"):
        # lclayout knows one supply: the always-on logic is drawn on VDDAO alone (msr.layout.compose)
        text = re.sub(r"^(\.subckt\s+\S+.*?)\s+VDD\b(?=.*\bVDDAO\b)", r"\1", text, flags=re.I | re.M)
        text = re.sub(r"\bVDDAO\b", "VDD", text)
    if src.get("split"):  # a big always-on cell: pieces of nets joined on Metal2 (msr.layout.compose_split)
        text = compose_split.split_netlist(text, cell, src, cell_dir(cell) / "layout.json")[0]
    write_atomic(out, text)
    return out


def draw_frozen(cell, src, out_dir, name=None):
    """A frozen lclayout result (msr.layout.freeze) drawn by its klayout.db script (cell `name`, a part
    of a mixed cell, or the cell)."""
    import importlib.util
    script = cell_dir(cell) / src["frozen"]
    raw = out_dir / f"{name or cell}.gds"
    try:
        spec = importlib.util.spec_from_file_location(f"{cell}_raw", script)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        freeze.draw(mod, raw)
    except Exception as e:
        raise BuildError(script, f"cannot draw the frozen layout: {e}")
    return raw, mod.LCLAYOUT_S


def run_lclayout(cell, tech=TECH, out_dir=None, frozen=True):
    src = layout_source(cell)
    out_dir = Path(out_dir or build_dir(cell, "lclayout"))
    out_dir.mkdir(parents=True, exist_ok=True)
    if frozen and src.get("frozen"):
        return (*draw_frozen(cell, src, out_dir), src)
    netlist = lclayout_netlist(cell, out_dir / f"{cell}.sp")
    if src.get("pieces"):  # a big always-on cell drawn in pieces, abutted (msr.layout.compose_split)
        raw, dt = compose_split.pieces_raw(cell, src, netlist, out_dir, lambda name, nl, piece, log: lclayout(
            name, nl, piece, out_dir, tech, compose.LCLAYOUT_ROW_H, cell_dir(cell), log))
        return raw, dt, src
    raw, dt = lclayout(cell, netlist, src, out_dir, tech, compose.LCLAYOUT_ROW_H if src.get("always_on") else None,
                       cell_dir(cell), out_dir / "lclayout.log")
    return raw, dt, src


def lclayout(name, netlist, src, out_dir, tech, row_h, src_dir, log):
    """One lclayout run of subckt `name` with the settings of `src` (a layout.json or one of its parts,
    placement file in src_dir); row_h: a shorter row for always-on logic. Returns (raw GDS, wall time in s)."""
    cmd = [str(LCLAYOUT), "--cell", name, "--netlist", str(netlist), "--tech", str(tech),
           "--output-dir", str(out_dir), "--placer", src.get("placer", "meta")]
    if src.get("route_max_iter"):
        cmd += ["--route-max-iter", str(src["route_max_iter"])]
    if src.get("placement"):
        cmd += ["--placement-file", str(Path(src_dir) / src["placement"])]
    env = tool_env()
    env["MSR_GATE_PITCH"] = str(src["gate_pitch"])
    if row_h:
        env["MSR_ROW_HEIGHT"] = str(row_h)
    env["PYTHONHASHSEED"] = "0"  # lclayout iterates over sets of names: fix the order, fix the layout
    raw = Path(out_dir) / f"{name}.gds"
    raw.unlink(missing_ok=True)  # never finish a stale layout
    t0 = time.time()
    with open(log, "w") as fh:
        subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env)
    dt = time.time() - t0
    if not raw.exists():
        raise BuildError(log, f"lclayout produced no layout for {name}")
    return raw, dt


def build(cell, tech=TECH, out_dir=None):
    """lclayout plus finishing; a damaged tech file or another out_dir builds a test copy."""
    out_dir = Path(out_dir or build_dir(cell))
    src = layout_source(cell)
    if src.get("composer") == "mixed":
        info = compose_mixed.build(cell, src, out_dir / f"{cell}.gds", tech, out_dir / "lclayout", frozen=Path(tech) == TECH)
        info.update(gate_pitch=src["gate_pitch"])
        write_atomic(out_dir / "layout.json", json.dumps(info, indent=1))
        return Result(True, f"{info['sites']} sites, lclayout {info['lclayout_s']:.1f} s, mixed composition")
    # A frozen cell is drawn from its script, unless another tech file asks for a fresh lclayout run.
    raw, dt, src = run_lclayout(cell, tech, out_dir / "lclayout", frozen=Path(tech) == TECH)
    gds = out_dir / f"{cell}.gds"
    info = finish.finish(cell, raw, gds, tech, always_on=src if src.get("always_on") else None)
    info.update(lclayout_s=round(dt, 1), gate_pitch=src["gate_pitch"])
    write_atomic(out_dir / "layout.json", json.dumps(info, indent=1))
    return Result(True, f"{info['sites']} sites, lclayout {dt:.1f} s, pitch {src['gate_pitch']} nm")


if __name__ == "__main__":
    main_over_cells(build, "layout")
