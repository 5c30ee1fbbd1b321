"""Hold time of the C-elements (msr.benches.hold) on the extracted netlists: msr_cel2s_1's keeper holds Y
for the whole bench window at the worst-leakage corners (slow and fast at the hot point), both levels and
every hold state; the same check fails on msr_cel2_1, whose Y is held only on its own capacitance; and a
keeper too strong for the stacks (a damaged copy) is caught because the bench flips Y before it holds it.
Issue 25's case (tests/fixtures/c-celhold.md): msr_cel2_1 held low with B moved loses Y by charge sharing within
nanoseconds at every corner of the case; the bench finds it, agrees with an independent fixed-step deck
(tests/cases/cel_hold_fixed_step.sp), and report/cel_hold.md's row says so."""
import re

import numpy as np
import pytest

from msr.benches import deck, hold
from msr.common import ROOT, BuildError, build_dir
from msr.corners import BENCH_CORNERS

CASE = ROOT / "tests" / "fixtures" / "c-celhold.md"
FIXED_STEP = ROOT / "tests" / "cases" / "cel_hold_fixed_step.sp"
FIXED_STEP_PS = 0.5         # the independent deck's one maximum step (the bench: hold.FINE_PS, then a grid)
AGREE = 0.02                # bench against the independent deck, relative


def case_corners():
    """The corners of the case's table ("typ 1.20 V 25 C" -> typ_1p20V_25C)."""
    out = []
    for m in re.finditer(r"^\| (typ|slow|fast) (\d\.\d\d) V (-?\d+) C \|", CASE.read_text(), re.M):
        t = int(m[3])
        out.append(f"{m[1]}_{m[2].replace('.', 'p')}V_{'m' if t < 0 else ''}{abs(t)}C")
    return out


def case_limits():
    """(shortest, longest) hold time in seconds that the case accepts for its state."""
    m = re.search(r"lost within ([\d.]+) \.\. ([\d.]+) ns", CASE.read_text())
    return float(m[1]) * 1e-9, float(m[2]) * 1e-9


def within_case(s):
    lo, hi = case_limits()
    return lo <= s <= hi


def agrees(s, ref):
    return abs(s / ref - 1) <= AGREE


def fixed_step_hold(corner):
    """The case's hold time from the independent deck (seconds after the hold edge); a deck whose .meas finds
    no crossing prints no number, which deck.run refuses."""
    c = BENCH_CORNERS[corner]
    work = build_dir("benches", "hold", "test_fixed", corner)
    path = deck.netlist_of("msr_cel2_1")
    net, ports = deck.prepare("msr_cel2_1", work, path)
    x_dut = deck.instance("dut", "msr_cel2_1", ports, {"Y": "y", "A": "a", "B": "b", "VDD": "vdd", "VSS": "vss"}, path)
    found = deck.run(work, "fixed_step", FIXED_STEP, SECTION=c.section, TEMP=c.temp, NETLIST=net, VDD=c.vdd,
                     X_DUT=x_dut, STEP=f"{FIXED_STEP_PS}p", STOP=f"{hold.T_HOLD_NS + 2 * case_limits()[1] * 1e9:g}n",
                     LIMIT=f"{hold.HOLD_FRACTION * c.vdd:g}")
    return found["tlost"] - hold.T_HOLD_NS * 1e-9


def shortest_hold(cell, corner):
    """Shortest hold time (s) over both levels and every hold state; inf = the whole window."""
    return min(hold.hold_case(cell, corner, level, state, tag="test")
               for level in hold.LEVELS for state in hold.hold_states(cell, level))


@pytest.mark.parametrize("corner", hold.HOT)
def test_static_c_element_holds_the_window(corner):
    s = shortest_hold("msr_cel2s_1", corner)
    assert s == float("inf"), f"msr_cel2s_1 lost Y after {hold.fmt_s(s)} (window {hold.WINDOW_US} us)"


@pytest.mark.parametrize("corner", hold.HOT)
def test_dynamic_c_element_fails_the_same_check(corner):
    s = shortest_hold("msr_cel2_1", corner)
    assert s < hold.WINDOW_US * 1e-6, "msr_cel2_1 held the whole window: the check cannot fail"


def test_report_without_table_is_an_error():
    with pytest.raises(BuildError, match="no hold-time table"):
        hold.read_report("msr_cel2_1", ROOT / "tests" / "cases" / "cel_hold_no_table.md")


@pytest.mark.parametrize("level", hold.LEVELS)
def test_keeper_too_strong_is_caught(level):
    """The bench flips Y before it holds it: a keeper as strong as the stacks (tests/cases) cannot be
    written, which the same run reports (at the slow hot point, where the stacks are weakest)."""
    bad = ROOT / "tests" / "cases" / "msr_cel2s_1_strong_keeper.spice"
    with pytest.raises(BuildError, match=f"did not write Y {level}"):
        hold.hold_case("msr_cel2s_1", f"slow_1p08V_{hold.HOT_C}C", level, "A!=B (A moved)", path=bad, tag="test_bad")


def test_case_names_corners_and_limits():
    assert len(case_corners()) == 7 and set(case_corners()) <= set(BENCH_CORNERS)
    assert case_limits() == (0.5e-9, 5e-9)


@pytest.mark.parametrize("corner", case_corners())
def test_held_low_b_moved_is_lost_by_charge_sharing(corner):
    """Issue 25: the bench reports the state lost within the case's limits, within AGREE of the independent
    fixed-step deck, and report/cel_hold.md's msr_cel2_1 low row gives the bench's figure (both states' shortest)."""
    s = hold.hold_case("msr_cel2_1", corner, "low", "A!=B (B moved)", tag="test")
    assert within_case(s), f"held low, B moved, {corner}: {hold.fmt_s(s)}, case limits {case_limits()}"
    ref = fixed_step_hold(corner)
    assert agrees(s, ref), f"{corner}: bench {s * 1e9:.3f} ns, fixed {FIXED_STEP_PS} ps step {ref * 1e9:.3f} ns"
    shortest = min(s, hold.hold_case("msr_cel2_1", corner, "low", "A!=B (A moved)", tag="test"))
    written = hold.fmt_s(shortest)
    assert hold.read_report("msr_cel2_1")["low"][corner] == written


def test_report_low_row_within_case_everywhere():
    """The case: msr_cel2_1's low row of report/cel_hold.md is below its limit at every corner of the table."""
    row = hold.read_report("msr_cel2_1")["low"]
    assert set(row) == set(BENCH_CORNERS)
    outside = [c for c, text in row.items() if not within_case(hold.parse_s(text))]
    assert not outside, f"msr_cel2_1 low row outside {case_limits()} at {outside}"


@pytest.mark.parametrize("s, ok", [(0.5e-9, True), (0.499e-9, False), (5e-9, True), (5.01e-9, False),
                                   (float("inf"), False), (hold.parse_s("14.1 us"), False),
                                   (hold.parse_s("> 1000 us"), False), (hold.parse_s("1.34 ns"), True)])
def test_case_limits_just_past(s, ok):
    assert within_case(s) is ok


@pytest.mark.parametrize("ratio, ok", [(1 + AGREE - 1e-4, True), (1 + AGREE + 1e-3, False),
                                       (1 - AGREE + 1e-4, True), (1 - AGREE - 1e-3, False),
                                       (2, False), (0.5, False), (float("inf"), False)])
def test_agreement_just_past(ratio, ok):
    assert agrees(1.34e-9 * ratio, 1.34e-9) is ok


def test_time_grid_bounds_the_step():
    """The run's breakpoints: FINE_PS apart through the hold edge, then RESOLUTION of the time since it,
    to the window's end."""
    g = hold.time_grid(hold.WINDOW_US * 1e-6)
    t0 = hold.T_HOLD_NS * 1e-9
    gaps = [(b - a, a) for a, b in zip([0.0] + g, g)]
    assert all(d <= max(hold.FINE_PS * 1e-12, hold.RESOLUTION * (a - t0)) * (1 + 1e-9) for d, a in gaps)
    assert g[-1] >= t0 + hold.WINDOW_US * 1e-6 and g[-2] < t0 + hold.WINDOW_US * 1e-6


def _run_file(tmp_path, t, y):
    path = tmp_path / "y.txt"
    np.savetxt(path, np.column_stack([t, y]))
    return path


@pytest.mark.parametrize("cut", ["none", "ends_early", "coarse"])
def test_a_run_reads_lost_held_or_refused(tmp_path, cut):
    """hold._lost on a run of Y held low at 1.2 V rising through 10 % of VDD 1.34 ns after the hold edge: on the
    bench's grid it reads the crossing; a run that ends before the window's end, or whose samples are wider
    than the grid at the crossing, is refused, never read as held."""
    window = 1e-6
    t = np.array([0.0] + hold.time_grid(window))
    t0, t_x = hold.T_HOLD_NS * 1e-9, hold.T_HOLD_NS * 1e-9 + 1.34e-9
    y = np.clip((t - t0) / (t_x - t0), 0, None) * 0.12
    if cut == "none":
        assert abs(hold._lost(_run_file(tmp_path, t, y), "x", "low", 1.2, t[-1]) / 1.34e-9 - 1) < 1e-6
        assert hold._lost(_run_file(tmp_path, t, 0 * y), "x", "low", 1.2, t[-1]) == float("inf")
    elif cut == "ends_early":
        keep = t <= t0 + window / 2
        with pytest.raises(BuildError, match="before the window's end"):
            hold._lost(_run_file(tmp_path, t[keep], 0 * y[keep]), "x", "low", 1.2, t[-1])
    else:
        keep = (t < t0) | (np.arange(len(t)) % 3 == 0)
        with pytest.raises(BuildError, match="wider than the time grid"):
            hold._lost(_run_file(tmp_path, t[keep], y[keep]), "x", "low", 1.2, t[-1])
