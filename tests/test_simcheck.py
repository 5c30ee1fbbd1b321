"""Leaf-cell schematics against their Verilog models (msr.signoff.simcheck) and the netlist reader."""
import re

import pytest

from msr import netlist

from msr.signoff import simcheck
from msr.common import BUILD, CELLS, BuildError, cell_dir, run

LEAF = ["msr_cel2_1", "msr_cgcel2_1", "msr_stinv_1"]
CASES = CELLS.parent / "tests" / "cases"


def work(name):
    # Each test its own directory: tests may run in parallel under pytest-xdist.
    return BUILD / "tests" / "simcheck" / name


@pytest.mark.parametrize("cell", LEAF)
def test_schematic_passes_both_corners(cell):
    res = simcheck.simcheck(cell, kind="schematic", workdir=work(cell))
    assert set(res.corners) == {"tt", "ss"}
    assert res.ok, res.problems()


def test_schmitt_hysteresis_meets_limit():
    res = simcheck.simcheck("msr_stinv_1", kind="schematic", workdir=work("stinv_hyst"))
    fs = res.corners
    for f in fs.values():
        assert f["vth_plus_v"] - f["vth_minus_v"] == pytest.approx(f["hysteresis_v"], abs=1e-3)
    bad = (simcheck.HYST.judge_all({c: f["hysteresis_v"] for c, f in fs.items()})
           + simcheck.VTH_PLUS.judge_all({c: f["vth_plus_v"] / f["vdd"] for c, f in fs.items()})
           + simcheck.VTH_MINUS.judge_all({c: f["vth_minus_v"] / f["vdd"] for c, f in fs.items()}))
    assert not bad, bad


def test_swapped_inputs_are_caught():
    """msr_cgcel2_1 with the gates of A and CLK exchanged must fail the same check."""
    src = (CELLS / "msr_cgcel2_1" / "msr_cgcel2_1.spice").read_text()
    swap = {"A": "CLK", "CLK": "A"}

    def fix(line):
        t = line.split()
        if t and t[0][0] in "Mm" and t[2] in swap:
            t[2] = swap[t[2]]
            return " ".join(t)
        return line
    bad = "\n".join(fix(l) for l in src.splitlines()) + "\n"
    assert bad != src
    d = work("cgcel2_swapped")
    d.mkdir(parents=True, exist_ok=True)
    (d / "msr_cgcel2_1.spice").write_text(bad)
    res = simcheck.simcheck("msr_cgcel2_1", d / "msr_cgcel2_1.spice", kind="damaged", workdir=d)
    assert not res.ok
    for corner in ("tt", "ss"):
        assert res.corners[corner]["mismatches"], corner


def test_missing_subckt_is_one_line_error(tmp_path):
    p = tmp_path / "empty.spice"
    p.write_text("* nothing here\n.subckt other Y A VDD VSS\n.ends\n")
    with pytest.raises(BuildError) as e:
        netlist.ports(p, "msr_cel2_1")
    msg = str(e.value)
    assert "\n" not in msg and str(p) in msg and "msr_cel2_1" in msg


def test_missing_extracted_netlist_is_clear(tmp_path):
    with pytest.raises(BuildError, match="no extracted netlist"):
        simcheck.simcheck("msr_cel2_1", tmp_path / "absent.pex.spice", workdir=tmp_path)


def test_unknown_device_is_error():
    p = CASES / "netlist_unknown_device.spice"
    with pytest.raises(BuildError, match=re.escape(str(p)) + ".*unknown device"):
        netlist.read_subckt(p, "msr_cel2_1")


def test_extracted_form_is_read(tmp_path):
    p = CASES / "netlist_extracted_like.spice"
    assert netlist.ports(p, "msr_cel2_1") == ["VDD", "VSS", "a", "b", "y"]
    netlist.write_ngspice(p, "msr_cel2_1", tmp_path / "out.spice")
    lines = (tmp_path / "out.spice").read_text().splitlines()
    xs = [l for l in lines if l.startswith("X")]
    assert len(xs) == 4 and all(l.split()[5] in netlist.MOS_MODELS for l in xs)
    assert any(l.startswith("XM2 y b net2 VSS sg13_lv_nmos") for l in xs)
    assert "ad=0.2p" in xs[0]   # continuation line joined
    assert "C0 y VSS 0.31f" in lines and "R0 y y2 12.5" in lines


def test_extracted_form_simulates(tmp_path):
    """Port order differs from the schematic's: the bench must connect by name."""
    res = simcheck.simcheck("msr_cel2_1", CASES / "netlist_extracted_like.spice",
                            kind="case", workdir=tmp_path, corners=("tt",))
    assert res.ok, res.problems()


@pytest.mark.parametrize("cell", LEAF)
def test_verilog_compiles_without_warnings(cell, tmp_path):
    log = tmp_path / "iverilog.log"
    p = run(["iverilog", "-g2012", "-Wall", "-o", tmp_path / "a.vvp", cell_dir(cell) / f"{cell}.v"], log)
    assert p.returncode == 0 and log.read_text() == ""
