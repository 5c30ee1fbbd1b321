"""Parasitic extraction with Magic (the kit's magicrc): lumped node capacitances and resistances.

Output: build/<cell>/extract/<cell>.pex.spice, a .subckt named like the cell with its ports by name.
"""
from pathlib import Path

from .common import BuildError, KIT, build_dir, main_over_cells, run, write_atomic

MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

TCL = """\
gds read {gds}
load {cell}
port makeall
select top cell
extract path {work}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {work} -o {work}/{cell}.cap.spice
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p {work} -o {out}
quit -noprompt
"""


class ExtractResult:
    def __init__(self, path, devices, caps, res):
        self.path, self.devices, self.caps, self.res = path, devices, caps, res
        self.ok = devices > 0

    def __repr__(self):
        return f"{self.devices} devices, {self.caps} C, {self.res} R"


def extract(gds, cell, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{cell}.pex.spice"
    tmp = work / f"{cell}.pex.spice.tmp"
    for f in (out, tmp):
        f.unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(TCL.format(gds=gds, cell=cell, work=work, out=tmp))
    run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], work / "magic.log", cwd=work)
    if not tmp.exists():
        raise BuildError(work / "magic.log", f"Magic wrote no netlist for {cell}")
    text = tmp.read_text()
    tmp.replace(out)
    lines = [l for l in text.splitlines() if l and not l.startswith("*")]
    devices = sum(1 for l in lines if l[0] in "XxMm" and "sg13_lv_" in l)
    caps = sum(1 for l in lines if l[0] in "Cc")
    res = sum(1 for l in lines if l[0] in "Rr")
    return ExtractResult(out, devices, caps, res)


def extract_cell(cell):
    return extract(build_dir(cell) / f"{cell}.gds", cell, build_dir(cell, "extract"))


if __name__ == "__main__":
    main_over_cells(extract_cell, "extract")
