"""Verilog specify blocks against the Liberty timing arcs (or, before there is Liberty, the schematic).

`python -m msr.views.specify_check [cells]`: for each cell's cells/<cell>/<cell>.v
- Icarus compiles it (`iverilog -g2012`);
- the specify paths (input -> output, edge and condition ignored) equal the Liberty timing arcs
  (related_pin -> pin, every timing_type that is a path: combinational, rising/falling_edge, preset,
  clear, three_state_*) in every lib/*.lib file that has the cell; for every rising_edge /
  falling_edge arc the specify block has a posedge / negedge path of the same pair;
- the timing checks ($setup, $hold, $setuphold, $recovery, $removal, $recrem) equal the Liberty
  constraint arcs (setup_*, hold_*, non_seq_setup/hold_*, recovery_*, removal_*) as (kind, constrained
  pin, related pin);
- with no Liberty for the cell yet: every input of the schematic's *.PININFO reaches every output
  (and only those), and there are no timing checks; a sequential cell (an ff or latch group in its
  cells/<cell>/<cell>.char.json) is checked against what its Liberty will hold instead: the arcs
  msr.char.model finds (rising_edge ones as posedge paths) and the checks of its "constraints".
"""
import functools
import re
import shutil
import subprocess
import sys
from pathlib import Path

from msr.common import BUILD, ROOT, BuildError, cell_dir, cell_names
from msr.views.lef import pininfo

LIB_DIR = ROOT / "lib"
PATH_TYPES = {"combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
              "preset", "clear", "three_state_enable", "three_state_disable",
              "three_state_enable_rise", "three_state_enable_fall",
              "three_state_disable_rise", "three_state_disable_fall"}
CHECK_KINDS = ("setup", "hold", "recovery", "removal")


def _strip_comments(text):
    # one pass, so `//****` is a line comment and not the start of a block comment
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def _split_top(s, sep=","):
    """Split on `sep` outside parentheses/brackets/braces."""
    out, depth, cur = [], 0, ""
    for ch in s:
        if ch in "([{":
            depth += 1
        elif ch in ")]}":
            depth -= 1
        if ch == sep and depth == 0:
            out.append(cur)
            cur = ""
        else:
            cur += ch
    out.append(cur)
    return [x.strip() for x in out]


def _signal(s):
    """`posedge CLK &&& cond` / `D[0]` -> ('CLK', 'posedge') / ('D', None)."""
    s = s.split("&&&")[0].strip()
    m = re.match(r"(posedge|negedge|edge\s*\[[^\]]*\])?\s*([A-Za-z_][\w$]*)", s)
    if not m:
        return None, None
    edge = m.group(1).split("[")[0].strip() if m.group(1) else None
    return m.group(2), edge


def _strip_if(stmt):
    stmt = stmt.strip()
    m = re.match(r"(if\s*\(|ifnone\b)", stmt)
    if not m:
        return stmt
    if m.group(1).startswith("ifnone"):
        return stmt[m.end():].strip()
    depth, i = 1, m.end()
    while i < len(stmt) and depth:
        depth += {"(": 1, ")": -1}.get(stmt[i], 0)
        i += 1
    return stmt[i:].strip()


def specify_arcs(vfile, module):
    """({(src, dst)}, {(src, dst, edge)}, {(kind, constrained, related)}) of `module` in vfile."""
    vfile = Path(vfile)
    text = _strip_comments(vfile.read_text())
    m = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise BuildError(vfile, f"no module {module}")
    blocks = re.findall(r"\bspecify\b(.*?)\bendspecify\b", m.group(1), re.S)
    pairs, edged, checks = set(), set(), set()
    for block in blocks:
        for stmt in block.split(";"):
            stmt = _strip_if(stmt)
            if not stmt or stmt.startswith("specparam"):
                continue
            if stmt.startswith("$"):
                cm = re.match(r"\$(\w+)\s*\((.*)\)\s*$", stmt, re.S)
                if not cm:
                    raise BuildError(vfile, f"cannot read timing check `{' '.join(stmt.split())[:60]}`")
                kind, args = cm.group(1), _split_top(cm.group(2))
                a, b = _signal(args[0])[0], _signal(args[1])[0] if len(args) > 1 else None
                if kind == "setup":            # $setup(data, ref)
                    checks.add(("setup", a, b))
                elif kind == "hold":           # $hold(ref, data)
                    checks.add(("hold", b, a))
                elif kind == "setuphold":      # $setuphold(ref, data)
                    checks |= {("setup", b, a), ("hold", b, a)}
                elif kind in ("recovery", "removal"):  # (ref = async control, data = clock)
                    checks.add((kind, a, b))
                elif kind == "recrem":
                    checks |= {("recovery", a, b), ("removal", a, b)}
                continue                       # $width, $period: pin attributes in Liberty, not arcs
            pm = re.match(r"\(\s*(.*?)\s*([*=])>\s*(.*)\)\s*=", stmt, re.S)
            if not pm:
                raise BuildError(vfile, f"cannot read specify statement `{' '.join(stmt.split())[:60]}`")
            srcs = [_signal(s) for s in _split_top(pm.group(1))]
            dst_spec = pm.group(3).strip()
            if dst_spec.startswith("("):
                dst_spec = dst_spec[1:].rsplit(")", 1)[0]
            dst_spec = re.split(r"[+-]?:", dst_spec)[0]
            dsts = [_signal(s)[0] for s in _split_top(dst_spec)]
            for src, edge in srcs:
                for dst in dsts:
                    pairs.add((src, dst))
                    edged.add((src, dst, edge))
    return pairs, edged, checks


@functools.lru_cache(maxsize=None)
def _parsed_lib(path, mtime):
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as e:  # the parser raises several kinds
        raise BuildError(path, f"liberty-parser cannot read it: {str(e).splitlines()[0][:100]}") from None


def parsed_lib(path):
    path = Path(path)
    return _parsed_lib(str(path), path.stat().st_mtime)


def _unq(v):
    return str(v).strip().strip('"')


def lib_cell(lib, cell):
    for c in lib.get_groups("cell"):
        if c.args and _unq(c.args[0]) == cell:
            return c
    return None


def liberty_arcs(lib_path, cell):
    """None if the cell is not in the file; else ({(src, dst)}, {(src, dst, type)}, {checks})."""
    c = lib_cell(parsed_lib(lib_path), cell)
    if c is None:
        return None
    pairs, typed, checks = set(), set(), set()
    for pin in c.get_groups("pin"):
        for name in pin.args:
            name = _unq(name)
            for t in pin.get_groups("timing"):
                ttype = _unq(t["timing_type"]) if t["timing_type"] is not None else "combinational"
                for rel in _unq(t["related_pin"]).split():
                    if ttype in PATH_TYPES:
                        pairs.add((rel, name))
                        typed.add((rel, name, ttype))
                    else:
                        kind = ttype.replace("non_seq_", "").split("_")[0]
                        if kind in CHECK_KINDS:
                            checks.add((kind, name, rel))
    return pairs, typed, checks


def lib_files():
    return sorted(LIB_DIR.glob("*.lib")) if LIB_DIR.is_dir() else []


def compare_arcs(spec, lib, where):
    """Problems between specify arcs and one Liberty file's arcs."""
    (s_pairs, s_edged, s_checks), (l_pairs, l_typed, l_checks) = spec, lib
    out = []
    for p in sorted(l_pairs - s_pairs):
        out.append(f"{where}: Liberty arc {p[0]} -> {p[1]} has no specify path")
    for p in sorted(s_pairs - l_pairs):
        out.append(f"{where}: specify path {p[0]} -> {p[1]} is no Liberty arc")
    for src, dst, ttype in sorted(l_typed):
        edge = {"rising_edge": "posedge", "falling_edge": "negedge"}.get(ttype)
        if edge and (src, dst, edge) not in s_edged:
            out.append(f"{where}: Liberty {ttype} arc {src} -> {dst} has no ({edge} {src} => {dst}) path")
    for c in sorted(l_checks - s_checks):
        out.append(f"{where}: Liberty {c[0]} check of {c[1]} against {c[2]} has no specify timing check")
    for c in sorted(s_checks - l_checks):
        out.append(f"{where}: specify {c[0]} check of {c[1]} against {c[2]} is not in Liberty")
    return out


def pininfo_arcs(cell, spice=None):
    pins = pininfo(cell, spice)
    ins = [p for p, d in pins if d == "I"]
    outs = [p for p, d in pins if d == "O"]
    return {(i, o) for i in ins for o in outs}


def sequential(cell):
    p = cell_dir(cell) / f"{cell}.char.json"
    if not p.exists():
        return False
    from msr.char import model
    desc = model.description(cell)[1]
    return bool(desc.get("ff") or desc.get("latches"))


def model_arcs(cell, spice=None):
    """The Liberty-to-be of a sequential cell from its description: (pairs, typed arcs, checks)."""
    from msr.char import model, sim
    c = model.load_cell(cell, spice or cell_dir(cell) / f"{cell}.spice")
    arcs = model.find_arcs(c)
    typed = {(a.pin, a.out, a.kind) for a in arcs}
    checks = {(k, s["pin"], s["related"]) for s in c.desc.get("constraints", []) for k, _ in sim.check_list(s)}
    return {(a, b) for a, b, _ in typed}, typed, checks


def iverilog_problem(vfile, workdir):
    exe = shutil.which("iverilog")
    if exe is None:
        return "iverilog not on PATH"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([exe, "-g2012", "-o", str(workdir / "compile.vvp"), str(vfile)],
                       capture_output=True, text=True)
    msg = (p.stdout + p.stderr).strip()
    if p.returncode != 0:
        return f"{vfile}: iverilog -g2012 failed: {msg.splitlines()[0] if msg else p.returncode}"
    return None


def check_cell(cell, vfile=None, libs=None, spice=None, workdir=None):
    """(problems, basis): problems is a list of one-line strings; basis says what the arcs were checked
    against ('lib/x.lib, lib/y.lib' or 'schematic PININFO')."""
    vfile = Path(vfile or cell_dir(cell) / f"{cell}.v")
    problems = []
    bad = iverilog_problem(vfile, workdir or BUILD / cell / "specify")
    if bad:
        problems.append(bad)
    spec = specify_arcs(vfile, cell)
    libs = lib_files() if libs is None else [Path(l) for l in libs]
    used = []
    for lib in libs:
        arcs = liberty_arcs(lib, cell)
        if arcs is None:
            continue
        used.append(lib)
        problems += compare_arcs(spec, arcs, f"{vfile.name} vs {lib.name}")
    if not used and sequential(cell):
        problems += compare_arcs(spec, model_arcs(cell, spice), f"{vfile.name} vs {cell}.char.json")
        return problems, "cell description (no Liberty yet)"
    if not used:
        want = pininfo_arcs(cell, spice)
        where = f"{vfile.name} vs {cell}.spice PININFO"
        problems += [f"{where}: input {i} does not reach output {o} in specify" for i, o in sorted(want - spec[0])]
        problems += [f"{where}: specify path {i} -> {o} is not input -> output" for i, o in sorted(spec[0] - want)]
        problems += [f"{where}: timing check {c} without Liberty to compare with" for c in sorted(spec[2])]
    basis = ", ".join(str(l.relative_to(ROOT)) if l.is_relative_to(ROOT) else str(l) for l in used) \
        or "schematic PININFO (no Liberty yet)"
    return problems, basis


def main(argv=None):
    cells = (argv if argv is not None else sys.argv[1:]) or cell_names()
    failed = False
    for cell in cells:
        try:
            problems, basis = check_cell(cell)
        except BuildError as e:
            print(f"error: {e}", file=sys.stderr)
            failed = True
            continue
        print(f"{cell}: {'ok' if not problems else 'FAILED'} (arcs against {basis})")
        for p in problems:
            print(f"  {p}")
        failed |= bool(problems)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
