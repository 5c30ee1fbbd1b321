"""Particle strikes on the retention latches (issue 8, items 5, 7 and 9): critical charge per storage
node, and self-recovery of struck node pairs with the spacing of each pair, in hold mode (VDD on,
GATE=0) and in retention mode (RETN=0, VDD off), at every temperature.

Strike: a double-exponential current pulse I(t) = I0 (exp(-t/TAU_FALL) - exp(-t/TAU_RISE)) of charge
Q = I0 (TAU_FALL - TAU_RISE) at a drain sub-node of the struck net (msr.benches.nodemap: an NMOS
drain for a node held high, a PMOS drain for a node held low). The time constants are the reference
paper's (0.1 ps and 3 ps, its Section III.B): the issue's 75 fC target is the paper's worst case with
that pulse, and at a given charge a fast pulse is the harder one for a single node (all charge arrives
before the feedback can answer). Every run measures the charge the simulator delivered and must be
within CHARGE of the request.

Verdict of a strike: every probed node (the storage nodes and Q) is back within RECOVER_FRACTION of
VDDAO of its level just before the strike, WINDOW_NS after it. BATCH strikes share one transient, each
on its own instance of the latch, so that every strike starts from the same state (stack nodes too). Critical charge: bisection between 0
and QMAX_FC to Q_RES_FC; "> QMAX_FC" when the largest charge does not upset the node. Pairs: both nodes
struck at the same instant with the same charge per node, at PAIR_MIN_FC and QMAX_FC, and at
PAIR_AIM_FC where the first recovers and the second does not.

Corners: tt at every temperature and ss at the hot point (msr.corners), the latch on VDDAO = VDD of
the corner. sg13g2_dlhq_1 (the kit's schematic, no VDDAO) has hold mode only. Our latches run on
their Magic-extracted netlists when their layout exists (built when stale, with the KLayout LVS that
names the nodes), otherwise on their schematics, and the report and progress lines say which.

    python -m msr.benches.strike [-j N] [--schematic] [--report-only] [--corners C ...] [cells ...]
"""
import argparse
import fcntl
import functools
import hashlib
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from msr.benches import deck, nodemap, spacing
from msr.common import BUILD, BuildError, KIT_CDL, ROOT, build_dir, cell_dir, parallel, write_atomic
from msr.corners import BENCH_CORNERS, HOT_C
from msr.gates import Gate

TAU_RISE_PS, TAU_FALL_PS = 0.1, 3.0
QMAX_FC = 300              # top of the sweep: the bisection's upper bound and the largest pair charge
Q_RES_FC = 1               # bisection resolution
PAIR_MIN_FC = 75           # the paper's worst case: every C-element ring pair must recover at it
PAIR_AIM_FC = 150          # the aim
PAIR_CHARGES_FC = (PAIR_MIN_FC, PAIR_AIM_FC, QMAX_FC)   # the aim only where QMAX_FC fails (pair_strikes)
RECOVER_FRACTION = 0.10    # of VDDAO: a probed node is back at its level
CHARGE = Gate("strike: delivered charge over the requested one", "", lo=0.98, hi=1.02, step=0.0001)
CORNERS = tuple(f"typ_1p20V_{t}C" for t in ("m40", 25, 125, HOT_C)) + (f"slow_1p08V_{HOT_C}C",)
MODES = ("hold", "retention")
EDGE_PS = 30
# ngspice options of the retries after a run that stopped ("timestep too small" on a stack node with no
# capacitance of its own, under a strike of up to 100 mA): 0.01 fF / 0.1 fF from every node to ground
# (cshunt), against the 0.1 to several fF of an extracted node, then also a 10 pS gmin floor
RETRY_OPTIONS = ("", "cshunt=1e-17", "cshunt=1e-16 gmin=1e-11 itl4=50")
BATCH = 8                  # strikes per transient (each on its own latch instance)
# timeline (ns): GATE falls, D moves to the other value, RETN falls, VDD/D/GATE ramp to 0, strike; the
# verdict WINDOW_NS after the strike (a ring recovers, or has flipped, within about 0.5 ns)
T_GATE, T_D, T_RETN, T_OFF, T_OFF_END, T_STRIKE, WINDOW_NS = 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 2.0
REPORT = ROOT / "report" / "strikes.md"


@dataclass(frozen=True)
class Latch:
    storage: tuple           # schematic nets of the storage loop (struck one by one)
    pairs: tuple = ()        # struck pairs
    retention: bool = True   # has VDDAO/RETN (the kit's latch does not)
    kit: bool = False        # netlist: the kit's CDL


def _ring_pairs(nodes, out="Q"):
    return tuple(itertools.combinations(nodes, 2)) + tuple((n, out) for n in nodes)


_RING = tuple(f"I{k}" for k in range(1, 9))
_DICE = ("X1", "X2", "X3", "X4")
LATCHES = {
    "sg13g2_dlhq_1": Latch(("qint", "qint_b"), retention=False, kit=True),
    "msr_cedlhq_1": Latch(_RING, _ring_pairs(_RING)),          # 28 ring pairs + 8 with Q
    "msr_dicedlhq_1": Latch(_DICE, _ring_pairs(_DICE)),        # 6 + 4 with Q
}


def source_of(cell, schematic=False):
    """(netlist path, 'extracted' | 'schematic'): the extracted netlist when the cell's layout exists
    (extraction and KLayout LVS rerun when older than the layout), else the schematic."""
    if LATCHES[cell].kit:
        return str(KIT_CDL), "schematic"
    sch = cell_dir(cell) / f"{cell}.spice"
    if not sch.exists():
        raise BuildError(sch, f"no schematic of {cell}")
    gds = BUILD / cell / f"{cell}.gds"
    if schematic or not gds.exists():
        return str(sch), "schematic"
    from msr.char.characterise import ensure_extracted
    from msr.signoff import lvs
    net = ensure_extracted(cell)
    lvs.ensure_lvsdb(cell)
    return str(net), "extracted"


@functools.lru_cache(maxsize=None)
def node_map(cell, path, source, like=None):
    """Nets of `path` by schematic name; `like`: the good cell's extracted netlist when `path` is a
    damaged copy (named through the good one, msr.benches.nodemap.NodeMap.rebase)."""
    if like:
        return node_map(cell, like, "extracted").rebase(path, cell)
    if source == "extracted":
        return nodemap.extracted_map(path, cell)
    return nodemap.schematic_map(path, cell)


def _pwl(node, pts, vdd):
    """PWL source through [(t_ns, level 0..1)], each change an EDGE_PS ramp."""
    out, lv = ["0", f"{pts[0][1] * vdd:g}"], pts[0][1]
    for t, new in pts[1:]:
        out += [f"{t}n", f"{lv * vdd:g}", f"{t * 1000 + EDGE_PS:g}p", f"{new * vdd:g}"]
        lv = new
    return f"V{node} {node} 0 PWL({' '.join(out)})"


def sources(mode, d, vdd):
    """Supplies and inputs of one run: D=d written, held, D moved; retention: RETN=0, VDD off."""
    off = mode == "retention"
    d_src = _pwl("d", [(0, d), (T_D, 1 - d)], vdd)
    src = [_pwl("gate", [(0, 1), (T_GATE, 0)], vdd), _pwl("retn", [(0, 1)] + ([(T_RETN, 0)] if off else []), vdd)]
    if off:
        # D comes from the VDD domain: it goes down with VDD (GATE is already 0)
        d_src = d_src[:-1] + f" {T_OFF}n {(1 - d) * vdd:g} {T_OFF_END}n 0)"
        src.append(f"Vvdd vdd 0 PWL(0 {vdd} {T_OFF}n {vdd} {T_OFF_END}n 0)")
    else:
        src.append(f"Vvdd vdd 0 {vdd}")
    return [d_src] + src


NODES = {"Q": "q", "D": "d", "GATE": "gate", "RETN": "retn", "VDD": "vdd", "VDDAO": "vddao", "VSS": "vss"}


def _spice_node(nm, sub, j):
    """Top-level name of a port sub-node (instance j's own Q), else instance j's internal node."""
    if sub.upper() in {p.upper() for p in nm.ex.ports} and sub.upper() in NODES:
        return f"q{j}" if sub.upper() == "Q" else NODES[sub.upper()]
    return f"xdut{j}.{sub}"


def run(cell, path, source, corner, mode, d, sets, probes, tag, like=None):
    """One transient, one latch instance per strike set, all struck at T_STRIKE: every set starts from the
    same clean state (internal stack nodes included), with no history from another strike.
    sets: [[(net, 'n'|'p', fC), ...], ...] (an empty list: one instance, no strike).
    Returns per set ({net: (v before, v end)}, [delivered fC])."""
    c = BENCH_CORNERS[corner]
    nm = node_map(cell, path, source, like)
    sets = sets or [[]]
    desc = "_".join("+".join(f"{n}{p}{q:g}" for n, p, q in st) or "base" for st in sets)
    key = desc if len(desc) < 60 else f"{len(sets)}sets_{hashlib.md5(desc.encode()).hexdigest()[:10]}"
    work = build_dir("benches", "strike", tag, cell, source, corner, mode, f"d{d}", key)
    with open(work / ".lock", "w") as lock:   # two test workers may ask for the same run (a Case's baseline)
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(cell, path, nm, c, mode, d, sets, probes, work)


def _run_locked(cell, path, nm, c, mode, d, sets, probes, work):
    net, ports = deck.prepare(cell, work, Path(path))
    i0 = 1e-15 / ((TAU_FALL_PS - TAU_RISE_PS) * 1e-12)      # A per fC
    t_s, t_e = T_STRIKE * 1000, (T_STRIKE + WINDOW_NS) * 1000   # ps
    x, lines, meas, echo = [], [], [], []
    for j, st in enumerate(sets):
        x.append(deck.instance(f"dut{j}", cell, ports, {**NODES, "Q": f"q{j}"}, path))
        for k, (name, pol, q) in enumerate(st):
            # a net without a drain of that polarity (only in a damaged copy) is struck at any sub-node
            node, tag_k = _spice_node(nm, nm.drain(name, pol) or nm.node(name), j), f"{j}_{k}"
            a, b = (node, f"stk{tag_k}") if pol == "n" else (f"stk{tag_k}", node)   # n: out of the node; p: into it
            lines += [f"Istk{tag_k} {a} {b} EXP(0 {q * i0:.6g} {t_s:g}p {TAU_RISE_PS}p {t_s:g}p {TAU_FALL_PS}p)",
                      f"Vstk{tag_k} stk{tag_k} 0 0"]
            meas.append(f"meas tran qd{tag_k} integ i(vstk{tag_k}) from={t_s:g}p to={t_s + 40 * TAU_FALL_PS:g}p")
            echo.append(f"qd{tag_k} $&qd{tag_k}")
        for k, name in enumerate(probes):
            node = _spice_node(nm, nm.node(name), j)
            meas += [f"meas tran b{j}_{k} find v({node}) at={t_s - 5:g}p",
                     f"meas tran e{j}_{k} find v({node}) at={t_e - 5:g}p"]
            echo += [f"b{j}_{k} $&b{j}_{k}", f"e{j}_{k} $&e{j}_{k}"]
    if any(sets):
        # ngspice steps onto every PWL corner: the 0.1 ps rise and 3 ps fall are resolved without a tiny global step
        pts = " ".join(f"{t_s + t:.4f}p {k % 2}" for k, t in enumerate(_log_times(), 1))
        lines += [f"Vbrk brk 0 PWL(0 0 {pts})", "Rbrk brk 0 1k"]
    # one echo line per measure group keeps the lines short
    meas += [f"echo RESULT {' '.join(echo[i:i + 20])}" for i in range(0, len(echo), 20)]
    for k, opts in enumerate(RETRY_OPTIONS):
        try:
            r = deck.run(work, "strike", "strike.sp", SECTION=c.section, TEMP=c.temp, VDD=c.vdd, NETLIST=net,
                         SOURCES="\n".join(sources(mode, d, c.vdd)), X_DUT="\n".join(x), STRIKES="\n".join(lines),
                         TSTEP="1p", TSTOP=f"{t_e:g}p", TMAX="50p", MEASURES="\n".join(meas), OPTIONS=opts)
            break
        except BuildError:
            if k == len(RETRY_OPTIONS) - 1:
                raise
    out = []
    for j, st in enumerate(sets):
        delivered = []
        for k, (_, _, q) in enumerate(st):
            got = abs(r[f"qd{j}_{k}"]) * 1e15
            if CHARGE.judge(got / q):
                raise BuildError(work / "strike.log", f"strike {j}.{k} delivered {got:.2f} fC of {q:g} fC: "
                                 + CHARGE.judge(got / q))
            delivered.append(got)
        out.append(({n: (r[f"b{j}_{k}"], r[f"e{j}_{k}"]) for k, n in enumerate(probes)}, delivered))
    return out


def _log_times(n=30):
    """Log-spaced times (ps) after a strike, 0.01 ps .. 40 TAU_FALL, where the pulse must be sampled."""
    return [0.0] + [0.01 * (40 * TAU_FALL_PS / 0.01) ** (k / (n - 1)) for k in range(n)]


def recovered(levels, vdd):
    return all(abs(e - b) <= RECOVER_FRACTION * vdd for b, e in levels.values())


def _pol(v, vdd):
    return "n" if v > vdd / 2 else "p"


class Case:
    """One (cell, corner, mode, written D) and its baseline: the levels every strike starts from."""

    def __init__(self, cell, path, source, corner, mode, d, tag="full", like=None):
        self.cell, self.path, self.source, self.corner, self.mode, self.d, self.tag, self.like = \
            cell, str(path), source, corner, mode, d, tag, like and str(like)
        self.vdd = BENCH_CORNERS[corner].vdd
        self.probes = tuple(LATCHES[cell].storage) + ("Q",)
        self.levels = self._run([])[0][0]
        q = self.levels["Q"][0]
        # the latch must have kept the written D through the D move (and the power-down)
        self.latched = abs(q - d * self.vdd) <= RECOVER_FRACTION * self.vdd and recovered(self.levels, self.vdd)

    def _run(self, sets):
        return run(self.cell, self.path, self.source, self.corner, self.mode, self.d, sets, self.probes,
                   self.tag, self.like)

    def upsets(self, strikes, batch=BATCH):
        """For each strike [(net, fC), ...] of `strikes`: True if the latch does not recover from it
        (BATCH strikes to a transient, each on its own instance)."""
        out = []
        for i in range(0, len(strikes), batch):
            sets = [[(n, _pol(self.levels[n][0], self.vdd), q) for n, q in st] for st in strikes[i:i + batch]]
            out += [not recovered(levels, self.vdd) for levels, _ in self._run(sets)]
        return out

    def drainable(self, node):
        """False when the node has no drain that can move it away from its level."""
        nm = node_map(self.cell, self.path, self.source, self.like)
        return nm.drain(node, _pol(self.levels[node][0], self.vdd)) is not None

    def qcrit(self, nodes):
        """{node: smallest charge (fC) that upsets the latch struck there, to Q_RES_FC}; inf: no upset at
        QMAX_FC; None: no drain can move the node away from its level."""
        res = {n: None for n in nodes if not self.drainable(n)}
        live = [n for n in nodes if n not in res]
        for n, up in zip(live, self.upsets([[(n, QMAX_FC)] for n in live])):
            if not up:
                res[n] = float("inf")
                continue
            lo, hi = 0.0, float(QMAX_FC)
            while hi - lo > Q_RES_FC:
                mid = (lo + hi) / 2
                lo, hi = (lo, mid) if self.upsets([[(n, mid)]])[0] else (mid, hi)
            res[n] = hi
        return {n: res[n] for n in nodes}


def cases(cells, schematic=False, corners=CORNERS):
    """Job items (cell, path, source, corner, mode, d, what) with what = 'nodes' or 'pairs'."""
    out = []
    for cell in cells:
        path, source = source_of(cell, schematic)
        lt = LATCHES[cell]
        for corner, mode, d in itertools.product(corners, MODES if lt.retention else ("hold",), (0, 1)):
            out.append((cell, path, source, corner, mode, d, "nodes"))
            if lt.pairs:
                out.append((cell, path, source, corner, mode, d, "pairs"))
    return out


def pair_strikes(case, pairs):
    """{(a, b, fC): recovered} at PAIR_MIN_FC and QMAX_FC for every pair, and at PAIR_AIM_FC where the
    pair recovers at the first and not at the second (the aim is then located, not inferred)."""
    keys = [(a, b, q) for a, b in pairs for q in (PAIR_MIN_FC, QMAX_FC)]
    res = {k: not up for k, up in zip(keys, case.upsets([[(a, q), (b, q)] for a, b, q in keys]))}
    mid = [(a, b, PAIR_AIM_FC) for a, b in pairs if res[(a, b, PAIR_MIN_FC)] and not res[(a, b, QMAX_FC)]]
    res.update({k: not up for k, up in zip(mid, case.upsets([[(a, q), (b, q)] for a, b, q in mid]))})
    return res


class Done:
    def __init__(self, text, result):
        self.text, self.result = text, result

    def __str__(self):
        return self.text


def job(item):
    """One job; a BuildError travels back as a failed result, so that the pool does not wait on it."""
    try:
        return _job(item)
    except BuildError as e:
        return Done(f"error: {e}", None)


def _job(item):
    cell, path, source, corner, mode, d, what = item
    case = Case(cell, path, source, corner, mode, d)
    if not case.latched:
        return Done("does not latch", {"latched": False})
    if what == "nodes":
        res = case.qcrit(LATCHES[cell].storage)
        return Done(f"{source}: Qcrit fC " + " ".join(f"{n}={fmt_q(q)}" for n, q in res.items()),
                    {"latched": True, "qcrit": res})
    res = pair_strikes(case, LATCHES[cell].pairs)
    bad = [f"{a}/{b}@{q}" for (a, b, q), ok in res.items() if not ok]
    return Done(f"{source}: {len(res) - len(bad)}/{len(res)} pair strikes recover"
                + (f" (fail {' '.join(bad)})" if bad else ""), {"latched": True, "pairs": res})


def fmt_q(q):
    if q is None:
        return "n/a"
    return f"> {QMAX_FC}" if q == float("inf") else f"{q:.0f}"


RESULTS = BUILD / "benches" / "strike" / "results.json"


def _pf_job(item):
    from msr.benches import pulse_filter
    return pulse_filter.job(item[1:])


def _any_job(item):
    return job(item[1:]) if item[0] == "strike" else _pf_job(item)


def main(argv=None):
    from msr import provenance
    from msr.benches import pulse_filter, strike_report
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=3)
    ap.add_argument("--schematic", action="store_true", help="run our latches on their schematics")
    ap.add_argument("--report-only", action="store_true", help=f"rewrite the report from {RESULTS.name}")
    ap.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                    help="a subset of the corners (the report then shows only those for the cells run)")
    ap.add_argument("cells", nargs="*", default=list(LATCHES))
    a = ap.parse_args(argv)
    if a.report_only:
        try:
            data = strike_report.load(RESULTS)
            provenance.write(REPORT, strike_report.render(data), data["inputs"])
        except BuildError as e:
            print(f"error: {e}", file=sys.stderr)
            sys.exit(1)
        print(f"wrote {REPORT.relative_to(ROOT)}")
        return
    try:
        made_from = provenance.snapshot(str(REPORT.relative_to(ROOT)))
        srcs = {c: source_of(c, a.schematic) for c in a.cells}
        for c, (p, s) in srcs.items():
            print(f"{c}: {s} netlist {p}" + ("" if s == "extracted" or LATCHES[c].kit else
                                           "  (NO LAYOUT YET: schematic run, no node spacing)"), flush=True)
        items = [("strike",) + it for it in cases(a.cells, a.schematic, a.corners)]
        items += [("filter",) + it for it in pulse_filter.cases(a.cells, srcs, a.corners)]
        # the longest first (pair trains), so the pool does not end on one long job
        items.sort(key=lambda it: (it[0] != "strike", it[-1] != "pairs"))
        res = parallel(_any_job, items, a.j, "strike")
        bad = [str(r) for r in res.values() if r.result is None]
        if bad:
            raise BuildError(RESULTS.parent, f"{len(bad)} of {len(res)} jobs failed; first: {bad[0]}")
        spacing_of = {}
        for c, (p, s) in srcs.items():
            if s == "extracted" and LATCHES[c].pairs:
                spacing_of[c] = spacing.pair_spacing(c, LATCHES[c].pairs)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    data = strike_report.merge(RESULTS, strike_report.collect(res, srcs, spacing_of), made_from)
    write_atomic(RESULTS, strike_report.dumps(data))
    provenance.write(REPORT, strike_report.render(data), made_from)
    print(f"wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
