"""The characteriser against a library nobody here wrote (msr.char.kit_validation): the kit's cells from its
CDL at tt 1.20 V 25 C against the kit's typ Liberty, within the stated targets. One validate() run (tables,
leakage and the setup/hold search) serves every test of the module, on one xdist worker."""
import re

import pytest

from msr import unmet
from msr.char import kit_validation
from msr.common import BUILD, JOBS

pytestmark = pytest.mark.xdist_group("kit_validation")

# Entries compared: every entry of the kit's tables of the three cells that ours has (report/kit_validation.md);
# a run that compares fewer lost some, one that compares more counts one twice
ENTRIES = {"delay": 588, "transition": 588, "capacitance": 18, "leakage": 21, "setup_hold": 64,
           "min_pulse_width": 12}


def work(*name):
    d = BUILD.joinpath("tests", "kit_validation", *name)
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="module")
def res():
    return kit_validation.validate(JOBS, work=work("kitval"))


def test_kit_cells_within_validation_targets(res):
    """sg13g2_inv_1, nand2_1, dfrbp_1 from the kit's CDL at tt 1.20 V 25 C against the kit's typ
    Liberty: every quantity compared over enough entries; median and worst |deviation| of delay,
    transition, capacitance, leakage and min_pulse_width within msr.char.kit_validation.TARGETS."""
    for q, n in ENTRIES.items():
        assert res["overall"][q] is not None and res["overall"][q]["n"] == n, f"{q}: {res['overall'][q]}"
    bad = kit_validation.failures(res)
    assert not [bad[q] for q in kit_validation.TARGETS if q in bad], bad


@unmet.xfail("kitval_setup_hold")
def test_setup_hold_within_target(res):
    """sg13g2_dfrbp_1's setup/hold tables: median and worst |ours - kit| within SETUP_HOLD_TARGET_PS."""
    bad = kit_validation.failures(res)
    assert "setup_hold" not in bad, bad["setup_hold"]


@unmet.xfail("kitval_missing_entries")
def test_every_kit_entry_is_compared(res):
    """Every timing table, input capacitance and leakage state of the kit's three cells has its counterpart
    in ours (msr.char.kit_validation.compare_cell lists the others as missing)."""
    assert not res["missing"], f"{len(res['missing'])} kit entries not compared: " + "; ".join(res["missing"])


def _group(text, header, start=0):
    """(start, end) of the first Liberty group at or after `start` whose header line matches `header`."""
    m = re.compile(header, re.M).search(text, start)
    assert m, header
    depth, k = 0, text.index("{", m.start())
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return m.start(), k + 1
        k += 1


def _timing(text, cell, pin, related, timing_type):
    """(start, end) of one timing group of our kit-validation Liberty."""
    c0, c1 = _group(text, rf"^  cell \({cell}\) {{")
    p0, p1 = _group(text, rf"^    pin \({pin}\) {{", c0)
    k = p0
    while True:
        t0, t1 = _group(text, r"^      timing \(\) {", k)
        assert t1 <= p1, (pin, related, timing_type)
        if f'related_pin : "{related}";' in text[t0:t1] and f"timing_type : {timing_type};" in text[t0:t1]:
            return t0, t1
        k = t1


def _damaged(res, name, text):
    path = work("damaged") / f"{name}.lib"
    path.write_text(text)
    return kit_validation.compare(path)


def test_damaged_arc_removed_is_reported_missing(res):
    """A copy of the run's Liberty without sg13g2_dfrbp_1's CLK->Q arc: its four tables are reported missing."""
    text = open(res["lib"]).read()
    t0, t1 = _timing(text, "sg13g2_dfrbp_1", "Q", "CLK", "rising_edge")
    got = _damaged(res, "arc_removed", text[:t0] + text[t1:].lstrip("\n"))
    assert sorted(set(got["missing"]) - set(res["missing"])) == [
        f"sg13g2_dfrbp_1 Q CLK rising_edge {tab}"
        for tab in ("cell_fall", "cell_rise", "fall_transition", "rise_transition")]


def test_damaged_setup_shifted_fails_the_target(res):
    """A copy of the run's Liberty with one setup entry of sg13g2_dfrbp_1 moved 100 ps away from the kit's:
    failures() reports setup/hold outside its target, worst at that entry."""
    text = open(res["lib"]).read()
    where = "CLK->D setup_rising rise_constraint[0]"
    ours = kit_validation.parse_cells(res["lib"], ["sg13g2_dfrbp_1"])["sg13g2_dfrbp_1"]
    kit = kit_validation.parse_cells(kit_validation.KIT_LIB, ["sg13g2_dfrbp_1"])["sg13g2_dfrbp_1"]
    a, b = next((a, b) for w, a, b in kit_validation.compare_cell(ours, kit)[0]["setup_hold"] if w == where)
    t0, t1 = _timing(text, "sg13g2_dfrbp_1", "D", "CLK", "setup_rising")
    r0, _ = _group(text, r"^        rise_constraint \(", t0)
    m = re.compile(r'values \( \\\n\s*"([-\d.eE+]+)').search(text, r0)
    shifted = float(m.group(1)) + (0.1 if a >= b else -0.1)
    got = _damaged(res, "setup_shifted", text[:m.start(1)] + f"{shifted:.10g}" + text[m.end(1):])
    bad = kit_validation.failures(got)
    assert "setup_hold" in bad and bad["setup_hold"].endswith(f"at {where}"), bad
    assert got["overall"]["setup_hold"]["worst"] == pytest.approx(abs(a - b) * 1000 + 100, abs=0.01)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_damaged_pulse_width_fails_the_target(res, factor):
    """A copy of the run's Liberty with sg13g2_dfrbp_1's CLK high-pulse width at the 0.516 ns slew doubled
    or halved: failures() reports min_pulse_width outside its target, worst at that entry."""
    text = open(res["lib"]).read()
    t0, _ = _timing(text, "sg13g2_dfrbp_1", "CLK", "CLK", "min_pulse_width")
    r0, _ = _group(text, r"^        rise_constraint \(", t0)
    m = re.compile(r'values \( \\\n\s*"[-\d.eE+]+, ([-\d.eE+]+)').search(text, r0)
    got = _damaged(res, f"mpw_{factor}", text[:m.start(1)] + f"{float(m.group(1)) * factor:.10g}" + text[m.end(1):])
    bad = kit_validation.failures(got)
    assert "min_pulse_width" in bad and bad["min_pulse_width"].endswith("at CLK->CLK min_pulse_width rise_constraint[1]"), bad
    assert "min_pulse_width" not in kit_validation.failures(res)
