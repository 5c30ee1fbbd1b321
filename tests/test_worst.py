"""Every worst, least or greatest value of msr/ that is judged (against a limit), reported (report/*.md,
cells/*/datasheet.md) or written to Liberty, pinned (issue 30): each test calls the real function on unequal
inputs, the worse one first and then last, and asserts that the worse one is picked, so that a min and a max
changing places, or one of the values dropped, fails it. No simulation: synthetic results, waveforms and
files, or the function's simulating neighbours replaced by monkeypatch."""
import numpy as np
import pytest

from msr import compare
from msr.benches import deck, hold, power, pulse_filter as pf, retention as ret, strike as st, strike_report as sr
from msr.char import characterise, kit_validation, liberty, model
from msr.common import cell_dir
from msr.corners import BENCH_CORNERS, LIB_CORNERS, TYP

ORDERS = ("worse_first", "worse_last")


def ordered(worse, better, order):
    """The two values with the worse one first or last."""
    return (worse, better) if order == "worse_first" else (better, worse)


# ---------------------------------------------------------------- report/comparison.md (msr.compare.figures)

CELL, CORNER = "msr_bdfrbp_1", "slow_1p08V_125C"
CYCLE = {"kept": True, "netlist": "extracted", "leak_ao": 300e-12, "leak_on": 3e-9, "floor_v": 0.008,
         "floor_s": 12e-6, "restore_s": 1.1e-9}


def _res(cycles=(CYCLE, CYCLE), normal=None, **per_value):
    """A results dict as msr.benches.retention.load_results gives it, for CELL at CORNER; per_value:
    {kind: (value for v/d0 = 0, value for 1)} (setup, hold, save)."""
    res = {("cycle", CELL, CORNER, v): c for v, c in enumerate(cycles)}
    res[("normal", CELL, CORNER, 0)] = normal or {"c2q_rise": 400e-12, "c2q_fall": 400e-12, "cap_d": 2e-15,
                                                  "cap_clk": 5e-15}
    for kind, vals in per_value.items():
        res.update({(kind, CELL, CORNER, v): x for v, x in enumerate(vals)})
    return res


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("key, figure, worse, better", [
    ("leak_ao", "leak_ao", 423.9e-12, 278.4e-12),      # VDDAO leakage off: the worse stored value leaks more
    ("floor_v", "floor_v", 0.012, 0.007),               # rail floor: the higher floor is the rail less off
    ("floor_s", "floor_s", 14e-6, 11e-6),               # time to reach the floor: the longer
    ("restore_s", "restore", 1.2e-9, 0.0),              # restore edge to Q: the slower stored value
])
def test_figures_cycle_worse_stored_value(key, figure, worse, better, order):
    cyc = [dict(CYCLE, **{key: x}) for x in ordered(worse, better, order)]
    assert compare.figures(_res(cyc), CELL, CORNER)[figure] == worse


@pytest.mark.parametrize("order", ORDERS)
def test_figures_clock_to_q_worse_edge(order):
    rise, fall = ordered(456e-12, 298e-12, order)
    n = {"c2q_rise": rise, "c2q_fall": fall, "cap_d": 2e-15, "cap_clk": 5e-15}
    assert compare.figures(_res(normal=n), CELL, CORNER)["c2q"] == 456e-12


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("kind, worse, better", [
    ("setup", 281e-12, 150e-12),        # the later data edge a capture needs
    ("hold", -6e-12, -53e-12),          # negative holds: the larger (less negative) one, not the larger magnitude
    ("save", 289e-12, 0.0),             # the longer save
])
def test_figures_worse_data_value(kind, worse, better, order):
    f = compare.figures(_res(**{kind: ordered(worse, better, order)}), CELL, CORNER)
    assert f[kind] == worse


@pytest.mark.parametrize("order", ORDERS)
def test_leakage_target_row_uses_the_worse_stored_value(order):
    """The judged row of report/comparison.md: VDDAO leakage off / the peer's whole leakage against LEAK_MAX.
    The better stored value alone would pass (278 / 1500 < 0.25), the worse one does not (424 / 1500 > 0.25)."""
    peer = "sg13g2_dfrbp_1"
    cyc = [dict(CYCLE, leak_ao=x) for x in ordered(423.9e-12, 278.4e-12, order)]
    res = _res(cyc)
    res.update({("cycle", peer, compare.LEAK_CORNER, v): dict(CYCLE, kept=False, leak_on=1500e-12) for v in (0, 1)})
    row = next(l for l in compare.targets(res, [CELL]) if "VDDAO leak off" in l)
    assert "| 424 pW | 1500 pW | 0.283 |" in row, row


# ---------------------------------------------------------------- msr.benches.retention: settling times

@pytest.mark.parametrize("order", ORDERS)
def test_settle_is_the_last_entry_into_the_band(order):
    """restore_s and floor_s (msr.benches.retention._settle): the time until the wave enters the band for good,
    after its last excursion, whichever excursion is the longer."""
    t = np.linspace(0, 10e-9, 10001)
    y = np.zeros_like(t)
    # two excursions out of the band, the longer one (the worse a first-exit pick would take) first or last
    spans = [(1e-9, 4e-9), (6e-9, 6.5e-9)] if order == "worse_first" else [(1e-9, 1.5e-9), (5e-9, 8e-9)]
    for a0, a1 in spans:
        y[(t >= a0) & (t < a1)] = 1.0
    b1 = spans[-1][1]
    assert ret._settle(t, y, 0.0, 0.1, 0.0, 10e-9) == pytest.approx(b1, abs=2e-12)


# ---------------------------------------------------------------- report/strikes.md: pulse filtering, Qcrit, pairs

@pytest.mark.parametrize("order", ORDERS)
def test_filtered_width_is_the_narrower_polarity(order, monkeypatch):
    """measure(): the latch filters the narrower of its two polarities; SPFA (judged against SPFA_TARGET) of it."""
    pos, neg = ordered(70.0, 90.0, order)
    monkeypatch.setattr(pf, "filtered_width", lambda cell, path, corner, p: {"positive": pos, "negative": neg}[p])
    monkeypatch.setattr(pf, "d_to_q", lambda cell, path, corner: (100.0, 120.0))
    m = pf.measure("msr_cedlhq_1", "x.spice", TYP)
    assert m["width"] == 70.0 and m["spfa"] == pytest.approx(70.0 / 110.0)
    assert pf.spfa_problem(m) is not None          # 90 / 110 = 81.8 % would pass the 72.5 % target


@pytest.mark.parametrize("polarity", pf.POLARITIES)
def test_pulse_reaches_q_by_its_extreme(polarity, monkeypatch):
    """reaches(): a pulse reaches Q when Q's extreme in its window (the maximum from rest 0, the minimum from
    rest 1) crosses VDD/2. The fake bench gives each window's Q between its rest and its excursion."""
    vdd = LIB_CORNERS[TYP].vdd
    rest = pf.POLARITIES[polarity] * vdd
    away = 1 if rest == 0 else -1
    extreme = [rest + away * r * vdd for r in (0.1, 0.45, 0.7, 1.0)]    # Q's farthest point from its rest, per pulse

    def run(cell, path, corner, name, src, meas, tstop):
        out = {}
        for m in meas:                        # "meas tran x<k> <max|min> v(q) from=... to=..."
            w = m.split()
            lo, hi = sorted((rest, extreme[int(w[2][1:])]))
            out[w[2]] = {"max": hi, "min": lo}[w[3]]
        return out
    monkeypatch.setattr(pf, "_run", run)
    assert pf.reaches("msr_cedlhq_1", "x.spice", TYP, polarity, [10, 30, 50, 70]) == [False, False, True, True]


@pytest.mark.parametrize("order", ORDERS)
def test_spfa_target_row_names_the_lowest_corner(order):
    cell = "msr_cedlhq_1"
    rows = [{"cell": cell, "corner": c, "spfa": s, "width": w, "delay": 100.0}
            for c, s, w in ordered(("typ_1p20V_150C", 0.61, 61.0), ("typ_1p20V_m40C", 0.83, 83.0), order)]
    data = {"sources": {cell: "extracted"}, "filter": rows,
            "pairs": [{"cell": cell, "a": "x", "b": "y", "corner": "typ_1p20V_25C", "mode": "hold", "d": 0,
                       "q": st.PAIR_MIN_FC, "ok": True}]}
    line = next(l for l in sr.targets(data) if l.startswith("- SPFA"))
    assert ": 61.0% .. 83.0% over the corners (lowest tt 150 C: 61 ps filtered" in line, line


@pytest.mark.parametrize("order", ORDERS)
def test_pair_table_gives_the_smallest_failing_charge(order):
    cell = "msr_cedlhq_1"
    a, b = st.LATCHES[cell].pairs[0]
    key = {"cell": cell, "a": a, "b": b, "mode": "hold"}
    fails = [dict(key, corner=c, d=0, q=q, ok=False)
             for c, q in ordered(("typ_1p20V_25C", st.PAIR_MIN_FC), ("typ_1p20V_125C", st.QMAX_FC), order)]
    data = {"sources": {cell: "extracted"}, "spacing": {}, "qcrit": [], "filter": [],
            "latched": [{"cell": cell, "corner": c, "mode": "hold", "d": 0, "ok": True}
                        for c in ("typ_1p20V_25C", "typ_1p20V_125C")],
            "pairs": fails + [dict(key, corner="typ_1p20V_25C", d=0, q=st.QMAX_FC, ok=False)]}
    row = next(l for l in sr.render(data).splitlines() if l.startswith(f"| {cell} | {a}/{b} |"))
    assert f"| fails at {st.PAIR_MIN_FC} fC: tt 25 C D=0 |" in row, row


@pytest.mark.parametrize("threshold", (3.4, 287.6))
def test_qcrit_is_the_least_charge_that_upsets(threshold, monkeypatch):
    """Case.qcrit: the bisection ends on the smallest charge that upsets (to Q_RES_FC), low or high in the sweep;
    inf where QMAX_FC does not upset."""
    case = object.__new__(st.Case)
    monkeypatch.setattr(st.Case, "drainable", lambda self, n: True)
    monkeypatch.setattr(st.Case, "upsets", lambda self, strikes, batch=st.BATCH:
                        [n == "X" and q >= threshold for (n, q), in strikes])
    q = case.qcrit(("X", "Y"))
    assert threshold <= q["X"] <= threshold + st.Q_RES_FC and q["Y"] == float("inf")


@pytest.mark.parametrize("order", ORDERS)
def test_strike_lands_on_the_largest_drain(order):
    """NodeMap.drain (report/strikes.md: "the one of largest diffusion area"): of the net's drains and sources of
    the struck polarity, the sub-node of the largest diffusion."""
    from types import SimpleNamespace as NS
    from msr.benches import nodemap
    big = ("M1", "sg13_lv_nmos", {"d": "n1_big", "g": "a", "s": "vss", "b": "vss"}, {"ad": 0.5e-12, "as": 0.2e-12})
    small = ("M2", "sg13_lv_nmos", {"d": "n1_small", "g": "b", "s": "vss", "b": "vss"}, {"ad": 0.3e-12, "as": 0.2e-12})
    pmos = ("M3", "sg13_lv_pmos", {"d": "n1_p", "g": "b", "s": "vdd", "b": "vdd"}, {"ad": 0.9e-12, "as": 0.9e-12})
    ex = NS(devices=[pmos, *ordered(big, small, order)],
            net_of={"n1_big": "n1", "n1_small": "n1", "n1_p": "n1", "vss": "vss", "vdd": "vdd", "a": "a", "b": "b"})
    nm = nodemap.NodeMap("extracted", "x.spice", ex, {"N1": "n1"})
    assert nm.drain("n1", "n") == "n1_big" and nm.drain("n1", "p") == "n1_p"


@pytest.mark.parametrize("order", ORDERS)
def test_recovered_judges_the_worst_node(order):
    """A strike is recovered only when every probed node is back: one node off its level is an upset."""
    vdd = 1.2
    nodes = dict(zip(("A", "B"), ordered((1.2, 0.9), (0.0, 0.05), order)))    # (before, after): A is 0.3 V off
    assert not st.recovered(nodes, vdd)
    assert st.recovered({n: (b, b) for n, (b, _) in nodes.items()}, vdd)


# ---------------------------------------------------------------- report/cel_hold.md (msr.benches.hold)

@pytest.mark.parametrize("order", ORDERS)
def test_hold_time_is_the_shortest_state(order):
    key = ("msr_cel2_1", "slow_1p08V_150C", "low")
    states = ordered(("A!=B (B moved)", 1.3e-9), ("A!=B (A moved)", float("inf")), order)
    ht = hold.hold_times({(*key, s): t for s, t in states})
    assert ht[key] == (1.3e-9, "A!=B (B moved)")


def _hold_wave(tmp_path, t, y):
    p = tmp_path / "y.txt"
    np.savetxt(p, np.column_stack([t, y]))
    return p


def test_hold_loss_is_the_first_crossing(tmp_path):
    """_lost: Y held high, below the limit first 2 ns after the hold edge, back, then lost for good at 8 ns:
    the hold time is the first crossing."""
    t0, vdd = hold.T_HOLD_NS * 1e-9, 1.2
    t = np.arange(0, t0 + 10e-9, 1e-12)
    y = np.full_like(t, vdd)
    y[(t >= t0 + 2e-9) & (t < t0 + 3e-9)] = 0.5
    y[t >= t0 + 8e-9] = 0.5
    s = hold._lost(_hold_wave(tmp_path, t, y), "msr_cel2_1", "high", vdd, t[-1])
    assert s == pytest.approx(2e-9, abs=2e-12)


@pytest.mark.parametrize("lost_at, spacing", [(50e-12, 1e-12), (100e-9, 0.9e-9)])
def test_hold_grid_check_allows_the_larger_step(tmp_path, lost_at, spacing):
    """_lost's check of the sample spacing: the grid allows the larger of FINE_PS and RESOLUTION of the time
    since the hold edge (FINE_PS near the edge, 1 % later); a crossing on samples that far apart is measured."""
    t0, vdd = hold.T_HOLD_NS * 1e-9, 1.2
    t = np.append(np.linspace(0, t0 + lost_at - spacing, 2001), t0 + lost_at)    # the last two: `spacing` apart
    y = np.where(t < t0 + lost_at, vdd, 0.0)
    s = hold._lost(_hold_wave(tmp_path, t, y), "msr_cel2_1", "high", vdd, t[-1])
    assert s == pytest.approx(lost_at - 0.9 * spacing, rel=1e-6)     # 10 % of the way down the last step


# ---------------------------------------------------------------- report/kit_validation.md (its worst entry)

@pytest.mark.parametrize("absolute", (False, True))
@pytest.mark.parametrize("order", ORDERS)
def test_kit_validation_worst_entry(order, absolute):
    entries = list(ordered(("a->Y rise cell_rise[3]", 1.10, 1.0), ("b->Y fall cell_fall[0]", 0.97, 1.0), order))
    s = kit_validation.stats(entries, absolute=absolute)
    assert s["worst_at"] == "a->Y rise cell_rise[3]"
    assert s["worst"] == pytest.approx(100.0 if absolute else 0.10)
    assert (s["worst_ours"], s["worst_kit"]) == (1.10, 1.0)


# ---------------------------------------------------------------- Liberty (msr.char.characterise, msr.char.liberty)

def _cell(name="msr_bdfrbp_1"):
    return model.load_cell(name, cell_dir(name) / f"{name}.spice")


@pytest.mark.parametrize("order", ORDERS)
def test_constraint_entry_is_the_worse_data_polarity(order):
    """constraint_data: each table point the larger of the check's cases (msr_bdfrbp_1's RESTORE recovery has
    one case per value Q ends at)."""
    from msr.char import sim
    cell = _cell()
    k = next(i for i, s in enumerate(cell.desc["constraints"]) if s["pin"] == "RESTORE")
    cases = sim.constraint_cases(cell, model, cell.desc["constraints"][k])
    assert len(cases) == 2 and cases[0][:2] == cases[1][:2]
    n = len(sim.CONSTRAINT_SLEWS_NS)
    worse = [[0.1 + 0.01 * (i + j) for j in range(n)] for i in range(n)]
    better = [[-0.2 + 0.01 * (i + j) for j in range(n)] for i in range(n)]
    results = {("constraint", k, c, i, j): {"value": tab[i][j]}
               for c, tab in enumerate(ordered(worse, better, order)) for i in range(n) for j in range(n)}
    tables = characterise.constraint_data(cell, results)[k]
    assert tables["recovery"][cases[0][1]] == worse


@pytest.mark.parametrize("order", ORDERS)
def test_liberty_capacitance_range_and_limits(order):
    cell = _cell()
    rise = [0.0021, 0.0025, 0.0019] if order == "worse_first" else [0.0019, 0.0025, 0.0021]
    data = {"caps": {"D": {"rise": rise, "fall": list(reversed(rise))}}}
    text = "\n".join(liberty._input_pin(cell, data, "D", "VDD", "VSS"))
    assert "rise_capacitance_range (0.0019, 0.0025);" in text and "fall_capacitance_range (0.0019, 0.0025);" in text
    assert f"max_transition : {liberty.fmt(max(liberty.SLEWS_NS))};" in text
    out = "\n".join(liberty._output_pin(cell, {"arcs": []}, "Q", "VDD", "VSS"))
    assert f"min_capacitance : {liberty.fmt(min(liberty.LOADS_PF))};" in out
    assert f"max_capacitance : {liberty.fmt(max(liberty.LOADS_PF))};" in out
    head = liberty.library_text("x", LIB_CORNERS[TYP], [])
    assert f"default_max_capacitance : {liberty.fmt(max(liberty.LOADS_PF))};" in head
    assert f"default_max_transition : {liberty.fmt(max(liberty.SLEWS_NS))};" in head


@pytest.mark.parametrize("order", ORDERS)
def test_liberty_within_takes_the_larger_magnitude(order):
    """liberty.within (liberty.compare, sample.compare): the tolerance is REL of the larger of the two values."""
    a, b = ordered(-1001.0005, -1000.0, order)
    assert liberty.within(a, b)
    assert not liberty.within(a, b * (1 - 2 * liberty.REL))


@pytest.mark.parametrize("order", ORDERS)
def test_liberty_compare_tolerance_of_the_larger_value(order, tmp_path):
    """liberty.compare: equal when |a - b| <= REL * max(|a|, |b|) + ABS, either file the larger."""
    a, b = ordered(1001.0005, 1000.0, order)
    files = []
    for k, v in enumerate((a, b)):
        files.append(tmp_path / f"{k}.lib")
        files[-1].write_text(f"library (x) {{\n  cell (c) {{\n    area : {v};\n  }}\n}}\n")
    assert liberty.compare(*files) is None
    files[1].write_text(f"library (x) {{\n  cell (c) {{\n    area : {b * (1 - 2 * liberty.REL)};\n  }}\n}}\n")
    assert liberty.compare(*files) is not None


# ---------------------------------------------------------------- cells/*/datasheet.md: a pin pair's delay

LIB_HEAD = """library (x) {{
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (c) {{
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (Y) {{
      direction : output;
{timings}
    }}
  }}
}}
"""
TIMING = """      timing () {{
        related_pin : "A";
        timing_type : {kind};
        cell_rise (scalar) {{ values ("{rise}"); }}
        cell_fall (scalar) {{ values ("{fall}"); }}
      }}"""


@pytest.mark.parametrize("order", ORDERS)
def test_datasheet_delay_is_the_worse_timing_group(order, tmp_path):
    """characterisation(): two timing groups of one pin pair (A -> Y): each edge's delay the larger of the two."""
    from msr.views import datasheet
    groups = ordered(TIMING.format(kind="combinational_rise", rise=0.30, fall=0.20),
                     TIMING.format(kind="combinational_fall", rise=0.10, fall=0.25), order)
    lib = tmp_path / f"{order}.lib"
    lib.write_text(LIB_HEAD.format(timings="\n".join(groups)))
    tt = datasheet.characterisation("c", libs=[lib])[datasheet.CORNERS[0][0]]
    assert tt["delay"][("A", "Y")] == pytest.approx((300.0, 250.0))


# ---------------------------------------------------------------- sign-off geometry (judged against limits)

@pytest.mark.parametrize("order", ORDERS)
def test_edge_keepout_judges_the_nearer_edge(order, monkeypatch):
    """abut.edge_problems: a Metal1 shape's gap is its distance to the nearer cell edge, left or right."""
    import klayout.db as db
    from msr.layout.finish import RAIL_HALF
    from msr.signoff import abut
    from msr.views import lef
    width, y0 = 5000, RAIL_HALF + 200
    near, far = (db.Box(50, y0, 400, y0 + 300), db.Box(4650, y0, 4950, y0 + 300))
    m1 = db.Region()
    for b in ordered(near, far, order):
        m1.insert(b)
    monkeypatch.setattr(lef, "read_layout", lambda cell, gds: (None, None, width, {}, {"Metal1": m1}))
    monkeypatch.setattr(abut, "edge_keepout", lambda: 100)
    probs = abut.edge_problems("c", gds="x.gds")
    assert len(probs) == 2 and all("0.05 um from the cell edge" in p for p in probs), probs


@pytest.mark.parametrize("order", ORDERS)
def test_min_pad_half_is_the_smallest_via_pad(order, tmp_path, monkeypatch):
    """lef.min_pad_half: the smallest half side of the router's Via1 / Via2 landing pads in the kit's tech LEF."""
    import msr.common
    from msr.views import lef
    vias = ordered(("Via1_YS", "Metal1", (-0.1, -0.145, 0.1, 0.145)), ("Via2_XY", "Metal2", (-0.15, -0.15, 0.15, 0.15)),
                   order)
    text = "".join(f"Via {n} DEFAULT\n  LAYER {m} ;\n    RECT {' '.join(map(str, r))} ;\nEND {n}\n" for n, m, r in vias)
    tech = tmp_path / "tech.lef"
    tech.write_text(text)
    monkeypatch.setattr(msr.common, "KIT_TECH_LEF", tech)
    assert lef.min_pad_half() == 100


@pytest.mark.parametrize("order", ORDERS)
def test_node_spacing_is_the_closest_diffusions(order, tmp_path, monkeypatch):
    """spacing.pair_spacing (report/strikes.md): the smallest distance between any diffusion of a and any of b."""
    import klayout.db as db
    from msr.benches import spacing
    b_boxes = list(ordered(db.Box(1500, 0, 1800, 300), db.Box(5000, 0, 5300, 300), order))
    monkeypatch.setattr(spacing, "diffusions", lambda lvsdb, cell: ({"A": [db.Box(0, 0, 1000, 300)], "B": b_boxes}, 0.001))
    (tmp_path / "c.lvsdb").write_text("")
    assert spacing.pair_spacing("c", [("a", "b")], tmp_path / "c.lvsdb") == {("a", "b"): 0.5}


class _Deck:
    """The deck as check_value asks it: one rule of 0.16 um, not exact."""
    def name(self, rule):
        return "M1.a"

    def has(self, rule):
        return True

    def value(self, rule):
        return 0.16

    def exact(self, rule):
        return False


class _Ruled(int):
    def __new__(cls, nm, rule, extra_um):
        v = super().__new__(cls, nm)
        v.rule, v.extra_um = rule, extra_um
        return v


def test_tech_check_needs_the_rule_plus_its_margin():
    """techcheck.check_value: a value with a margin on purpose is judged against the deck plus that margin
    (the greater of the margin and 0), so 170 nm against 160 + 20 is below."""
    from msr.tech import techcheck
    assert techcheck.check_value("x", _Ruled(170, "M1_a", 0.02), _Deck()).verdict == techcheck.BELOW
    assert techcheck.check_value("x", _Ruled(180, "M1_a", 0.02), _Deck()).verdict == techcheck.OK


@pytest.mark.parametrize("order", ORDERS)
def test_em_wiring_takes_the_narrowest_and_the_most_vias(order, tmp_path):
    """em.switch_wiring (judged against the header's rated current, tests/test_signoff.py): the source bus is
    the Metal1 shape on p-contacts with the most Via1 on the track, its width the height of its widest piece;
    the drain columns' and the track's narrowest widths."""
    import klayout.db as db
    from msr.signoff import em
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("c")
    L = {k: ly.layer(*v) for k, v in dict(activ=em.ACTIV, cont=em.CONT, m1=em.METAL1, via1=em.VIA1, psd=em.PSD,
                                          m2=em.METAL2).items()}
    first = order == "worse_first"
    for k in ("activ", "psd"):      # two boxes each: a layer of one shape reads empty through em._regions
        for b in (db.Box(-3000, -1000, 5000, 4000), db.Box(4000, -1000, 9000, 4000)):
            top.shapes(L[k]).insert(b)
    # the bus: a 3 um bar 0.4 um high with a 0.2 um wide, 0.7 um high stub above or below it, two track vias
    top.shapes(L["m1"]).insert(db.Box(0, 400, 3000, 800))
    top.shapes(L["m1"]).insert(db.Box(0, 800, 200, 1500) if first else db.Box(0, -300, 200, 400))
    for x in (500, 1500):
        top.shapes(L["via1"]).insert(db.Box(x, em.TRACK_Y - 95, x + 190, em.TRACK_Y + 95))
    top.shapes(L["cont"]).insert(db.Box(2000, 500, 2160, 660))
    # a smaller shape on p-contacts with one track via, left or right of the bus
    dx = -2000 if first else 4000
    top.shapes(L["m1"]).insert(db.Box(dx, 400, dx + 600, 800))
    top.shapes(L["via1"]).insert(db.Box(dx + 200, em.TRACK_Y - 95, dx + 390, em.TRACK_Y + 95))
    top.shapes(L["cont"]).insert(db.Box(dx + 400, 500, dx + 560, 660))
    # drain columns into the rail, 0.3 and 0.5 um wide, in either order
    for x, w in ((4000, 300), (5000, 500)) if first else ((4000, 500), (5000, 300)):
        top.shapes(L["m1"]).insert(db.Box(x, 1700, x + w, em.RAIL_BOT + 300))
        top.shapes(L["cont"]).insert(db.Box(x + 70, 1800, x + 230, 1960))
    # the Metal2 track, in two pieces 0.42 and 0.3 um high
    for x, h in ((-2500, 420), (3500, 300)) if first else ((-2500, 300), (3500, 420)):
        top.shapes(L["m2"]).insert(db.Box(x, em.TRACK_Y - h // 2, x + 5500, em.TRACK_Y + h - h // 2))
    gds = tmp_path / "c.gds"
    ly.write(str(gds))
    w = em.switch_wiring(gds)
    assert (w["vias"], w["bus_um"], w["drain_cols"], w["drain_um"], w["track_um"]) == (2, 0.4, 2, 0.3, 0.3), w


@pytest.mark.parametrize("order", ORDERS)
def test_track_sweep_minima_are_the_fewest_blocked(order):
    """kitpins.minima (the sweep docs/template.md quotes: "none at 0.93 .. 1.045"): the runs of track positions
    with the fewest blocked pins, at the start of the sweep or at its end."""
    from msr.block import kitpins
    counts = [0, 0, 2, 6, 6, 1] if order == "worse_first" else [1, 6, 6, 2, 0, 0]
    rows = [(460 + k * kitpins.STEP, n, n) for k, n in enumerate(counts)]
    best, runs = kitpins.minima(rows)
    k = counts.index(0)
    assert (best, runs) == (0, [(460 + k * kitpins.STEP, 460 + (k + 1) * kitpins.STEP)])


@pytest.mark.parametrize("order", ORDERS)
def test_track_sweep_text_names_the_range_and_the_fewest(order, monkeypatch):
    """kitpins.report_sweep: the swept range (its lowest and highest track position) and the fewest blocked pins
    by the LEF and by OpenROAD's access points, the fewest at the start of the sweep or at its end."""
    from msr.block import kitpins
    los = [460 + k * kitpins.STEP for k in range(6)]
    geo = dict(zip(los, [0, 0, 2, 6, 6, 1] if order == "worse_first" else [1, 6, 6, 2, 0, 0]))
    rtr = dict(zip(los, [1, 3, 3, 3, 3, 2] if order == "worse_first" else [2, 3, 3, 3, 3, 1]))
    rows = [(lo, n, n) for lo, n in geo.items()]
    monkeypatch.setattr(kitpins, "sweep", lambda pad: rows)
    monkeypatch.setattr(kitpins, "router_blocked", lambda lo, hi, table: {f"c{i}": {"A": []} for i in range(rtr[lo])})
    text = kitpins.report_sweep(table={("c", "A"): {("R0", 0): [1]}})
    assert f"steps from {kitpins.um(460)} to {kitpins.um(485)}" in text
    a = 460 if order == "worse_first" else 480
    assert f"fewest blocked pins (pad y): 0, track bottom at {kitpins.um(a)} .. {kitpins.um(a + 5)}" in text
    r = 460 if order == "worse_first" else 485
    assert f"placements): 1, track bottom at {kitpins.um(r)} .. {kitpins.um(r)}" in text, text


# ---------------------------------------------------------------- report/block.md: the wall time

@pytest.mark.parametrize("order", ORDERS)
def test_block_wall_time_counts_the_longest_signoff_check(order, tmp_path, monkeypatch):
    import json
    from msr.block import cells, report
    so = {"drc": {"count": 0}, "lvs": {"line": "match"}, "grid": {"nets": {"VDD": "OK"}},
          "gls": {"line": "pass", "checks": 1, "retention_checked": []}, "rtl": {"line": "pass", "retention_checked": []}}
    so.update({f"sta_{k}": {"corner": k, "wns_ns": 1.0, "whs_ns": 0.1, "msr_pins": 1, "unconstrained": [],
                            "unannotated": [], "slew_slack_ns": 1.0, "cap_slack_pf": 0.1, "fanout_slack": 1,
                            "sdc_diff": [], "flow_sdc_diff": []} for k in cells.SIGNOFF_CORNERS})
    secs = [10] * len(so)
    secs[0], secs[-1] = ordered(700, 50, order)          # the longest check first or last
    for r, s in zip(so.values(), secs):
        r["seconds"] = s
    tot = {"R": 1.0, "Cg": 1.0, "Cc": 1.0}
    so["rc"] = {"seconds": 5, "kit": {"kit_nominal": tot},    # the parasitics, before the checks: added
                "corners": {k: {"rc": "nominal", "factors": {}, "totals": tot} for k in cells.SIGNOFF_CORNERS}}
    for name, data in (("cells.json", {"stripes": 2, "missing": {}}), ("times.json", {"floorplan": 100, "route": 200}),
                       ("signoff.json", so)):
        (tmp_path / name).write_text(json.dumps(data))
    monkeypatch.setattr(report, "WORK", tmp_path)
    monkeypatch.setattr(report, "cell_counts", lambda: {})
    monkeypatch.setattr(report, "area_util", lambda: (1000.0, 50.0, 500.0))
    monkeypatch.setattr(report, "detail_route_seconds", lambda: 60)
    line = next(l for l in report.render().splitlines() if l.startswith("| total, wall"))
    assert line.endswith("| 1005 |"), line


# ---------------------------------------------------------------- least values found by search (reported)

@pytest.mark.parametrize("threshold", (12.0, 487.0))
def test_filtered_width_is_the_widest_pulse_short_of_q(threshold, monkeypatch):
    """filtered_width: the widest pulse that does not reach Q, below the first coarse and fine width that does."""
    monkeypatch.setattr(pf, "reaches", lambda cell, path, corner, polarity, widths, tag="coarse":
                        [w >= threshold for w in widths])
    assert pf.filtered_width("c", "x.spice", TYP, "positive") == threshold - pf.RES_PS


@pytest.mark.parametrize("by_pushout", (False, True))
@pytest.mark.parametrize("threshold", (-2.1, 1.7))
def test_setup_hold_is_the_least_passing_margin(threshold, by_pushout, monkeypatch):
    """retention.constraint (report/comparison.md's setup and hold): the smallest margin (to the bisection's
    resolution) where Q captures with clock-to-Q within sim.PUSHOUT of its long-margin value."""
    from msr.char import sim

    def trial(cell, corner, check, d0, x_ns, tag="good"):
        ok = x_ns >= threshold
        return (True, 100e-12 if ok else 200e-12) if by_pushout else (ok, 100e-12)
    monkeypatch.setattr(ret, "constraint_trial", trial)
    x = ret.constraint(CELL, TYP, "setup", 0) * 1e9
    assert threshold <= x <= threshold + (sim.X_HI - sim.X_LO) / 2 ** sim.BISECT


@pytest.mark.parametrize("threshold", (0.013, 1.61))
def test_save_time_is_the_least_save_that_keeps(threshold, monkeypatch):
    monkeypatch.setattr(ret, "cycle", lambda cell, corner, v, short=False, save_ns=ret.SAVE_NS, **kw:
                        {"kept": save_ns >= threshold})
    s = ret.save_time(CELL, TYP, 0) * 1e9
    assert threshold <= s <= threshold + ret.SAVE_NS / 2 ** ret.BISECT


class _PulseBench:
    """A bench for clockpins.pulse_point: the output takes the pulse's value, 0.1 ns after the pulse's trailing
    edge, when the pulse is at least `threshold` ns wide (50 % to 50 %)."""
    def __init__(self, cell, case, threshold):
        from msr.char import clockpins
        self.cell, self.corner, self.work, self.threshold = cell, LIB_CORNERS[TYP], None, threshold
        self.pin, _, _, self.out, self.value = clockpins.pulse_cases(cell, model)[case]

    def header(self, text):
        return []

    def instance(self, k, src, loads):
        pts = [float(x) for x in src[self.pin][4:-1].split()]
        (t_a, _), (t_up, _), _, (t_end, _) = list(zip(pts[::2], pts[1::2]))[-4:]   # pulse_pwl's four points
        self.width, self.trail = t_end - t_up, (t_end + t_end - (t_up - t_a)) / 2 * 1e9
        return []

    def run_or_rshunt(self, name, lines, tran, saves):
        vdd, tstop = self.corner.vdd, float(tran.split()[2].rstrip("n"))
        t = np.linspace(0, tstop * 1e-9, 4001)
        moved = self.width * 1e9 >= self.threshold - 1e-9
        at = self.trail + 0.1
        v = np.where((t * 1e9 >= at) & moved, self.value, 1 - self.value) * vdd
        return [{"time": t, f"v({self.out.lower()}_0)": v}]


@pytest.mark.parametrize("threshold", (0.12, 2.9))
def test_min_pulse_width_is_the_least_width_that_passes(threshold):
    """clockpins.pulse_point (Liberty's min_pulse_width): the narrowest pulse that gives the output its value,
    to the bisection's resolution, low or high in the bracket [ramp, ramp + MPW_HI_EXTRA_NS]."""
    from msr.char import clockpins, sim
    cell = _cell()
    i = 0
    ramp = sim.ramp_ns(sim.CONSTRAINT_SLEWS_NS[i])
    assert ramp < threshold < ramp + clockpins.MPW_HI_EXTRA_NS
    w = clockpins.pulse_point(_PulseBench(cell, 0, threshold), model, 0, i)
    assert threshold - 1e-6 <= w <= threshold + clockpins.MPW_HI_EXTRA_NS / 2 ** clockpins.MPW_BISECT


# ---------------------------------------------------------------- report/signoff.md: the least XOR area

@pytest.mark.parametrize("order", ORDERS)
def test_signoff_row_gives_the_least_xor_area(order, tmp_path, monkeypatch):
    """report.signoff: xor_min, the smallest XOR area against any kit cell (0: a copy of a kit cell)."""
    import json
    from types import SimpleNamespace as NS
    from msr import report
    from msr.signoff import drc, extract, lvs, simcheck, xorcheck
    (tmp_path / "layout.json").write_text(json.dumps({"sites": 10, "width_um": 4.8, "gate_pitch": 0.48,
                                                       "lclayout_s": 1.0}))
    monkeypatch.setattr(report.layout, "build", lambda cell: None)
    monkeypatch.setattr(report.layout, "layout_source", lambda cell: {})
    monkeypatch.setattr(report, "build_dir", lambda cell: tmp_path)
    monkeypatch.setattr(report, "island_apart", lambda cell: 0)
    monkeypatch.setattr(drc, "drc_cell", lambda cell: NS(total=0))
    monkeypatch.setattr(lvs, "lvs_cell", lambda cell: NS(ok=True))
    monkeypatch.setattr(extract, "extract_cell", lambda cell: NS(path="x.spice"))
    monkeypatch.setattr(simcheck, "simcheck", lambda cell, path, kind: NS(corners={}))
    monkeypatch.setattr(xorcheck, "compare", lambda gds, cell: list(ordered(("sg13g2_nand2_1", "R0", 1.234),
                                                                            ("sg13g2_inv_1", "MY", 5.678), order)))
    assert report.signoff("msr_x")["xor_min"] == 1.23


# ---------------------------------------------------------------- report/block.md: worst setup and hold slack

BLOCK_V = """module msr_block (clk, d, q);
  input clk, d;
  output q;
  wire qn;
  msr_bdfrbp_1 u1 (.CLK(clk), .D(d), .RESET_B(1'b1), .SAVE(1'b0), .RESTORE(1'b0), .Q(q), .Q_N(qn));
endmodule
"""
SPEF = "\n".join(['*SPEF "IEEE 1481-1998"', '*DESIGN "msr_block"', '*DATE "x"', '*VENDOR "x"', '*PROGRAM "x"',
                  '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
                  "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
                  "*D_NET d 0.001", "*CONN", "*P d I", "*I u1:D I", "*CAP", "1 d 0.001", "*END", ""])


@pytest.mark.parametrize("period, in_max, in_min, setup_worse", [(1.0, 0.5, 3.0, True), (20.0, 0.5, 0.3, False)])
def test_sta_worst_setup_and_hold_slack(period, in_max, in_min, setup_worse, tmp_path, monkeypatch):
    """block signoff.check_sta (report/block.md, judged in tests/test_block.py): WNS is the worst slack of the
    setup (max-delay) checks, WHS of the hold (min-delay) checks, whichever of the two is the smaller. One
    msr_bdfrbp_1 fed from an input port: setup slack about period - input delay (max), hold slack about the
    input delay (min)."""
    from msr.block import signoff
    for name, text in (("6_final.v", BLOCK_V), ("6_final.spef", SPEF), ("6_final.sdc",
                       f"create_clock -name clk -period {period} [get_ports clk]\n"
                       f"set_input_delay -max {in_max} -clock clk [get_ports d]\n"
                       f"set_input_delay -min {in_min} -clock clk [get_ports d]\n")):
        (tmp_path / name).write_text(text)
    monkeypatch.setattr(signoff, "WORK", tmp_path)
    monkeypatch.setattr(signoff, "final", lambda name: tmp_path / name)
    s = signoff.check_sta("typ", sdc=tmp_path / "6_final.sdc", spef=tmp_path / "6_final.spef", work=tmp_path)
    setup, hold = period - in_max, in_min             # the slacks without the flop's own setup and hold times
    assert abs(s["wns_ns"] - setup) < 0.4 and abs(s["whs_ns"] - hold) < 0.4, s
    assert (s["wns_ns"] < s["whs_ns"]) == setup_worse


# ---------------------------------------------------------------- report/power_benches.md (msr.benches.power)

def _power_bench(monkeypatch, tmp_path, ports, waves):
    """The power benches without ngspice: run() fills the real template (every placeholder) and writes the table
    of its wrdata line as ngspice does without wr_singlescale, each vector after its own copy of the scale;
    waves: {"scale": array, vector as the template names it: array}. deck.instance is the real one."""
    monkeypatch.setattr(power, "build_dir", lambda *parts: tmp_path.joinpath(*parts))
    monkeypatch.setattr(deck, "prepare", lambda cell, work, path: (work / f"{cell}.ngspice", list(ports)))

    def run(work, name, template, wants_result=True, **values):
        w = next(l.split() for l in deck.render(template, **values).splitlines() if l.startswith("wrdata"))
        work.mkdir(parents=True, exist_ok=True)
        np.savetxt(work / w[1], np.column_stack([c for v in w[2:] for c in (waves["scale"], waves[v])]))
        return {}
    monkeypatch.setattr(deck, "run", run)


@pytest.mark.parametrize("order", ORDERS)
def test_isolo_worst_x_and_current_over_the_a_sweep(order, tmp_path, monkeypatch):
    """power.isolo (judged by CLAMP_LOW and ISOLO_CURRENT): X's and the VDDAO current's largest values over the
    A sweep, at its start or its end (the current's start is A = 0, its reference: the next point); the current
    at A = 0 and at the A nearest VDD/2 (every current distinct). The better value alone would pass both gates,
    the worse one fails them."""
    vdd = BENCH_CORNERS[TYP].vdd
    a = np.linspace(0, vdd, power.ISOLO_STEPS + 1)                 # dc Va 0 VDD VDD/STEPS
    x = np.full_like(a, 0.0005 * vdd)
    i = 10e-12 + 0.1e-12 * np.arange(len(a))                       # 10 pA at A = 0, 12.3 pA next to A = VDD
    x[0], x[-1] = ordered(0.15 * vdd, 0.08 * vdd, order)
    i[1], i[-1] = ordered(20e-12, 13e-12, order)
    _power_bench(monkeypatch, tmp_path, ("A", "ISO", "X", "VDD", "VDDAO", "VSS"), {"scale": a, "v(x)": x, "iao": i})
    r = power.isolo(TYP, path="x.spice")
    assert r == pytest.approx({"x_max": 0.15 * vdd, "i_a0": 10e-12, "i_half": i[power.ISOLO_STEPS // 2],
                               "i_max": 20e-12}, rel=1e-12, abs=0)
    assert power.CLAMP_LOW.judge(r["x_max"] / vdd) and power.ISOLO_CURRENT.judge(r["i_max"] / r["i_a0"])
    assert power.CLAMP_LOW.judge(0.08) is None and power.ISOLO_CURRENT.judge(1.3) is None


def _aobuf_waves(vdd, d_rise, d_fall, x_high=1.19, x_low=0.8e-3):
    """A as aobuf_tran.sp drives it; X full swing 50 % point d_rise / d_fall after A's, settling 50 ps later to
    x_high / x_low (the edges' extremes, VDD and 0, are not the settled levels)."""
    e = power.EDGE_PS * 1e-12
    t = np.arange(5001) * 1e-12                                    # tran 5p 5n, on a 1 ps grid
    a = np.interp(t, [0, 1e-9, 1e-9 + e, 3e-9, 3e-9 + e, 5e-9], [0, 0, vdd, vdd, 0, 0])
    ur, uf = 1e-9 + e / 2 + d_rise, 3e-9 + e / 2 + d_fall
    f0 = uf - e * (x_high - vdd / 2) / x_high                     # the fall from x_high to 0 in 30 ps through uf
    x = np.interp(t, [0, ur - e / 2, ur + e / 2, ur + 50e-12, f0, f0 + e, uf + 50e-12, 5e-9],
                  [x_low, 0, vdd, x_high, x_high, 0, x_low, x_low])
    return {"scale": t, "v(a)": a, "v(x)": x}


@pytest.mark.parametrize("order", ORDERS)
def test_aobuf_delay_is_the_worse_edge(order, tmp_path, monkeypatch):
    """power.aobuf (judged by AOBUF_TPD, CLAMP_HIGH, CLAMP_LOW): tpd the larger of the rising and falling A -> X
    delays, the slower edge first or last (the faster alone would pass AOBUF_TPD); X high and low the levels
    sampled at the end of each half, not the edges' extremes."""
    vdd = BENCH_CORNERS[TYP].vdd
    _power_bench(monkeypatch, tmp_path, ("A", "X", "VDD", "VDDAO", "VSS"),
                 _aobuf_waves(vdd, *ordered(180e-12, 100e-12, order)))
    r = power.aobuf(TYP, path="x.spice")
    assert r["tpd"] == pytest.approx(180e-12, abs=1e-15)
    assert (r["x_high"], r["x_low"]) == pytest.approx((1.19, 0.8e-3), rel=1e-12, abs=0)
    assert power.AOBUF_TPD.judge(r["tpd"] * 1e12) and power.AOBUF_TPD.judge(100.0) is None


@pytest.mark.parametrize("late", ("rise", "fall"))
def test_aobuf_delay_is_inf_when_one_edge_misses(late, tmp_path, monkeypatch):
    """power.aobuf: an X edge that does not cross VDD/2 within its 1.9 ns window makes tpd inf, either edge."""
    vdd = BENCH_CORNERS[TYP].vdd
    d = {"rise": (1.915e-9, 100e-12), "fall": (100e-12, 1.915e-9)}[late]     # 50 % point 15 ps past the window
    _power_bench(monkeypatch, tmp_path, ("A", "X", "VDD", "VDDAO", "VSS"), _aobuf_waves(vdd, *d))
    assert power.aobuf(TYP, path="x.spice")["tpd"] == float("inf")


@pytest.mark.parametrize("order", ORDERS)
def test_header_chain_peak_inrush_and_wake(order, tmp_path, monkeypatch):
    """power.header_chain (judged by INRUSH and WAKE): each copy's peak VDDAO current the largest current drawn
    (the bench writes i(vao), the negative of it: a 0.8 mA spike back into the source as SLEEP falls is no
    peak), the daisy chain's largest stage first or last; ratio daisy over all (the other stages' 0.3 mA alone
    would pass INRUSH); t90 each copy's own rail at 90 % of VDD, from the SLEEP edge at 1 ns."""
    vdd = BENCH_CORNERS[TYP].vdd
    stages = [1.5e-9 + k * 1e-9 for k in range(power.CHAIN_N)]
    peaks = [0.6e-3] + [0.3e-3] * (power.CHAIN_N - 1)
    peaks = peaks if order == "worse_first" else peaks[::-1]
    daisy = [(1.0e-9, 0.0), (1.015e-9, -0.8e-3), (1.03e-9, 0.0)]
    daisy += [p for tk, pk in zip(stages, peaks) for p in ((tk - 0.2e-9, 0.0), (tk, pk), (tk + 0.2e-9, 0.0))]
    alls = [(1.05e-9, 0.0), (1.3e-9, 2.0e-3), (1.7e-9, 0.0)]
    rail_d = [(1e-9, 0.0), (10e-9, 0.9 * vdd), (20e-9, vdd)]       # 90 % at 10 ns: 9 ns after the SLEEP edge
    rail_a = [(1e-9, 0.0), (3e-9, 0.9 * vdd), (5e-9, vdd)]
    t_stop = power.CHAIN_STOP_NS * 1e-9
    t = np.union1d(np.linspace(0, t_stop, 12001), [p[0] for p in daisy + alls + rail_d + rail_a])

    def wave(pts):
        return np.interp(t, *zip(*pts))
    _power_bench(monkeypatch, tmp_path, ("SLEEP", "SLEEP_OUT", "VDD", "VDDAO", "VSS"),
                 {"scale": t, "i(vao_d)": -wave(daisy), "i(vao_a)": -wave(alls), "v(rail_d)": wave(rail_d),
                  "v(rail_a)": wave(rail_a)})
    r = power.header_chain("msr_hdr_1", TYP, path="x.spice")
    assert (r["peak_daisy"], r["peak_all"], r["ratio"]) == pytest.approx((0.6e-3, 2.0e-3, 0.3), rel=1e-9)
    assert (r["t90_daisy"], r["t90_all"]) == pytest.approx((9e-9, 2e-9), rel=1e-9)
    assert power.INRUSH.judge(r["ratio"]) and power.INRUSH.judge(0.3e-3 / 2.0e-3) is None


# ---------------------------------------------------------------- report/signoff.md: the Schmitt thresholds

@pytest.mark.parametrize("corner", ("tt", "ss"))
def test_schmitt_thresholds_from_their_own_ramps(corner, tmp_path, monkeypatch):
    """simcheck.hysteresis (judged by HYST, VTH_PLUS, VTH_MINUS): VTH+ is A where Y falls on the rising ramp,
    VTH- where Y rises on the falling ramp. A synthetic Schmitt inverter switching at 0.64 and 0.40 of VDD."""
    from msr.signoff import simcheck
    _, vdd, _ = simcheck.CORNERS[corner]
    ramp = simcheck.RAMP_US * 1e-6
    vp, vm, w = 0.64 * vdd, 0.40 * vdd, 0.01                      # thresholds; Y's transition width in A (V)
    t = np.linspace(0, 2 * ramp, 40001)
    va = np.interp(t, [0, ramp, 2 * ramp], [0, vdd, 0])
    vy = vdd * np.clip(np.where(t <= ramp, vp - va, vm - va) / w + 0.5, 0, 1)
    monkeypatch.setattr(simcheck, "ngspice", lambda work, name, text: np.column_stack([t, vy, va]))
    f = simcheck.hysteresis("msr_stinv_1", ["A", "Y", "VDD", "VSS"], "A", corner, tmp_path)
    assert f == {"vth_plus_v": round(vp, 4), "vth_minus_v": round(vm, 4), "hysteresis_v": round(vp - vm, 4),
                 "problems": []}
