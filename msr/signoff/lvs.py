"""LVS with the kit's KLayout deck (run_lvs.py) against the hand-written schematic.

run_lvs.py exits 0 even when the netlists differ: the verdict is its own match line in the log. It compares
pins by name, not by their order on the .SUBCKT line; but whatever instantiates a cell by position (write_cdl's
netlist of a placed design, a user's CDL) takes that order from the schematic. So a cell is checked against its
schematic as a positional instance sees it (cell_lvs): the .SUBCKT line in the port order of the cell's Verilog
module, each net renamed by its position on the schematic's own .SUBCKT line. For a good cell that is the same
file; a schematic whose .SUBCKT line swaps two ports connects the layout's pins to the other pin's devices.
"""
import re
from pathlib import Path

from msr.common import BuildError, KIT, KIT_PYTHON, build_dir, cell_dir, main_over_cells, once, run, write_atomic

RUN_LVS = KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
MATCH = "PASS (netlists match)"


class LvsResult:
    def __init__(self, ok, log, line=""):
        self.ok, self.log, self.line = ok, log, line

    def __repr__(self):
        return "match" if self.ok else f"MISMATCH (see {self.log})"


def run_lvs(gds, schematic, topcell, run_dir, mode=None):
    """The kit's LVS (run_lvs.py, `mode` its --run_mode: deep for a block); .line is its verdict line."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if not re.search(rf"^\.subckt\s+{topcell}\b", Path(schematic).read_text(), re.I | re.M):
        raise BuildError(schematic, f"no .SUBCKT {topcell}")
    log = run_dir / "lvs.log"
    run([KIT_PYTHON, RUN_LVS, f"--layout={gds}", f"--netlist={schematic}", f"--topcell={topcell}",
         f"--run_dir={run_dir}"] + ([f"--run_mode={mode}"] if mode else []), log)
    text = log.read_text(errors="replace")
    if "| Outcome" not in text:
        raise BuildError(log, "run_lvs.py gave no verdict")
    line = next((l.rstrip(" |").split("|")[-1].strip() for l in text.splitlines()
                 if "netlists" in l and ("PASS" in l or "FAIL" in l)), "")
    return LvsResult(MATCH in text, log, line or "no match line")


def write_cdl(odb, masters, out_dir, top):
    """The schematic of a routed design for run_lvs.py: OpenROAD's write_cdl of `odb` (fill cells included:
    without them the decap and fill devices mismatch) followed by the `masters` CDL files (the kit's, our cells'
    schematics). Returns its path, out_dir/<top>.cdl."""
    out_dir = Path(out_dir)
    script = out_dir / "cdl.tcl"
    top_cdl = out_dir / f"{top}_top.cdl"
    write_atomic(script, f"read_db {odb}\nwrite_cdl -include_fillers -masters {{{' '.join(map(str, masters))}}} {top_cdl}\n")
    p = run(["openroad", "-no_init", "-no_splash", "-exit", script], out_dir / "cdl.log")
    if p.returncode or not top_cdl.exists():
        raise BuildError(out_dir / "cdl.log", f"write_cdl failed (exit {p.returncode})")
    full = out_dir / f"{top}.cdl"
    write_atomic(full, "".join(Path(f).read_text() + "\n" for f in [*masters, top_cdl]))
    return full


def verilog_ports(vfile, cell):
    """The ports of `module <cell>` in `vfile` in header order, the supplies of its `ifdef USE_POWER_PINS
    block included (the order an instance by position connects)."""
    vfile = Path(vfile)
    try:
        text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", vfile.read_text(), flags=re.S)
    except OSError as e:
        raise BuildError(vfile, f"cannot read Verilog ({e.strerror})") from None
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise BuildError(vfile, f"no module {cell} header with a port list")
    head = re.sub(r"`ifdef\s+USE_POWER_PINS\b(.*?)(?:`else\b.*?)?`endif", r"\1", m.group(1), flags=re.S)
    items = [i.split() for i in head.split(",") if i.strip()]
    ports = [i[-1] for i in items]
    if "`" in head or not ports or not all(re.fullmatch(r"[A-Za-z_]\w*", p) for p in ports):
        raise BuildError(vfile, f"cannot read the port list of module {cell}: `{' '.join(head.split())[:60]}`")
    return ports


NODES = {"m": 4, "r": 2, "c": 2, "d": 2}     # terminals of an element line by its letter; x: all but the last name


def _nets(path, tok):
    """Indices of the net tokens of the element line `tok`."""
    names = [i for i, t in enumerate(tok) if "=" not in t]
    kind = tok[0][0].lower()
    if kind == "x":
        return names[1:-1]
    if kind not in NODES or len(names) < NODES[kind] + 1:
        raise BuildError(path, f"cannot read element `{' '.join(tok)[:60]}`")
    return names[1:NODES[kind] + 1]


def positional_schematic(schematic, cell, vfile, out):
    """Write to `out` the `.SUBCKT <cell>` of `schematic` as an instance by the Verilog's port order sees it:
    its .SUBCKT line in the order of verilog_ports(vfile, cell), the net at position k of the schematic's own
    .SUBCKT line renamed to the Verilog's k-th port throughout the body. Lines that change nothing are copied
    as they are (a good cell gives the same file). Returns `out`."""
    schematic = Path(schematic)
    order = verilog_ports(vfile, cell)
    try:
        lines = schematic.read_text().splitlines()
    except OSError as e:
        raise BuildError(schematic, f"cannot read schematic ({e.strerror})") from None
    start = next((i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", l, re.I)), None)
    if start is None:
        raise BuildError(schematic, f"no .SUBCKT {cell}")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    tok = " ".join([lines[start]] + [l[1:] for l in lines[start + 1:end]]).split()
    ports = [t for t in tok[2:] if "=" not in t]
    if len(ports) != len(order) or {p.upper() for p in ports} != {p.upper() for p in order}:
        raise BuildError(schematic, f".SUBCKT {cell} ports {' '.join(ports)} are not those of module {cell} "
                                    f"in {vfile} ({' '.join(order)})")
    rename = {p.upper(): v for p, v in zip(ports, order)}
    head = [" ".join(tok[:2] + order + [t for t in tok[2:] if "=" in t])] if ports != order else lines[start:end]
    i = end
    while i < len(lines) and not re.match(r"\.ends\b", lines[i], re.I):
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            j += 1
        if lines[i].strip() and not lines[i].lstrip().startswith(("*", "$", ".")):
            body = " ".join([lines[i]] + [l[1:] for l in lines[i + 1:j]])
            tok = re.split(r"\s[;$]", body, maxsplit=1)[0].split()
            new = list(tok)
            for k in _nets(schematic, tok):
                new[k] = rename.get(tok[k].upper(), tok[k])
            if new != tok:
                lines[i:j] = [" ".join(new)]
                j = i + 1
        i = j
    if i == len(lines):
        raise BuildError(schematic, f"no .ENDS after .SUBCKT {cell}")
    lines[start:end] = head
    write_atomic(out, "\n".join(lines) + "\n")
    return Path(out)


def cell_lvs(gds, schematic, cell, run_dir):
    """The LVS of a cell's layout against a schematic of it: run_lvs on positional_schematic (the port order
    of cells/<cell>/<cell>.v), written into run_dir."""
    run_dir = Path(run_dir)
    net = positional_schematic(schematic, cell, cell_dir(cell) / f"{cell}.v", run_dir / f"{cell}.positional.spice")
    return run_lvs(gds, net, cell, run_dir)


def lvs_cell(cell):
    return cell_lvs(build_dir(cell) / f"{cell}.gds", cell_dir(cell) / f"{cell}.spice", cell, build_dir(cell, "lvs"))


def ensure_lvsdb(cell):
    """build/<cell>/lvs/<cell>.lvsdb of a matching LVS run (lvs_cell), made (once, under a lock) when missing or
    older than the layout, the schematic or the Verilog: the node names of the benches come from it."""
    from msr.views import lef

    def make():
        r = lvs_cell(cell)
        if not r.ok:
            raise BuildError(r.log, f"{cell} does not match its schematic: its nodes cannot be named")
    views = [cell_dir(cell) / f"{cell}.{x}" for x in ("spice", "v")]
    return once(build_dir(cell, "lvs") / f"{cell}.lvsdb", make, after=[lef.ensure_gds(cell), *views])


if __name__ == "__main__":
    main_over_cells(lvs_cell, "lvs")
