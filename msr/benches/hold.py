"""Hold time of the C-elements (issue 8, item 4) on their extracted netlists, at every bench corner.

msr_cel2_1 and msr_cgcel2_1 hold Y only on its own capacitance while their stacks are off; msr_cel2s_1
has a keeper. Each case writes Y with agreeing inputs, then moves to a hold state and measures how
long Y stays within HOLD_FRACTION of its rail, with no load, up to WINDOW_US, in one run whose step is
bounded by a grid of breakpoints (time_grid): FINE_PS through the writes and the hold edge, then
RESOLUTION of the time since the hold edge. So a loss by charge sharing within a nanosecond of the edge and
a loss by leakage after hundreds of microseconds are both resolved, and "held" (inf) means that the
whole window was simulated on that grid without a crossing. Y is written by a flip
from the other level, so every case also shows that the stacks overpower msr_cel2s_1's keeper at that
corner (a Y not written by the hold edge is an error). Hold states: for the
C-elements both input pairs that differ; for msr_cgcel2_1 the gated state (CLK = 1, CLKN = 0, its
three_state condition in .char.json) with the inputs as written and with either input changed. A
cell's figure per corner and level is its shortest case. SPICE template: benches/cel_hold.sp.
Results: report/cel_hold.md.

    python -m msr.benches.hold [-j N]
"""
import math

import numpy as np

from msr.benches import deck
from msr.common import ROOT, BuildError, build_dir
from msr.corners import BENCH_CORNERS, HOT_C

CELLS = ("msr_cel2_1", "msr_cgcel2_1", "msr_cel2s_1")
WINDOW_US = 1000          # bench window after the hold edge: a hold time beyond it reads "> window"
HOLD_FRACTION = 0.10      # Y "held" while within 10 % of VDD of its rail (issue 8)
RESOLUTION = 0.01         # of the time since the hold edge: largest step (and sample spacing) after it
FINE_PS = 1               # largest step until then: the 30 ps edges share charge onto a floating Y, and a
                          # 5 ps step there moved msr_cel2_1's loss (held low, B moved) 8 % late (issue 25)
EDGE_PS = 30
T_WRITE_NS, T_GATE_NS, T_HOLD_NS = 0.2, 1, 2
HOT = (f"slow_1p08V_{HOT_C}C", f"fast_1p32V_{HOT_C}C")   # the worst leakage corners
REPORT = ROOT / "report" / "cel_hold.md"
LEVELS = {"high": 0, "low": 1}          # held level: the input value that writes it (Y = !A)


def hold_states(cell, level):
    """{state name: {input: value from T_HOLD_NS on}} (msr_cgcel2_1's clocks gate it off at T_GATE_NS)."""
    w = LEVELS[level]
    states = {"A!=B (A moved)": {"A": 1 - w, "B": w}, "A!=B (B moved)": {"A": w, "B": 1 - w}}
    if cell == "msr_cgcel2_1":
        states["gated, A=B"] = {"A": w, "B": w}
    return states


def _pwl(name, node, levels, vdd):
    """A source stepping through [(t_ns, 0|1), ...] with EDGE_PS edges."""
    pts, v = ["0", str(levels[0][1] * vdd)], levels[0][1]
    for t, lv in levels[1:]:
        pts += [f"{t}n", str(v * vdd), f"{t * 1000 + EDGE_PS}p", str(lv * vdd)]
        v = lv
    return f"V{name} {node} 0 PWL({' '.join(pts)})"


def hold_case(cell, corner, level, state, path=None, tag="good", window_us=WINDOW_US):
    """Seconds Y stays within HOLD_FRACTION of its rail after the hold edge (inf: the whole window)."""
    path = path or deck.netlist_of(cell)
    c = BENCH_CORNERS[corner]
    work = build_dir("benches", "hold", tag, cell, corner, level, state.replace(" ", "").replace("!=", "ne")
                     .replace("(", "_").replace(")", "").replace(",", "_").replace("=", "eq"))
    net, ports = deck.prepare(cell, work, path)
    w, hold = LEVELS[level], hold_states(cell, level)[state]
    # the inputs start at the other level, so Y is flipped (against the keeper in msr_cel2s_1) before it is held
    src = [_pwl(p.lower(), p.lower(), [(0, 1 - w), (T_WRITE_NS, w), (T_HOLD_NS, hold[p])], c.vdd) for p in ("A", "B")]
    nodes = {"Y": "y", "A": "a", "B": "b", "VDD": "vdd", "VSS": "vss"}
    if cell == "msr_cgcel2_1":
        src += [_pwl("clk", "clk", [(0, 0), (T_GATE_NS, 1)], c.vdd),
                _pwl("clkn", "clkn", [(0, 1), (T_GATE_NS, 0)], c.vdd)]
        nodes.update(CLK="clk", CLKN="clkn")
    x_dut = deck.instance("dut", cell, ports, nodes, path)
    grid = time_grid(window_us * 1e-6)
    deck.run(work, "cel_hold", "cel_hold.sp", False, SECTION=c.section, TEMP=c.temp, VDD=c.vdd,
             NETLIST=net, SOURCES="\n".join(src + deck.ticks(grid)), X_DUT=x_dut, Y0=c.vdd if level == "low" else 0,
             WINDOW_NS=f"{grid[-1] * 1e9:.12g}n", TMAX_NS=f"{RESOLUTION * window_us * 1e3:g}n", OUT="y.txt")
    return _lost(work / "y.txt", cell, level, c.vdd, grid[-1])


def time_grid(window):
    """Breakpoints (s) of a hold run: every FINE_PS from 0 until RESOLUTION of the time since the hold edge
    exceeds FINE_PS, then RESOLUTION of that time apart, until `window` (s of circuit time) after the hold edge."""
    t0, fine = T_HOLD_NS * 1e-9, FINE_PS * 1e-12
    first = fine / RESOLUTION              # after the hold edge: where the step grows past FINE_PS
    out = [k * fine for k in range(1, int(round((t0 + first) / fine)) + 1)]
    steps = math.ceil(math.log(window / first) / math.log(1 + RESOLUTION))
    return out + [t0 + first * (1 + RESOLUTION) ** k for k in range(1, steps + 1)]


def _lost(data, cell, level, vdd, end):
    """Seconds from the hold edge until Y leaves toward the other rail in a run's Y; inf if it never does
    up to `end` (s), where the run must reach."""
    d = np.loadtxt(data)
    t, y = d[:, 0], d[:, 1]
    t0 = T_HOLD_NS * 1e-9
    written = np.interp(t0, t, y)
    # Y counts as lost only when it leaves toward the other rail: clock and input edges couple a
    # floating Y past its own rail (above VDD, below VSS) without losing the state.
    sign = 1 if level == "high" else -1
    limit = vdd * (1 - HOLD_FRACTION) if level == "high" else vdd * HOLD_FRACTION
    if sign * (written - limit) < 0:
        raise BuildError(data, f"{cell} did not write Y {level} before the hold edge (Y = {written:.3f} V)")
    after = t >= t0
    lost = np.flatnonzero(sign * (y[after] - limit) < 0)
    if not len(lost):
        if t[-1] < end * (1 - 1e-9):
            raise BuildError(data, f"run ended at {t[-1]:.4g} s, before the window's end {end:.4g} s")
        return float("inf")
    k = np.flatnonzero(after)[lost[0]]
    # the grid bounds the samples' spacing: a wider one means ngspice did not step on the breakpoints
    if t[k] - t[k - 1] > max(FINE_PS * 1e-12, RESOLUTION * (t[k] - t0)) * (1 + 1e-6):
        raise BuildError(data, f"samples {t[k] - t[k - 1]:.3g} s apart at {t[k]:.4g} s: wider than the time grid")
    # interpolate the crossing between the last held sample and the first lost one
    t1 = t[k - 1] + (limit - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
    return max(0.0, t1 - t0)


def cases(cells=CELLS, corners=tuple(BENCH_CORNERS)):
    return [(cell, corner, level, state) for cell in cells for corner in corners for level in LEVELS
            for state in hold_states(cell, level)]


def _job(item):
    return hold_case(*item)


def hold_times(res):
    """{(cell, corner, level): (seconds, state)}: the shortest case of each."""
    out = {}
    for (cell, corner, level, state), s in res.items():
        key = (cell, corner, level)
        if key not in out or s < out[key][0]:
            out[key] = (s, state)
    return out


def fmt_s(s):
    if s == float("inf"):
        return f"> {WINDOW_US:g} us"
    return f"{s * 1e9:.3g} ns" if s < 1e-6 else f"{s * 1e6:.3g} us"


def parse_s(text):
    """Seconds from a figure as fmt_s writes it ("1.34 ns", "14.1 us", "> 1000 us" = inf)."""
    if text.startswith(">"):
        return float("inf")
    num, unit = text.split()
    return float(num) * {"ns": 1e-9, "us": 1e-6}[unit]


def report(res):
    ht = hold_times(res)
    cells = sorted({c for c, _, _ in ht})
    L = ["# Hold time of the C-elements (issue 8, item 4)", "",
         "Generated by `python -m msr.benches.hold` (`make cel-hold`) on the Magic-extracted netlists; template "
         f"benches/cel_hold.sp. Hold time: from the hold edge until Y leaves {HOLD_FRACTION:.0%} of VDD "
         f"around its rail, no load, bench window {WINDOW_US:g} us, one run per case with its step at most "
         f"{FINE_PS:g} ps through the edges and {RESOLUTION:.0%} of the time since the hold edge after it. Each figure is the shortest of the hold "
         "states (msr_cel2_1, msr_cel2s_1: A != B, either input moved; msr_cgcel2_1: gated, CLK = 1 and "
         "CLKN = 0, inputs as written or either input moved). tests/test_cel_hold.py asserts, at "
         f"{' and '.join(HOT)}, that msr_cel2s_1 holds the whole window and that msr_cel2_1 does not, and at the "
         "corners of tests/fixtures/c-celhold.md that msr_cel2_1 held low with B moved is lost within its limits, "
         "as an independent fixed-step deck finds.", ""]
    corners = [c for c in BENCH_CORNERS if any(k[1] == c for k in ht)]
    L += ["| cell | held | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for cell in cells:
        for level in LEVELS:
            L.append(f"| {cell} | {level} | " + " | ".join(fmt_s(ht[(cell, c, level)][0]) for c in corners) + " |")
    L += ["", f"\"> {WINDOW_US:g} us\" on a dynamic cell (msr_cel2_1, msr_cgcel2_1) is no stored charge: with its stacks "
          "off, Y drifts to where the off-currents of its PMOS and NMOS balance, and at those corners that point lies "
          "within 10 % of the held rail; the other level is lost. A hold time near 1 ns is charge sharing, no leakage: "
          "the moved input connects Y to a stack node still charged to the other rail. Shortest hold state at the "
          "hot corners:", ""]
    for (cell, corner, level), (s, state) in sorted(ht.items()):
        if corner in HOT and s != float("inf"):
            L.append(f"- {cell}, held {level}, {corner}: {state}")
    return "\n".join(L) + "\n"


def read_report(cell, path=REPORT):
    """{level: {corner: text}} for `cell` from report/cel_hold.md (the datasheets quote it); {} if absent."""
    if not path.exists():
        return {}
    lines = path.read_text().splitlines()
    head = next((l for l in lines if l.startswith("| cell | held |")), None)
    if head is None:
        raise BuildError(path, "no hold-time table (| cell | held | ...)")
    corners = [c.strip() for c in head.strip("|").split("|")[2:]]
    out = {}
    for l in lines:
        f = [x.strip() for x in l.strip().strip("|").split("|")]
        if len(f) == len(corners) + 2 and f[0] == cell:
            out[f[1]] = dict(zip(corners, f[2:]))
    return out


def main(argv=None):
    deck.main("hold", _job, cases(), report, REPORT, argv)


if __name__ == "__main__":
    main()
