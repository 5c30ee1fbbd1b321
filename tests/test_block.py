"""The power-gated block (block/, issue 9): one ORFS run and its sign-off per test session.

The fixture runs python -m msr.block.flow and msr.block.signoff once (xdist_group "block": make test
runs pytest with --dist loadgroup, so a single worker holds it) and every test asserts one measured
result of that run against its limit: kit DRC findings = 0, the kit LVS match line, setup and hold
slack >= 0 at typ, slow and fast, each with its own RC, and no pin past its max transition, capacitance or
fanout, with no unconstrained and no unannotated msr pin; the constraints applied at each corner and the
flow's own are the sign-off table's (msr/block/spec.py), and damaged copies of the SDC and exchanged RC
corners fail that comparison; check_power_grid
clean on VDDAO, VSS and VDD, the gate-level power-down simulation passing, every library cell whose
views exist in the routed netlist. Two tests run the same testbench on the RTL with every cell model,
the retention rivals included before their layout exists; damaged copies (an isolation model that
does not clamp, designs whose latch input floats too early or whose region is clocked as SLEEP changes) are
caught by the same checks.
"""
import json
import re

import pytest

from msr.block import cells, flow, limits, report, signoff, spec
from msr.common import ROOT, cell_dir

pytestmark = pytest.mark.xdist_group("block")


@pytest.fixture(scope="module")
def run():
    flow.run_flow()
    return signoff.signoff()


def test_kit_drc_clean(run):
    assert run["drc"]["count"] == 0, f"kit DRC: {run['drc']['by_rule']} ({run['drc']['report']})"


def test_kit_lvs_match(run):
    assert run["lvs"]["ok"], f"kit LVS: {run['lvs']['line']} ({run['lvs']['log']})"
    assert "PASS (netlists match)" in run["lvs"]["line"]


@pytest.mark.parametrize("corner", list(cells.SIGNOFF_CORNERS))
def test_sta_slack_and_constraints(run, corner):
    s = run[f"sta_{corner}"]
    limits.SETUP_SLACK.require(s["wns_ns"], s["corner"])
    limits.HOLD_SLACK.require(s["whs_ns"], s["corner"])
    limits.SLEW_SLACK.require(s["slew_slack_ns"], s["corner"])
    limits.CAP_SLACK.require(s["cap_slack_pf"], s["corner"])
    limits.FANOUT_SLACK.require(s["fanout_slack"], s["corner"])
    assert s["violations"] == {"slew": 0, "cap": 0, "fanout": 0}, s["violations"]
    assert s["msr_pins"] > 0
    assert s["unconstrained"] == [], f"{s['corner']}: msr pins without a constrained path: {s['unconstrained']}"
    assert s["unannotated"] == [], f"{s['corner']}: msr drivers without parasitics: {s['unannotated']}"


@pytest.mark.parametrize("corner", list(cells.SIGNOFF_CORNERS))
def test_signoff_conditions_are_the_tables(run, corner):
    """What each corner's STA applied (write_sdc), and the flow's own 6_final.sdc, against the sign-off table
    (msr/block/spec.py); the SPEF it read is its corner's RC."""
    s = run[f"sta_{corner}"]
    assert s["sdc"] == str(signoff.SDC)
    assert s["sdc_diff"] == [], f"{s['corner']}: constraints applied unlike the table: {s['sdc_diff']}"
    assert s["flow_sdc_diff"] == [], f"the flow's 6_final.sdc unlike the table: {s['flow_sdc_diff']}"
    r = run["rc"]["corners"][corner]
    assert r["rc"] == spec.RC[corner]
    assert s["spef"] == r["spef"], f"{corner} read {s['spef']}, its RC is {r['spef']}"


def test_rc_corners_bracket_the_nominal(run):
    """typ is the kit's nominal rules as they are; slow's R, ground C and coupling C lie above typ's and
    fast's below (msr.block.limits RC_SLOW / RC_FAST)."""
    rc = run["rc"]
    assert rc["corners"]["typ"]["factors"] == {}
    assert rc["corners"]["typ"]["totals"] == rc["kit"]["kit_nominal"]
    assert signoff.rc_failures(rc) == []


def test_flow_times_with_the_signed_off_sdc_and_corners(run):
    """The flow names block/msr_block.sdc, and each of its repairing steps read every sign-off corner's
    Liberty (the kit's and ours), not typ's alone."""
    assert set(run["flow"]["corners"]) == set(signoff.REPAIR_LOGS)
    assert signoff.flow_failures(run["flow"]) == []


@pytest.mark.parametrize("drop", ["slow", "fast"])
def test_flow_check_catches_a_corner_left_out(run, tmp_path, monkeypatch, drop):
    """The same check on copies of the flow's logs in which one repairing step read no Liberty of `drop`
    (as a flow without CORNERS reads typ's alone): it fails."""
    for name in signoff.REPAIR_LOGS:
        text = (flow.logs_dir() / name).read_text()
        if name == signoff.REPAIR_LOGS[-1]:
            text = re.sub(rf"^read_liberty -corner {drop} .*\n", "", text, flags=re.M)
        (tmp_path / name).write_text(text)
    monkeypatch.setattr(flow, "logs_dir", lambda: tmp_path)
    bad = signoff.check_flow()
    assert signoff.flow_failures(bad), f"{drop} left out of {signoff.REPAIR_LOGS[-1]}: the check passed"


# Damaged copies of block/msr_block.sdc: each must fail the comparison with the table (old text -> new)
SDC_DAMAGE = {
    "period one step longer": ("set clk_period 10.0\n", "set clk_period 10.0001\n"),
    "period one step shorter": ("set clk_period 10.0\n", "set clk_period 9.9999\n"),
    "late derate removed": ("set_timing_derate -late 1.05\n", ""),
    "early derate one step looser": ("set_timing_derate -early 0.95\n", "set_timing_derate -early 0.9501\n"),
    "late derate on cells only": ("set_timing_derate -late 1.05\n", "set_timing_derate -late -cell_delay 1.05\n"),
    "uncertainty one step less": ("set_clock_uncertainty 0.25 ", "set_clock_uncertainty 0.2499 "),
    "uncertainty for setup only": ("set_clock_uncertainty 0.25 ", "set_clock_uncertainty -setup 0.25 "),
    "max transition one step looser": ("set_max_transition 2.5074 ", "set_max_transition 2.5075 "),
    "max fanout one looser": ("set_max_fanout 8 ", "set_max_fanout 9 "),
    "max transition removed": ("set_max_transition 2.5074 [current_design]\n", ""),
    "a design-wide max capacitance added": ("set_max_fanout 8 ", "set_max_capacitance 0.2 [current_design]\nset_max_fanout 8 "),
    "output load one step less": ("set_load 0.006 ", "set_load 0.0059 "),
    "weaker input driver": ("sg13g2_buf_4", "sg13g2_buf_1"),
    "input delay 30 %": ("set_input_delay  [expr {0.2 ", "set_input_delay  [expr {0.3 "),
    "header chain given 4 periods": ("[expr {3 * $clk_period}]", "[expr {4 * $clk_period}]"),
    "RETN delay dropped": ("if {[llength $retn_pins]} { set_max_delay $clk_period -to $retn_pins }", ""),
    "the phase pins' exception for setup too": ("set_false_path -hold -through", "set_false_path -through"),
    "a false path added": ("set retn_pins", "set_false_path -from [get_ports rst_n]\nset retn_pins"),
}


@pytest.mark.parametrize("damage", SDC_DAMAGE)
def test_signoff_conditions_catch_a_damaged_sdc(run, tmp_path, damage):
    """The same sign-off STA (msr.block.signoff.check_sta) on a damaged copy of the SDC: the constraints it
    applied differ from the table."""
    old, new = SDC_DAMAGE[damage]
    text = signoff.SDC.read_text()
    assert text.count(old) == 1, old
    bad = tmp_path / "msr_block.sdc"
    bad.write_text(text.replace(old, new))
    s = signoff.check_sta("typ", sdc=bad, work=tmp_path)
    assert s["sdc_diff"], f"{damage}: the comparison with the table found nothing"


@pytest.mark.parametrize("rc", [{"slow": "min", "fast": "max"}, {"typ": "max", "slow": "nominal"},
                                {"typ": "min", "fast": "nominal"}, {"slow": "nominal"}, {"fast": "nominal"}],
                         ids=["slow-fast exchanged", "typ-slow exchanged", "typ-fast exchanged",
                              "slow with the nominal RC", "fast with the nominal RC"])
def test_rc_check_catches_wrong_corners(run, tmp_path, rc):
    """The same extraction and RC gates with the corners' RC exchanged or left nominal: they fail."""
    res = signoff.parasitics({**spec.RC, **rc}, out=tmp_path)
    assert signoff.rc_failures(res), f"{rc}: the RC gates passed"


def test_power_grid_every_supply(run):
    g = run["grid"]
    assert set(g["nets"]) == set(signoff.SUPPLIES)
    assert g["ok"], f"check_power_grid: {g['nets']} ({g['log']})"


def test_gate_level_power_down(run):
    g = run["gls"]
    assert g["ok"], f"{g['line']}: failed {g['failed']} ({g['log']})"
    assert g["checks"] == tb_checks(), f"{g['checks']} checks ran, the testbench makes {tb_checks()}"


def tb_checks():
    """The CHECK lines the testbench prints: each check() of power_cycle once per power_cycle call."""
    tb = (ROOT / "block" / "msr_block_tb.v").read_text()
    task = re.search(r"task power_cycle\b(.*?)endtask", tb, re.S).group(1)
    calls = len(re.findall(r"^\s*power_cycle\(", tb, re.M))
    return len(re.findall(r"\bcheck\(", task)) * calls


def test_testbench_check_count():
    assert tb_checks() == 24


def test_every_library_cell_in_the_block(run):
    """Every cell with its views is an instance of the routed netlist; a cell is left out only with its
    measured reason (a row of msr/unmet.py that names it, msr.block.cells.NOT_ROUTED)."""
    info = json.loads((flow.WORK / "cells.json").read_text())
    in_build, missing = info["in_build"], info["missing"]
    counts = report.cell_counts()
    absent = [c for c in in_build if counts.get(c, 0) == 0]
    assert absent == [], f"cells with views but not in the routed netlist: {absent}"
    assert set(in_build) | set(missing) == set(cells.LIBRARY)
    # the nine first cells are never optional
    assert not set(cells.LIBRARY[:9]) & set(missing), f"missing views: {missing}"
    assert set(missing) <= set(cells.NOT_ROUTED), f"missing views: {missing}"


def test_whole_library_routes_in_the_block(run):
    info = json.loads((flow.WORK / "cells.json").read_text())
    assert info["missing"] == {}, info["missing"]


def test_gls_catches_a_broken_clamp(run, tmp_path):
    """The gate-level checks can fail: with an isolation model that passes A through whatever ISO is,
    the same testbench reports the outputs unclamped."""
    from msr.block import gls
    from msr.common import ROOT
    bad = tmp_path / "msr_isolo_1.v"
    text = (ROOT / "cells" / "msr_isolo_1" / "msr_isolo_1.v").read_text()
    bad.write_text(re.sub(r"and \(X_fn, A, iso_n\);", "buf (X_fn, A);", text))
    assert bad.read_text() != text
    r = gls.simulate(signoff.in_build(), model_override={"msr_isolo_1": bad}, work=tmp_path)
    assert not r["ok"]
    assert any("clamped" in f for f in r["failed"]), r["failed"]


def test_sequence_with_every_retention_model():
    """The sequencer and the region on the RTL with every cell model that exists (the retention rivals
    before their layout and Liberty): each retention cell gives back its state after both power cycles."""
    from msr.block import gls
    r = gls.simulate_rtl()
    assert r["ok"], f"{r['line']}: failed {r['failed']} ({r['log']})"
    assert r["retention_checked"], "no retention cell model in cells/"


# Damaged copies of block/msr_block.v that the RTL sequence must fail: (old text, new text, failed check)
DESIGN_DAMAGE = {
    # msr_cgcel2_1 floats from ISO on instead of from SLEEP, while the retention latch on its output is still
    # transparent in the last gated clock pulse: the latch's state is lost (needs msr_cedlhq_1's model)
    "latch input floats from ISO": (".CLK(sleep), .CLKN(sleep_n));", ".CLK(iso), .CLKN(!iso));", "give back"),
    # the region's clock also runs in SAVE, so SLEEP rises as clk_g rises: the premise of msr_block.sdc's
    # hold exception through msr_cgcel2_1's phase pins fails
    "region clocked in SAVE": ("clk_en   <= next == RUN;", "clk_en   <= next == RUN || next == SAVE;",
                               "never as clk_g rises"),
}


@pytest.mark.parametrize("damage", DESIGN_DAMAGE)
def test_sequence_catches_a_damaged_design(tmp_path, damage):
    """The same RTL sequence on a damaged copy of the design fails the check that names the damage."""
    from msr.block import gls
    old, new, check = DESIGN_DAMAGE[damage]
    assert (cell_dir("msr_cedlhq_1") / "msr_cedlhq_1.v").exists(), "msr_cedlhq_1 has no model"
    text = (ROOT / "block" / "msr_block.v").read_text()
    assert text.count(old) == 1, old
    design = tmp_path / "msr_block.v"
    design.write_text(text.replace(old, new))
    r = gls.simulate_rtl(design, work=tmp_path)
    assert not r["ok"]
    assert any(check in f for f in r["failed"]), r["failed"]
