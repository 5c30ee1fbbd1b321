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
  input capacitance = charge into the pin during its own ramp / VDD;
  leakage = power delivered by the supplies (and by the clamp that stands for a held
    output) in the DC operating point of each reachable state; cells with flip-flop state
    are walked into each state by a transient and held there instead.
"""
import math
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
STEP0_NS = 12.0          # first guess of the walk's step; x1.5 until every output settles
SETTLE_FRAC = 0.02       # an output must be within 2 % of VDD of its rail at the step's end
TMAX_PS = 1000           # ngspice's largest time step; accuracy comes from the tolerances below
LEAK_HOLD_US = 10.0      # transient leakage (flip-flop state): hold this long, average the last 20 %
# Tighter than ngspice's defaults (trtol 7, reltol 1e-3): the fastest table point (18.6 ps
# input, 1 fF) then lands within 1 % (delay) and 3 % (transition) of a run with a 2 ps
# maximum step, at a tenth of its cost (sg13g2_inv_1, tt 25 C).
SIM_OPTIONS = "trtol=1 reltol=1e-4"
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
                f".options temp={c.temp:g} method=gear num_threads=1 {SIM_OPTIONS}"]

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

    def instance(self, k, inputs, loads=None, clamps=None):
        """Lines for instance k: pg sources, input sources {pin: source text}, DUT, loads {out: pF},
        clamps {out: volts} (DC sources on held outputs)."""
        vdd = self.corner.vdd
        lines = [f"V{pg}_{k} {pg.lower()}_{k} 0 {self.cell.supply_value(pg, vdd):g}"
                 for pg in self.cell.pg_pins]
        lines += [f"V{p}_{k} {p.lower()}_{k} 0 {src}" for p, src in inputs.items()]
        lines.append(f"XDUT_{k} " + " ".join(f"{p.lower()}_{k}" for p in self.port_pins)
                     + f" {self.cell.name}")
        for o, c in (loads or {}).items():
            lines.append(f"CL{o}_{k} {o.lower()}_{k} 0 {c:g}p")
        for o, v in (clamps or {}).items():
            lines.append(f"VCLAMP{o}_{k} {o.lower()}_{k} 0 {v:g}")
        return lines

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
        run_deck(self.work, name, text)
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

def tables(bench, arcs, walk, rows=None):
    """NLDM tables for every arc, and input capacitances, for the slew rows `rows` (default all;
    rows not run are None); adapts the step until every output settles."""
    rows = list(range(len(SLEWS_NS))) if rows is None else list(rows)
    step = STEP0_NS
    while True:
        res = _tables_run(bench, arcs, walk, step, rows)
        if res is not None:
            return res
        step *= 1.5
        if step > 1000:
            raise BuildError(bench.work, f"{bench.cell.name}: outputs do not settle within 1 us steps")


def _tables_run(bench, arcs, walk, step, rows):
    """One circuit with an instance per load; a .control loop re-runs it for every slew
    (alterparam on the ramp time), all plots appended to one raw file."""
    cell, vdd = bench.cell, bench.corner.vdd
    nS, nL = len(SLEWS_NS), len(LOADS_PF)
    t0 = 0.2                       # ns before the first step (initial operating point settles)
    tstop = t0 + (len(walk.steps) + 1) * step
    lines = bench.header("NLDM tables, one instance per load, a run per slew (alter of the PWL sources)")
    saves = []
    for j, c in enumerate(LOADS_PF):
        src = {p: walk_pwl(walk.levels(p), vdd, step, t0, ramp_ns(SLEWS_NS[rows[0]])) for p in cell.inputs}
        lines += bench.instance(j, src, loads={o: c for o in cell.outputs})
        saves += [f"v({o.lower()}_{j})" for o in cell.outputs]
        for pin in [*cell.pg_pins, *cell.inputs]:
            meter, vec = bench.charge_meter(f"V{pin}_{j}")
            lines += meter
            saves.append(vec)
    name = f"tables_{''.join(map(str, rows))}_{step:g}ns"
    (bench.work / f"{name}.raw").unlink(missing_ok=True)
    loop = ["set appendwrite"]
    for n, i in enumerate(rows):
        s = SLEWS_NS[i]
        if n:
            loop += [alter_pwl(f"V{p}_{j}", walk_points(walk.levels(p), vdd, step, t0, ramp_ns(s)))
                     for j in range(nL) for p in cell.inputs]
        loop += [f"tran 10p {tstop:g}n 0 {TMAX_PS}p", f"write {name}.raw " + " ".join(saves)]
    plots = bench.run(name, lines, "\n".join(loop), None)
    if len(plots) != len(rows):
        raise BuildError(bench.work / f"{name}.log", f"expected {len(rows)} plots, got {len(plots)}")
    plots = dict(zip(rows, plots))

    def window(si):                # step si (0-based): its edge starts at t0 + (si+1)*step
        a = (t0 + (si + 1) * step) * 1e-9
        return a, a + step * 1e-9

    # every driven output must settle by the end of every step
    for raw in plots.values():
        t = raw["time"]
        for j in range(nL):
            for o in cell.outputs:
                v = _vec(raw, f"v({o.lower()}_{j})")
                for si, (_, vec, st) in enumerate(walk.steps):
                    if st.get(o) is None or not cell.driven(o, vec, st):
                        continue
                    _, b = window(si)
                    if abs(np.interp(b - 1e-12, t, v) - st[o] * vdd) > SETTLE_FRAC * vdd:
                        return None

    out = []
    for ai, arc in enumerate(arcs):
        si = walk.arc_steps[ai]
        a, b = window(si)
        same = [x for x in range(len(arcs)) if walk.arc_steps[x] == si]
        first = ai == min(same)
        delay, trans, energy = (np.full((nS, nL), np.nan) for _ in range(3))
        for i in rows:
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
        a, _ = window(si)
        edge = "rise" if vec[p] else "fall"
        for i in rows:
            s = SLEWS_NS[i]
            raw = plots[i]
            for j in range(nL):
                q = _charge(raw, f"v{p.lower()}_{j}", a, a + ramp_ns(s) * 1e-9)
                caps[p][edge].append(abs(q) / vdd * 1e12)     # pF
    return {"arcs": out, "caps": caps, "step_ns": step}


def _rows(a):
    """Table as a list of rows, None for the rows this run did not simulate."""
    return [None if np.isnan(r).all() else [float(x) for x in r] for r in a]


def merge_tables(parts):
    """Combine table results of runs over disjoint slew rows."""
    out = {"arcs": [], "caps": {}, "step_ns": max(p["step_ns"] for p in parts)}
    for k, arc in enumerate(parts[0]["arcs"]):
        m = dict(arc)
        for q in ("delay", "transition", "energy_pj"):
            if arc[q] is None:
                continue
            rows = [next((p["arcs"][k][q][i] for p in parts if p["arcs"][k][q][i] is not None), None)
                    for i in range(len(SLEWS_NS))]
            if any(r is None for r in rows):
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
    """Leakage power (pW) per reachable state."""
    if bench.cell.ff:
        return _leakage_tran(bench, states, model)
    cell, vdd = bench.cell, bench.corner.vdd
    lines = bench.header("leakage, DC operating point per state")
    saves = []
    for k, (vec, st) in enumerate(states):
        clamps = {o: st[o] * vdd for o in cell.held_outputs(vec, st)}
        lines += bench.instance(k, {p: f"{vec[p] * vdd:g}" for p in cell.inputs}, clamps=clamps)
        saves += [f"i(v{pg.lower()}_{k})" for pg in cell.power_pins()]
        saves += [f"i(vclamp{o.lower()}_{k})" for o in clamps]
    raw = bench.run("leakage", lines, "op", saves)[-1]
    out = []
    for k, (vec, st) in enumerate(states):
        p = sum(-cell.supply_value(pg, vdd) * float(_vec(raw, f"i(v{pg.lower()}_{k})")[0])
                for pg in cell.power_pins())
        p += sum(-st[o] * vdd * float(_vec(raw, f"i(vclamp{o.lower()}_{k})")[0])
                 for o in cell.held_outputs(vec, st))
        out.append(p * 1e12)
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
        saves += [f"i(v{pg.lower()}_{k})" for pg in cell.power_pins()]
    tstop = LEAK_HOLD_US * 1e-6
    raw = bench.run("leakage", lines, f"tran 10p {tstop:g} 0 {tstop / 200:g}", saves)[-1]
    t = raw["time"]
    out = []
    for k, _ in enumerate(states):
        p = 0.0
        for pg in cell.power_pins():
            i = _vec(raw, f"i(v{pg.lower()}_{k})")
            p += -cell.supply_value(pg, vdd) * _integ(t, i, 0.8 * tstop, tstop) / (0.2 * tstop)
        out.append(p * 1e12)
    return out


# ---------------------------------------------------------------- setup and hold

def constraints(bench, model, spec):
    """Setup and hold of spec['pin'] against the rising edge of spec['related'] (pushout criterion).

    For every (data slew, clock slew) of CONSTRAINT_4x4 and both data edges, find the smallest
    offset x at which the flop still captures with clock-to-Q <= PUSHOUT x its value at a long
    offset: setup: data edge at t_clk - x (the new value must be captured); hold: data edge at
    t_clk + x (the old value must be captured and kept). All points and offsets of one
    refinement round run as instances of one ngspice run; each round narrows the bracket."""
    cell, vdd = bench.cell, bench.corner.vdd
    d, clk = spec["pin"], spec["related"]
    out_pin = cell.outputs[0]
    cases = []                 # (check, data edge, walk to the start state, expected Q after clock)
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            d0 = 0 if edge == "rise" else 1
            q_new = 1 - d0 if check == "setup" else d0      # value the clock must capture
            q_before = 1 - q_new
            vec = {p: cell.prefer.get(p, 0) for p in cell.inputs}
            vec[clk] = 0
            vec[d] = d0
            st = {out_pin: q_before}
            w = model.path_to(cell, vec, st)
            if w is None:
                raise BuildError(bench.work, f"{cell.name}: no way to {vec} with {st}")
            cases.append((check, edge, w, q_new))
    nS = len(CONSTRAINT_SLEWS_NS)
    lo = np.full((len(cases), nS, nS), -1.5)    # ns: offsets that fail / pass
    hi = np.full((len(cases), nS, nS), 3.0)
    ref = np.zeros((len(cases), nS, nS))
    m = 6                                        # offsets per bracket and round
    rnd = 0
    while True:
        rnd += 1
        first = rnd == 1
        if first:       # the bracket's ends too: lo must fail and hi must pass
            offs = [np.linspace(lo[c], hi[c], m) for c in range(len(cases))]   # (m, nS, nS)
        else:
            offs = [np.linspace(lo[c], hi[c], m + 2)[1:-1] for c in range(len(cases))]
        res = _constraint_run(bench, cases, offs, first, d, clk, out_pin, rnd)
        if first:
            ref = res["ref"]
            for c, (check, edge, _, _) in enumerate(cases):
                for i in range(nS):
                    for j in range(nS):
                        dl = res["delay"][c][i][j]
                        if not (dl[-1] is not None and dl[-1] <= PUSHOUT * ref[c, i, j]) or \
                                (dl[0] is not None and dl[0] <= PUSHOUT * ref[c, i, j]):
                            raise BuildError(bench.work, f"{cell.name}: {check} {edge} at slews "
                                             f"{CONSTRAINT_SLEWS_NS[i]}/{CONSTRAINT_SLEWS_NS[j]} ns "
                                             f"outside the search bracket {lo[c, i, j]}..{hi[c, i, j]} ns")
        for c in range(len(cases)):
            for i in range(nS):
                for j in range(nS):
                    ok = [(dl is not None and dl <= PUSHOUT * ref[c, i, j])
                          for dl in res["delay"][c][i][j]]
                    xs = offs[c][:, i, j]
                    passing = [x for x, g in zip(xs, ok) if g]
                    failing = [x for x, g in zip(xs, ok) if not g]
                    new_hi = min(passing) if passing else hi[c, i, j]
                    new_lo = max([x for x in failing if x < new_hi], default=lo[c, i, j])
                    lo[c, i, j], hi[c, i, j] = new_lo, new_hi
        if np.max(hi - lo) < 0.002 or rnd >= 6:
            break
    if np.max(hi - lo) > 0.01:
        raise BuildError(bench.work, f"{cell.name}: setup/hold search did not converge")
    result = {}
    for c, (check, edge, _, _) in enumerate(cases):
        result.setdefault(check, {})[edge] = hi[c].tolist()    # the smallest passing offset
    return {"pin": d, "related": clk, "runs": rnd, **result}


def _constraint_run(bench, cases, offs, with_ref, d, clk, out_pin, rnd):
    cell, vdd = bench.cell, bench.corner.vdd
    step = 3.0
    lines = bench.header(f"setup/hold round {rnd}")
    saves, meta, k = [], [], 0
    t_tests = {}
    for c, (check, edge, w, q_new) in enumerate(cases):
        n_pre = len(w.steps)
        t_clk = 0.2 + n_pre * step + 12.0         # clock edge: after the walk, room for the data edge
        t_tests[c] = t_clk
        for i, ds in enumerate(CONSTRAINT_SLEWS_NS):
            for j, cs in enumerate(CONSTRAINT_SLEWS_NS):
                xs = list(offs[c][:, i, j]) + ([6.0] if with_ref else [])
                for n, x in enumerate(xs):
                    rc, rd = ramp_ns(cs), ramp_ns(ds)
                    clk50 = t_clk + rc / 2
                    if check == "setup":
                        d50 = clk50 - x                  # new value arrives x before the clock
                    else:
                        d50 = clk50 + x                  # old value leaves x after the clock
                    src = {}
                    for p in cell.inputs:
                        pts = [f"{t:.8g} {v:g}" for t, v in walk_points(w.levels(p), vdd, step, 0.2, 0.05)]
                        pts = " ".join(pts).split()
                        lv = w.levels(p)[-1]
                        if p == clk:
                            pts += [f"{t_clk:.6g}n", f"{lv * vdd:g}", f"{t_clk + rc:.6g}n", f"{vdd:g}"]
                        if p == d:     # the data edge (setup: new value arrives; hold: old one leaves)
                            pts += _edge_pts(d50 - rd / 2, rd, lv, 1 - lv, vdd)
                        src[p] = "PWL(" + " ".join(pts) + ")"
                    lines += bench.instance(k, src, loads={o: 0.0050 for o in cell.outputs})
                    saves.append(f"v({out_pin.lower()}_{k})")
                    meta.append((c, i, j, n, clk50, q_new))
                    k += 1
    tstop = max(t_tests.values()) + max(ramp_ns(s) for s in CONSTRAINT_SLEWS_NS) + 12
    raw = bench.run(f"constraint_{rnd}", lines, f"tran 10p {tstop:g}n 0 {TMAX_PS}p", saves)[-1]
    t = raw["time"]
    nS = len(CONSTRAINT_SLEWS_NS)
    delay = [[[[None] * len(offs[c][:, 0, 0]) for _ in range(nS)] for _ in range(nS)]
             for c in range(len(cases))]
    ref = np.zeros((len(cases), nS, nS))
    for k, (c, i, j, n, clk50, q_new) in enumerate(meta):
        v = _vec(raw, f"v({out_pin.lower()}_{k})")
        a = clk50 * 1e-9
        tq = crossing(t, v, 0.5 * vdd, q_new == 0, a - 0.1e-9, tstop * 1e-9)
        end_ok = abs(v[-1] - q_new * vdd) < 0.1 * vdd
        dl = (tq - a) * 1e9 if tq is not None and end_ok else None
        if n < len(offs[c][:, 0, 0]):
            delay[c][i][j][n] = dl
        else:
            if dl is None:
                raise BuildError(bench.work, f"{bench.cell.name}: reference capture failed")
            ref[c, i, j] = dl
    return {"delay": delay, "ref": ref}


def _edge_pts(t_start, ramp, lv_from, lv_to, vdd):
    return [f"{t_start:.6g}n", f"{lv_from * vdd:g}", f"{t_start + ramp:.6g}n", f"{lv_to * vdd:g}"]
