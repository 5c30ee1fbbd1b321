"""The entries of a clock or reset pin that no NLDM table holds (issue 29): its minimum pulse width
(Liberty min_pulse_width) and the energy of a clock edge that moves no output (the pin's passive
internal_power, one `when` per state), on the benches' conventions (msr.char.sim: one Bench per cell and
corner, walks of msr.char.model, ramps by their 20-80 % time, energy as the NLDM tables').
"""
import numpy as np

from msr.char.sim import (CONSTRAINT_SLEWS_NS, LOADS_PF, PRE_RAMP, PRE_STEP, PUSHOUT, SLEWS_NS, TMAX_PS,
                          _step_energy, _vec, alter_pwl, ramp_ns, walk_points)
from msr.common import BuildError
from msr.spice import crossing


# ---------------------------------------------------------------- minimum pulse width

MPW_SETTLE_NS = 4.0         # after the pulse's trailing edge, before the output is read
MPW_BISECT = 11             # halvings of the bracket [ramp, ramp + MPW_HI_EXTRA_NS]: 1.5 ps
MPW_HI_EXTRA_NS = 3.0
MPW_RETRIES = 3             # a trial whose transient aborts runs again this often, its width 0.1 ps longer


def pulse_cases(cell, model):
    """[(pin, level, walk to the start, output, value after the pulse)]: for every clock pin (a flop's
    clocked_on, a latch's enable) and asynchronous control (clear, preset), and each level, the start
    state (side inputs nearest `prefer`, every retention pin at its disable value) in which a pulse of the
    pin to that level and back moves an output, by the model: a CLK high pulse that lets the slave take
    the master's new value, a CLK low pulse that lets the master take D before the next rising edge, a
    RESET_B low pulse that clears Q, a GATE high pulse that writes a latch. A level whose pulse moves no
    output (a latch's GATE low pulse) has no case: nothing to time."""
    ret = cell.retention_pins()
    cases = []
    for pin in sorted(cell.clock_pins() | set(cell.async_pins())):
        for level in (1, 0):
            best = None
            for vec, st in model.reachable(cell):
                if vec[pin] == level or any(vec[q] != int(v[1]) for q, v in ret.items()):
                    continue
                on = {**vec, pin: level}
                if not cell.allowed(on):
                    continue
                after = cell.eval_outputs(vec, on, cell.eval_outputs(on, vec, st))
                moved = [o for o in cell.outputs if st[o] is not None and after[o] is not None
                         and after[o] != st[o]]
                if not moved:
                    continue
                score = (sum(cell.prefer.get(q, v) != v for q, v in vec.items() if q != pin),
                         sorted(vec.items()), sorted((k, str(v)) for k, v in st.items()))
                if best is None or score < best[0]:
                    best = (score, vec, st, moved[0], after[moved[0]])
            if best:
                _, vec, st, out, value = best
                w = model.path_to(cell, vec, {k: v for k, v in st.items() if v is not None})
                if w is None:
                    raise BuildError(cell.netlist, f"{cell.name}: pulse start {vec} {st} not reachable")
                cases.append((pin, level, w, out, value))
    return cases


def pulse_pwl(t_a, w, ramp, v0, v1):
    """PWL points (s, V) of a pulse from v0 to v1 and back whose 50 % crossings are w ns apart, both edges
    linear ramps of `ramp` ns full swing, the first starting at t_a. w >= ramp: the pulse reaches v1."""
    return [(t * 1e-9, v) for t, v in ((t_a, v0), (t_a + ramp, v1), (t_a + w + 1e-6, v1), (t_a + w + ramp, v0))]


def pulse_point(bench, model, case, i):
    """Minimum pulse width (ns, 50 % to 50 %) of one pulse case at the pin's slew CONSTRAINT_SLEWS_NS[i]:
    bisection, one transient per trial (MPW_BISECT trials after the two ends are checked). A width passes
    when the output ends, MPW_SETTLE_NS after the pulse, within 10 % of VDD of the value the pulse gives
    it (msr.char.clockpins.pulse_cases) and crosses 50 % no later than PUSHOUT x its delay with the widest
    pulse (from the 50 % point of the pulse edge that moves it, by the model: the leading edge of a reset
    or a CLK high pulse, the trailing one of a CLK low pulse), as a setup passes; where the widest pulse
    moves the output before that edge (a race-through), on the final value alone. A pulse is full swing:
    the narrowest is as wide as its ramp (as the kit's tables, whose slow-slew entries are about the
    ramp's full swing time), and where that passes, the ramp's time is the entry."""
    cell, vdd = bench.cell, bench.corner.vdd
    pin, level, w, out, value = pulse_cases(cell, model)[case]
    ramp = ramp_ns(CONSTRAINT_SLEWS_NS[i])
    t_a = 0.2 + (len(w.steps) + 1) * PRE_STEP
    hi_w = ramp + MPW_HI_EXTRA_NS
    s0 = w.steps[-1][2] if w.steps else w.init_state
    v0 = w.steps[-1][1] if w.steps else w.init
    leading = cell.eval_outputs({**v0, pin: level}, v0, s0)[out] == value

    def trial(width, tag):
        """(output right at the end, its delay in ns after the moving edge's 50 % point or None)"""
        tstop = t_a + width + ramp + MPW_SETTLE_NS
        src = {}
        for p in cell.inputs:
            pts = walk_points(w.levels(p), vdd, PRE_STEP, 0.2, PRE_RAMP)
            if p == pin:
                pts += pulse_pwl(t_a, width, ramp, (1 - level) * vdd, level * vdd)
            src[p] = "PWL(" + " ".join(f"{t:.10g} {v:g}" for t, v in pts) + ")"
        lines = bench.header(f"min pulse width of {pin} {'high' if level else 'low'}, slew "
                             f"{CONSTRAINT_SLEWS_NS[i]} ns, width {width:.5f} ns")
        lines += bench.instance(0, src, loads={o: LOADS_PF[0] * 5 for o in cell.outputs})
        plot = bench.run_or_rshunt(f"mpw_{pin}_{level}_{i}_{tag}", lines, f"tran 10p {tstop:g}n 0 {TMAX_PS}p",
                                   [f"v({out.lower()}_0)"])[-1]
        t, v = plot["time"], _vec(plot, f"v({out.lower()}_0)")
        ok = abs(float(np.interp((tstop - 0.01) * 1e-9, t, v)) - value * vdd) <= 0.1 * vdd
        t_edge = t_a + ramp / 2 + (0 if leading else width)
        t50 = crossing(t, v, 0.5 * vdd, value == 0, t_a * 1e-9, tstop * 1e-9)
        return ok, None if t50 is None else t50 * 1e9 - t_edge

    def run(width, tag):
        for k in range(MPW_RETRIES):
            try:
                return trial(width + k * 1e-4, tag)
            except BuildError as e:
                if "transient aborted" not in str(e) or k == MPW_RETRIES - 1:
                    raise

    ok, ref = run(hi_w, "hi")
    if not ok or ref is None:
        raise BuildError(bench.work, f"{cell.name} {bench.corner.name}: a {pin} pulse of {hi_w:.3f} ns "
                                     f"does not move {out} (slew {CONSTRAINT_SLEWS_NS[i]} ns)")

    # The output may move before the edge the model names: msr_ldfrbp_1 at fast -40 C with 2.5 ns clock
    # edges lets D race through to Q during CLK's slow fall (master and slave both half open). There the
    # delay has no meaning and the output's final value alone is judged.
    early = ref <= 0

    def passes(width, tag):
        ok, dl = run(width, tag)
        return ok and dl is not None and (early or dl <= PUSHOUT * ref)

    if passes(ramp, "ramp"):
        return ramp
    lo, hi = ramp, hi_w
    for k in range(MPW_BISECT):
        mid = (lo + hi) / 2
        if passes(mid, str(k)):
            hi = mid
        else:
            lo = mid
    return hi


# ---------------------------------------------------------------- clock pins' internal power

PASSIVE_STEP_NS = 3.0       # the window after the edge's ramp over which its energy is summed


def passive_states(cell, model):
    """[(pin, edge, vec before, state)]: for every clock pin (msr.char.model.Cell.clock_pins) and edge,
    every reachable state with the retention pins at their disable values whose edge of that pin moves no
    output: the clock edges that cost energy without a timing arc (Liberty internal_power on the pin,
    one `when` per state)."""
    ret = cell.retention_pins()
    out, seen = [], set()
    for vec, st in model.reachable(cell):
        if any(vec[q] != int(v[1]) for q, v in ret.items()) or any(st[o] is None for o in cell.outputs):
            continue
        for pin in sorted(cell.clock_pins()):
            nv = {**vec, pin: 1 - vec[pin]}
            if not cell.allowed(nv):
                continue
            ns = cell.eval_outputs(nv, vec, st)
            if any(ns[o] != st[o] for o in cell.outputs):
                continue
            edge = "rise" if nv[pin] else "fall"
            key = (pin, edge, tuple(sorted(vec.items())), tuple(sorted((o, st[o]) for o in cell.outputs)))
            if key not in seen:
                seen.add(key)
                out.append((pin, edge, vec, st))
    return sorted(out, key=lambda x: (x[0], x[1], sorted(x[2].items()), sorted((o, x[3][o]) for o in cell.outputs)))


def passive_power(bench, model, rows=None):
    """Energy (pJ) of every passive_states() edge at the slew rows `rows` (default all; others None):
    one instance per state, walked into it (model.path_to, 2 ns steps) and given the edge at one common
    time; the slews are successive transients of one ngspice run (alter of the PWL sources), as the NLDM
    tables. Energy as the tables': (E(power pins) + E(ground pins)) / 2 over the edge's ramp and
    PASSIVE_STEP_NS after it, the end-of-window static power removed."""
    cell, vdd = bench.cell, bench.corner.vdd
    rows = list(range(len(SLEWS_NS))) if rows is None else list(rows)
    states = passive_states(cell, model)
    walks = []
    for pin, edge, vec, st in states:
        w = model.path_to(cell, vec, {o: st[o] for o in cell.outputs})
        if w is None:
            raise BuildError(cell.netlist, f"{cell.name}: passive state {vec} {st} not reachable")
        walks.append(w)
    t_e = 0.2 + (max(len(w.steps) for w in walks) + 1) * PRE_STEP

    def points(k, i):
        pin, edge, vec, _ = states[k]
        out = {}
        for p in cell.inputs:
            pts = walk_points(walks[k].levels(p), vdd, PRE_STEP, 0.2, PRE_RAMP)
            if p == pin:
                lv = vec[pin] * vdd
                pts += [(t_e * 1e-9, lv), ((t_e + ramp_ns(SLEWS_NS[i])) * 1e-9, vdd - lv)]
            out[p] = pts
        return out

    lines = bench.header("clock pins' internal power, one instance per state, a run per slew")
    saves = []
    for k in range(len(states)):
        pts = points(k, rows[0])
        lines += bench.instance(k, {p: "PWL(" + " ".join(f"{t:.10g} {v:g}" for t, v in pts[p]) + ")"
                                    for p in cell.inputs}, loads={o: LOADS_PF[0] for o in cell.outputs})
        for pg in cell.pg_pins:
            meter, vecname = bench.charge_meter(f"V{pg}_{k}")
            lines += meter
            saves.append(vecname)
        saves += [f"v({o.lower()}_{k})" for o in cell.outputs]
    name = "passive_" + "_".join(map(str, rows))
    (bench.work / f"{name}.raw").unlink(missing_ok=True)
    loop = ["set appendwrite"]
    for n, i in enumerate(rows):
        if n:
            for k in range(len(states)):
                pts = points(k, i)
                loop += [alter_pwl(f"V{p}_{k}", pts[p]) for p in cell.inputs]
        tstop = t_e + ramp_ns(SLEWS_NS[i]) + PASSIVE_STEP_NS
        loop += [f"tran 10p {tstop:g}n 0 {TMAX_PS}p", f"write {name}.raw " + " ".join(saves)]
    plots = bench.run_or_rshunt(name, lines, "\n".join(loop), None)
    if len(plots) != len(rows):
        raise BuildError(bench.work / f"{name}.log", f"expected {len(rows)} plots, got {len(plots)}")
    res = [{"pin": pin, "edge": edge, "when": passive_when(cell, pin, vec, st), "energy_pj": [None] * len(SLEWS_NS),
            "moved": []} for pin, edge, vec, st in states]
    for i, raw in zip(rows, plots):
        a, b = t_e * 1e-9, (t_e + ramp_ns(SLEWS_NS[i]) + PASSIVE_STEP_NS) * 1e-9
        for k, (pin, edge, vec, st) in enumerate(states):
            # The model says the edge moves no output. Where the cell's output moves all the same (msr_ldfrbp_1
            # at fast 1.32 V -40 C: D races through on a 2.5 ns CLK fall; msr/unmet.py row race_ldfrbp), the
            # energy is still the edge's, and the slew row is listed under "moved".
            m = (raw["time"] >= a) & (raw["time"] <= b)
            if any(np.abs(_vec(raw, f"v({o.lower()}_{k})")[m] - st[o] * vdd).max() > 0.5 * vdd for o in cell.outputs):
                res[k]["moved"].append(i)
            res[k]["energy_pj"][i] = _step_energy(bench, raw, k, a, b) * 1e12
    return res


def passive_when(cell, pin, vec, state):
    """Kit style `when` of a passive clock edge: the other inputs, then the outputs."""
    lits = [(p if vec[p] else "!" + p) for p in cell.inputs if p != pin]
    lits += [(o if state[o] else "!" + o) for o in cell.outputs]
    return "&".join(lits)
