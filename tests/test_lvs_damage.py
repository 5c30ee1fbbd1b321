"""Schematic damages the cell LVS must fail (issue 30, part 3), through msr.signoff.lvs.cell_lvs, the check that
passes every good cell in tests/test_signoff.py: the two filed cases (tests/fixtures/c-lvs/), one device's W or
L one grid step either way, two signal ports of the same direction exchanged on the .SUBCKT line only; and an
edit that changes nothing electrical, which still matches. Each failure is the kit's own verdict line."""
import re
import shutil

import pytest

from msr.common import BUILD, CELLS, ROOT, BuildError, cell_names
from msr.signoff import damage, lvs
from msr.views import lef

FIXTURES = ROOT / "tests" / "fixtures" / "c-lvs"
MISMATCH = "FAIL (netlists do not match)"


def work(*parts):
    d = BUILD.joinpath("tests", "lvs_damage", *parts)
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def schematic(cell):
    return CELLS / cell / f"{cell}.spice"


def verdict(cell, spice, d):
    return lvs.cell_lvs(lef.ensure_gds(cell), spice, cell, d / "lvs")


@pytest.mark.parametrize("cell,name", [("msr_cel2_1", "msr_cel2_1_w655.spice"),
                                       ("msr_bdfrbp_1", "msr_bdfrbp_1_ports_swapped.spice")])
def test_filed_case_fails_lvs(cell, name):
    r = verdict(cell, FIXTURES / name, work(name))
    assert not r.ok and MISMATCH in r.line, r.line


# (cell, device, w or l, nm): each kind and side one grid step past the drawn size, NMOS and PMOS
STEPS = [("msr_cel2_1", "MN1", "w", lef.GRID), ("msr_cel2_1", "MN1", "w", -lef.GRID),
         ("msr_cel2_1", "MP1", "l", lef.GRID), ("msr_cel2_1", "MP1", "l", -lef.GRID),
         ("msr_bdfrbp_1", "MPA4", "w", -lef.GRID)]


@pytest.mark.parametrize("cell,device,param,nm", STEPS)
def test_one_grid_step_fails_lvs(cell, device, param, nm):
    d = work(f"{cell}_{device}_{param}{nm:+}")
    damage.resize_device(schematic(cell), d / f"{cell}.spice", device, param, nm)
    r = verdict(cell, d / f"{cell}.spice", d)
    assert not r.ok and MISMATCH in r.line, r.line


def first_pair(cell):
    """The first two signal pins of one direction in the .SUBCKT order (inputs before outputs), or None."""
    pins = lef.pininfo(cell)
    for way in ("I", "O"):
        same = [p for p, w in pins if w == way]
        if len(same) >= 2:
            return tuple(same[:2])
    return None


SWAPS = [(c, *first_pair(c)) for c in cell_names() if first_pair(c)]


@pytest.mark.parametrize("cell,a,b", SWAPS)
def test_ports_swapped_on_subckt_line_fail_lvs(cell, a, b):
    d = work(f"{cell}_swap_{a}_{b}")
    damage.swap_ports(schematic(cell), d / f"{cell}.spice", cell, a, b)
    r = verdict(cell, d / f"{cell}.spice", d)
    assert not r.ok and MISMATCH in r.line, r.line


def test_same_circuit_written_otherwise_matches():
    """MN1's W written 0.65u for 650.00n, and the .SUBCKT line in the same order over a continuation line: the
    check is not "any edit fails"."""
    cell, d = "msr_cel2_1", work("same_circuit")
    spice = d / f"{cell}.spice"
    assert damage.resize_device(schematic(cell), spice, "MN1", "w", 0, unit="u") == "0.65u"
    text = spice.read_text()
    spice.write_text(re.sub(r"^(\.SUBCKT msr_cel2_1 Y A) (B VDD VSS)$", r"\1\n+ \2", text, flags=re.M))
    assert "\n+ B VDD VSS\n" in spice.read_text()
    r = verdict(cell, spice, d)
    assert r.ok, r.line


def test_ports_not_the_verilogs_are_one_line_errors():
    """A schematic with a port less than the Verilog, or a Verilog without the module's header: a BuildError
    naming the file, and no netlist written for the LVS."""
    cell, d = "msr_cel2_1", work("bad_input")
    short = d / "short.spice"
    short.write_text(schematic(cell).read_text().replace("Y A B VDD VSS", "Y A B VDD"))
    with pytest.raises(BuildError, match=re.escape(str(short))):
        lvs.positional_schematic(short, cell, CELLS / cell / f"{cell}.v", d / "out.spice")
    headless = d / "headless.v"
    headless.write_text(re.sub(r"module msr_cel2_1 \(.*?\);", "", (CELLS / cell / f"{cell}.v").read_text(), flags=re.S))
    with pytest.raises(BuildError, match=re.escape(str(headless))):
        lvs.positional_schematic(schematic(cell), cell, headless, d / "out.spice")
    assert not (d / "out.spice").exists()
