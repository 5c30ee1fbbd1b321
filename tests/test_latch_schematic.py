"""The retention latches on their schematics (ngspice, kit models): a D-latch transparent while GATE=1
and holding while GATE=0 (tt 25 C, ss 125 C), and hold forced by RETN=0 through a VDD power-down with
D and GATE from the dead domain, at two extreme bench corners (slow at -40 C, fast at the hot point).
Every bench corner, through a header, is msr.benches.retention's (`make retention`, report/comparison.md);
this is the short check that fits CI."""
import numpy as np
import pytest

from msr import netlist
from msr.common import BUILD, cell_dir
from msr.corners import BENCH_CORNERS, HOT_C
from msr.spice import ngspice

LATCHES = ["msr_cedlhq_1", "msr_dicedlhq_1"]
STEP_NS = 4          # per vector: a write through the ring settles within 1 ns at ss 125 C
EDGE_PS = 50
LOAD_FF = 5
TMAX_PS = 100        # ngspice's largest step: PWL corners are breakpoints, the edges are resolved by its error control
MARGIN = 0.1         # a node counts as 0 / 1 within 10 % of the rail
# The internal nodes that must keep their state too (the storage), as the schematics name them.
STORAGE = {"msr_cedlhq_1": {f"I{k}": k % 2 == 0 for k in range(1, 9)},      # even nodes = D
           "msr_dicedlhq_1": {"X1": True, "X2": False, "X3": True, "X4": False}}


def pwl(points):
    """PWL from [(t_ns, level 0/1)] with EDGE_PS edges; run() puts the corner's supply for {vdd}."""
    out, last = [(0, points[0][1])], points[0][1]
    for t, lv in points[1:]:
        if lv != last:
            out += [(t * 1000, last), (t * 1000 + EDGE_PS, lv)]
            last = lv
    return "PWL(" + " ".join(f"{t}p {'{vdd}' if lv else 0}" for t, lv in out) + ")"


def run(cell, corner, name, sources, vdd_wave, t_stop_ns, extra=""):
    """Schematic of `cell` with VDDAO at the corner's supply, VDD from `vdd_wave`, D/GATE/RETN driven
    by sources {pin: PWL}; returns (array of time, Q and the storage nodes; the node names; the supply)."""
    c = BENCH_CORNERS[corner]
    work = BUILD / "tests" / "latch_schematic" / cell / corner / name
    work.mkdir(parents=True, exist_ok=True)
    ports = netlist.write_ngspice(cell_dir(cell) / f"{cell}.spice", cell, work / f"{cell}.ngspice.spice")
    conn = {"VDD": "vdd", "VDDAO": "vddao", "VSS": "0", "Q": "q", "D": "d", "GATE": "gate", "RETN": "retn"}
    nodes = list(STORAGE[cell])
    deck = "\n".join([
        f"* {cell} {corner} {name}",
        f".lib cornerMOSlv.lib {c.section}",
        f".include {cell}.ngspice.spice",
        f".options temp={c.temp:g} method=gear",
        f"VAO vddao 0 {c.vdd}",
        f"VVDD vdd 0 {vdd_wave.format(vdd=c.vdd)}",
        *[f"V{p} {p.lower()}_src 0 {w.format(vdd=c.vdd)}" for p, w in sources.items()],
        "VRETNW retn_src retn 0",
        extra or "RD d_src d 1\nRGATE gate_src gate 1",
        f"XDUT {' '.join(conn[p.upper()] for p in ports)} {cell}",
        f"CL q 0 {LOAD_FF}f",
        ".control", "set wr_singlescale",
        f"tran 5p {t_stop_ns}n 0 {TMAX_PS}p",
        f"wrdata {name}.txt v(q) " + " ".join(f"v(xdut.{n.lower()})" for n in nodes),
        "quit", ".endc", ".end", ""])
    d = ngspice(work, name, deck)
    return d, nodes, c.vdd


def level(v, vdd):
    return 1 if v > (1 - MARGIN) * vdd else 0 if v < MARGIN * vdd else None


def at(d, t_ns, col):
    return float(np.interp(t_ns * 1e-9, d[:, 0], d[:, col]))


# Transparent / hold: (t_ns, D, GATE) and the Q expected just before the next row.
SEQ = [(0, 0, 1, 0), (1, 1, 1, 1), (2, 1, 0, 1), (3, 0, 0, 1), (4, 0, 1, 0), (5, 0, 0, 0), (6, 1, 0, 0),
       (7, 1, 1, 1), (8, 0, 1, 0), (9, 1, 1, 1), (10, 1, 0, 1), (11, 0, 0, 1)]


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
@pytest.mark.parametrize("cell", LATCHES)
def test_latch_transparent_and_holding(cell, corner):
    src = {"D": pwl([(r[0] * STEP_NS, r[1]) for r in SEQ]),
           "GATE": pwl([(r[0] * STEP_NS, r[2]) for r in SEQ]), "RETN": "DC {vdd}"}
    d, nodes, vdd = run(cell, corner, "logic", src, "DC {vdd}", len(SEQ) * STEP_NS)
    got = [level(at(d, (r[0] + 1) * STEP_NS - 0.05, 1), vdd) for r in SEQ]
    assert got == [r[3] for r in SEQ], (got, vdd)


# Power-down: store `bit` (GATE pulse), RETN=0, VDD ramps to 0 while D and GATE (from the dead domain)
# collapse to 0 or float, then a hostile phase with GATE=1 and D = !bit while RETN is still 0 (a
# domain waking with garbage), VDD back, GATE=0, RETN=1: every storage node and Q still hold `bit`.
T_STORE, T_RETN, T_OFF, T_GARBAGE, T_ON, T_REL, T_END = 1, 4, 6, 16, 26, 30, 34


# the weakest drive at the coldest and the leakiest at the hot point (every corner: make retention)
EXTREMES = ["slow_1p08V_m40C", f"fast_1p32V_{HOT_C}C"]
assert all(c in BENCH_CORNERS for c in EXTREMES)


@pytest.mark.parametrize("inputs", ["driven", "float"])
@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("corner", EXTREMES)
@pytest.mark.parametrize("cell", LATCHES)
def test_retn_holds_through_power_down(cell, corner, bit, inputs):
    b, nb = bit, 1 - bit
    src = {"D": pwl([(0, b), (T_OFF, 0), (T_GARBAGE, nb), (T_GARBAGE + 2, b), (T_GARBAGE + 4, nb),
                     (T_ON, 0)]),
           "GATE": pwl([(0, 0), (T_STORE, 1), (T_STORE + 1, 0), (T_GARBAGE, 1), (T_ON, 0)]),
           "RETN": pwl([(0, 1), (T_RETN, 0), (T_REL, 1)])}
    vdd_wave = f"PWL(0 {{vdd}} {T_OFF}n {{vdd}} {T_OFF + 1}n 0 {T_ON}n 0 {T_ON + 1}n {{vdd}})"
    extra = ""
    if inputs == "float":
        # D and GATE let go while VDD is off (their drivers' outputs open, 1 TOhm left to ground); in
        # "driven" they follow their sources through the garbage phase whatever VDD does
        extra = "\n".join(f"RF{p} {p.lower()} 0 1e12\nS{p} {p.lower()}_src {p.lower()} vdd 0 swm"
                          for p in ("D", "GATE")) + "\n.model swm sw vt=0.3 vh=0.05 ron=1 roff=1e12"
    d, nodes, vdd = run(cell, corner, f"retn_{bit}_{inputs}", src, vdd_wave, T_END, extra)
    t_checks = {"retained": T_ON - 0.1, "garbage": T_GARBAGE + 5, "released": T_END - 0.1}
    for what, t in t_checks.items():
        q = level(at(d, t, 1), vdd)
        assert q == bit, (what, "Q", at(d, t, 1))
        for k, n in enumerate(nodes, 2):
            want = bit if STORAGE[cell][n] else 1 - bit
            assert level(at(d, t, k), vdd) == want, (what, n, at(d, t, k))
