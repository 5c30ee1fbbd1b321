"""ngspice benches for characterisation: many table points per run, one instance each.

Every bench places one DUT instance per table point (or per state), each with its own
supply sources (so its currents can be told apart) and its own input sources, and runs
them all in ONE ngspice run. The stimulus of an instance is the cell's walk
(msr.char.model.plan_walk): one input toggles per step, so each arc shows once per
instance. Measurement conventions follow the kit's Liberty header:
  delay 50 % in to 50 % out, transition 20-80 % (slew_*_threshold 20/80, no derating);
  an input ramp is linear with a 20-80 % time equal to the table's transition index;
  internal energy = (E(power pins) + E(ground pins)) / 2 - C_L VDD^2 / 2 over the step,
    the static (leakage) part of the step removed, so that rise plus fall energy plus the
    C_L VDD^2 that STA adds for switching equals what the supply delivers;
  input capacitance = charge into the pin from the start of its edge until it crosses the
    50 % delay threshold, / (VDD / 2): the load a driver sees up to the point that times
    its delay. (Charge over the whole ramp / VDD counts the Miller charge of an output that
    switches during a slow input edge: it read 10-40 % above the kit's values, the 50 %
    form within 10 %; report/kit_validation.md);
  leakage = power delivered by the supplies (and by the clamp that stands for a held
    output) in the DC operating point of each reachable state; cells with flip-flop state
    are walked into each state by a transient and held there instead.
"""
from dataclasses import dataclass

import numpy as np

from msr import netlist
from msr.common import BuildError
from msr.spice import crossing, read_raw_plots, run_deck

# Kit table indices (sg13g2_stdcell_typ_1p20V_25C.lib: TIMING_DELAY_7x7ds1, CONSTRAINT_4x4)
SLEWS_NS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS_PF = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
CONSTRAINT_SLEWS_NS = [0.0186, 0.51636, 1.263, 2.5074]
SLEW_LO, SLEW_HI = 0.2, 0.8
STEP0_NS = 16.0          # first guess of the walk's step after the input ramp; x1.5 until settled
SETTLE_FRAC = 0.02       # an output must be within 2 % of VDD of its rail at the step's end
TMAX_PS = 1000           # ngspice's largest time step; accuracy comes from the tolerances below
LEAK_HOLD_US = 10.0      # transient leakage (flip-flop state): hold this long, average the last 20 %
# Tighter than ngspice's defaults (trtol 7, reltol 1e-3): the fastest table point (18.6 ps
# input, 1 fF) then lands within 1 % (delay) and 3 % (transition) of a run with a 2 ps
# maximum step, at a tenth of its cost (sg13g2_inv_1, tt 25 C).
SIM_OPTIONS = "trtol=1 reltol=1e-4"
RSHUNT_RETRY = 1e12      # ohm: a run that aborts at its start runs again with it (Bench.run_or_rshunt)
PUSHOUT = 1.10           # setup/hold: clock-to-Q may grow to 110 % of its long-setup value


@dataclass
class Bench:
    """What every deck of one cell at one corner shares."""
    cell: object          # model.Cell
    corner: object        # corners.Corner
    work: object          # Path
    runs: int = 0

    def header(self, title):
        c = self.corner
        return [f"* {title}: {self.cell.name} {c.name}",
                f".lib cornerMOSlv.lib {c.section}",
                f".include {self.cell.name}.ngspice.spice",
                f".options temp={c.temp:g} method=gear {SIM_OPTIONS}"]

    def prepare(self):
        self.work.mkdir(parents=True, exist_ok=True)
        self.ports = netlist.write_ngspice(self.cell.netlist, self.cell.name,
                                           self.work / f"{self.cell.name}.ngspice.spice")
        known = set(self.cell.inputs) | set(self.cell.outputs) | set(self.cell.pg_pins)
        up = {p.upper(): p for p in known}
        self.port_pins = []
        for p in self.ports:
            if p.upper() not in up:
                raise BuildError(self.cell.netlist, f"netlist port {p} is not a pin of {self.cell.name}")
            self.port_pins.append(up[p.upper()])
        missing = known - set(self.port_pins)
        if missing:
            raise BuildError(self.cell.netlist, f"{self.cell.name}: pins {sorted(missing)} not on the subckt")

    def instance(self, k, inputs, loads=None, clamps=None, state=None):
        """Lines for instance k: pg sources, input sources {pin: source text}, DUT, loads {out: pF},
        clamps {out: volts} (DC sources on held outputs); `state` (DC input values) sets a
        switched rail's level (msr.char.model.Cell.supply_level)."""
        vdd = self.corner.vdd
        level = (lambda pg: self.cell.supply_level(pg, state, vdd)) if state is not None else \
            (lambda pg: self.cell.supply_value(pg, vdd))
        lines = [f"V{pg}_{k} {pg.lower()}_{k} 0 {level(pg):g}" for pg in self.cell.pg_pins]
        lines += [f"V{p}_{k} {p.lower()}_{k} 0 {src}" for p, src in inputs.items()]
        lines.append(f"XDUT_{k} " + " ".join(f"{p.lower()}_{k}" for p in self.port_pins)
                     + f" {self.cell.name}")
        for o, c in (loads or {}).items():
            lines.append(f"CL{o}_{k} {o.lower()}_{k} 0 {c:g}p")
        for o, v in (clamps or {}).items():
            lines.append(f"VCLAMP{o}_{k} {o.lower()}_{k} 0 {v:g}")
        return lines

    def run_or_rshunt(self, name, lines, analysis, saves):
        """run(); a transient that aborts runs again with ngspice's rshunt. Seen on msr_cedlhq_1 at -40 C
        (fast corner, the largest load of the NLDM tables; typ, a clock pin's internal power,
        msr.char.clockpins): the first steps after the operating point fail to converge (timestep too small
        at t = 10 to 17 fs). rshunt, 1 TOhm from every node to ground (1.3 pA at 1.32 V, 1e-8 of the weakest
        driver's current), lets it start; the run again has its own log (<name>_rshunt.log). The leakage
        benches never use it."""
        try:
            return self.run(name, lines, analysis, saves)
        except BuildError as e:
            if "transient aborted" not in str(e):
                raise
        lines = [l + f" rshunt={RSHUNT_RETRY:g}" if l.startswith(".options") else l for l in lines]
        (self.work / f"{name}_rshunt.raw").unlink(missing_ok=True)
        return self.run(name + "_rshunt", lines, analysis.replace(f"{name}.raw", f"{name}_rshunt.raw"), saves)

    @staticmethod
    def charge_meter(src):
        """Integrate the current through voltage source `src` in the simulator itself (its own
        integration formula, so the charge is exact for its solution): v(q_<src>) in fC.
        The 1e18 ohm bleed only gives the node a DC operating point (time constant 1000 s)."""
        s = src.lower()
        return ([f"FQ_{s} 0 q_{s} {src} 1", f"CQ_{s} q_{s} 0 1f", f"RQ_{s} q_{s} 0 1e18"],
                f"v(q_{s})")

    def run(self, name, lines, analysis, saves):
        """Run a deck; `analysis` is control text (saves None: it writes `name`.raw itself).
        Returns the list of plots in the raw file."""
        ctl = [analysis] if saves is None else [analysis, f"write {name}.raw " + " ".join(saves)]
        text = "\n".join(lines + [".control", "set filetype=binary", *ctl,
                                  "quit", ".endc", ".end", ""])
        self.runs += 1
        log = run_deck(self.work, name, text)
        bad = [l for l in log.read_text(errors="replace").splitlines() if "simulation(s) aborted" in l
               or "Timestep too small" in l]
        if bad:       # ngspice still writes the points up to the abort and exits 0
            raise BuildError(log, f"transient aborted: {bad[0].strip()[:120]}")
        raw = self.work / f"{name}.raw"
        if not raw.exists():
            raise BuildError(self.work / f"{name}.log", f"ngspice wrote no {raw.name}")
        return read_raw_plots(raw)


def _vec(raw, name):
    name = name.lower()
    for key in (name, name.replace("i(", "").rstrip(")") + "#branch"):
        if key in raw:
            return raw[key]
    raise KeyError(name)


def ramp_ns(slew_ns):
    """Full-swing duration of a linear ramp with the given 20-80 % time."""
    return slew_ns / (SLEW_HI - SLEW_LO)


def walk_points(levels, vdd, step_ns, t0_ns, ramp_ns_):
    """PWL points (s, V): level k starts its edge at t0 + k*step (k >= 1), full swing in ramp ns."""
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t0_ns + k * step_ns
            pts += [(t * 1e-9, levels[k - 1] * vdd), ((t + ramp_ns_) * 1e-9, levels[k] * vdd)]
    return pts


def walk_pwl(levels, vdd, step_ns, t0_ns, ramp):
    """The same as PWL source text."""
    return "PWL(" + " ".join(f"{t:.8g} {v:g}" for t, v in walk_points(levels, vdd, step_ns, t0_ns, ramp)) + ")"


def alter_pwl(src, pts):
    """ngspice control line that replaces a PWL source's points (no re-parse of the circuit)."""
    return f"alter @{src.lower()}[pwl] = [ " + " ".join(f"{t:.8g} {v:g}" for t, v in pts) + " ]"


def _integ(t, y, a, b):
    """Integral of y over [a, b] (trapezoid on the simulator's points, ends interpolated)."""
    m = (t > a) & (t < b)
    tt = np.concatenate([[a], t[m], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[m], [np.interp(b, t, y)]])
    return float(np.trapezoid(yy, tt))


# ---------------------------------------------------------------- delay, transition, energy, capacitance

def row_step(i):
    """First guess of the walk's step for slew row i: the ramp plus STEP0_NS."""
    return STEP0_NS + ramp_ns(SLEWS_NS[i])


def tables(bench, arcs, walk, rows=None):
    """NLDM tables for every arc, and input capacitances, for the slew rows `rows` (default all;
    rows not run are None). A row whose outputs have not settled by the end of every step is
    run again with a 1.5x longer step (only that row)."""
    rows = list(range(len(SLEWS_NS))) if rows is None else list(rows)
    steps = {i: row_step(i) for i in rows}
    done = []
    while steps:
        res, failed = _tables_run(bench, arcs, walk, steps)
        if res is not None:
            done.append(res)
        steps = {i: steps[i] * 1.5 for i in failed}
        if any(v > 1000 for v in steps.values()):
            raise BuildError(bench.work, f"{bench.cell.name}: outputs do not settle within 1 us steps")
    return merge_tables(done, complete=False) if len(done) > 1 else done[0]


def _tables_run(bench, arcs, walk, steps):
    """One circuit with an instance per load; the transients for the slew rows of `steps`
    ({row: step ns}) follow one another in one ngspice run (alter of the PWL sources between
    them), all plots appended to one raw file. Returns (results of the rows that settled,
    rows that did not)."""
    cell, vdd = bench.cell, bench.corner.vdd
    nS, nL = len(SLEWS_NS), len(LOADS_PF)
    rows = sorted(steps)
    t0 = 0.2                       # ns before the first step (initial operating point settles)
    tstop = {i: t0 + (len(walk.steps) + 1) * steps[i] for i in rows}
    lines = bench.header("NLDM tables, one instance per load, a run per slew (alter of the PWL sources)")
    saves = []
    for j, c in enumerate(LOADS_PF):
        src = {p: walk_pwl(walk.levels(p), vdd, steps[rows[0]], t0, ramp_ns(SLEWS_NS[rows[0]]))
               for p in cell.inputs}
        lines += bench.instance(j, src, loads={o: c for o in cell.outputs})
        saves += [f"v({o.lower()}_{j})" for o in cell.outputs]
        for pin in [*cell.pg_pins, *cell.inputs]:
            meter, vec = bench.charge_meter(f"V{pin}_{j}")
            lines += meter
            saves.append(vec)
    name = "tables_" + "_".join(f"{i}s{steps[i]:.3g}" for i in rows)
    (bench.work / f"{name}.raw").unlink(missing_ok=True)
    loop = ["set appendwrite"]
    for n, i in enumerate(rows):
        if n:
            loop += [alter_pwl(f"V{p}_{j}", walk_points(walk.levels(p), vdd, steps[i], t0,
                                                        ramp_ns(SLEWS_NS[i])))
                     for j in range(nL) for p in cell.inputs]
        loop += [f"tran 10p {tstop[i]:g}n 0 {TMAX_PS}p", f"write {name}.raw " + " ".join(saves)]
    plots = bench.run_or_rshunt(name, lines, "\n".join(loop), None)
    if len(plots) != len(rows):
        raise BuildError(bench.work / f"{name}.log", f"expected {len(rows)} plots, got {len(plots)}")
    plots = dict(zip(rows, plots))

    def window(i, si):             # row i, step si (0-based): its edge starts at t0 + (si+1)*step
        a = (t0 + (si + 1) * steps[i]) * 1e-9
        return a, a + steps[i] * 1e-9

    # every driven output must settle by the end of every step
    failed = set()
    for i, raw in plots.items():
        t = raw["time"]
        for j in range(nL):
            for o in cell.outputs:
                v = _vec(raw, f"v({o.lower()}_{j})")
                for si, (_, vec, st) in enumerate(walk.steps):
                    if st.get(o) is None or not cell.driven(o, vec, st):
                        continue
                    _, b = window(i, si)
                    if abs(np.interp(b - 1e-12, t, v) - st[o] * vdd) > SETTLE_FRAC * vdd:
                        failed.add(i)
    rows = [i for i in rows if i not in failed]
    if not rows:
        return None, sorted(failed)

    out = []
    for ai, arc in enumerate(arcs):
        si = walk.arc_steps[ai]
        same = [x for x in range(len(arcs)) if walk.arc_steps[x] == si]
        first = ai == min(same)
        delay, trans, energy = (np.full((nS, nL), np.nan) for _ in range(3))
        for i in rows:
            a, b = window(i, si)
            s = SLEWS_NS[i]
            raw = plots[i]
            t = raw["time"]
            t_in50 = a + ramp_ns(s) * 1e-9 / 2
            for j, c in enumerate(LOADS_PF):
                v = _vec(raw, f"v({arc.out.lower()}_{j})")
                fall = arc.out_edge == "fall"
                t50 = crossing(t, v, 0.5 * vdd, fall, a, b)
                lo = crossing(t, v, SLEW_LO * vdd, fall, a, b)
                hi = crossing(t, v, SLEW_HI * vdd, fall, a, b)
                if None in (t50, lo, hi):
                    raise BuildError(bench.work, f"{cell.name} {bench.corner.name}: {arc.out} does not "
                                                 f"{arc.out_edge} after {arc.pin} {arc.in_edge} "
                                                 f"(slew {s} ns, load {c} pF)")
                delay[i, j] = (t50 - t_in50) * 1e9
                trans[i, j] = abs(hi - lo) * 1e9
                if first:
                    energy[i, j] = _step_energy(bench, raw, j, a, b) \
                        - 0.5 * c * 1e-12 * vdd ** 2 * len(same)
        out.append({"pin": arc.pin, "in_edge": arc.in_edge, "out": arc.out, "out_edge": arc.out_edge,
                    "kind": arc.kind, "side": arc.side, "state": arc.state,
                    "delay": _rows(delay), "transition": _rows(trans),
                    "energy_pj": _rows(energy * 1e12) if first else None})

    caps = {p: {"rise": [], "fall": []} for p in cell.inputs}
    for si, (p, vec, _) in enumerate(walk.steps):
        edge = "rise" if vec[p] else "fall"
        for i in rows:
            a, _ = window(i, si)
            s = SLEWS_NS[i]
            raw = plots[i]
            for j in range(nL):
                q = _charge(raw, f"v{p.lower()}_{j}", a, a + 0.5 * ramp_ns(s) * 1e-9)
                caps[p][edge].append(abs(q) / (0.5 * vdd) * 1e12)     # pF
    return {"arcs": out, "caps": caps, "step_ns": {i: steps[i] for i in rows}}, sorted(failed)


def _rows(a):
    """Table as a list of rows, None for the rows this run did not simulate."""
    return [None if np.isnan(r).all() else [float(x) for x in r] for r in a]


def merge_tables(parts, complete=True):
    """Combine table results of runs over disjoint slew rows (complete: every row must be there)."""
    out = {"arcs": [], "caps": {}, "step_ns": {i: v for p in parts for i, v in p["step_ns"].items()}}
    for k, arc in enumerate(parts[0]["arcs"]):
        m = dict(arc)
        for q in ("delay", "transition", "energy_pj"):
            if arc[q] is None:
                continue
            rows = [next((p["arcs"][k][q][i] for p in parts if p["arcs"][k][q][i] is not None), None)
                    for i in range(len(SLEWS_NS))]
            if complete and any(r is None for r in rows):
                raise BuildError(parts[0].get("work", "tables"), f"slew rows missing in {arc['pin']}->{arc['out']}")
            m[q] = rows
        out["arcs"].append(m)
    for p in parts:
        for pin, d in p["caps"].items():
            c = out["caps"].setdefault(pin, {"rise": [], "fall": []})
            c["rise"] += d["rise"]
            c["fall"] += d["fall"]
    return out


def _charge(raw, src, a, b):
    """Charge (C) through source `src` between times a and b, from its charge meter;
    positive: into the source's + terminal."""
    t, q = raw["time"], _vec(raw, f"v(q_{src})")
    return (np.interp(b, t, q) - np.interp(a, t, q)) * 1e-15


def _step_energy(bench, raw, k, a, b):
    """(E(power) + E(ground)) / 2 over [a, b] in J, the end-of-step static power removed."""
    vdd = bench.corner.vdd
    tail = b - 0.05 * (b - a)
    e = 0.0
    for pg in bench.cell.pg_pins:
        src = f"v{pg.lower()}_{k}"
        if "ground" in bench.cell.pg_pins[pg]:
            scale = vdd                              # charge into ground times the full swing
        else:
            scale = -bench.cell.supply_value(pg, vdd)  # charge delivered by the supply
        q, q_tail = _charge(raw, src, a, b), _charge(raw, src, tail, b)
        e += scale * (q - q_tail * (b - a) / (b - tail))
    return e / 2


# ---------------------------------------------------------------- leakage

def leakage(bench, states, model):
    """Leakage power (pW) per reachable state, as {supply: pW} over the cell's leakage pins
    (msr.char.model.Cell.leakage_pins): a cell on two supplies gets both shares. The power
    of the clamp that stands for a held output counts to the supply that powers the output."""
    if bench.cell.ff or bench.cell.latches:   # a DC operating point of a held latch may sit at its metastable point
        return _leakage_tran(bench, states, model)
    cell, vdd = bench.cell, bench.corner.vdd
    lines = bench.header("leakage, DC operating point per state")
    saves = []
    for k, (vec, st) in enumerate(states):
        clamps = {o: st[o] * vdd for o in cell.held_outputs(vec, st)}
        lines += bench.instance(k, {p: f"{vec[p] * vdd:g}" for p in cell.inputs}, clamps=clamps,
                                state=vec)
        saves += [f"i(v{pg.lower()}_{k})" for pg in cell.leakage_pins()]
        saves += [f"i(vclamp{o.lower()}_{k})" for o in clamps]
    raw = bench.run("leakage", lines, "op", saves)[-1]
    out = []
    for k, (vec, st) in enumerate(states):
        p = {pg: -cell.supply_value(pg, vdd) * float(_vec(raw, f"i(v{pg.lower()}_{k})")[0])
             for pg in cell.leakage_pins()}
        p[cell.related_power] += sum(-st[o] * vdd * float(_vec(raw, f"i(vclamp{o.lower()}_{k})")[0])
                                     for o in cell.held_outputs(vec, st))
        out.append({pg: v * 1e12 for pg, v in p.items()})
    return out


def _leakage_tran(bench, states, model):
    """State held by a flip-flop: walk each instance into its state, hold, average the end."""
    cell, vdd = bench.cell, bench.corner.vdd
    step, ramp = 2.0, 0.05
    lines = bench.header("leakage, transient into each state")
    saves = []
    for k, (vec, st) in enumerate(states):
        w = model.path_to(cell, vec, st)
        if w is None:
            raise BuildError(bench.work, f"{cell.name}: leakage state {vec} {st} not reachable")
        src = {p: walk_pwl(w.levels(p), vdd, step, 0.2, ramp) for p in cell.inputs}
        lines += bench.instance(k, src, loads={o: 0.001 for o in cell.outputs})
        saves += [f"i(v{pg.lower()}_{k})" for pg in cell.leakage_pins()]
    tstop = LEAK_HOLD_US * 1e-6
    raw = bench.run("leakage", lines, f"tran 10p {tstop:g} 0 {tstop / 200:g}", saves)[-1]
    t = raw["time"]
    out = []
    for k, _ in enumerate(states):
        p = {}
        for pg in cell.leakage_pins():
            i = _vec(raw, f"i(v{pg.lower()}_{k})")
            p[pg] = -cell.supply_value(pg, vdd) * _integ(t, i, 0.8 * tstop, tstop) / (0.2 * tstop) * 1e12
        out.append(p)
    return out


# ---------------------------------------------------------------- setup and hold

X_LO, X_HI = -3.0, 3.0      # ns, the bracket of the search: X_LO must fail and X_HI pass
# (checked from the outcome: a search that never moved one end is an error). The DICE latch at a
# 2.5 ns data slew needs more than 1.5 ns of setup: both nodes of a pair must be written.
BISECT = 10                 # halvings: (X_HI - X_LO) / 2**10 = 6 ps
BRACKET_SHIFTS_NS = (0.0, 0.0021, 0.0043)   # a search whose transient aborted runs again shifted
PRE_STEP, PRE_RAMP = 2.0, 0.05   # ns, the walk that sets the flop's state before the test
THEN_STEP = 1.5                  # ns between the moves that make a check visible (a spec's "then")


DEFAULT_CHECKS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
EARLY = ("setup", "recovery")          # the pin moves before the related edge; hold, removal: after


def check_list(spec):
    """[(check, pin edge)] of one constraint spec (msr.char.model docstring)."""
    return [tuple(c) for c in spec.get("checks", DEFAULT_CHECKS)]


def related_edge(cell, spec):
    """'rising' for a flop's clock, 'falling' for a latch enable (it closes on the fall)."""
    if cell.ff and spec["related"] in model_names(cell.ff_raw["clocked_on"]):
        return "rising"
    return "falling"


def model_names(expr):
    from msr.char.model import parse_expr
    return parse_expr(expr)[1]


def constraint_cases(cell, model, spec):
    """[(check, pin edge, walk to the start state, output value that passes, output before)]: for every
    check of `spec`, one case per value the output ends at when the check passes (the data polarity:
    a restore that makes Q fall and one that makes Q rise are two cases of RESTORE's recovery; a D edge
    decides Q's value, so D's checks have one each). The Liberty holds the worse of a check's cases
    at every table point (msr.char.characterise.constraint_data).
    A start state has the related pin inactive and the pin at its old level; the outcome of the
    related edge is taken from the model for both orders of the two edges: the pin first (passes
    for setup/recovery) or the related edge first (passes for hold/removal). The start (side inputs
    nearest `prefer`, first output's value) is chosen so that the orders differ, and so that the
    passing order moves the output (a crossing to time) where that exists for the value; otherwise
    the check passes when the output stays put."""
    import itertools
    d, clk = spec["pin"], spec["related"]
    out = cell.outputs[0]
    rising = related_edge(cell, spec) == "rising"
    c0, c1 = (0, 1) if rising else (1, 0)
    others = [p for p in cell.inputs if p not in (d, clk)]
    sides = sorted(itertools.product((0, 1), repeat=len(others)),
                   key=lambda b: sum(cell.prefer.get(p, v) != v for p, v in zip(others, b)))
    then = [tuple(m) for m in spec.get("then", [])]

    def run(state, vec, moves):
        for p, v in moves:
            nv = {**vec, p: v}
            if not cell.allowed(nv):
                return None
            state, vec = cell.eval_outputs(nv, vec, state), nv
        return state.get(out)

    cases = []
    for check, edge in check_list(spec):
        old = 0 if edge == "rise" else 1
        early = check in EARLY
        first, second = [(d, 1 - old), (clk, c1)], [(clk, c1), (d, 1 - old)]
        found = {}                        # passing output value -> [moving case or None, first case]
        for bits in sides:
            vec = {**dict(zip(others, bits)), clk: c0, d: old}
            if not cell.allowed(vec):
                continue
            for q0 in (0, 1):
                w = model.path_to(cell, vec, {out: q0})
                if w is None:
                    continue
                s0 = w.steps[-1][2] if w.steps else w.init_state
                good = run(s0, vec, (first if early else second) + then)
                bad = run(s0, vec, (second if early else first) + then)
                if good is None or good == bad:
                    continue
                cand = (check, edge, w, good, q0)
                slot = found.setdefault(good, [None, cand])
                if good != q0 and slot[0] is None:
                    slot[0] = cand
        if not found:
            raise BuildError(cell.netlist, f"{cell.name}: no start state makes {check} of {d} "
                                           f"({edge}) against {clk} observable on {out}")
        cases += [moving or first_found for _, (moving, first_found) in sorted(found.items())]
    return cases


def constraint_point(bench, model, spec, case, i, j):
    """Smallest passing offset (ns) of one case at data slew CONSTRAINT_SLEWS_NS[i] and clock
    slew [j]: one instance, bisection in ngspice's control language (alter of the data PWL
    between transients, no re-parse). Pass: Q reaches the captured value with clock-to-Q at
    most PUSHOUT x its value at a long offset, and keeps it to the end."""
    cell, vdd = bench.cell, bench.corner.vdd
    d, clk = spec["pin"], spec["related"]
    out = cell.outputs[0].lower()
    check, edge, w, q_new, q_before = constraint_cases(cell, model, spec)[case]
    then = [tuple(m) for m in spec.get("then", [])]
    # A latch's output follows the data before its enable closes, so a latch setup passes on the
    # output's final value, as does a check made visible by `then` moves.
    final = bool(then) or (cell.ff is None and check in EARLY)
    steady = q_new == q_before and not final   # passes when the output stays put
    c0, c1 = (0.0, vdd) if related_edge(cell, spec) == "rising" else (vdd, 0.0)
    rd, rc = ramp_ns(CONSTRAINT_SLEWS_NS[i]), ramp_ns(CONSTRAINT_SLEWS_NS[j])
    x_ref = X_HI + rd + rc + 1.0
    t_last = 0.2 + len(w.steps) * PRE_STEP + PRE_RAMP
    t_clk = t_last + 1.0 + x_ref + rd
    clk50 = t_clk + rc / 2
    tstop = clk50 + x_ref + rd + 3.0
    t_then = tstop - 1.0              # the `then` moves, THEN_STEP apart, after the latest data edge
    tstop += THEN_STEP * len(then)
    src, pre = {}, {}
    for p in cell.inputs:
        pts = walk_points(w.levels(p), vdd, PRE_STEP, 0.2, PRE_RAMP)
        if p == clk:
            pts += [(t_clk * 1e-9, c0), ((t_clk + rc) * 1e-9, c1)]
        level = pts[-1][1]
        for k, (q, v) in enumerate(then):
            if q == p and v * vdd != level:
                t = t_then + k * THEN_STEP
                pts += [(t * 1e-9, level), ((t + PRE_RAMP) * 1e-9, v * vdd)]
                level = v * vdd
        pre[p] = pts
        src[p] = "PWL(" + " ".join(f"{t:.8g} {v:g}" for t, v in pts) + ")"
    lines = bench.header(f"{check} {edge} of {d} vs {clk}, slews {CONSTRAINT_SLEWS_NS[i]}/{CONSTRAINT_SLEWS_NS[j]} ns")
    lines += bench.instance(0, src, loads={o: LOADS_PF[0] * 5 for o in cell.outputs})
    lv = w.levels(d)[-1] * vdd
    sign = -1 if check in EARLY else 1            # data 50 % at clk50 + sign * x
    fixed = " ".join(f"{t:.8g} {v:g}" for t, v in pre[d])
    direction = "rise" if q_new else "fall"
    c50 = f"{clk50 * 1e-9:.8g}"
    # Persistent values live in `set` variables: every transient makes a new current plot,
    # and vectors made with `let` stay behind in the plot they were made in.

    def trial(xexpr):
        head = [f"let x = {xexpr}", 'set xv = "$&x"',
                f"let ta = {c50} + ({sign}) * x * 1e-9 - {rd / 2 * 1e-9:.8g}",
                f"let tb = ta + {rd * 1e-9:.8g}",
                f"alter @v{d.lower()}_0[pwl] = [ {fixed} $&ta {lv:g} $&tb {vdd - lv:g} ]",
                f"tran 10p {tstop * 1e-9:.8g} 0 {TMAX_PS}p"]
        if final:
            return head + [
                f"meas tran qend find v({out}_0) at={(tstop - 0.01) * 1e-9:.8g}",
                f"let qerr = abs(qend - {q_new * vdd:g})", "let dq = 0",
                "let flag = 0", f"let eqlim = {0.1 * vdd:g}",
                "if qerr <= eqlim", "let flag = 1", "end"]
        if steady:
            # the farthest excursion from the held value after the edge, and the value at the end
            ext = "max" if q_new == 0 else "min"
            return head + [
                f"meas tran qx {ext} v({out}_0) from={t_clk * 1e-9:.8g} to={(tstop - 0.01) * 1e-9:.8g}",
                f"meas tran qend find v({out}_0) at={(tstop - 0.01) * 1e-9:.8g}",
                f"let qerr = abs(qx - {q_new * vdd:g})", "let dq = 0",
                "let flag = 0", f"let eqlim = {0.1 * vdd:g}",
                "if qerr <= eqlim", "let flag = 1", "end"]
        return head + [
                "let tq = 1",
                f"meas tran tq when v({out}_0)={vdd / 2:g} {direction}=1 from={t_clk * 1e-9:.8g}",
                f"meas tran qend find v({out}_0) at={(tstop - 0.01) * 1e-9:.8g}",
                f"let dq = tq - {c50}",
                f"let qerr = abs(qend - {q_new * vdd:g})",
                "let flag = 0", f"let lim = {PUSHOUT:g} * $ref", f"let eqlim = {0.1 * vdd:g}",
                # (`<` in a control line is a redirection: only `<=` compares)
                "if dq <= lim", "if qerr <= eqlim", "let flag = 1", "end", "end"]
    name = f"{check}_{edge}_{i}{j}"
    # A transient that aborts (timestep too small: seen on the DICE latch, a trial edge landing on
    # the gate's ramp or inside the data ramp) would count as a failing offset: the search runs again,
    # the bracket and the reference offset shifted by a fraction of its 6 ps step, so that no trial
    # lands on the same offset.
    for shift in BRACKET_SHIFTS_NS:
        lo0, hi0 = X_LO + shift, X_HI + shift
        ctl = [f"set lo = {lo0:g}", f"set hi = {hi0:g}", "set ref = 1"]
        ctl += trial(f"{x_ref + shift:g}") + ['set ref = "$&dq"', 'echo "REF $ref"']
        if steady or final:                # the reference must pass (no time to compare with)
            ctl += ["if flag eq 0", 'echo "REF 1"', "end"]
        ctl += [f"repeat {BISECT}"] + trial("($lo + $hi) / 2") + \
               ["if flag", 'set hi = "$xv"', "else", 'set lo = "$xv"', "end", "destroy all", "end",
                'echo "RESULT $lo $hi"']
        text = "\n".join(lines + [".control", *ctl, "quit", ".endc", ".end", ""])
        bench.runs += 1
        log = run_deck(bench.work, name, text)
        if not any("simulation(s) aborted" in l for l in log.read_text(errors="replace").splitlines()):
            break
    else:
        raise BuildError(log, f"{cell.name}: {check} {edge}: a transient of the search aborted "
                              f"on {len(BRACKET_SHIFTS_NS)} shifted brackets")
    got = {}
    for line in log.read_text().splitlines():
        t = line.split()
        if t and t[0] in ("REF", "HI", "LO", "RESULT"):
            got[t[0]] = [float(x) for x in t[1:]]
    if "RESULT" not in got or got.get("REF", [1])[0] >= 0.5:
        raise BuildError(log, f"{cell.name}: {check} {edge} search did not finish (no reference capture?)")
    lo, hi = got["RESULT"]
    if abs(hi - hi0) < 1e-9 or abs(lo - lo0) < 1e-9:     # never passed, or never failed
        raise BuildError(log, f"{cell.name}: {check} {edge} at slews {CONSTRAINT_SLEWS_NS[i]}/"
                              f"{CONSTRAINT_SLEWS_NS[j]} ns outside the bracket {lo0:g}..{hi0:g} ns")
    return hi


def constraint_tables(values, spec, cell=None):
    """{(check, edge, i, j): ns} -> {'pin', 'related', 'related_edge', <check>: {<edge>: 4x4}} for
    the checks measured."""
    n = len(CONSTRAINT_SLEWS_NS)
    out = {"pin": spec["pin"], "related": spec["related"]}
    if cell is not None:
        out["related_edge"] = related_edge(cell, spec)
    for check, e in check_list(spec):
        if all((check, e, i, j) in values for i in range(n) for j in range(n)):
            out.setdefault(check, {})[e] = [[values[(check, e, i, j)] for j in range(n)] for i in range(n)]
    return out
