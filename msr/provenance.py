"""Where each committed document comes from, and a check that it still does.

    python -m msr.provenance                   # every document: one line per problem, exit 1 if any
    python -m msr.provenance --reviewed FILE   # FILE, a note, was read against its inputs: stamp it

Every Markdown file under report/, docs/, cells/<cell>/, block/ and flow/ is a row of DOCS, of one of three kinds:
- Made: written by a command (`make strikes` ...), which stamps it as it writes it (write()): the digest of
  the text it wrote and of every input its results were made from, into STAMPS;
- Note: written by hand (a decision, a finishing note, a record of a run). Its inputs are every file of the
  repository it names, with a cell's finished layout for the notes in cells/<cell>/; `--reviewed` stamps it
  once it was read against them;
- Compared: a test regenerates it and compares (the datasheets, tests/test_datasheet.py): no stamp.
check() fails a document whose text is not the stamped text (edited since) or one of whose inputs differs
from its stamp (made from other inputs), naming the inputs and what to rerun.

Digests: Python by its syntax tree without docstrings, SPICE without its comment lines (a comment or a
docstring changes no figure), GDS without its time stamps, a tool by its version line, anything else by
its bytes. A cell's layout is made when missing, as the command reading it would make it; its extracted
netlist counts by what makes it (EXTRACTION).
A command whose results are made in parts (retention jobs, strike runs of some cells) keeps the digests
with each part (snapshot()) and stamps the report with their union (agree()): parts made from different
inputs are an error, not a report.
"""
import argparse
import ast
import fcntl
import hashlib
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from msr.common import BUILD, KIT, ROOT, BuildError, cell_names, write_atomic

STAMPS = ROOT / "report" / "provenance.json"
DOC_GLOBS = ("report/*.md", "docs/*.md", "cells/*/*.md", "block/*.md", "flow/*.md")
MODELS = tuple(f"libs.tech/ngspice/models/{m}" for m in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib",
                                                          "sg13g2_moslv_parm.lib"))
NGSPICE = ("ngspice", "-v")
OPENROAD = ("openroad", "-version")
YOSYS = ("yosys", "-V")
# A cell's extracted netlist is named by what makes it: its finished layout (GDS) and the extraction (this
# script, the kit's Magic set-up, Magic's version). Magic's own output is not a digest's input: the last
# digit of a capacitance varies from run to run (msr_cedlhq_1: 5.3952f or 5.39519f).
EXTRACTION = (("msr/signoff/extract.py",), ("libs.tech/magic/ihp-sg13g2.magicrc", "libs.tech/magic/ihp-sg13g2.tech"),
              (("magic", "-dnull", "-noconsole", "--version"),))
SPICE = (".spice", ".sp", ".cdl")     # read without their comment lines (a `*.` line is a directive: kept)


@dataclass(frozen=True)
class Made:
    """Written by `command`; inputs: repository files (globs), cells (each one's schematic and finished
    layout, and the extraction that makes its netlist: EXTRACTION), kit files (relative to the kit), tools (a version command) and the
    repository files read only when the report is written from results made before (render)."""
    command: str
    files: tuple = ()
    cells: object = ()          # a tuple, or a function giving one (read when the inputs are)
    kit: tuple = ()
    tools: tuple = ()
    render: tuple = ()


@dataclass(frozen=True)
class Note:
    """Written by hand; inputs: every repository file it names, `cell`'s finished layout if given."""
    cell: str = ""


@dataclass(frozen=True)
class Compared:
    test: str                   # the test that compares it with its regeneration


def _latches():
    from msr.benches import strike
    return tuple(c for c, lt in strike.LATCHES.items() if not lt.kit)


def _rivals():
    from msr.benches import retention
    return tuple(c for c in retention.ROWS if not c.startswith("sg13g2_")) + (retention.HEADER,)


def _power_cells():
    from msr.benches import power
    return tuple(power.HEADERS) + ("msr_isolo_1", "msr_aobuf_1")


def _hold_cells():
    from msr.benches import hold
    return tuple(hold.CELLS)


def _block_cells():
    from msr.block import cells
    return cells.LIBRARY


SIM = ("msr/spice.py", "msr/netlist.py", "msr/corners.py", "msr/benches/deck.py")
DOCS = {
    "report/strikes.md": Made("make strikes", SIM + (
        "benches/strike.sp", "benches/pulse_filter.sp", "msr/benches/strike.py", "msr/benches/pulse_filter.py",
        "msr/benches/nodemap.py", "msr/benches/spacing.py", "msr/signoff/lvs.py"),
        _latches, ("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",) + MODELS, (NGSPICE,),
        render=("msr/benches/strike_report.py",)),
    "report/comparison.md": Made("make comparison", SIM + (
        "benches/retention_cycle.sp", "benches/retention_timing.sp", "msr/benches/retention.py",
        "msr/benches/power.py", "msr/char/sim.py"),
        _rivals, ("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl", "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
        + MODELS, (NGSPICE,), render=("msr/compare.py", "msr/report.py", "cells/*/*.lef")),
    "report/power_benches.md": Made("make power-benches", SIM + (
        "benches/header_dc.sp", "benches/header_delay.sp", "benches/header_chain.sp", "benches/isolo_dc.sp",
        "benches/aobuf_tran.sp", "msr/benches/power.py"), _power_cells, MODELS, (NGSPICE,)),
    "report/header_device.md": Made("make power-benches", SIM + (
        "benches/header_device.sp", "msr/benches/device.py"), (), MODELS + tuple(
        f"libs.tech/ngspice/models/{m}" for m in ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")),
        (NGSPICE,)),
    "report/cel_hold.md": Made("make cel-hold", SIM + ("benches/cel_hold.sp", "msr/benches/hold.py"),
                               _hold_cells, MODELS, (NGSPICE,)),
    "report/routing.md": Made("make routing", (
        "msr/signoff/routing.py", "msr/signoff/drc.py", "msr/signoff/lvs.py", "msr/block/kitpins.py",
        "flow/msr_vddao.tcl", "cells/*/*.lef"), cell_names, ("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
                                                            "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"),
        (OPENROAD,)),
    "report/signoff.md": Made("make report", SIM + (
        "msr/report.py", "msr/signoff/drc.py", "msr/signoff/lvs.py", "msr/signoff/extract.py",
        "msr/signoff/simcheck.py", "msr/signoff/abut.py", "msr/signoff/xorcheck.py", "msr/benches/power.py",
        "cells/*/layout.json", "cells/*/*.v", "cells/*/*.lef"), cell_names,
        ("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds") + MODELS,
        (NGSPICE,)),
    "report/block.md": Made("make block", (
        "block/*.mk", "block/*.tcl", "block/*.v", "block/*.sdc", "flow/*.tcl", "flow/msr.mk", "msr/block/[!r]*.py", "cells/*/*.lef", "cells/*/*.v", "lib/*.lib"),
        _block_cells, (), (OPENROAD, YOSYS), render=("msr/block/report.py",)),
    "report/tech_check.md": Made("make tech-check", ("tech/sg13g2_lclayout.py", "msr/tech/*.py"), (),
                                 ("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",)),
    "report/kit_validation.md": Note(),
    "report/pitch_trials.md": Note(),
    "report/test_times.md": Note(),
    "docs/temperature.md": Note(),
    "docs/template.md": Note(),
    "block/README.md": Note(),
    "flow/README.md": Note(),
}


def row(doc):
    """The row of a document (a path relative to ROOT); the notes and datasheets of cells/ by their kind."""
    if doc in DOCS:
        return DOCS[doc]
    parts = Path(doc).parts
    if len(parts) == 3 and parts[0] == "cells" and parts[2].endswith(".md"):
        if parts[2] == "datasheet.md":
            return Compared("tests/test_datasheet.py")
        return Note(cell=parts[1])
    return None


def documents(root=ROOT):
    return sorted(str(p.relative_to(root)) for g in DOC_GLOBS for p in root.glob(g))


# ---- digests

def _strip_docstrings(tree):
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) and \
                isinstance(body[0].value, ast.Constant) and isinstance(body[0].value.value, str):
            node.body = body[1:] or [ast.Pass()]
    return tree


def _gds_without_times(data):
    """GDS records with the dates of BGNLIB and BGNSTR zeroed (a rewrite changes nothing else)."""
    out, pos = bytearray(data), 0
    while pos + 4 <= len(out):
        n = int.from_bytes(out[pos:pos + 2], "big")
        if n < 4:
            break
        if out[pos + 2:pos + 4] in (b"\x01\x02", b"\x05\x02"):
            out[pos + 4:pos + n] = bytes(n - 4)
        pos += n
    return bytes(out)


def digest(path):
    """sha256 (hex, 16 digits) of a file as this module reads it; BuildError if it is missing or unreadable."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError:
        raise BuildError(path, "missing (an input of a committed document)") from None
    if path.suffix == ".py":
        try:
            data = ast.dump(_strip_docstrings(ast.parse(data))).encode()
        except SyntaxError as e:
            raise BuildError(path, f"not Python: {e.msg} (line {e.lineno})") from None
    elif path.suffix == ".gds":
        data = _gds_without_times(data)
    elif path.suffix in SPICE:
        data = b"\n".join(l for l in data.splitlines() if not l.lstrip().startswith(b"*") or
                          l.lstrip().startswith(b"*."))
    return hashlib.sha256(data).hexdigest()[:16]


def tool_digest(cmd):
    p = subprocess.run(list(cmd), capture_output=True, text=True)
    lines = [l for l in (p.stdout + p.stderr).splitlines() if re.search(r"\d", l)]
    if not lines:
        raise BuildError(cmd[0], f"`{' '.join(cmd)}` printed no version")
    return lines[0].strip(" *")


# ---- inputs

NAMED = re.compile(r"(?<![\w./-])((?:report|docs|cells|msr|benches|lib|tech|flow|block|tests)/[\w./-]*\w)")
MODULE = re.compile(r"(?<![\w./-])(msr(?:\.\w+)+)")


def named_files(text, root=ROOT):
    """Repository files a note names that exist: a path from the top (report/x.md, msr/y.py ...) or a module
    (msr.benches.strike, or msr.benches.strike.LATCHES: its file)."""
    paths = set(NAMED.findall(text))
    for m in MODULE.findall(text):
        parts = m.split(".")
        paths |= {"/".join(parts[:k]) + ".py" for k in range(2, len(parts) + 1)}
    return sorted(p for p in paths if (root / p).is_file())


def _layout(cell, root):
    """A cell's finished layout, made when missing (in a copy of the repository, a test's case, not made)."""
    if root != ROOT:
        return root / "build" / cell / f"{cell}.gds"
    from msr.views.lef import ensure_gds
    return Path(ensure_gds(cell))


def input_files(doc, root=ROOT):
    """{name: path, or a tool's version command} of a document's inputs: names relative to the repository,
    kit files as kit:<path in the kit>."""
    r = row(doc)
    out = {}

    def add(*paths):
        out.update({str(p.relative_to(root)): p for p in paths})
    if isinstance(r, Made):
        for g in r.files + r.render:
            hits = sorted(p for p in root.glob(g) if p.is_file())
            if not hits:
                raise BuildError(root / g, f"no file (an input of {doc} in msr.provenance.DOCS)")
            add(*hits)
        cells = r.cells() if callable(r.cells) else r.cells
        for cell in cells:
            add(root / "cells" / cell / f"{cell}.spice", _layout(cell, root))
        files, kit, tools = EXTRACTION if cells else ((), (), ())
        add(*(root / f for f in files))
        out.update({f"kit:{k}": KIT / k for k in r.kit + kit})
        out.update({" ".join(t): t for t in r.tools + tools})
    elif isinstance(r, Note):
        add(*(root / n for n in named_files((root / doc).read_text(), root) if n != doc))
        if r.cell:    # a cell's notes describe its schematic and its finished layout
            add(root / "cells" / r.cell / f"{r.cell}.spice", _layout(r.cell, root))
    return out


def snapshot(doc, root=ROOT):
    """{input name: digest} of a document's inputs as they are now."""
    return {n: tool_digest(p) if isinstance(p, tuple) else digest(p) for n, p in input_files(doc, root).items()}


def _rendered(doc):
    """{name: digest} now of the files a Made document's render reads."""
    return {str(p.relative_to(ROOT)): digest(p) for g in row(doc).render for p in sorted(ROOT.glob(g)) if p.is_file()}


def agree(parts, where):
    """The one snapshot of a command's parts; BuildError naming an input they differ on (a digest, or an
    input that some parts have and others not)."""
    parts = list(parts)
    if not parts:
        raise BuildError(where, "no results")
    for s in parts[1:]:
        for n in sorted(set(s) | set(parts[0])):
            if s.get(n) != parts[0].get(n):
                raise BuildError(where, f"results made from different versions of {n}: rerun them all")
    return parts[0]


# ---- stamps

def load(path=STAMPS):
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
    except ValueError as e:
        raise BuildError(path, f"not JSON: {e}") from None
    if not isinstance(data, dict) or not all(isinstance(v, dict) and "text" in v and "inputs" in v
                                             for v in data.values()):
        raise BuildError(path, "not a stamps file: each entry needs text and inputs")
    return data


def _stamp(doc, text_digest, inputs, path=STAMPS):
    """Record one document's stamp (a lock: two commands may stamp at once)."""
    lock = BUILD / ".provenance.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        data = load(path)
        data[doc] = {"text": text_digest, "inputs": dict(sorted(inputs.items()))}
        write_atomic(path, json.dumps(dict(sorted(data.items())), indent=1) + "\n")


def write(path, text, made_from=None):
    """Write a Made document and stamp it: made_from is the snapshot its results were made from (taken
    when they were run; the render's files as they are now), the inputs as they are now if None."""
    path = Path(path)
    doc = str(path.relative_to(ROOT))
    if not isinstance(row(doc), Made):
        raise BuildError(path, "not a Made row of msr.provenance.DOCS")
    inputs = snapshot(doc) if made_from is None else {**made_from, **_rendered(doc)}
    write_atomic(path, text)
    _stamp(doc, digest(path), inputs)


def review(doc):
    """Stamp a Note as read against its inputs now."""
    if not isinstance(row(doc), Note):
        raise BuildError(ROOT / doc, "not a Note of msr.provenance (a Made document is stamped by its command)")
    _stamp(doc, digest(ROOT / doc), snapshot(doc))


def problems(doc, stamps, root=ROOT):
    """One line per way a document is not what its stamp says ([] when it is, or it has no stamp by kind)."""
    r = row(doc)
    if r is None:
        return [f"{doc}: not a row of msr.provenance.DOCS (say who writes it and from what)"]
    if isinstance(r, Compared):
        return []
    redo = f"rerun `{r.command}`" if isinstance(r, Made) else \
        f"read it against them, then `python -m msr.provenance --reviewed {doc}`"
    s = stamps.get(doc)
    if s is None:
        return [f"{doc}: no stamp in {STAMPS.name}: {redo}"]
    out = []
    if digest(root / doc) != s["text"]:
        out.append(f"{doc}: its text is not the stamped text (edited since it was "
                   f"{'written' if isinstance(r, Made) else 'reviewed'}): {redo}")
    now = snapshot(doc, root)
    changed = sorted(n for n in set(now) | set(s["inputs"]) if now.get(n) != s["inputs"].get(n))
    if changed:
        out.append(f"{doc}: made from other inputs than now: {', '.join(changed)} changed since: {redo}")
    return out


def check(root=ROOT, stamps_path=None):
    stamps = load(stamps_path or root / STAMPS.relative_to(ROOT))
    out = [p for d in documents(root) for p in problems(d, stamps, root)]
    gone = sorted(set(stamps) - set(documents(root)))
    return out + [f"{d}: stamped but not there (remove its stamp)" for d in gone]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--reviewed", nargs="+", metavar="FILE", help="notes read against their inputs: stamp them")
    a = ap.parse_args(argv)
    try:
        if a.reviewed:
            for f in a.reviewed:
                review(str(Path(f).resolve().relative_to(ROOT)))
                print(f"stamped {f}")
            return
        bad = check()
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for b in bad:
        print(b)
    print(f"{len(documents())} documents, {len(bad)} problems")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
