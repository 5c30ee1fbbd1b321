"""Power-down cycle of the retention cells and their normal-operation figures (issue 7 item 4,
issue 8's latches join by a row of ROWS), beside the kit's sg13g2_dfrbp_1 / sg13g2_dlhq_1.

Cycle (benches/retention_cycle.sp), per (cell, stored value v, corner): reset, write !v, save
(a full SAVE pulse, so the shadow latch holds !v), write v, save (SAVE pulse / RETN low), hold
powered ON_HOLD_US (whole leakage, settled), power down: SLEEP of one msr_hdr_1 rises and the
VDD-domain inputs (D, clock, RESET_B) fall to 0; hold off OFF_US (VDDAO leakage, settled, and the
rail's floor), power up, release RESET_B, write !v (the slave of the balloon flop takes it, a
frozen slave or latch must not), restore (RESTORE pulse / RETN high), check Q = v and Q_N = !v
within KEEP_FRACTION of VDD. The kit's cells run the same sequence without save/restore
controls: they must lose the state (the bench can tell kept from lost).

Normal operation (benches/retention_timing.sp, ideal supplies, controls idle): clock-to-Q of
both Q edges, D and clock input capacitance (charge of their sources over an edge / VDD),
setup and hold by bisection (Q captures the new value with clock-to-Q at most
msr.char.sim.PUSHOUT x its long-margin value). Save time: the shortest save (SAVE pulse, or
RETN low before the inputs collapse) that still keeps the state, by bisection on a short cycle.
Restore time: restore edge to Q within 10 % of its final value.

Netlists: extracted (build/<cell>/extract/) when the cell has a layout source, the kit's CDL
for the kit's cells, else the hand-written schematic (said in every line printed and in the
report). Results: one file per job in build/benches/retention/jobs/; report/comparison.md (msr.compare).

    python -m msr.benches.retention [-j N] [--cells C ...] [--corners C ...] [--curve]
"""
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from msr.benches import deck, power
from msr.char import sim
from msr.common import BUILD, BuildError, KIT_CDL, build_dir, cell_dir, parallel, write_atomic
from msr.corners import BENCH_CORNERS, BENCH_VDD, Corner
from msr.spice import crossing


@dataclass(frozen=True)
class Row:
    """How the benches drive one cell: every cell-specific fact of the sequence."""
    peer: str                  # kit reference row of this rival ("" for a kit cell itself)
    clock: str = "CLK"         # CLK (flop, captures on the rise) or GATE (latch, captures on the fall)
    reset: str = "RESET_B"     # active-low reset, held low while VDD is off; "" for none
    save: str = ""             # save control pin ("" for a kit cell)
    save_level: int = 1        # its active level
    save_pulse: bool = True    # True: SAVE is a pulse; False: held (RETN) until the restore
    restore: str = ""          # restore pulse pin; "" when restore is the save pin going idle
    outputs: tuple = ("Q", "Q_N")

    @property
    def capture(self):
        return "rise" if self.clock == "CLK" else "fall"


ROWS = {
    "sg13g2_dfrbp_1": Row(peer=""),
    "msr_bdfrbp_1": Row(peer="sg13g2_dfrbp_1", save="SAVE", restore="RESTORE"),
    "msr_ldfrbp_1": Row(peer="sg13g2_dfrbp_1", save="RETN", save_level=0, save_pulse=False),
    "sg13g2_dlhq_1": Row(peer="", clock="GATE", reset="", outputs=("Q",)),
    "msr_cedlhq_1": Row(peer="sg13g2_dlhq_1", clock="GATE", reset="", save="RETN", save_level=0,
                        save_pulse=False, outputs=("Q",)),
    "msr_dicedlhq_1": Row(peer="sg13g2_dlhq_1", clock="GATE", reset="", save="RETN", save_level=0,
                          save_pulse=False, outputs=("Q",)),
}
HEADER = "msr_hdr_1"
# Virtual-rail load: the gated logic one msr_hdr_1 serves in the power benches (power.chain_share_ff:
# 12.5 NAND2-equivalents per switch finger, 290 fF) and that share of the block's static load
# (power.R_BLOCK_MEG over CHAIN_N shares: 8 MOhm), which discharges the rail while it is off.
R_RAIL_MEG = power.R_BLOCK_MEG * power.CHAIN_N
LOAD_FF = 5                # on Q and Q_N
EDGE_PS = 50               # 0-100 % ramps of the inputs and controls
KEEP_FRACTION = 0.10       # Q and Q_N "kept": within 10 % of VDD of the stored value and its inverse
ON_HOLD_US = sim.LEAK_HOLD_US   # powered hold before the power-down (whole leakage, settled stacks)
OFF_US = 20                # rail off: about 9 x the rail's 2.3 us time constant
AVG_US = 2                 # leakage: average over the last AVG_US of a hold (stack nodes settle in ~1 us)
FLOOR_FRACTION = 0.01      # the rail is on its leakage floor when it moved < 1 % of VDD over the last AVG_US
WAKE_NS = 20               # rail back up (checked: >= 90 % of VDD) before RESET_B is released
SAVE_NS = RESTORE_NS = 2   # nominal save and restore pulse widths (RETN: low this long before the power-down)
TICK_PS = 100              # largest time step around the cycle's events (the long holds use TMAX)
GAP_NS = 1                 # SAVE falls this long before the power-down starts
SHORT_OFF_NS = 200         # save-time trials: a short off window (the collapse of the inputs is what they test)
BISECT = 8                 # save time: 2 ns / 2**8 = 8 ps (setup/hold: sim.BISECT)
T_CAPTURE_NS = 10          # setup/hold trials: capture edge
# Temperatures of the retention-leakage curve of docs/temperature.md (sweep points, not corners of a view):
# from the coldest bench corner past the hot point, at typ and fast (the leakiest process).
CURVE_TEMPS = (-40, 0, 25, 50, 75, 100, 125, 150, 175, 200)
CURVE_SECTIONS = ("mos_tt", "mos_ff")
JOBS_DIR = BUILD / "benches" / "retention" / "jobs"   # one result file per job


FORCE_SCHEMATIC = set()   # cells run on their schematic although a layout exists (--schematic, said in the output)


def cell_netlist(cell):
    """(netlist path, what it is): kit CDL, extracted, or the schematic while no layout exists."""
    if cell.startswith("sg13g2_"):
        return KIT_CDL, "kit schematic"
    if has_layout(cell) and cell not in FORCE_SCHEMATIC:
        return deck.netlist_of(cell), "extracted"
    path = cell_dir(cell) / f"{cell}.spice"
    if not path.exists():
        raise BuildError(path, f"no schematic of {cell}")
    return path, "schematic (layout not used: --schematic)" if has_layout(cell) else "schematic (no layout yet)"


def has_layout(cell):
    """A cell's layout is there once its layout source is frozen (layout.json and <cell>_raw*.py)."""
    d = cell_dir(cell)
    return (d / "layout.json").exists() and any(d.glob(f"{cell}_raw*.py"))


def corner_of(name):
    """A bench corner by name, or a curve point `<section>_<T>C` (e.g. mos_ff_175C, mos_tt_m40C)."""
    if name in BENCH_CORNERS:
        return BENCH_CORNERS[name]
    sec, _, t = name.rpartition("_")
    if sec not in BENCH_VDD or not t.endswith("C"):
        raise BuildError(Path(__file__), f"unknown corner {name}")
    proc, vdd = BENCH_VDD[sec]
    return Corner(proc, sec, vdd, float(t[:-1].replace("m", "-")))


def curve_corner(section, temp):
    """Corner name of a curve point: the bench corner's where there is one (mos_tt at 25 C is typ_1p20V_25C)."""
    for name, c in BENCH_CORNERS.items():
        if c.section == section and c.temp == temp:
            return name
    return f"{section}_{'m' if temp < 0 else ''}{abs(temp):g}C"


# ---------------------------------------------------------------- sources

def _pwl(node, levels, vdd, edge_ps=EDGE_PS):
    """Voltage source on `node` stepping through [(t_ns, 0|1), ...]; each step a ramp of edge_ps."""
    levels = sorted(levels)
    pts, v = [f"0 {levels[0][1] * vdd:g}"], levels[0][1]
    for t, lv in levels[1:]:
        if lv != v:
            pts += [f"{t * 1e-9:.12g} {v * vdd:g}", f"{t * 1e-9 + edge_ps * 1e-12:.12g} {lv * vdd:g}"]
            v = lv
    return f"V{node} {node} 0 PWL({' '.join(pts)})"


def _nodes(cell, row, swap=()):
    """Bench node of every pin; `swap` = (a, b) exchanges two pins' nodes (a damaged instance)."""
    n = {"Q": "q", "Q_N": "qn", "D": "d", row.clock: "clk", "VDD": "vdd_dut", "VDDAO": "vao", "VSS": "vss"}
    for p in (row.reset, row.save, row.restore):
        if p:
            n[p] = p.lower()
    if swap:
        a, b = swap
        n[a], n[b] = n[b], n[a]
    return n


def _loads(row):
    lines = [f"C{o.lower()} {_nodes('', row)[o]} 0 {LOAD_FF}f" for o in row.outputs]
    if "Q_N" not in row.outputs:
        lines.append("Rqn qn 0 1e12")      # the deck writes v(qn) for every cell
    return "\n".join(lines)


def _dut(cell, row, work, swap=(), path=None):
    """(ngspice netlist, instance line, what the netlist is) of the cell, or of the copy at `path`."""
    path, kind = (path, f"damaged copy {path}") if path else cell_netlist(cell)
    net, ports = deck.prepare(cell, work, path)
    need = {"D", row.clock, "VDD", "VSS", *row.outputs, *(p for p in (row.reset, row.save, row.restore) if p)}
    if row.save:
        need.add("VDDAO")
    missing = sorted(need - {q.upper() for q in ports})
    if missing:
        raise BuildError(path, f"subckt {cell} lacks the pins the retention bench drives: {' '.join(missing)}")
    return net, deck.instance("dut", cell, ports, _nodes(cell, row, swap), path), kind


# ---------------------------------------------------------------- the power-down cycle

def cycle_plan(row, v, save_ns=SAVE_NS, on_hold_us=ON_HOLD_US, off_us=OFF_US):
    """{pin: [(t_ns, level)]} of the cycle and its marks (ns): save, off, on, restore, end."""
    t_save = 14.0
    save_end = t_save + save_ns
    t_off = save_end + (GAP_NS if row.save_pulse else 0) + on_hold_us * 1000
    t_on = t_off + off_us * 1000
    t_rst = t_on + WAKE_NS
    t_dist = t_rst + 1            # disturb: write !v after power-up
    t_restore = t_dist + 6
    t_end = t_restore + RESTORE_NS + 8
    clk = [(0, 0)]
    for a in (2, 10, t_dist + 2):
        clk += [(a, 1), (a + 2, 0)]
    src = {"D": [(0, 1 - v), (8, v), (t_off, 0), (t_dist, 1 - v)], row.clock: clk}
    if row.reset:
        src[row.reset] = [(0, 0), (1, 1), (t_off, 0), (t_rst, 1)]
    idle = 1 - row.save_level
    if row.save:
        s = [(0, idle), (5, row.save_level), (7, idle), (t_save, row.save_level)]
        s += [(save_end, idle)] if row.save_pulse else [(t_restore, idle)]
        src[row.save] = s
    if row.restore:
        src[row.restore] = [(0, 0), (t_restore, 1), (t_restore + RESTORE_NS, 0)]
    marks = dict(save=t_save, off=t_off, on=t_on, restore=t_restore, end=t_end)
    return src, marks


def cycle(cell, corner, v, tag="good", swap=(), save_ns=SAVE_NS, short=False, netlist=None):
    """One power-down cycle; returns its figures (see the module doc). `short`: no powered hold,
    SHORT_OFF_NS off (save-time trials). `netlist`: a damaged copy instead of the cell's own."""
    row, c = ROWS[cell], corner_of(corner)
    work = build_dir("benches", "retention", tag, cell, corner, f"v{v}" + (f"_s{save_ns:g}" if short else ""))
    net, x_dut, kind = _dut(cell, row, work, swap, netlist)
    hpath, _ = cell_netlist(HEADER)
    hnet, hports = deck.prepare(HEADER, work, hpath)
    x_hdr = deck.instance("hdr", HEADER, hports, {"SLEEP": "sleep", "SLEEP_OUT": "sleep_out", "VDD": "vrail",
                                                  "VDDAO": "vaoh", "VSS": "vss"}, hpath)
    on_hold, off = (0, SHORT_OFF_NS / 1000) if short else (ON_HOLD_US, OFF_US)
    src, m = cycle_plan(row, v, save_ns, on_hold, off)
    src["SLEEP"] = [(0, 0), (m["off"], 1), (m["on"], 0)]
    nodes = _nodes(cell, row)
    lines = [_pwl(nodes.get(p, p.lower()), lv, c.vdd) for p, lv in src.items()]
    lines += _ticks([(0, m["save"] + save_ns + GAP_NS + 2), (m["off"] - 0.5, m["off"] + 30), (m["on"] - 0.5, m["end"])])
    deck.run(work, "retention_cycle", "retention_cycle.sp", False, SECTION=c.section, TEMP=c.temp, VDD=c.vdd,
             NETLIST=net, HEADER=hnet, C_RAIL_FF=f"{power.chain_share_ff(HEADER):.0f}", R_RAIL_MEG=R_RAIL_MEG,
             SOURCES="\n".join(lines), X_HDR=x_hdr, X_DUT=x_dut, LOADS=_loads(row),
             TSTOP=f"{m['end']:.6g}n", TMAX=f"{min(20, max(off, on_hold) * 1000 / 500):g}n", OUT="cycle.txt")
    d = np.loadtxt(work / "cycle.txt")
    t, rail, q, qn, iao, ivdd = d[:, 0], d[:, 1], d[:, 3], d[:, 5], -d[:, 7], d[:, 9]
    ns = 1e-9
    end = m["end"] * ns
    qv, qnv = np.interp(end, t, q), np.interp(end, t, qn)
    tol = KEEP_FRACTION * c.vdd
    kept = abs(qv - v * c.vdd) <= tol and ("Q_N" not in row.outputs or abs(qnv - (1 - v) * c.vdd) <= tol)
    res = dict(kept=bool(kept), q=float(qv), qn=float(qnv), netlist=kind)
    rail_up = float(np.interp((m["on"] + WAKE_NS) * ns, t, rail))
    if rail_up < 0.9 * c.vdd:
        raise BuildError(work / "cycle.txt", f"rail at {rail_up:.3f} V {WAKE_NS} ns after wake-up (< 90 % of VDD)")
    res["restore_s"] = _settle(t, q, v * c.vdd, tol, m["restore"] * ns + EDGE_PS * 0.5e-12, end)
    if short:
        return res
    a, b = m["off"] * ns, m["on"] * ns
    res["leak_on"] = _avg(t, ivdd + iao, a - AVG_US * 1e-6, a) * c.vdd       # W, VDD and VDDAO pins
    res["leak_ao"] = _avg(t, iao, b - AVG_US * 1e-6, b) * c.vdd              # W, VDDAO pin, rail off
    floor = float(np.interp(b, t, rail))
    drift = abs(floor - np.interp(b - AVG_US * 1e-6, t, rail))
    if drift > FLOOR_FRACTION * c.vdd:
        raise BuildError(work / "cycle.txt", f"rail still moving {drift * 1e3:.1f} mV over the last {AVG_US} us "
                         f"off (not on its leakage floor: lengthen OFF_US)")
    res["floor_v"] = floor
    res["floor_s"] = _settle(t, rail, floor, FLOOR_FRACTION * c.vdd, a, b)
    return res


def _ticks(windows, step_ps=TICK_PS):
    """Breakpoints every step_ps inside the windows (ns) (deck.ticks): the edges there are resolved while the
    long holds between run at the coarse TMAX."""
    return deck.ticks([t * 1e-12 for a, b in windows for t in np.arange(max(a, 0) * 1000, b * 1000, step_ps)])


def _avg(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def _settle(t, y, target, tol, a, b):
    """Time from a until y enters target +- tol for good (within [a, b]); 0 if it is there at a."""
    m = (t >= a) & (t <= b)
    tt, out = t[m], np.abs(y[m] - target) > tol
    if not out.any():
        return 0.0
    k = np.flatnonzero(out)[-1]
    return float(tt[min(k + 1, len(tt) - 1)] - a) if k + 1 < len(tt) else float("inf")


def save_time(cell, corner, v):
    """Shortest save (SAVE pulse, RETN low before the collapse) that keeps v: bisection over 0 .. SAVE_NS."""
    lo, hi = 0.0, float(SAVE_NS)
    if cycle(cell, corner, v, short=True, save_ns=lo)["kept"]:
        return 0.0
    if not cycle(cell, corner, v, short=True, save_ns=hi)["kept"]:
        return float("inf")
    for _ in range(BISECT):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if cycle(cell, corner, v, short=True, save_ns=round(mid, 4))["kept"] else (mid, hi)
    return hi * 1e-9


# ---------------------------------------------------------------- normal operation

def _timing_run(cell, corner, tag, name, src, tstop_ns):
    row, c = ROWS[cell], corner_of(corner)
    work = build_dir("benches", "retention", tag, cell, corner, name)
    net, x_dut, kind = _dut(cell, row, work)
    nodes = _nodes(cell, row)
    for p in (row.save, row.restore):
        if p:
            src.setdefault(p, [(0, 1 - row.save_level if p == row.save else 0)])
    lines = [_pwl(nodes.get(p, p.lower()), lv, c.vdd) for p, lv in src.items()]
    deck.run(work, "retention_timing", "retention_timing.sp", False, SECTION=c.section, TEMP=c.temp, VDD=c.vdd,
             NETLIST=net, SOURCES="\n".join(lines), X_DUT=x_dut, LOADS=_loads(row),
             TSTOP=f"{tstop_ns:g}n", TMAX="20p", OUT="timing.txt")
    d = np.loadtxt(work / "timing.txt")
    return d[:, 0], d[:, 1], d[:, 3], d[:, 5], -d[:, 7], -d[:, 9], c.vdd


def normal(cell, corner, tag="good"):
    """{'c2q_rise', 'c2q_fall' s, 'cap_d', 'cap_clk' F}: Q written 0 first (reset, clock pulse 0.5..1.5 ns
    with D = 0: a latch has no reset), D rises at 2 ns, clock pulse 4..6 (Q rises), D falls at 7 ns,
    clock pulse 9..11 (Q falls). A latch's GATE-to-Q (D already there) is its clock-to-Q."""
    row = ROWS[cell]
    src = {"D": [(0, 0), (2, 1), (7, 0)], row.clock: [(0, 0), (0.5, 1), (1.5, 0), (4, 1), (6, 0), (9, 1), (11, 0)]}
    if row.reset:
        src[row.reset] = [(0, 0), (0.3, 1)]
    t, clk, d, q, i_d, i_clk, vdd = _timing_run(cell, corner, tag, "normal", src, 13)
    half, ns = vdd / 2, 1e-9
    out = {}
    for key, t0, rising in (("c2q_rise", 4, True), ("c2q_fall", 9, False)):
        a = crossing(t, clk, half, False, t0 * ns, (t0 + 1) * ns)
        b = crossing(t, q, half, not rising, t0 * ns, (t0 + 2) * ns)
        if a is None or b is None:
            raise BuildError(BUILD / "benches" / "retention" / tag / cell / corner, f"{cell}: Q did not switch "
                             f"on the clock edge at {t0} ns")
        out[key] = b - a
    # charge each source delivers over its edges (a rising and a falling one), over VDD: input capacitance
    def cap(i, edges):
        return float(np.mean([abs(_avg(t, i, e * ns, (e + 1) * ns) * ns) for e in edges]) / vdd)
    out["cap_d"] = cap(i_d, (2, 7))
    out["cap_clk"] = cap(i_clk, (4, 6))
    return out


def constraint_trial(cell, corner, check, d0, x_ns, tag="good"):
    """(passed, clock-to-Q s): capture edge at T_CAPTURE_NS, data d0 -> !d0 at x before it (setup)
    or !d0 -> d0 at x after it (hold, which captures !d0). Q starts at d0."""
    row = ROWS[cell]
    tc = T_CAPTURE_NS
    open_at = tc if row.capture == "rise" else tc - 3          # latch: transparent from tc - 3
    clk = [(0, 0), (2, 1), (3, 0), (open_at, 1), (tc + 3 if row.capture == "rise" else tc, 0)]
    e = EDGE_PS * 1e-3 / 2                                     # data 50 % at tc -/+ x
    if check == "setup":
        dsrc = [(0, d0), (tc - x_ns - e, 1 - d0)]
    else:
        dsrc = [(0, d0), (4, 1 - d0), (tc + x_ns - e, d0)]
    src = {"D": dsrc, row.clock: clk}
    if row.reset:
        src[row.reset] = [(0, 1)]
    name = f"{check}_{d0}_{x_ns:+.4f}"
    t, ck, d, q, _, _, vdd = _timing_run(cell, corner, tag, name, src, tc + 6)
    want = (1 - d0) * vdd
    ok = abs(np.interp((tc + 5.9) * 1e-9, t, q) - want) <= KEEP_FRACTION * vdd
    a = crossing(t, ck, vdd / 2, row.capture == "fall", (tc - 1) * 1e-9, (tc + 1) * 1e-9)
    b = crossing(t, q, vdd / 2, d0 == 1, (tc - 3) * 1e-9, (tc + 5.9) * 1e-9)
    c2q = (b - a) if (a is not None and b is not None) else float("inf")
    return ok, c2q


def constraint(cell, corner, check, d0, tag="good"):
    """Smallest passing x (s) by bisection over sim.X_LO .. sim.X_HI ns: Q captures !d0 and, for a
    flop, clock-to-Q stays within sim.PUSHOUT x its value at x = sim.X_HI."""
    ok, ref = constraint_trial(cell, corner, check, d0, sim.X_HI, tag)
    if not ok:
        raise BuildError(BUILD / "benches" / "retention" / tag / cell / corner,
                         f"{cell}: {check} fails even at {sim.X_HI} ns")
    flop = ROWS[cell].capture == "rise"

    def passes(x):
        ok, c2q = constraint_trial(cell, corner, check, d0, x, tag)
        return ok and (not flop or c2q <= sim.PUSHOUT * ref)

    lo, hi = sim.X_LO, sim.X_HI
    if passes(lo):
        raise BuildError(BUILD / "benches" / "retention" / tag / cell / corner,
                         f"{cell}: {check} passes at {lo} ns (widen the bracket)")
    for _ in range(sim.BISECT):
        mid = round((lo + hi) / 2, 5)
        lo, hi = (lo, mid) if passes(mid) else (mid, hi)
    return hi * 1e-9


# ---------------------------------------------------------------- the whole run

def jobs(cells, corners, curve=False):
    out = []
    for cell in cells:
        row = ROWS[cell]
        for cn in corners:
            out += [("cycle", cell, cn, v) for v in (0, 1)]
            out += [("normal", cell, cn, 0)]
            out += [(f"{ch}", cell, cn, d0) for ch in ("setup", "hold") for d0 in (0, 1)]
            if row.save:
                out += [("save", cell, cn, v) for v in (0, 1)]
        if curve:
            out += [("cycle", cell, curve_corner(s, t), v) for s in CURVE_SECTIONS for t in CURVE_TEMPS
                    for v in (0, 1) if curve_corner(s, t) not in corners]
    return out


def _job_file(item):
    return JOBS_DIR / ("_".join(map(str, item)) + ".json")


class _Job:
    """One bench job, its result written with the digests of the inputs it was made from (msr.provenance),
    picklable."""
    def __init__(self, inputs):
        self.inputs = inputs

    def __call__(self, item):
        r = _job(item)
        write_atomic(_job_file(item), json.dumps({"result": r, "inputs": self.inputs}))   # a long run that
        return r                                                                  # stops keeps what it finished


def _job(item):
    kind, cell, corner, v = item
    if kind == "cycle":
        r = cycle(cell, corner, v)
    elif kind == "normal":
        r = normal(cell, corner)
    elif kind == "save":
        r = save_time(cell, corner, v)
    else:
        r = constraint(cell, corner, kind, v)
    return r


def run_all(cells, corners, jobs_n, curve=False, keep=False, kinds=None):
    """Run the jobs (keep: reuse the result of a job that an earlier run left; kinds: only these benches);
    each writes its result into JOBS_DIR."""
    todo = [j for j in jobs(cells, corners, curve) if not (keep and _job_file(j).exists())
            and (not kinds or j[0] in kinds)]
    from msr import provenance
    return parallel(_Job(provenance.snapshot("report/comparison.md")), todo, jobs_n, "retention")


def load_results(jobs_dir=JOBS_DIR):
    """{(kind, cell, corner, value): result} of every job run so far."""
    out = {}
    for f in sorted(jobs_dir.glob("*.json")):
        kind, rest = f.stem.split("_", 1)
        cell = next((c for c in ROWS if rest.startswith(c + "_")), None)
        if cell is None:
            raise BuildError(f, f"no row of msr.benches.retention.ROWS in the file name")
        corner, _, v = rest[len(cell) + 1:].rpartition("_")
        out[(kind, cell, corner, int(v))] = _read_job(f)["result"]
    if not out:
        raise BuildError(jobs_dir, "no retention results (run python -m msr.benches.retention)")
    return out


def _read_job(f):
    try:
        data = json.loads(f.read_text())
    except ValueError:
        raise BuildError(f, "not a job result (JSON)") from None
    if not isinstance(data, dict) or set(data) != {"result", "inputs"}:
        raise BuildError(f, "a job result without the digests of its inputs (msr.provenance): rerun "
                         "python -m msr.benches.retention")
    return data


def job_inputs(jobs_dir=JOBS_DIR):
    """The snapshots (msr.provenance) the job results were made from, one per job file."""
    return [_read_job(f)["inputs"] for f in sorted(jobs_dir.glob("*.json"))]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=3)
    ap.add_argument("--cells", nargs="*", default=[c for c in ROWS if c.startswith("sg13g2_") or
                                                   (cell_dir(c) / f"{c}.spice").exists()])
    ap.add_argument("--corners", nargs="*", default=list(BENCH_CORNERS))
    ap.add_argument("--curve", action="store_true", help="also the leakage-temperature curve points")
    ap.add_argument("--keep", action="store_true", help="reuse the results an earlier run left")
    ap.add_argument("--kinds", nargs="*", help="only these benches (cycle normal setup hold save)")
    ap.add_argument("--schematic", nargs="*", default=[], help="run these cells on their schematic even if a "
                    "layout exists (while its extraction is in doubt; said in every result)")
    a = ap.parse_args(argv)
    FORCE_SCHEMATIC.update(a.schematic)
    for cell in a.cells:
        if cell not in ROWS:
            print(f"error: {cell}: not a row of msr.benches.retention.ROWS", file=sys.stderr)
            sys.exit(1)
        try:
            print(f"{cell}: {cell_netlist(cell)[1]}")
        except BuildError as e:
            print(f"error: {e}", file=sys.stderr)
            sys.exit(1)
    try:
        run_all(a.cells, a.corners, a.j, a.curve, a.keep, a.kinds)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"results in {JOBS_DIR.relative_to(BUILD.parent)}")


if __name__ == "__main__":
    main()
