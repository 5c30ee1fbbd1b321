"""Every cell routes when it is packed among kit cells under VDDAO stripes (msr.signoff.routing, issue 15 item 1).

Per cell: 16 instances (the 7 x phases against the Metal2 pitch, R0 and MX rows, one in each of 16 rows that
give each orientation all 8 phases against the horizontal tracks) abutted by kit cells, a VDDAO stripe on every
row (flow/msr_vddao.tcl), every pin on a net to another row, OpenROAD's pin access, global and detailed routing,
then the kit's DRC and LVS. Limits: 0 router violations, 0 DRC findings, the kit's LVS match line.
Just past them, through the same checks: the stripes on Metal2 with a kit cell whose pin lies in the VDDAO
band beside every instance (the router's shorts, and the LVS finds them), a routed layout with one Metal2
sliver below M2.a (the DRC finds it) and one with a Metal1 wire between the rails (the LVS finds it).
"""
import pytest

import klayout.db as db

from msr.common import JOBS, KIT_LEF, cell_dir, cell_names
from msr.signoff import routing

CELLS = cell_names()
CASE_ITERATIONS = 3     # detailed-router iterations of the Metal2-stripe case (the gate's runs: routing.DRT_ITERATIONS)


@pytest.fixture(scope="module")
def kit():
    return routing.lef_macros(KIT_LEF)


def plans(kit):
    types = routing.neighbour_types(kit)
    return {c: routing.plan(c, i, kit, routing.lef_macros(cell_dir(c) / f"{c}.lef"), types)
            for i, c in enumerate(CELLS)}


def shown(r):
    return routing.line(r) + f" (build/routing/rt_{r['cell']})"


@pytest.mark.parametrize("cell", CELLS)
def test_cell_routes_among_kit_cells(cell):
    r = routing.routed(cell, threads=JOBS)
    assert r["msr_instances"] == 2 * routing.PER_ORIENT
    assert r["router_violations"] == 0, shown(r)
    assert r["drc"] == 0, shown(r)
    assert r["lvs_ok"], shown(r)


def test_every_kit_cell_type_is_a_neighbour(kit):
    """Over the designs of all cells, every kit cell type abuts one."""
    seen = {t for p in plans(kit).values() for t in p["neighbours"]}
    assert set(kit) - seen == set()


def test_placements_cover_phases_orientations_and_rows(kit):
    """Each cell at every x phase in R0 and in MX, in rows at every phase against the horizontal tracks in R0 and
    in MX (issue 28: msr_ldfrbp_1's RETN shorted to the VDDAO track at row phases the test did not give), and every
    one of its pins on a net with a pin in another row."""
    for cell, p in plans(kit).items():
        ours = [(n, r, s) for n, m, r, s in p["insts"] if m == cell]
        seen = {(p["rows"][r], (s * routing.SITE_W) % 420) for _, r, s in ours}
        assert seen == {(o, 60 * k) for o in ("R0", "MX") for k in range(routing.X_PHASES)}, cell
        rows = {(p["rows"][r], routing.row_y(r) % routing.TRACK_Y) for _, r, _ in ours}
        assert rows == {(o, 60 * k) for o in ("R0", "MX") for k in range(routing.M1_PHASES)}, cell
        assert {r for _, r, _ in ours} == set(range(routing.ROWS)), cell      # one above another in every row
        row_of = {n: r for n, _, r, _ in p["insts"]}
        for name, ends in p["nets"]:
            rows = {row_of[i] for i, _ in ends}
            assert len(rows) > 1, f"{cell}: net {name} {ends} stays in its row"
        pins = {(i, t) for _, ends in p["nets"] for i, t in ends}
        for n, _, _ in ours:
            for pin in routing.lef_macros(cell_dir(cell) / f"{cell}.lef")[cell][1]:
                assert (n, pin) in pins, f"{cell}: {n}/{pin} on no net"


def test_metal2_stripe_over_a_band_pin_fails():
    """The stripes on Metal2 (as first drawn) with sg13g2_and2_1, whose A lies only in the VDDAO band,
    beside every msr_stinv_1: the router shorts its Via1 pads to the stripe and the kit's LVS finds the short.
    After all DRT_ITERATIONS 28 Metal2 shorts stayed (2026-12-17, 600 s on a CI core); no iteration clears a
    pin no Via1 can reach, so the case stops the router after CASE_ITERATIONS."""
    r = routing.route_cell("msr_stinv_1", forced="sg13g2_and2_1", threads=JOBS, layer="Metal2",
                           iterations=CASE_ITERATIONS)
    assert r["router_violations"] > 0 and any("Metal2" in k for k in r["router_by_kind"]), shown(r)
    assert not r["lvs_ok"], shown(r)


def damaged(name, box, layer):
    """msr_stinv_1's routed layout with one more shape."""
    work = routing.WORK / "rt_msr_stinv_1"
    bad = work / name / "rt_msr_stinv_1.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(work / "rt_msr_stinv_1.gds"))
    ly.cell("rt_msr_stinv_1").shapes(ly.layer(*layer)).insert(box)
    ly.write(str(bad))
    return bad


def test_narrow_metal2_fails_drc():
    """msr_stinv_1's routed design with one Metal2 sliver 0.10 um wide (M2.a 0.20) in the die margin: the kit's
    DRC, clean on the good layout, finds it."""
    r = routing.routed("msr_stinv_1", threads=JOBS)
    assert r["drc"] == 0, shown(r)
    bad = damaged("narrow", db.Box(1000, 500, 1100, 1500), (10, 0))
    d = routing.run_drc(bad, "rt_msr_stinv_1", bad.parent / "drc")
    assert d.total > 0 and "M2.a" in d.counts, d


def test_short_between_rails_fails_lvs():
    """msr_stinv_1's routed design with one Metal1 wire from the first row's VSS rail to its VDD rail, at the
    left die edge: the kit's LVS, which matches the good layout, does not."""
    r = routing.routed("msr_stinv_1", threads=JOBS)
    assert r["lvs_ok"], shown(r)
    y0 = routing.MARGIN
    bad = damaged("short", db.Box(0, y0, 160, y0 + routing.ROW_H), (8, 0))
    work = routing.WORK / "rt_msr_stinv_1"
    lvs = routing.run_lvs(bad, work / "rt_msr_stinv_1.cdl", "rt_msr_stinv_1", bad.parent / "lvs", mode="deep")
    assert not lvs.ok, lvs.line
