"""Power-gating benches (msr.benches.power): stated DC limits of the headers, the isolation
cell and the always-on buffer at typ 25 C, slow 125 C and slow at the hot point, the
daisy-chain inrush at typ 25 C, and two damaged header layouts caught by the same checks.
Every bench runs on the Magic-extracted netlist."""
import shutil

import pytest

from msr.signoff import damage, extract

from msr.views import lef
from msr.benches import power
from msr.common import BUILD, BuildError
from msr.corners import BENCH_CORNERS, BENCH_CHECKED

TYP = "typ_1p20V_25C"
HDR = power.HEADERS


def ron_bad(r, corner):
    """Drop at the rated current within power.DROP of VDDAO, i.e. R_on <= DROP x VDDAO / I_rated."""
    return power.DROP.judge(r["drop"], corner)


def delay_bad(d):
    return [m for m in (power.DELAY_RISE.judge(d["rise"] * 1e12), power.DELAY_FALL.judge(d["fall"] * 1e12)) if m]


@pytest.mark.parametrize("corner", BENCH_CHECKED)
@pytest.mark.parametrize("cell", HDR)
def test_header_on_resistance_and_leakage(cell, corner):
    r = power.header_dc(cell, corner, tag="test")
    assert not ron_bad(r, corner), f"{ron_bad(r, corner)}: R_on {r['ron']:.0f} ohm"
    power.LEAK.require(r["ileak"] * 1e12 / power.switch_width_um(cell), corner, cell)


@pytest.mark.parametrize("cell", HDR)
def test_sleep_out_delay(cell):
    d = power.header_delay(cell, TYP, tag="test")
    assert not delay_bad(d), delay_bad(d)


@pytest.mark.parametrize("cell", HDR)
def test_daisy_chain_inrush(cell):
    r = power.header_chain(cell, TYP, tag="test")
    power.INRUSH.require(r["ratio"], context=cell)
    power.WAKE.require(r["t90_daisy"] * 1e9, context=cell)


def _damaged(cell, name, edit):
    """The cell's layout damaged by edit(gds_in, gds_out) (msr.signoff.damage), extracted with Magic."""
    d = BUILD / "tests" / "power" / name / cell
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    edit(lef.ensure_gds(cell), d / f"{cell}.gds")
    return extract.extract(d / f"{cell}.gds", cell, d / "extract").path


@pytest.mark.parametrize("cell", HDR)
def test_swapped_sleep_pins_caught(cell):
    """The SLEEP and SLEEP_OUT pin labels exchanged: the SLEEP_OUT delay check fails."""
    path = _damaged(cell, "hdr_swapped",
                    lambda a, b: damage.swap_labels(a, b, "SLEEP", "SLEEP_OUT"))
    assert delay_bad(power.header_delay(cell, TYP, path, tag="swapped"))


@pytest.mark.parametrize("cell", HDR)
def test_cut_switch_source_caught(cell):
    """Every Via1 from the switch source bus to the VDDAO track removed: the on-resistance check fails."""
    path = _damaged(cell, "hdr_cut", damage.remove_switch_source_vias)
    assert ron_bad(power.header_dc(cell, TYP, path, tag="cut"), TYP)


@pytest.mark.parametrize("corner", BENCH_CHECKED)
def test_isolo_clamps_without_crowbar(corner):
    r = power.isolo(corner, tag="test")
    vdd = BENCH_CORNERS[corner].vdd
    power.CLAMP_LOW.require(r["x_max"] / vdd, context=corner)
    # the largest current over the A sweep (A at VDD/2 is one of its points): a current below A = 0's is no fault
    power.ISOLO_CURRENT.require(r["i_max"] / r["i_a0"], context=corner)


@pytest.mark.parametrize("corner", BENCH_CHECKED)
def test_aobuf_drives_with_vdd_off(corner):
    r = power.aobuf(corner, tag="test")
    vdd = BENCH_CORNERS[corner].vdd
    power.CLAMP_HIGH.require(r["x_high"] / vdd, context=corner)
    power.CLAMP_LOW.require(r["x_low"] / vdd, context=corner)
    power.AOBUF_TPD.require(r["tpd"] * 1e12, context=corner)


def test_bad_netlist_is_one_line_error(tmp_path):
    p = tmp_path / "msr_hdr_1.spice"
    p.write_text(".subckt msr_hdr_1 SLEEP_OUT SLEEP VDD VDDAO VSS FOO\n"
                 "M0 VDD SLEEP_OUT VDDAO VDDAO sg13_lv_pmos w=0.58u l=0.13u\n.ends\n")
    with pytest.raises(BuildError) as e:
        power.header_dc("msr_hdr_1", TYP, p, tag="bad")
    assert str(p) in str(e.value) and "FOO" in str(e.value) and "\n" not in str(e.value)
