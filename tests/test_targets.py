"""Area targets against the kit peers (msr.report.AREA_MAX) and the header's switch width per area
(msr.benches.power.SWITCH_W_PER_AREA_MIN), measured on the committed LEFs; a figure not yet met is a row
of msr/unmet.py, and its test reads the row. Each gate has a LEF copy just past its limit (1 %) that the same
check must refuse and one just inside that it must pass."""
import re

import pytest

from msr import unmet
from msr.benches import power
from msr.common import BUILD, cell_dir
from msr.report import AREA_MAX, AREA_NET, PEERS, area_problem, area_ratio, island_apart, kit_width

UNMET_AREA = {"msr_bdfrbp_1": "area_bdfrbp", "msr_ldfrbp_1": "area_ldfrbp", "msr_cedlhq_1": "area_cedlhq",
              "msr_aobuf_1": "area_aobuf", "msr_isolo_1": "area_isolo"}
HEADER = "msr_hdr_4"


def lef_with_width(cell, width, name):
    """A copy of the cell's LEF whose SIZE gives `width` um (build/tests/targets/)."""
    text = (cell_dir(cell) / f"{cell}.lef").read_text()
    new = re.sub(rf"(MACRO {cell}\b.*?SIZE )[\d.]+( BY)", rf"\g<1>{width:.4f}\g<2>", text, count=1, flags=re.S)
    assert new != text
    d = BUILD / "tests" / "targets"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{cell}_{name}.lef"
    path.write_text(new)
    return path


@pytest.mark.parametrize("cell", [pytest.param(c, marks=unmet.xfail(UNMET_AREA[c])) if c in UNMET_AREA else c
                                  for c in AREA_MAX])
def test_area_against_the_kit_peer(cell):
    assert area_problem(cell) is None, area_problem(cell)


@pytest.mark.parametrize("cell", list(AREA_MAX))
def test_area_gate_just_past_its_limit(cell):
    """The same check on LEF copies 1 % past the limit (refused) and 1 % inside it (passed)."""
    net = island_apart(cell) if cell in AREA_NET else 0
    width = {k: AREA_MAX[cell] * f * kit_width(PEERS[cell]) + net for k, f in (("past", 1.01), ("inside", 0.99))}
    past, inside = (lef_with_width(cell, width[k], k) for k in ("past", "inside"))
    assert area_ratio(cell, past) == pytest.approx(AREA_MAX[cell] * 1.01, rel=1e-3)
    assert area_problem(cell, past) is not None
    assert area_problem(cell, inside) is None


@unmet.xfail("hdr4_width_per_area")
def test_header_switch_width_per_area():
    r = power.width_per_area(HEADER)
    assert r >= power.SWITCH_W_PER_AREA_MIN, f"{HEADER}: {r:.3f} um/um2 < {power.SWITCH_W_PER_AREA_MIN}"


def test_width_per_area_gate_just_past_its_limit():
    """LEF copies whose area puts the switch width 1 % below (refused) and 1 % above (passed) the limit."""
    from msr.report import ROW_H_UM
    w = power.switch_width_um(HEADER)
    at_limit = w / power.SWITCH_W_PER_AREA_MIN / ROW_H_UM
    below = power.width_per_area(HEADER, lef_with_width(HEADER, at_limit * 1.01, "past"))
    above = power.width_per_area(HEADER, lef_with_width(HEADER, at_limit * 0.99, "inside"))
    assert below < power.SWITCH_W_PER_AREA_MIN <= above
