"""report/strikes.md from the strike and pulse-filter runs (msr.benches.strike, msr.benches.pulse_filter)."""
import json

from msr import netlist
from msr.benches import pulse_filter as pf
from msr.benches import strike as st
from msr.common import BuildError, cell_dir
from msr.corners import BENCH_CORNERS

SUPPLIES = {"VDD", "VDDAO", "VSS"}


def collect(res, sources, spacing_of):
    """JSON-able results from the parallel run's {item: Done}."""
    data = {"sources": {c: s for c, (_, s) in sources.items()}, "latched": [], "qcrit": [], "pairs": [],
            "filter": [], "spacing": {c: {f"{a}/{b}": um for (a, b), um in sp.items()} for c, sp in spacing_of.items()}}
    for item, done in res.items():
        r = done.result
        if item[0] == "filter":
            data["filter"].append({"cell": item[1], "corner": item[4], **r})
            continue
        _, cell, _, _, corner, mode, d, what = item
        key = {"cell": cell, "corner": corner, "mode": mode, "d": d}
        if what == "nodes":
            data["latched"].append({**key, "ok": r["latched"]})
        if not r["latched"]:
            continue
        if what == "nodes":
            data["qcrit"] += [{**key, "node": n, "q": q} for n, q in r["qcrit"].items()]
        else:
            data["pairs"] += [{**key, "a": a, "b": b, "q": q, "ok": ok} for (a, b, q), ok in r["pairs"].items()]
    return data


def storage_inputs(cell):
    """{storage node: the storage nodes at the gates of the stacks that drive it}, from the schematic: the
    devices channel-connected to the node (not through a supply or a port) and their gate nets."""
    lt = st.LATCHES[cell]
    sub = netlist.read_subckt(cell_dir(cell) / f"{cell}.spice", cell)
    devs = [l.split()[1:5] for l in sub.devices if l[0] in "xX"]
    stop = SUPPLIES | {p.upper() for p in sub.ports}
    out = {}
    for node in lt.storage:
        seen, todo, gates = {node.upper()}, [node.upper()], set()
        while todo:
            n = todo.pop()
            for d, g, s_, _ in devs:
                ends = {d.upper(), s_.upper()}
                if n in ends:
                    gates.add(g.upper())
                    for m in ends - seen - stop - {x.upper() for x in lt.storage}:
                        seen.add(m)
                        todo.append(m)
        out[node] = {x for x in lt.storage if x.upper() in gates}
    return out


def cases_of(data, cell):
    return sorted({(r["corner"], r["mode"], r["d"]) for r in data["pairs"] if r["cell"] == cell})


def _recovers(data, cell, a, b, q, case):
    """Recovered at charge q in one case; PAIR_AIM_FC is run only where QMAX_FC fails, else QMAX_FC's verdict holds."""
    got = {r["q"]: r["ok"] for r in data["pairs"]
           if (r["cell"], r["a"], r["b"], r["corner"], r["mode"], r["d"]) == (cell, a, b, *case)}
    if q == st.PAIR_AIM_FC and q not in got:
        q = st.QMAX_FC
    return got.get(q, False)


def load(path):
    """The results file of the last run; BuildError if it is missing or not one."""
    if not path.exists():
        raise BuildError(path, "no results yet (run without --report-only)")
    try:
        data = json.loads(path.read_text())
    except ValueError:
        raise BuildError(path, "not a strike results file (JSON)") from None
    if "inputs" not in data:
        raise BuildError(path, "results without the digests of their inputs (msr.provenance): run without --report-only")
    return data


def merge(path, new, inputs):
    """The results of an earlier run (`path`, JSON) for the cells not rerun, with `new` for the others; all of
    `new`, with `inputs` (msr.provenance.snapshot), when the earlier run was made from other inputs."""
    new = {**new, "inputs": inputs}
    if not path.exists():
        return new
    try:
        old = json.loads(path.read_text())
    except ValueError:
        raise BuildError(path, "not a strike results file (JSON)") from None
    if old.get("inputs") != inputs:
        print(f"{path}: the earlier results were made from other inputs: left out", flush=True)
        return new
    cells = set(new["sources"])
    out = {"inputs": inputs,
           "sources": {**{c: s for c, s in old["sources"].items() if c not in cells}, **new["sources"]},
           "spacing": {**{c: s for c, s in old["spacing"].items() if c not in cells}, **new["spacing"]}}
    for key in ("latched", "qcrit", "pairs", "filter"):
        out[key] = [r for r in old[key] if r["cell"] not in cells] + new[key]
    return out


def targets(data):
    """The issue's targets against the figures (C-element latch): pairs at PAIR_MIN_FC / PAIR_AIM_FC, SPFA."""
    cell = "msr_cedlhq_1"
    lt = st.LATCHES[cell]
    if cell not in data["sources"] or not data["pairs"]:
        return []
    L = ["## Targets (msr_cedlhq_1)", "", "The figures of this run against the targets; a target not yet met is a row of "
         "msr/unmet.py (ced_pair_*, ced_pairs_aim, ced_spfa), which make test prints.", ""]
    for qv in (st.PAIR_MIN_FC, st.PAIR_AIM_FC):
        bad = [f"{a}/{b}" for a, b in lt.pairs
               if not all(_recovers(data, cell, a, b, qv, k) for k in cases_of(data, cell))]
        L.append(f"- pairs recovered at {qv} fC per node, hold and retention, every corner: "
                 f"{len(lt.pairs) - len(bad)} of {len(lt.pairs)}" + (f" (not: {', '.join(bad)})" if bad else ""))
    f = [r for r in data["filter"] if r["cell"] == cell]
    if f:
        lo = min(f, key=lambda r: r["spfa"])
        L.append(f"- SPFA (target {pf.SPFA_TARGET:.1%})"
                 + f": {min(r['spfa'] for r in f):.1%} .. {max(r['spfa'] for r in f):.1%} over the corners "
                 f"(lowest {_short(lo['corner'])}: {pf.fmt_ps(lo['width'])} ps filtered / {lo['delay']:.0f} ps D-to-Q)")
    return L


def dumps(data):
    return json.dumps(data, indent=1) + "\n"


def _short(corner):
    c = BENCH_CORNERS[corner]
    return f"{c.section[4:]} {c.temp:g} C"


def render(data):
    corners = [c for c in st.CORNERS if any(r["corner"] == c for r in data["latched"])]
    L = ["# Strikes, pair recovery, D-pulse filtering and node spacing (issue 8, items 5, 6, 7)", "",
         "Generated by `python -m msr.benches.strike` (`make strikes`); templates benches/strike.sp and "
         "benches/pulse_filter.sp; drivers msr/benches/strike.py, pulse_filter.py, nodemap.py, spacing.py.", "",
         "Netlists: " + "; ".join(f"{c}: {data['sources'][c]}" + (" (the kit's CDL)" if lt.kit else " (Magic, R and C)"
                                   if data["sources"][c] == "extracted" else "")
                                   for c, lt in st.LATCHES.items() if c in data["sources"]) + ".", ""]
    if any(s == "schematic" and not st.LATCHES[c].kit for c, s in data["sources"].items()):
        L += ["**Schematic run**: a latch marked `schematic` had no layout when this report was made; its figures "
              "carry no parasitics and it has no node spacing.", ""]
    L += [f"Strike: double-exponential current I0 (exp(-t/{st.TAU_FALL_PS:g} ps) - exp(-t/{st.TAU_RISE_PS:g} ps)) "
          "at a drain sub-node of the struck net, found through the KLayout LVS cross-reference (msr/benches/nodemap.py) (an NMOS drain of a node held high, a PMOS drain of a node held low; the one of largest diffusion area), "
          "the reference paper's time constants; delivered charge checked within "
          f"{st.CHARGE.hi - 1:.0%} in every run. A strike is recovered when every storage node and Q is back within "
          f"{st.RECOVER_FRACTION:.0%} of VDDAO of its level {st.WINDOW_NS:g} ns after it. Hold mode: VDD on, GATE=0 "
          "(D moved to the other value after closing); retention mode: RETN=0, then VDD, D and GATE ramped to 0. "
          f"Corners: {', '.join(corners)} (VDDAO = the corner's VDD). D = 0 / D = 1: the value written.", ""]
    L += targets(data) + [""]
    # Qcrit
    L += ["## Critical charge per storage node (fC)", "",
          f"Bisection between 0 and {st.QMAX_FC} fC to {st.Q_RES_FC} fC; `> {st.QMAX_FC}`: the largest charge of the "
          "sweep does not upset the latch. Each entry: written D = 0 / D = 1 (the node's level differs).", "",
          "| cell | node | mode | " + " | ".join(_short(c) for c in corners) + " |",
          "|---|---|---|" + "---|" * len(corners)]
    q = {(r["cell"], r["node"], r["mode"], r["corner"], r["d"]): r["q"] for r in data["qcrit"]}
    for cell, lt in st.LATCHES.items():
        if cell not in data["sources"]:
            continue
        for mode in (st.MODES if lt.retention else ("hold",)):
            for n in lt.storage:
                row = [" / ".join(st.fmt_q(q[k]) if k in q else "-"
                                  for k in ((cell, n, mode, c, d) for d in (0, 1))) for c in corners]
                L.append(f"| {cell} | {n} | {mode} | " + " | ".join(row) + " |")
    bad = [r for r in data["latched"] if not r["ok"]]
    if bad:
        L += ["", "Did not latch (no strike run): " + ", ".join(f"{r['cell']} {r['corner']} {r['mode']} D={r['d']}" for r in bad)]
    # pairs
    L += ["", "## Pair strikes", "",
          f"Both nodes struck at the same instant with the same charge per node, at {st.PAIR_MIN_FC} fC (the paper's worst "
          f"case, the issue's limit) and {st.QMAX_FC} fC (the largest charge of the sweep), and at {st.PAIR_AIM_FC} fC (the "
          f"issue's aim) where a pair recovers at {st.PAIR_MIN_FC} fC and not at {st.QMAX_FC} fC; "
          "each in hold and retention mode, every corner, written D = 0 and 1. Entry: `ok` when every case recovers, "
          "else the smallest failing charge and the cases failing at it. Spacing: smallest edge-to-edge distance between "
          "the source/drain diffusions of the two nets, from the KLayout LVS database of the layout (msr/benches/spacing.py).", ""]
    L += ["| cell | pair | spacing um | hold | retention |", "|---|---|---|---|---|"]
    for cell, lt in st.LATCHES.items():
        if not lt.pairs or cell not in data["sources"]:
            continue
        sp = data["spacing"].get(cell, {})
        for a, b in lt.pairs:
            cols = []
            for mode in st.MODES:
                rs = [r for r in data["pairs"] if (r["cell"], r["a"], r["b"], r["mode"]) == (cell, a, b, mode)]
                fails = [r for r in rs if not r["ok"]]
                if not rs:
                    cols.append("-")
                elif not fails:
                    cols.append("ok")
                else:
                    qmin = min(r["q"] for r in fails)
                    at = sorted({f"{_short(r['corner'])} D={r['d']}" for r in fails if r["q"] == qmin})
                    cols.append(f"fails at {qmin} fC: {', '.join(at)}")
            L.append(f"| {cell} | {a}/{b} | {sp.get(f'{a}/{b}', '-')} | " + " | ".join(cols) + " |")
    L.append("")
    for cell, lt in st.LATCHES.items():
        if not lt.pairs or cell not in data["sources"]:
            continue
        ins = storage_inputs(cell)
        failing = sorted({(r["a"], r["b"]) for r in data["pairs"] if r["cell"] == cell and not r["ok"]},
                         key=lt.pairs.index)
        for a, b in failing:
            both = [n for n, i in ins.items() if {a, b} <= i]
            if both:
                L.append(f"- {cell} {a}/{b} fails somewhere: both struck nodes are the inputs of the stacks driving "
                         f"{' and '.join(both)} (schematic), which then see no correct input and can flip as well; "
                         "whether the loop comes back depends on which wave wins.")
        for qv in st.PAIR_CHARGES_FC:
            good = sum(all(_recovers(data, cell, a, b, qv, k) for k in cases_of(data, cell)) for a, b in lt.pairs)
            L.append(f"- {cell}: {good} of {len(lt.pairs)} pairs recover at {qv} fC per node in every mode, corner and D"
                     + (f" (struck at {qv} fC only where {st.QMAX_FC} fC fails)." if qv == st.PAIR_AIM_FC else "."))
    # pulse filter
    L += ["", "## D-input pulse filtering (transparent mode)", "",
          f"Widest D pulse (50 % width, {pf.EDGE_PS} ps edges, to {pf.RES_PS} ps) whose Q excursion stays on its side of "
          f"VDD/2; positive: D at 0 pulsed to 1, negative: the other way. D-to-Q: mean of rise and fall, Q loaded with "
          f"{pf.LOAD_FF} fF. SPFA = the narrower filtered width / D-to-Q (the paper's equation 2; its latch: 72.5 %).", "",
          "| cell | corner | positive ps | negative ps | D-to-Q rise ps | fall ps | mean ps | SPFA |",
          "|---|---|---|---|---|---|---|---|"]
    for r in sorted(data["filter"], key=lambda r: (list(st.LATCHES).index(r["cell"]), st.CORNERS.index(r["corner"]))):
        L.append(f"| {r['cell']} | {_short(r['corner'])} | {pf.fmt_ps(r['positive'])} | {pf.fmt_ps(r['negative'])} | "
                 f"{r['rise']:.0f} | {r['fall']:.0f} | {r['delay']:.0f} | {r['spfa']:.1%} |")
    return "\n".join(L) + "\n"
