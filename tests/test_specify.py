"""Verilog specify arcs against Liberty (or the schematic before Liberty exists); Icarus compiles each model."""
import re

import pytest

from msr.views import specify_check as sc
from msr.corners import TYP
from msr.common import CELLS as CELLS_DIR, KIT_STDCELL, build_dir, cell_dir, cell_names, kit_lib

CELLS = cell_names()
KIT_V = KIT_STDCELL / "verilog" / "sg13g2_stdcell.v"
KIT_LIB = kit_lib(TYP)

LIB_CEL2 = """library (tiny) {
  time_unit : "1ns" ;
  cell (msr_cel2_1) {
    pin (A) { direction : input ; capacitance : 0.001 ; }
    pin (B) { direction : input ; capacitance : 0.001 ; }
    pin (Y) { direction : output ;
      timing () { related_pin : "A" ; timing_sense : negative_unate ; timing_type : combinational ; }
      %s
    }
  }
}
"""
ARC_B = 'timing () { related_pin : "B" ; timing_sense : negative_unate ; timing_type : combinational ; }'


def work(name):
    return build_dir("tests", "specify", name)


@pytest.mark.parametrize("cell", CELLS)
def test_specify_matches_liberty_or_schematic(cell):
    problems, basis = sc.check_cell(cell, workdir=work(cell))
    assert problems == [], f"(against {basis})\n" + "\n".join(problems)


def test_checker_agrees_with_the_kit():
    """The kit's own Verilog and typ Liberty: every cell's specify paths and checks match."""
    mods = re.findall(r"^module (\w+)", KIT_V.read_text(), re.M)
    assert len(mods) > 80
    problems = []
    for m in mods:
        arcs = sc.liberty_arcs(KIT_LIB, m)
        assert arcs is not None, m
        problems += sc.compare_arcs(sc.specify_arcs(KIT_V, m), arcs, m)
    assert problems == []
    pairs, edged, checks = sc.specify_arcs(KIT_V, "sg13g2_dfrbp_1")
    assert pairs == {("CLK", "Q"), ("CLK", "Q_N"), ("RESET_B", "Q"), ("RESET_B", "Q_N")}
    assert checks == {("setup", "D", "CLK"), ("hold", "D", "CLK"),
                      ("recovery", "RESET_B", "CLK"), ("removal", "RESET_B", "CLK")}


def test_against_a_liberty_file_and_missing_arc_caught():
    d = work("tinylib")
    good, bad = d / "good.lib", d / "bad.lib"
    good.write_text(LIB_CEL2 % ARC_B)
    bad.write_text(LIB_CEL2 % "")
    problems, basis = sc.check_cell("msr_cel2_1", libs=[good], workdir=d)
    assert problems == [] and "good.lib" in basis
    problems, _ = sc.check_cell("msr_cel2_1", libs=[bad], workdir=d)
    assert problems == ["msr_cel2_1.v vs bad.lib: specify path B -> Y is no Liberty arc"]


def test_dropped_specify_path_caught_against_schematic():
    d = work("dropped")
    src = (CELLS_DIR / "msr_cgcel2_1" / "msr_cgcel2_1.v").read_text()
    damaged = d / "msr_cgcel2_1.v"
    damaged.write_text(re.sub(r"^\s*\(CLKN => Y\).*\n", "", src, flags=re.M))
    problems, basis = sc.check_cell("msr_cgcel2_1", vfile=damaged, libs=[], workdir=d)
    assert "PININFO" in basis
    assert problems == ["msr_cgcel2_1.v vs msr_cgcel2_1.spice PININFO: input CLKN does not reach output Y in specify"]


def test_iverilog_failure_caught():
    d = work("syntax")
    src = (CELLS_DIR / "msr_stinv_1" / "msr_stinv_1.v").read_text()
    damaged = d / "msr_stinv_1.v"
    damaged.write_text(src.replace("not (Y, A);", "not (Y, A)"))
    problems, _ = sc.check_cell("msr_stinv_1", vfile=damaged, libs=[], workdir=d)
    assert len(problems) == 1 and "iverilog -g2012 failed" in problems[0]


def test_retention_flop_checks_against_description_and_dropped_check_caught():
    """Before their Liberty exists, the flops' specify blocks are held to their descriptions: the
    arcs the characteriser will write (posedge CLK, RESET_B) and every check of "constraints"
    (D setup/hold, RESET_B recovery/removal, RESTORE recovery, RETN setup/hold); a copy without the
    RESTORE check is caught."""
    for cell in ("msr_bdfrbp_1", "msr_ldfrbp_1"):
        problems, basis = sc.check_cell(cell, libs=[], workdir=work(cell + "_desc"))
        assert problems == [] and "description" in basis, problems
    d = work("bdfrbp_no_restore_check")
    src = (cell_dir("msr_bdfrbp_1") / "msr_bdfrbp_1.v").read_text()
    damaged = d / "msr_bdfrbp_1.v"
    damaged.write_text(re.sub(r"^\s*\$recovery \(negedge RESTORE.*\n", "", src, flags=re.M))
    problems, _ = sc.check_cell("msr_bdfrbp_1", vfile=damaged, libs=[], workdir=d)
    assert problems == ["msr_bdfrbp_1.v vs msr_bdfrbp_1.char.json: Liberty recovery check of RESTORE "
                        "against CLK has no specify timing check"]
