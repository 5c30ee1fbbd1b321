"""The Liberty's setup and hold on the retention pins against an independent bench, both data polarities
(issue 26): msr_bdfrbp_1's RESTORE recovery (an asynchronous control's setup, issue 29), SAVE setup and
hold, msr_ldfrbp_1's RETN setup and hold, at the
typical corner and the table point (0.51636 ns, 0.51636 ns) of lib/.

The bench (tests/cases/retention_pin_check.sp) is written apart from msr.char: its own input sequence per
check, one fixed maximum step, ngspice's .meas on Q. For each polarity of the stored value it bisects the
offset of the pin's edge from CLK's (50 % points) to RESOLUTION_PS and finds the smallest that passes; the
Liberty entry must equal the worse polarity (the larger) within AGREE_PS. Pass, as the Liberty's method
says (report/comparison.md): a check that moves Q passes when Q reaches its value with clock-to-Q at most
PUSHOUT x its value at a long margin; a check whose outcome is a kept or a written value passes on that
value (SAVE: read back onto Q by a RESTORE pulse; RETN's setup: Q never leaves its value after the edge)."""
import pytest

from msr.benches import deck
from msr.char import characterise, liberty, model, sim
from msr.common import ROOT, build_dir
from msr.corners import LIB_CORNERS, TYP

DECK = ROOT / "tests" / "cases" / "retention_pin_check.sp"
SLEW_NS = 0.51636          # 20-80 % of the pin's and CLK's edges: the Liberty's index 1 on both axes
RAMP_NS = SLEW_NS / 0.6    # the same edges 0-100 %
POINT = (1, 1)
STEP_PS = 5                # the deck's one maximum step
EDGE_NS = 0.05             # the other inputs' edges (0-100 %)
T_CLK = 9.0                # ns: CLK's checked edge, 50 %
REF_NS = 3.0               # the long margin of the clock-to-Q reference
AGREE_PS = 20              # Liberty (bisected to 6 ps by msr.char.sim) against this bench
WINDOW_NS = 2 * AGREE_PS * 1e-3   # the bisection searches the Liberty value +- this: a figure outside
HALVINGS = 4                      # it fails the comparison whichever it is
RESOLUTION_PS = 2 * WINDOW_NS * 1e3 / 2 ** HALVINGS     # 5 ps
PUSHOUT = 1.10
LEVEL = 0.1                # of the supply: Q "at" a value

# (cell, pin, check); each one's input sequence: sequence()
CHECKS = [("msr_bdfrbp_1", "RESTORE", "recovery"), ("msr_bdfrbp_1", "SAVE", "setup"),
          ("msr_bdfrbp_1", "SAVE", "hold"), ("msr_ldfrbp_1", "RETN", "setup"),
          ("msr_ldfrbp_1", "RETN", "hold")]


def pwl(points, vdd):
    """PWL source text of [(t ns, level 0/1)]."""
    return "PWL(" + " ".join(f"{t:.6g}n {v * vdd:g}" for t, v in points) + ")"


def steps(start, changes):
    """[(t ns, level)] of a signal at `start` that changes at the 50 % times of `changes` [(t, (level, ramp))]."""
    pts, level = [(0.0, start)], start
    for t, new, r in sorted((t, *c) for t, c in changes):
        pts += [(t - r / 2, level), (t + r / 2, new)]
        level = new
    return pts


def sequence(pin, check, v, x):
    """({input: [(t ns, (level, 0-100 % ramp ns))]}, {input: level at 0}, stop ns, Q's value for a pass, how
    the trial is read: "moves" (clock-to-Q), "end" (Q's level at the end) or "kept" (Q never leaves it)).
    The pin's edge is x ns from CLK's checked edge (setup, recovery: before it; hold: after it), both ramps SLEW_NS;
    the stored value is v. Before it: RESET_B released at 0.5 ns, CLK loads D = v at 1 ns."""
    ramp = RAMP_NS
    at = T_CLK - x if check in ("setup", "recovery") else T_CLK + x
    clk = [(1, (1, EDGE_NS)), (2, (0, EDGE_NS)), (T_CLK, (1, ramp))]
    start = {"D": v, "CLK": 0, "RESET_B": 0}
    s = {"RESET_B": [(0.5, (1, EDGE_NS))], "D": [(3, (1 - v, EDGE_NS))], "CLK": clk}
    if pin == "RESTORE":       # a SAVE pulse stores v, RESTORE drives Q = v, D = !v; RESTORE falls, CLK captures !v
        s.update(SAVE=[(2.5, (1, EDGE_NS)), (3.5, (0, EDGE_NS))], RESTORE=[(4, (1, EDGE_NS)), (at, (0, ramp))])
        s["D"] = [(4.5, (1 - v, EDGE_NS))]
        return s, {**start, "SAVE": 0, "RESTORE": 0}, T_CLK + 3, 1 - v, "moves"
    if pin == "SAVE":          # SAVE high, CLK captures !v, SAVE falls; CLK low, a RESTORE pulse shows what it kept
        s["CLK"] = clk + [(T_CLK + 2.5, (0, EDGE_NS))]
        s.update(SAVE=[(4, (1, EDGE_NS)), (at, (0, ramp))],
                 RESTORE=[(T_CLK + 3.5, (1, EDGE_NS)), (T_CLK + 5, (0, EDGE_NS))])
        return s, {**start, "SAVE": 0, "RESTORE": 0}, T_CLK + 6.5, v if check == "setup" else 1 - v, "end"
    # RETN falls: before CLK's edge the slave keeps v, after it takes !v
    s["RETN"] = [(at, (0, ramp))]
    return s, {**start, "RETN": 1}, T_CLK + 4.5, v if check == "setup" else 1 - v, \
        "kept" if check == "setup" else "moves"


def trial(cell, pin, check, v, x, work):
    """(passed, clock-to-Q ns or None) of one trial."""
    c = LIB_CORNERS[TYP]
    changes, start, stop, q_pass, kind = sequence(pin, check, v, x)
    src = [f"V{p.lower()} {p.lower()} 0 {pwl(steps(level, changes.get(p, [])), c.vdd)}"
           for p, level in start.items()]
    path = deck.netlist_of(cell)
    net, ports = deck.prepare(cell, work, path)
    nodes = {p: p.lower() for p in list(start) + ["Q", "Q_N", "VDD", "VDDAO", "VSS"]}
    name = f"{pin}_{check}_{v}_{x:+.4f}".replace(".", "p").replace("+", "").replace("-", "m")
    got = deck.run(work, name, DECK, SECTION=c.section, TEMP=c.temp, NETLIST=net, VDD=c.vdd,
                   SOURCES="\n".join(src), X_DUT=deck.instance("dut", cell, ports, nodes, path),
                   STEP=f"{STEP_PS}p", STOP=f"{stop:g}n", HALF=f"{c.vdd / 2:g}", TCLK=f"{T_CLK - RAMP_NS / 2:g}n",
                   DIR="rise" if q_pass else "fall")
    at_value = abs(got["qend"] - q_pass * c.vdd) <= LEVEL * c.vdd
    if kind == "end":
        return at_value, None
    if kind == "kept":
        far = got["qmin"] if q_pass else got["qmax"]
        return at_value and abs(far - q_pass * c.vdd) <= LEVEL * c.vdd, None
    c2q = got["tq"] * 1e9 - T_CLK if got["tq"] > 0 else None
    return at_value and c2q is not None, c2q


def smallest_passing(cell, pin, check, v, centre, work):
    """Smallest offset (ns) that passes, bisected to RESOLUTION_PS in centre +- WINDOW_NS; -inf when the
    whole window passes (an easier polarity: one trial), the window's top when none of it does."""
    ref = None
    if sequence(pin, check, v, 0)[4] == "moves":
        passed, ref = trial(cell, pin, check, v, REF_NS, work)
        assert passed, f"{cell} {pin} {check} v={v}: Q does not take its value at a {REF_NS} ns margin"

    def ok(x):
        passed, c2q = trial(cell, pin, check, v, x, work)
        return passed and (ref is None or c2q <= PUSHOUT * ref)

    lo, hi = centre - WINDOW_NS, centre + WINDOW_NS
    if ok(lo):
        return float("-inf")
    for _ in range(HALVINGS):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi


def liberty_value(cell, pin, check, corner=TYP):
    """The fall_constraint entry at POINT of the pin's <check>_rising group against CLK (ns), as the
    Liberty comparison reads it (msr.char.liberty.flatten)."""
    lib = characterise.lib_name(corner)
    key = (f"library({lib})/cell({cell})/pin({pin})/timing(CLK,{check}_rising)/fall_constraint(CONSTRAINT_4x4)"
           f"/values#{POINT[0]}[{POINT[1]}]")
    found = dict(liberty.flatten(characterise.LIB_DIR / f"{lib}.lib"))
    assert key in found, f"{lib}.lib: no {key}"
    return found[key]


def worse_within(figures, lib):
    """Whether the Liberty value equals the worse of the polarities' figures within AGREE_PS."""
    return abs(max(figures.values()) - lib) * 1e3 <= AGREE_PS


@pytest.mark.parametrize("cell,pin,check", CHECKS)
def test_liberty_holds_the_worse_polarity(cell, pin, check):
    lib = liberty_value(cell, pin, check)
    work = build_dir("test_retention_checks", cell, f"{pin}_{check}")
    figures = {v: smallest_passing(cell, pin, check, v, lib, work) for v in (0, 1)}
    shown = ", ".join(f"v={v}: " + (f"{x * 1e3:.0f} ps" if x > -1e9 else f"below {(lib - WINDOW_NS) * 1e3:.0f} ps")
                      for v, x in figures.items())
    assert worse_within(figures, lib), f"{cell} {pin} {check}: Liberty {lib * 1e3:.0f} ps, bench {shown}"


def test_agreement_just_past_its_limit():
    """The comparison's limit on both sides, and the easier polarity taken for the Liberty (issue 26's fault)."""
    figures = {0: -0.075, 1: -0.204}
    for side in (1, -1):
        assert worse_within(figures, -0.075 + side * (AGREE_PS - 0.5) * 1e-3)
        assert not worse_within(figures, -0.075 + side * (AGREE_PS + 0.5) * 1e-3)
    assert not worse_within(figures, -0.204)


@pytest.mark.parametrize("cell", sorted({c for c, _, _ in CHECKS}))
def test_a_case_per_data_polarity(cell):
    """The characteriser's cases (msr.char.sim.constraint_cases): a retention pin's check has one per value Q
    ends at (two); D's and RESET_B's checks one each (the pin's edge decides Q's value)."""
    m = characterise.library_cell(cell, "schematic")
    for spec in m.desc["constraints"]:
        cases = sim.constraint_cases(m, model, spec)
        for check, edge in sim.check_list(spec):
            ends = sorted(q for c, e, _, q, _ in cases if (c, e) == (check, edge))
            retention = (cell, spec["pin"], check) in CHECKS
            assert (ends == [0, 1]) if retention else (len(ends) == 1), \
                f"{cell} {spec['pin']} {check} {edge}: cases end at Q = {ends}"


def test_liberty_entry_is_the_larger_case():
    """constraint_data: two cases of one check (RESTORE recovery) give the larger at each point, not the smaller,
    not the first."""
    m = characterise.library_cell("msr_bdfrbp_1", "schematic")
    k = next(i for i, s in enumerate(m.desc["constraints"]) if s["pin"] == "RESTORE")
    n = len(sim.CONSTRAINT_SLEWS_NS)
    by_case = {0: 0.1, 1: -0.2}                 # the first case the larger here, the second elsewhere
    results = {("constraint", k, c, i, j): {"value": v if (i + j) % 2 else -v}
               for c, v in by_case.items() for i in range(n) for j in range(n)}
    con = characterise.constraint_data(m, results)[k]
    assert con["recovery"]["fall"] == [[0.2 if (i + j) % 2 == 0 else 0.1 for j in range(n)] for i in range(n)]
