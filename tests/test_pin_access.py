"""Pin access as the block's router sees it (msr.signoff.pinaccess): OpenROAD finds a valid access pattern for
every cell at every placement phase, and every signal pin reaches the template's access band.
The sweep here is the lean one (QUICK_ROWS: 2 row offsets, one per row class); `make pin-access` runs all 8."""
import pytest

from msr.signoff import pinaccess
from msr.common import ROOT, cell_names

CASES = ROOT / "tests" / "cases" / "pin_access"
CELLS = cell_names()


@pytest.fixture(scope="module")
def band():
    lo, hi = pinaccess.access_band()
    assert (lo, hi) == (1115, 3205), "band differs from docs/template.md section 3"
    return lo, hi


def shown(problems):
    return f"{len(problems)} problems:\n" + "\n".join(problems[:10])


@pytest.mark.parametrize("cell", CELLS)
def test_access_pattern_at_every_placement(cell):
    """R0 and MX, 7 x phases against the Metal2 pitch, 2 row y offsets: zero instances without a
    valid access pattern (DRT-0085) and zero signal pins without an access point (DRT-0073)."""
    problems = pinaccess.access_problems(cell, rows=pinaccess.QUICK_ROWS)
    assert problems == [], shown(problems)


@pytest.mark.parametrize("cell", CELLS)
def test_signal_pins_reach_access_band(cell, band):
    assert pinaccess.lef_path(cell).exists(), f"{pinaccess.lef_path(cell)}: no LEF"
    problems = pinaccess.band_problems(cell, band)
    assert problems == [], shown(problems)


def test_stacked_clock_pins_are_caught():
    """msr_cgcel2_1 as first laid out: the same check finds DRT-0085 at a placement of the lean
    sweep (kept to that one placement to stay fast)."""
    bad = "msr_cgcel2_1__R0_x2_y3"
    problems = pinaccess.access_problems("msr_cgcel2_1", CASES / "msr_cgcel2_1_stacked_clk.lef",
                                         only={bad}, rows=pinaccess.QUICK_ROWS)
    assert problems == [f"{bad}: DRT-0085 no valid access pattern"], problems


def test_pin_below_band_is_caught(band):
    problems = pinaccess.band_problems("msr_stinv_1", band, CASES / "msr_stinv_1_low_y.lef")
    assert len(problems) == 1 and "pin Y" in problems[0] and "0.85 .. 1.11" in problems[0], problems


def test_covered_sleep_pin_is_caught():
    """msr_hdr_1 as first composed: SLEEP under the buffer's Metal2 lines has no access point
    (DRT-0073), caught at one placement of the lean sweep; the redrawn SLEEP column passes."""
    bad = "msr_hdr_1__R0_x0_y0"
    problems = pinaccess.access_problems("msr_hdr_1", CASES / "msr_hdr_1_sleep_blocked.lef",
                                         only={bad}, rows=pinaccess.QUICK_ROWS)
    assert problems == [f"{bad}/SLEEP: DRT-0073 no access point"], problems
