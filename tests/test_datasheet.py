"""Datasheets (msr.views.datasheet): committed equals regenerated, pictures made, Liberty numbers read right."""
import struct
import zlib

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from msr.views import datasheet as ds
from msr.views import lef
from msr.common import BUILD, KIT_STDCELL, cell_names

CELLS = cell_names()
KIT_LIBS = [KIT_STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
            KIT_STDCELL / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"]

TINY = """library (tiny_%(corner)s) {
  time_unit : "1ns" ; capacitive_load_unit (1,pf) ; leakage_power_unit : "1nW" ;
  nom_voltage : %(v)s ; nom_temperature : %(t)s ;
  lu_table_template (T2x2) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.05") ; index_2 ("0.001, 0.009") ; }
  cell (msr_cel2_1) {
    cell_leakage_power : 0.25 ;
    pin (A) { direction : input ; capacitance : 0.0021 ; }
    pin (B) { direction : input ; capacitance : 0.0022 ; }
    pin (Y) { direction : output ;
      timing () { related_pin : "A" ; timing_type : combinational ;
        cell_rise (T2x2) { values ("0.010, 0.030", "0.020, 0.040") ; }
        cell_fall (T2x2) { values ("0.010, 0.010", "0.010, 0.010") ; } }
      timing () { related_pin : "B" ; timing_type : combinational ;
        cell_rise (T2x2) { values ("0.010, 0.030", "0.020, 0.040") ; }
        cell_fall (T2x2) { values ("0.010, 0.010", "0.010, 0.010") ; } }
    }
  }
}
"""


def png_info(path):
    """(width, height, number of distinct bytes in the decompressed image data): a blank picture has 2."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", path
    w, h = struct.unpack(">II", data[16:24])
    pos, idat = 8, b""
    while pos < len(data):
        n, kind = struct.unpack(">I4s", data[pos:pos + 8])
        if kind == b"IDAT":
            idat += data[pos + 8:pos + 8 + n]
        pos += 12 + n
    return w, h, len(set(zlib.decompress(idat)))


@pytest.mark.parametrize("cell", CELLS)
def test_datasheet_committed_equals_regenerated_and_pictures_made(cell):
    committed = (ds.cell_dir(cell) / "datasheet.md")
    assert committed.exists(), f"{committed} missing: run python -m msr.views.datasheet {cell}"
    res = ds.build_pictures(cell)
    assert committed.read_text() == ds.datasheet_md(cell), "datasheet stale: run python -m msr.views.datasheet"
    for png in res:
        w, h, distinct = png_info(png)
        assert w >= 600 and h >= 300 and distinct > 2, (png, w, h, distinct)
    text = committed.read_text()
    assert f"../../build/{cell}/layout.png" in text and f"../../build/{cell}/symbol.png" in text
    assert len(text.splitlines()) < 60, "more than a page"


def test_area_ratio_uses_kit_peer_size():
    assert ds.kit_size("sg13g2_nand2_1") == (1920, 3780)
    assert ds.kit_size("sg13g2_inv_1") == (1440, 3780)
    text = ds.datasheet_md("msr_cel2_1", libs=[])
    _, _, width, _, _ = lef.read_layout("msr_cel2_1", lef.ensure_gds("msr_cel2_1"))
    assert f"ratio {width / 1920:.2f}" in text and "sg13g2_nand2_1" in text


def test_no_liberty_says_not_characterised():
    text = ds.datasheet_md("msr_stinv_1", libs=[])
    assert "| delay, input capacitance, leakage | not characterised | not characterised |" in text


def test_liberty_numbers_in_the_table():
    d = BUILD / "tests" / "datasheet"
    d.mkdir(parents=True, exist_ok=True)
    tt = d / "tiny_tt.lib"
    tt.write_text(TINY % {"corner": "tt", "v": "1.2", "t": "25"})
    text = ds.datasheet_md("msr_cel2_1", libs=[tt])
    # rise at (0.03 ns, 0.005 pF): bilinear over the 2x2 table = 0.025 ns; fall 0.010 ns
    assert "| delay A -> Y, rise / fall (ps) | 25.0 / 10.0 | not characterised |" in text
    assert "| input capacitance B (fF) | 2.20 | not characterised |" in text
    assert "| leakage, mean over states (pW) | 250.0 | not characterised |" in text


def test_interpolation_against_scipy_on_the_kit_table():
    lib = ds.parsed_lib(KIT_LIBS[0])
    cell = ds.lib_cell(lib, "sg13g2_inv_1")
    y = [p for p in cell.get_groups("pin") if ds._unq(p.args[0]) == "Y"][0]
    g = y.get_groups("timing")[0].get_groups("cell_rise")[0]
    tmpl = [t for t in lib.get_groups("lu_table_template") if ds._unq(t.args[0]) == ds._unq(g.args[0])][0]
    i1, i2 = ds._floats(tmpl["index_1"]), ds._floats(tmpl["index_2"])
    vals = np.array([ds._floats(r) for r in g["values"]])
    f = RegularGridInterpolator((i1, i2), vals)
    for s, c in [(0.03, 0.005), (0.2, 0.05), (1.0, 0.2), (i1[2], i2[3])]:
        assert ds.table_value(lib, g, s, c) == pytest.approx(float(f([s, c])[0]), rel=1e-12)


def test_kit_inverter_through_the_same_reader():
    """Both datasheet corners found by nom_voltage/nom_temperature in the kit's own Liberty."""
    ch = ds.characterisation("sg13g2_inv_1", libs=KIT_LIBS)
    tt, ss = ch["tt 1.20 V, 25 C"], ch["ss 1.08 V, 125 C"]
    assert tt["lib"] == KIT_LIBS[0].name and ss["lib"] == KIT_LIBS[1].name
    assert tt["cap"]["A"] == pytest.approx(2.86745)            # 0.00286745 pF in the kit typ file
    assert tt["leak"] == pytest.approx(63.0032)                # pW
    rise, fall = tt["delay"][("A", "Y")]                       # the kit typ tables at SLEW_NS, LOAD_PF
    assert (rise, fall) == pytest.approx((35.47463, 32.78663), rel=1e-6)
    assert ss["delay"][("A", "Y")][0] > rise                    # slow corner is slower


def test_two_supply_leakage_per_supply():
    """A cell on VDD and VDDAO: leakage per related_pg_pin beside the whole, mean over its states (1 nW unit), in
    one row."""
    text = ds.datasheet_md("msr_isolo_1", libs=[ds.ROOT / "tests" / "cases" / "tiny_two_supply.lib"])
    assert "| leakage, mean over states / from VDD / from VDDAO (pW) | 300.0 / 20.0 / 280.0 | not characterised |" in text


def test_bench_figures_quoted_from_the_reports():
    """Hold time and power-bench rows are the reports' own lines, not typed."""
    from msr.benches import hold
    text = ds.datasheet_md("msr_cel2_1", libs=[])
    for level, row in hold.read_report("msr_cel2_1").items():
        assert f"| {level} | " + " | ".join(row.values()) + " |" in text
    rows = [l for l in ds.power_md("msr_aobuf_1") if l.startswith("| typ_1p20V_25C")]
    assert rows and rows[0] in ds.POWER_REPORT.read_text()


def test_power_section_without_table_is_an_error():
    with pytest.raises(ds.BuildError, match="section msr_aobuf_1 has no table"):
        ds.power_md("msr_aobuf_1", ds.ROOT / "tests" / "cases" / "power_benches_no_table.md")
