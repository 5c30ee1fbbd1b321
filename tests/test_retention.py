"""Power-down cycle of the retention flops (msr.benches.retention) at CI cost.

`make retention` runs every (value, corner) of msr.corners.BENCH_CORNERS for every row and
report/comparison.md lists each case. Here, on 2 cores: every temperature of the bench at the slow
corner (1.08 V: the weakest save/restore drivers against the keepers, and the slow corner at 125 C
and the hot point is where the leakage target and Liberty's slow corners sit), both stored values,
each flop; the kit's sg13g2_dfrbp_1 loses the state in the same sequence (the bench tells kept from
lost); the damaged copies of issue 7 item 9 fail the same check. The figures report/comparison.md gives for
these runs (the worse stored value, the worse Q edge) are this run's, each to its last printed digit."""
import functools
import math
import shutil

import pytest

from msr import unmet
from msr.benches import retention as ret
from msr.compare import C2Q_CORNERS, C2Q_MAX, FLOOR, LEAK_CORNER, LEAK_MAX, REPORT, figures, ratio_problem
from msr.common import BUILD, BuildError, ROOT
from msr.signoff import damage
from msr.corners import BENCH_CORNERS

FLOPS = ("msr_bdfrbp_1", "msr_ldfrbp_1")
PEER = "sg13g2_dfrbp_1"
SS = [c for c, k in BENCH_CORNERS.items() if k.section == "mos_ss"]
TYP = "typ_1p20V_25C"


@functools.lru_cache(maxsize=None)
def cycle(cell, corner, v):
    """One power-down cycle (msr.benches.retention.cycle), run once per worker: the tests that read the same
    cycle share one xdist group, so one run folder."""
    return ret.cycle(cell, corner, v, tag="test")


@pytest.mark.xdist_group("retention_cycles")
@pytest.mark.parametrize("v", (0, 1))
@pytest.mark.parametrize("corner", SS)
@pytest.mark.parametrize("cell", FLOPS)
def test_cycle_keeps_state(cell, corner, v):
    r = cycle(cell, corner, v)
    vdd = BENCH_CORNERS[corner].vdd
    assert r["kept"], f"{cell} {corner} v={v}: Q {r['q']:.3f} V, Q_N {r['qn']:.3f} V (VDD {vdd})"
    # the rail really went down: its floor is far below the level a CMOS latch on VDD needs
    FLOOR.require(r["floor_v"] / vdd, corner, f"{cell} v={v}")


# ---------------------------------------------------------------- report/comparison.md against these runs

@functools.lru_cache(maxsize=None)
def reported():
    """{(cell, corner): {column: text}} of report/comparison.md's table of every corner."""
    lines = REPORT.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("| cell | corner |"))
    cols = [c.strip() for c in lines[k].strip("|").split("|")]
    rows = [[x.strip() for x in l.strip("|").split("|")] for l in lines[k + 2:] if l.startswith("|")]
    return {(r[0], r[1]): dict(zip(cols, r)) for r in rows}


def agrees(text, value, unit, significant=None):
    """The report's figure `text` is `value` in `unit` to its last printed digit (3 significant digits where
    `significant`, else the decimals printed), and 1e-4 of it for the run-to-run noise of the extraction."""
    printed, x = float(text), value / unit
    last = math.floor(math.log10(abs(printed))) - significant + 1 if significant and printed else \
        -len(text.partition(".")[2])
    return abs(printed - x) <= 0.5 * 10 ** last * (1 + 1e-9) + 1e-4 * abs(x)


# figure of the power-down cycle: (report column, part of it, unit, significant digits printed)
CYCLE_FIGURES = {"leak_ao": ("VDDAO leak off pW", 0, 1e-12, 3), "floor_v": ("rail floor mV, us", 0, 1e-3, None),
                 "floor_s": ("rail floor mV, us", 1, 1e-6, None), "restore_s": ("restore ps", 0, 1e-12, None)}


@pytest.mark.xdist_group("retention_cycles")   # the cycles are test_cycle_keeps_state's
@pytest.mark.parametrize("corner", SS)
@pytest.mark.parametrize("cell", FLOPS)
def test_reported_cycle_figures_are_the_worse_stored_value(cell, corner):
    """report/comparison.md's VDDAO leakage off, rail floor and its time, restore time of the flops at every slow
    corner are the worse (larger) of this run's two stored values (msr_bdfrbp_1 at slow 1.08 V 125 C: about 420 pW
    for v = 1, 276 pW for v = 0), and so is msr.compare.figures on this run's results."""
    cyc = [cycle(cell, corner, v) for v in (0, 1)]
    f = figures({("cycle", cell, corner, v): c for v, c in enumerate(cyc)}, cell, corner)
    row = reported()[(cell, corner)]
    bad = []
    for key, (col, part, unit, sig) in CYCLE_FIGURES.items():
        text = row[col].split(",")[part].strip()
        worse = max(c[key] for c in cyc)
        fig = f["restore" if key == "restore_s" else key]
        if not (agrees(text, worse, unit, sig) and agrees(text, fig, unit, sig)):
            bad.append(f"{key}: reported {text}, this run {[c[key] / unit for c in cyc]}, figures() {fig / unit}")
    assert not bad, bad


@pytest.mark.xdist_group("retention_cycles")
@pytest.mark.parametrize("v", (0, 1))
def test_kit_flop_loses_state(v):
    """The same sequence on sg13g2_dfrbp_1 (no retention): the check that passes the rivals fails."""
    assert not cycle(PEER, TYP, v)["kept"]


@pytest.mark.parametrize("v", (0, 1))
def test_save_restore_swapped_caught(v):
    """SAVE and RESTORE exchanged on the balloon flop's instance: the cycle loses the state."""
    assert not ret.cycle("msr_bdfrbp_1", TYP, v, tag="swapped", swap=("SAVE", "RESTORE"))["kept"]


@pytest.mark.parametrize("cell", FLOPS)
def test_shadow_latch_cut_from_vddao_caught(cell):
    """The shadow latch's track Via1 to its PMOS sources removed (msr.signoff.damage.remove_track_via, every
    via of the always-on part's source stubs), extracted with Magic: the cycle loses the state. Needs the
    cell's layout (the LVS half of this damage is in the sign-off tests)."""
    assert ret.has_layout(cell), f"{cell} has no layout source (cells/{cell}/layout.json and {cell}_raw*.py)"
    from msr.signoff import extract
    from msr.views import lef
    d = BUILD / "tests" / "retention" / "track_via" / cell
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    assert damage.remove_track_via(lef.ensure_gds(cell), d / f"{cell}.gds", "source", every=True) >= 1
    path = extract.extract(d / f"{cell}.gds", cell, d / "extract").path
    assert not all(ret.cycle(cell, TYP, v, tag="track_via", netlist=path)["kept"] for v in (0, 1))


def test_missing_pin_is_one_line_error():
    p = ROOT / "tests" / "cases" / "retention_no_restore.spice"
    with pytest.raises(BuildError) as e:
        ret.cycle("msr_bdfrbp_1", TYP, 0, tag="bad", netlist=p)
    msg = str(e.value)
    assert str(p) in msg and "RESTORE" in msg and "\n" not in msg


# ---------------------------------------------------------------- targets against sg13g2_dfrbp_1 (issue 7)

@functools.lru_cache(maxsize=None)
def normal(cell, corner):
    """The normal-operation bench (msr.benches.retention.normal), run once per worker."""
    return ret.normal(cell, corner, tag="target")


def clock_to_q(cell, corner):
    """The worse of clock-to-Q rise and fall (s) from the normal-operation bench, as report/comparison.md."""
    n = normal(cell, corner)
    return max(n["c2q_rise"], n["c2q_fall"])


@pytest.mark.xdist_group("retention_c2q")     # the peer's runs once, in one run folder
@pytest.mark.parametrize("cell", [pytest.param(c, marks=unmet.xfail(f"c2q_{c[4:-2]}")) for c in FLOPS])
def test_clock_to_q_against_dfrbp(cell):
    probs = [ratio_problem(f"{cell} clock-to-Q {cn}", clock_to_q(cell, cn), clock_to_q(PEER, cn), C2Q_MAX)
             for cn in C2Q_CORNERS]
    assert not any(probs), [p for p in probs if p]


@functools.lru_cache(maxsize=None)
def leakage(cell):
    """(VDDAO leakage with VDD off, worse stored value; whole leakage powered, mean of both) in W at
    LEAK_CORNER from the cycle bench, as report/comparison.md."""
    cyc = [cycle(cell, LEAK_CORNER, v) for v in (0, 1)]
    return max(c["leak_ao"] for c in cyc), sum(c["leak_on"] for c in cyc) / 2


@pytest.mark.xdist_group("retention_cycles")   # the flops' cycles at LEAK_CORNER are test_cycle_keeps_state's
@pytest.mark.parametrize("cell", [pytest.param(c, marks=unmet.xfail("leak_ldfrbp")) if c == "msr_ldfrbp_1" else c
                                  for c in FLOPS])
def test_vddao_leakage_off_against_dfrbp(cell):
    p = ratio_problem(f"{cell} VDDAO leakage off, {LEAK_CORNER}", leakage(cell)[0], leakage(PEER)[1], LEAK_MAX)
    assert p is None, p


@pytest.mark.xdist_group("retention_c2q")     # the runs of test_clock_to_q_against_dfrbp
@pytest.mark.parametrize("corner", C2Q_CORNERS)
@pytest.mark.parametrize("cell", FLOPS + (PEER,))
def test_reported_clock_to_q_is_the_worse_edge(cell, corner):
    """report/comparison.md's clock-to-Q is the worse (larger) of this run's rising and falling Q edges."""
    n = normal(cell, corner)
    text = reported()[(cell, corner)]["clk-to-Q ps"]
    assert agrees(text, clock_to_q(cell, corner), 1e-12), (text, n["c2q_rise"] * 1e12, n["c2q_fall"] * 1e12)


@pytest.mark.parametrize("limit", (C2Q_MAX, LEAK_MAX))
def test_ratio_gate_just_past_its_limit(limit):
    """The check of both targets: a figure 1 % past the limit is refused, 1 % inside it passes."""
    assert ratio_problem("past", limit * 1.01, 1.0, limit) is not None
    assert ratio_problem("inside", limit * 0.99, 1.0, limit) is None
