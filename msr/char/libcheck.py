"""The Liberty's functions and timing arcs against the extracted cell, simulated (issue 29).

    python -m msr.char.libcheck [--corner C] [--lib FILE] [-j N] [cells ...]

Nothing else compares what lib/*.lib says a cell does (pin `function`, `ff`, `latch`, `statetable`,
`three_state`, and the edges its timing groups stand for) with what the cell does. This check is
independent of the characteriser: it neither uses msr.char.sim nor predicts outputs from the cell's
description (msr.char.model gives the pins and the stimulus protocol only).

1. Simulation, once per (cell, corner), kept in build/libcheck/<corner>/<cell>/: a fresh ngspice deck on
   the extracted netlist, a seeded random walk of STEPS input toggles (one input per step, RAMP_PS ramps,
   STEP_NS per step, LOAD_FF on each output) in the description's protocol: no forbidden input state, a
   retention pin moves only while every clock pin is 0. Each output is sampled at the end of every step and
   read as a CMOS input reads it: 0 at or below VIL_FRAC of VDD, 1 at or above VIH_FRAC, "at neither level"
   between (never classified); a sample whose reading differs from HOLD_NS earlier is still moving: an
   error (the step is too short). (A dynamic cell's held level drifts: msr_cgcel2_1's held 0 reads 0.136 V
   at typ 25 C after input edges; how long a held level stays within 10 % of its rail is report/cel_hold.md's
   figure, not this check's.)
2. A Liberty interpreter (the Liberty text only): functions over inputs and states, ff (clear / preset
   levels, clocked_on's 0 -> 1 loads next_state as it was before the edge), latches after the ff to a
   fixpoint, statetables, a retention_pin (restore, "v") off v copying the retention latch into the ff,
   three_state (high-Z: not compared); 0 / 1 / unknown, the initial state unknown.
3. The checks, a pure function of (Liberty text, record) -> one-line problems: a. every level the Liberty
   predicts for a driven output is the cell's; b. every edge a timing group stands for (by its type, sense
   and cell_rise / cell_fall tables: claims()) is shown by the cell somewhere in the walk, and every edge
   the cell shows (the moved pin's edge, an output's change of level) is claimed by a timing group of that
   output; an edge on a step where the output is high-Z before or after counts only for three_state arcs,
   and a three_state_disable edge (into high-Z: no level to see) need not be seen. Arcs are the timing of
   normal operation: an edge from a state with a retention pin off its disable value (the Liberty's
   retention_pin: retention or restore active; a RESET_B released while RESTORE is high restores, a RETN
   raised while RESET_B is low clears) is retention operation, which the Liberty gives by its functions and
   retention attributes and a. checks, so it counts for no arc; c. every output compared at both levels.
"""
import argparse
import functools
import hashlib
import itertools
import json
import random
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from msr.benches import deck as bench_deck
from msr.char import characterise
from msr.char.model import parse_expr
from msr.char.sim import RSHUNT_RETRY
from msr.common import BUILD, JOBS, ROOT, BuildError, cell_dir, cell_names, once, parallel, write_atomic
from msr.corners import LIB_CORNERS, TYP
from msr.spice import read_raw, run_deck

STEPS = 600            # input toggles of the walk (a count; the walk's coverage is checked, not assumed)
SEED = 29              # random.Random(SEED): the walk is the same on every run
STEP_NS = 10.0         # per step: the outputs must settle within it (checked at every step's end); the
                       # slowest output, a header's SLEEP fall -> SLEEP_OUT fall (3.5 ns at typ by design), sets it
RAMP_PS = 50           # 0-100 % input ramp
T0_NS = 1.0            # before the first edge (the operating point's state is sampled here)
LOAD_FF = 5.0          # on each output
VIL_FRAC, VIH_FRAC = 0.3, 0.7   # of VDD: the CMOS input thresholds a sampled output is read with
HOLD_NS = 1.0          # ... and already read at that level this long before the step's end
TMAX_PS = 1000         # ngspice's largest time step (msr.char.sim.TMAX_PS)
CORNERS = (TYP, "slow_1p08V_125C")   # the corners the tests simulate
LATCH_PASSES = 8       # latch / statetable evaluation passes per step before a loop counts as unknown
SHOWN_PER_OUTPUT = 3   # function mismatches listed per output (the rest counted in one line)
PARAMS = {"steps": STEPS, "seed": SEED, "step_ns": STEP_NS, "ramp_ps": RAMP_PS, "t0_ns": T0_NS, "load_ff": LOAD_FF,
          "vil_frac": VIL_FRAC, "vih_frac": VIH_FRAC, "hold_ns": HOLD_NS, "tmax_ps": TMAX_PS}   # a record is made for these
LIB_DIR = ROOT / "lib"
WORK = BUILD / "libcheck"
EDGE = {1: "rise", 0: "fall"}


# ================================================================ stimulus and simulation

def stimulus(cell, steps=STEPS, seed=SEED):
    """(initial input vector, [moved pin per step]) for a model.Cell: each step toggles one input chosen
    by random.Random(seed) among the moves the protocol allows (the toggled vector allowed by the
    description's `forbidden`; a retention pin only while every clock pin is 0). A pin leaving its
    preferred value (`prefer`, e.g. RESET_B 1) is drawn half as often as one returning to it, so the walk
    spends most steps in normal use and still visits the rest."""
    rng = random.Random(seed)
    vec = {p: int(cell.prefer.get(p, 0)) for p in cell.inputs}
    if not cell.allowed(vec):
        raise BuildError(cell.netlist, f"{cell.name}: the preferred input vector {vec} is forbidden")
    init, moves = dict(vec), []
    clocks, ret = cell.clock_pins(), cell.retention_pins()
    for _ in range(steps):
        cands, weights = [], []
        for p in cell.inputs:
            nv = {**vec, p: 1 - vec[p]}
            if not cell.allowed(nv) or (p in ret and any(vec[c] for c in clocks)):
                continue
            cands.append(p)
            weights.append(1 if p in cell.prefer and vec[p] == cell.prefer[p] else 2)
        if not cands:
            raise BuildError(cell.netlist, f"{cell.name}: no input may move from {vec}")
        p = rng.choices(cands, weights)[0]
        vec[p] = 1 - vec[p]
        moves.append(p)
    return init, moves


def vectors(init, moves):
    """The input vector at the end of step k (k = 0: before the first move) for every k."""
    out, vec = [dict(init)], dict(init)
    for p in moves:
        vec = {**vec, p: 1 - vec[p]}
        out.append(vec)
    return out


def deck_text(cell, corner, ports, init, moves):
    """The ngspice deck of the walk: pg sources on the supplies (a header's switched rail, pg_type
    internal_power, is an output of the cell and is left undriven: model.Cell.leakage_pins), a PWL source
    per input, LOAD_FF on each output, the outputs written to walk.raw."""
    vdd = corner.vdd
    node = {p: f"n_{p.lower()}" for p in [*cell.pg_pins, *cell.inputs, *cell.outputs]}
    if len(ports) != len(node):
        raise BuildError(cell.netlist, f"{cell.name}: subckt ports {ports} are not the pins {sorted(node)}")
    lines = [f"* msr.char.libcheck: {cell.name} {corner.name}, {len(moves)} steps of {STEP_NS:g} ns, seed {SEED}",
             f".lib cornerMOSlv.lib {corner.section}",
             f".include {cell.name}.ngspice",
             f".options temp={corner.temp:g} method=gear"]
    lines += [f"V{pg} {node[pg]} 0 {cell.supply_value(pg, vdd):g}"
              for pg in [*cell.leakage_pins(), *cell.ground_pins()]]
    for p in cell.inputs:
        lv, pts = init[p], [f"0 {init[p] * vdd:g}"]
        for k, q in enumerate(moves):
            if q == p:
                t = T0_NS + k * STEP_NS
                pts += [f"{t:.6g}n {lv * vdd:g}", f"{t + RAMP_PS / 1000:.6g}n {(1 - lv) * vdd:g}"]
                lv = 1 - lv
        lines.append(f"V{p} {node[p]} 0 PWL({' '.join(pts)})")
    lines.append(bench_deck.instance("1", cell.name, ports, {p.upper(): n for p, n in node.items()}, cell.netlist))
    lines += [f"CL{o} {node[o]} 0 {LOAD_FF:g}f" for o in cell.outputs]
    tstop = T0_NS + len(moves) * STEP_NS + 0.1
    lines += [".control", "set filetype=binary", f"tran 10p {tstop:.6g}n 0 {TMAX_PS}p",
              "write walk.raw " + " ".join(f"v({node[o]})" for o in cell.outputs), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(cell, corner, init, moves, work):
    """Run the walk (init, moves) of a model.Cell at a corners.Corner in `work`; return the record
    (JSON-able): the walk, and each output's voltage and level at the end of every step. An output still
    moving at a step's end is a BuildError."""
    t0 = time.time()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    _, ports = bench_deck.prepare(cell.name, work, cell.netlist)
    text = deck_text(cell, corner, ports, init, moves)
    for retry in (False, True):
        # A transient that aborts (timestep too small: msr_cedlhq_1 at typ 25 C, 42 ns into the walk, after an
        # extraction that moved one capacitor by 1e-5 fF) runs again with ngspice's rshunt, as msr.char.sim's
        # benches do (RSHUNT_RETRY, 1 TOhm from every node to ground).
        if retry:
            text = text.replace(" method=gear", f" method=gear rshunt={RSHUNT_RETRY:g}", 1)
        (work / "walk.raw").unlink(missing_ok=True)
        log = run_deck(work, "walk", text)
        bad = [l for l in log.read_text(errors="replace").splitlines()
               if "simulation(s) aborted" in l or "Timestep too small" in l]
        if not bad:
            break
    if bad:
        raise BuildError(log, f"transient aborted, also with rshunt: {bad[0].strip()[:120]}")
    if not (work / "walk.raw").exists():
        raise BuildError(log, "ngspice wrote no walk.raw")
    raw = read_raw(work / "walk.raw")
    vdd = corner.vdd
    ends = np.array([(T0_NS + k * STEP_NS) * 1e-9 - 1e-12 for k in range(len(moves) + 1)])
    vecs = vectors(init, moves)
    volts, levels = {}, {}
    for o in cell.outputs:
        v = np.interp(ends, raw["time"], raw[f"v(n_{o.lower()})"])
        early = np.interp(ends - HOLD_NS * 1e-9, raw["time"], raw[f"v(n_{o.lower()})"])
        volts[o] = [round(float(x), 4) for x in v]
        levels[o] = [_level(x, vdd) for x in v]
        for k, (x, x0) in enumerate(zip(v, early)):
            if _level(x0, vdd) != levels[o][k]:
                move = f"{moves[k - 1]} {EDGE[vecs[k][moves[k - 1]]]}" if k else "start"
                raise BuildError(work / "walk.raw", f"{cell.name} {corner.name}: {o} at {x0:.3f} V {HOLD_NS:g} ns "
                                                    f"before and {x:.3f} V at the end of step {k} ({move}): not "
                                                    f"settled within {STEP_NS:g} ns")
    return {"cell": cell.name, "corner": corner.name, "vdd": vdd, "netlist": str(cell.netlist), "steps": len(moves),
            "params": PARAMS, "inputs": list(cell.inputs), "outputs": list(cell.outputs), "init": init,
            "moves": moves, "volts": volts, "levels": levels, "seconds": round(time.time() - t0, 1)}


def _level(v, vdd):
    """0 or 1 for a voltage a CMOS input reads as that level (at or below VIL_FRAC of VDD, at or above
    VIH_FRAC; beyond a rail too: a held node pushed past it by an input's coupling, msr_cel2_1's Y at 1.37 V
    of 1.2 V), None between (at neither level: never classified; where the Liberty predicts a level there,
    the check says so)."""
    return 0 if v <= VIL_FRAC * vdd else 1 if v >= VIH_FRAC * vdd else None


def record(cell_name, corner_name):
    """The simulation record of a cell at a corner, kept in build/libcheck/<corner>/<cell>/walk_<key>.json
    while newer than the extracted netlist and the cell's description and pins; the key is a hash of the
    walk and PARAMS, so a changed walk or bench is simulated anew (msr.common.once: one process
    simulates, concurrent ones wait)."""
    cell = characterise.library_cell(cell_name)         # (extracts the layout where that is missing or old)
    init, moves = stimulus(cell)
    key = hashlib.sha1(json.dumps([PARAMS, init, moves], sort_keys=True).encode()).hexdigest()[:12]
    out = WORK / corner_name / cell_name / f"walk_{key}.json"
    d = cell_dir(cell_name)

    def make():
        rec = simulate(cell, LIB_CORNERS[corner_name], init, moves, out.parent)
        write_atomic(out, json.dumps(rec) + "\n")

    once(out, make, after=[cell.netlist, d / f"{cell_name}.char.json", d / f"{cell_name}.spice"])
    return json.loads(out.read_text())


def _job(item):
    """Picklable job for msr.common.parallel: (cell, corner) -> a line."""
    rec = record(*item)
    return f"{rec['steps']} steps, {rec['seconds']} s"


def records(cells, corner, jobs=None):
    """Records of many cells at one corner, simulated in parallel where not kept."""
    parallel(_job, [(c, corner) for c in cells], jobs, "libcheck")
    return {c: record(c, corner) for c in cells}


# ================================================================ the Liberty, interpreted

def _unq(v):
    return str(v).strip().strip('"')


@dataclass
class Expr:
    """A Liberty boolean expression as written, compiled (msr.char.model.parse_expr)."""
    text: str
    fn: object
    names: set

    def __call__(self, env):
        """0 / 1 when every completion of the unknown (None) names agrees, else None."""
        unknown = sorted(n for n in self.names if env[n] is None)
        vals = set()
        for bits in itertools.product((0, 1), repeat=len(unknown)):
            vals.add(self.fn({**env, **dict(zip(unknown, bits))}))
            if len(vals) > 1:
                return None
        return vals.pop()


@dataclass
class Timing:
    """One timing group of an output pin: what it is about, and which delay tables it has."""
    pin: str
    type: str
    sense: str
    tables: tuple           # output edges with a cell_rise / cell_fall table

    def label(self):
        t = "/".join(f"cell_{e}" for e in self.tables) or "no cell_rise/cell_fall"
        return f'timing (related_pin "{self.pin}", timing_type {self.type}, timing_sense {self.sense}, {t})'


@dataclass
class Seq:
    """An ff or latch group."""
    kind: str               # ff / latch
    state: tuple            # (var, complement)
    attrs: dict             # name -> Expr: clocked_on, next_state, enable, data_in, clear, preset
    var1: str = None        # clear_preset_var1: L H N T X
    retention: bool = False  # holds the retention_condition group

    def label(self):
        return f"{self.kind} ({self.state[0]},{self.state[1]})"


@dataclass
class Table:
    """A statetable group: rows ([input symbols], [current state symbols], [next state symbols], text)."""
    inputs: list
    nodes: list
    rows: list

    def label(self):
        return f'statetable ("{" ".join(self.inputs)}", "{" ".join(self.nodes)}")'


@dataclass
class LibCell:
    """What the Liberty says of one cell."""
    name: str
    inputs: list
    outputs: list
    function: dict = field(default_factory=dict)      # out -> Expr (function or state_function)
    three_state: dict = field(default_factory=dict)   # out -> Expr
    timing: dict = field(default_factory=dict)        # out -> [Timing]
    seqs: list = field(default_factory=list)
    tables: list = field(default_factory=list)
    retention_pins: dict = field(default_factory=dict)  # pin -> (class, disable value)

    def state_names(self):
        return [n for s in self.seqs for n in s.state] + [n for t in self.tables for n in t.nodes]

    def summary(self):
        """The function and arc text of the cell, one line each (the same in every corner's file)."""
        out = [f"inputs {' '.join(self.inputs)}", f"outputs {' '.join(self.outputs)}"]
        out += [f"{o} function {self.function[o].text if o in self.function else '-'}"
                + (f" three_state {self.three_state[o].text}" if o in self.three_state else "")
                for o in self.outputs]
        out += [f"{o} {t.label()}" for o in self.outputs for t in self.timing.get(o, [])]
        out += [s.label() + " " + " ".join(f'{k} "{e.text}"' for k, e in sorted(s.attrs.items()))
                + (f" clear_preset_var1 {s.var1}" if s.var1 else "") + (" retention" if s.retention else "")
                for s in self.seqs]
        out += [t.label() + " " + ", ".join(r[3] for r in t.rows) for t in self.tables]
        out += [f"{p} retention_pin ({c}, {v})" for p, (c, v) in sorted(self.retention_pins.items())]
        return out


_SYMS = {"in": "LH-", "cur": "LH-", "next": "LHNX-"}
_OUT_TIMING = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "clear", "preset", "three_state_enable", "three_state_disable")


def parse_library(text, path):
    """{cell name: LibCell} from Liberty text (liberty-parser); a malformed function or table is a
    BuildError naming `path`."""
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(text)
    except Exception as e:          # the parser's own exceptions (lark)
        raise BuildError(path, f"not Liberty: {str(e).splitlines()[0][:100]}") from None
    return {_unq(g.args[0]): _cell(g, path) for g in lib.get_groups("cell")}


def _cell(g, path):
    name = _unq(g.args[0])
    c = LibCell(name, [], [])

    def expr(text, where):
        try:
            fn, names = parse_expr(_unq(text))
        except (ValueError, IndexError) as e:      # (parse_expr runs off the end of `!(A`)
            why = e if isinstance(e, ValueError) else "incomplete expression"
            raise BuildError(path, f'cell {name}: {where} "{_unq(text)}": {why}') from None
        return Expr(_unq(text), fn, names)

    for p in g.get_groups("pin"):
        pin = _unq(p.args[0])
        d = _unq(p["direction"]) if p["direction"] is not None else ""
        if d == "input":
            c.inputs.append(pin)
            r = p["retention_pin"]
            if r is not None:
                c.retention_pins[pin] = (_unq(r[0]), _unq(r[1]))
        elif d == "output":
            c.outputs.append(pin)
            f = p["function"] if p["function"] is not None else p["state_function"]
            if f is not None:
                c.function[pin] = expr(f, f"pin {pin} function")
            if p["three_state"] is not None:
                c.three_state[pin] = expr(p["three_state"], f"pin {pin} three_state")
            c.timing[pin] = []
            for t in p.get_groups("timing"):
                tt = _unq(t["timing_type"]) if t["timing_type"] is not None else "combinational"
                if tt not in _OUT_TIMING:
                    continue
                c.timing[pin].append(Timing(
                    _unq(t["related_pin"]), tt,
                    _unq(t["timing_sense"]) if t["timing_sense"] is not None else "non_unate",
                    tuple(e for e in ("rise", "fall") if t.get_groups(f"cell_{e}"))))
        else:
            raise BuildError(path, f"cell {name}: pin {pin} has direction `{d}` (want input or output)")
    for kind, keys in (("ff", ("clocked_on", "next_state", "clear", "preset")),
                       ("latch", ("enable", "data_in", "clear", "preset"))):
        for s in g.get_groups(kind):
            st = tuple(_unq(a) for a in s.args)
            if len(st) != 2:
                raise BuildError(path, f"cell {name}: {kind} group needs two state names, has {st}")
            attrs = {k: expr(s[k], f"{kind} ({','.join(st)}) {k}") for k in keys if s[k] is not None}
            need = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
            if any(k not in attrs for k in need):
                raise BuildError(path, f"cell {name}: {kind} ({','.join(st)}) needs {' and '.join(need)}")
            var1 = _unq(s["clear_preset_var1"]) if s["clear_preset_var1"] is not None else None
            c.seqs.append(Seq(kind, st, attrs, var1, bool(s.get_groups("retention_condition"))))
    c.seqs.sort(key=lambda s: s.kind != "ff")       # the ff first, then the latches
    for s in g.get_groups("statetable"):
        ins, nodes = (_unq(a).split() for a in s.args)
        rows = []
        for row in re.sub(r"\\\s*\n", " ", _unq(s["table"])).split(","):
            parts = [x.split() for x in row.split(":")]
            ok = len(parts) == 3 and [len(x) for x in parts] == [len(ins), len(nodes), len(nodes)] and all(
                set(x) <= set(_SYMS[k]) for x, k in zip(parts, ("in", "cur", "next")))
            if not ok:
                raise BuildError(path, f"cell {name}: statetable row `{row.strip()}` (want {len(ins)} of L H -, "
                                       f"{len(nodes)} of L H -, {len(nodes)} of L H N X -)")
            rows.append((*parts, " : ".join(" ".join(x) for x in parts)))
        c.tables.append(Table(ins, nodes, rows))
    names = set(c.inputs) | set(c.state_names())
    for where, e in ([(f"pin {o} function", x) for o, x in c.function.items()]
                     + [(f"pin {o} three_state", x) for o, x in c.three_state.items()]
                     + [(f"{s.label()} {k}", x) for s in c.seqs for k, x in s.attrs.items()]):
        if e.names - names:
            raise BuildError(path, f'cell {name}: {where} "{e.text}" names {sorted(e.names - names)}, '
                                   f"no input or state")
    for t in c.tables:
        if set(t.inputs) - names:
            raise BuildError(path, f"cell {name}: {t.label()} names {sorted(set(t.inputs) - names)}")
    return c


def _inv(v):
    return None if v is None else 1 - v


def _merge(outcomes):
    """One (value, cause) of several possible ones: the value when they all agree, else unknown."""
    vals = {v for v, _ in outcomes}
    if len(vals) == 1 and None not in vals:
        return outcomes[0]
    return None, "unknown"


def _levels(e, env):
    """The values an expression may take: [0 or 1] when known, [0, 1] when not."""
    v = e(env) if e is not None else 0
    return [0, 1] if v is None else [v]


_VAR1 = {"L": 0, "H": 1}


def _seq(s, env, old, k, otherwise):
    """(value, cause) of an ff's or latch's state: clear and preset are levels (both active:
    clear_preset_var1), else otherwise() says; over every value an unknown clear or preset may have."""
    outs = []
    for clr in _levels(s.attrs.get("clear"), env):
        for pre in _levels(s.attrs.get("preset"), env):
            if clr and pre:
                v = {"N": old, "T": _inv(old)}.get(s.var1, _VAR1.get(s.var1))
                outs.append((v, f"{s.label()} clear and preset, clear_preset_var1 {s.var1} at step {k}"))
            elif clr or pre:
                key = "clear" if clr else "preset"
                outs.append((int(pre), f'{s.label()} {key} "{s.attrs[key].text}" at step {k}'))
            else:
                outs.append(otherwise())
    return _merge(outs)


def _ff(lc, s, prev_vec, vec, state, cause, k, move):
    """The ff's state after the step prev_vec -> vec: a 0 -> 1 change of clocked_on loads next_state
    evaluated on the values before the edge; a restore pin off its disable value copies the state of the
    group that holds the retention_condition (the clear and preset win over both)."""
    q = s.state[0]
    env_old, env = {**prev_vec, **state}, {**vec, **state}

    def clocked():
        v, why = state[q], cause.get(q, "initial state unknown")
        before, after = s.attrs["clocked_on"](env_old), s.attrs["clocked_on"](env)
        if before != 1 and after != 0:                  # an edge, or may be one
            ns = s.attrs["next_state"](env_old)
            if before == 0 and after == 1:
                v, why = ns, f'{s.label()} next_state "{s.attrs["next_state"].text}" on {move} at step {k}'
            elif ns != v:
                v, why = None, "unknown"
        src = next((r for r in lc.seqs if r.retention and r is not s), None)
        for pin, (cls, disable) in lc.retention_pins.items():
            if cls == "restore" and str(env[pin]) != disable and src is not None:
                r = src.state[0]
                v, why = state[r], (f'{s.label()} restored by retention_pin {pin} ({cls}, "{disable}") from {r} '
                                    f"at step {k} [{r}: {cause.get(r, 'initial state unknown')}]")
        return v, why

    return _seq(s, env, state[q], k, clocked)


def _latch(s, env, state, cause, k):
    """A latch's state: data_in while enable is 1, held while 0."""
    q = s.state[0]

    def level():
        en, d = s.attrs["enable"](env), s.attrs["data_in"](env)
        if en == 1:
            return d, f'{s.label()} enable "{s.attrs["enable"].text}" data_in "{s.attrs["data_in"].text}" at step {k}'
        if en == 0 or d == state[q]:
            return state[q], cause.get(q, "initial state unknown")
        return None, "unknown"

    return _seq(s, env, state[q], k, level)


def _table(t, env, state, cause, k):
    """Next values of a statetable's nodes: the first row matching the inputs and current state (every
    completion of the unknowns must give the same)."""
    names = t.inputs + t.nodes
    unknown = [n for n in names if env[n] is None]
    results = []
    for bits in itertools.product((0, 1), repeat=len(unknown)):
        e = {**env, **dict(zip(unknown, bits))}
        vals = [e[n] for n in names]
        row = next((r for r in t.rows if all(s == "-" or s == "LH"[v] for s, v in zip(r[0] + r[1], vals))), None)
        if row is None:
            results.append(tuple((None, "no statetable row") for _ in t.nodes))
            continue
        nxt = []
        for n, sym in zip(t.nodes, row[2]):
            if sym == "N":
                nxt.append((e[n], cause.get(n, "initial state unknown")))
            elif sym in "LH":
                nxt.append(("LH".index(sym), f'{t.label()} row "{row[3]}" at step {k}'))
            else:
                nxt.append((None, "unknown"))
        results.append(tuple(nxt))
    return [_merge([r[i] for r in results]) for i in range(len(t.nodes))]


def interpret(lc, init, moves):
    """The Liberty's account of the walk: per step k (0 = the start), {output: (value or None, why)} for
    the driven outputs, and {output: three_state value} (1 high-Z, None unknown, 0 driven)."""
    state = {n: None for n in lc.state_names()}
    cause = {}
    vecs = vectors(init, moves)
    pred, hiz = [], []
    for k, vec in enumerate(vecs):
        prev = vecs[k - 1] if k else vec
        move = f"{moves[k - 1]} {EDGE[vec[moves[k - 1]]]}" if k else "start"
        new = dict(state)
        for s in lc.seqs:
            if s.kind == "ff":
                v, why = _ff(lc, s, prev, vec, state, cause, k, move)
                new[s.state[0]], new[s.state[1]] = v, _inv(v)
                cause[s.state[0]] = cause[s.state[1]] = why
        for _ in range(LATCH_PASSES):                # latches and tables after the ff, to a fixpoint
            before = dict(new)
            for s in lc.seqs:
                if s.kind == "latch":
                    v, why = _latch(s, {**vec, **new}, new, cause, k)
                    new[s.state[0]], new[s.state[1]] = v, _inv(v)
                    cause[s.state[0]] = cause[s.state[1]] = why
            for t in lc.tables:
                for n, (v, why) in zip(t.nodes, _table(t, {**vec, **new}, new, cause, k)):
                    new[n], cause[n] = v, why
            if new == before:
                break
        else:
            new = {n: (v if v == before[n] else None) for n, v in new.items()}
        state = new
        env = {**vec, **state}
        p, z = {}, {}
        for o in lc.outputs:
            z[o] = lc.three_state[o](env) if o in lc.three_state else 0
            if o in lc.function and z[o] == 0:
                f = lc.function[o]
                why = "; ".join(f"{n}: {cause.get(n, 'initial state unknown')}"
                                for n in sorted(f.names & set(state)))
                p[o] = (f(env), f'{o} function "{f.text}"' + (f" [{why}]" if why else ""))
        pred.append(p)
        hiz.append(z)
    return pred, hiz


# ================================================================ the checks

def claims(t):
    """The (input edge, output edge) pairs a timing group stands for, by the Liberty definitions."""
    both = ("rise", "fall")
    by_sense = {"positive_unate": {("rise", "rise"), ("fall", "fall")},
                "negative_unate": {("rise", "fall"), ("fall", "rise")}}
    comb = by_sense.get(t.sense, {(i, o) for i in both for o in both})
    enabling = {"positive_unate": ("rise",), "negative_unate": ("fall",)}.get(t.sense, both)
    pairs = {
        "combinational": comb,
        "combinational_rise": {x for x in comb if x[1] == "rise"},
        "combinational_fall": {x for x in comb if x[1] == "fall"},
        "rising_edge": {("rise", o) for o in both},
        "falling_edge": {("fall", o) for o in both},
        "clear": {("fall" if t.sense == "positive_unate" else "rise", "fall")} if t.sense in by_sense
        else {(i, "fall") for i in both},
        "preset": {("rise" if t.sense == "positive_unate" else "fall", "rise")} if t.sense in by_sense
        else {(i, "rise") for i in both},
        "three_state_enable": {(i, o) for i in enabling for o in both},
        "three_state_disable": {(i, o) for i in enabling for o in both},
    }[t.type]
    return {x for x in pairs if x[1] in t.tables}


def shown_edges(rec, hiz, retention_pins):
    """[(step, pin, input edge, output, output edge, high-Z step)] of the walk's normal operation: an output
    whose level at the end of a step differs from its last level; a high-Z step is one where the output is
    (or may be) high-Z before or after (the Liberty's three_state), which only three_state arcs account for.
    Steps from a state with a retention pin ({pin: (class, disable value)}) off its disable value are left
    out: retention operation, not arcs."""
    vecs = vectors(rec["init"], rec["moves"])
    out = []
    for o in rec["outputs"]:
        lv, last = rec["levels"][o], rec["levels"][o][0]
        for k in range(1, len(vecs)):
            if lv[k] is None:
                continue
            active = any(str(vecs[k - 1][p]) != v for p, (_, v) in retention_pins.items())
            if last is not None and lv[k] != last and not active:
                pin = rec["moves"][k - 1]
                z = hiz[k - 1].get(o) != 0 or hiz[k].get(o) != 0
                out.append((k, pin, EDGE[vecs[k][pin]], o, EDGE[lv[k]], z))
            last = lv[k]
    return sorted(out)


def _move(rec, vecs, k):
    """'PIN rise' / 'PIN fall' of step k, 'start' for k = 0."""
    return f"{rec['moves'][k - 1]} {EDGE[vecs[k][rec['moves'][k - 1]]]}" if k else "start"


def level_problems(lc, rec, pred, head):
    """(problems, levels compared): every level the Liberty predicts for a driven output against the cell's
    (a. of the check), and c.: every output compared at both levels."""
    vecs = vectors(rec["init"], rec["moves"])
    problems, compared = [], 0
    for o in lc.outputs:
        bad, seen = [], set()
        for k, p in enumerate(pred):
            v, why = p.get(o, (None, ""))
            if v is None:
                continue
            compared += 1
            seen.add(v)
            got = rec["levels"][o][k]
            if got != v:
                bad.append(f"{head}: step {k} ({_move(rec, vecs, k)}): {o} is {v} by the Liberty, "
                           f"{'at neither level' if got is None else got} in the extracted cell "
                           f"({rec['volts'][o][k]:.3f} V); {why}")
        problems += bad[:SHOWN_PER_OUTPUT]
        if len(bad) > SHOWN_PER_OUTPUT:
            problems.append(f"{head}: {o} differs at {len(bad) - SHOWN_PER_OUTPUT} more steps")
        if seen != {0, 1}:
            problems.append(f"{head}: {o} compared at level(s) {sorted(seen) or 'none'} only in {rec['steps']} "
                            f"steps (a level the Liberty never predicts is not checked)")
    return problems, compared


def arc_problems(lc, rec, hiz, head):
    """(problems, distinct edges shown, edges claimed): b. of the check."""
    shown = shown_edges(rec, hiz, lc.retention_pins)
    problems, claimed = [], 0
    for o in lc.outputs:
        groups = lc.timing.get(o, [])
        for t in groups:
            if t.type in ("rising_edge", "falling_edge") and t.sense != "non_unate":
                problems.append(f"{head}: {o}: {t.label()}: a clock arc's timing_sense is non_unate (the kit's form)")
            c = claims(t)
            if not c:
                made = "/".join(sorted({x[1] for x in claims(Timing(t.pin, t.type, t.sense, ("rise", "fall")))}))
                problems.append(f"{head}: {o}: {t.label()} stands for no edge: a {t.type} arc with that sense makes "
                                f"the output {made}, the group's tables are for {'/'.join(t.tables) or 'none'}")
            claimed += len(c)
            if t.type == "three_state_disable":
                continue            # an output going high-Z keeps its level: nothing a level check sees
            three = t.type.startswith("three_state")
            for ie, oe in sorted(c):
                if not any(x[1:5] == (t.pin, ie, o, oe) and (three or not x[5]) for x in shown):
                    problems.append(f"{head}: {o}: {t.label()} claims {t.pin} {ie} -> {o} {oe}, never seen in "
                                    f"{rec['steps']} steps")
        done = set()
        for k, pin, ie, oo, oe, z in shown:
            if oo != o or (pin, ie, oe, z) in done:
                continue
            done.add((pin, ie, oe, z))
            if not any(t.pin == pin and (ie, oe) in claims(t) and (t.type.startswith("three_state") or not z)
                       for t in groups):
                n = sum(1 for x in shown if x[1:] == (pin, ie, oo, oe, z))
                hz = ", output high-Z before or after: only three_state arcs count" if z else ""
                problems.append(f"{head}: {o}: {pin} {ie} -> {o} {oe} shown by the cell (step {k}"
                                f"{f', {n} times' if n > 1 else ''}{hz}), no timing group of {o} claims it")
    return problems, len({x[1:5] for x in shown}), claimed


@functools.lru_cache(maxsize=4)
def _parsed(text, path):
    return parse_library(text, path)


def check(text, rec, path="liberty"):
    """The problems (one line each) of the Liberty text `text` for the cell of the simulation record `rec`;
    `path` names the file in them. Returns (problems, {'steps', 'compared', 'shown', 'claimed'})."""
    head = f"{path}: {rec['cell']}"
    lc = _parsed(text, str(path)).get(rec["cell"])
    counts = {"steps": rec["steps"], "compared": 0, "shown": 0, "claimed": 0}
    if lc is None:
        return [f"{head}: no cell group"], counts
    if sorted(lc.inputs) != sorted(rec["inputs"]) or sorted(lc.outputs) != sorted(rec["outputs"]):
        return [f"{head}: pins {sorted(lc.inputs)} -> {sorted(lc.outputs)}, the cell has "
                f"{sorted(rec['inputs'])} -> {sorted(rec['outputs'])}"], counts
    pred, hiz = interpret(lc, rec["init"], rec["moves"])
    levels, counts["compared"] = level_problems(lc, rec, pred, head)
    arcs, counts["shown"], counts["claimed"] = arc_problems(lc, rec, hiz, head)
    return levels + arcs, counts


# ================================================================ command line

def lib_path(corner):
    return LIB_DIR / f"{characterise.lib_name(corner)}.lib"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m msr.char.libcheck", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=TYP, choices=list(LIB_CORNERS))
    ap.add_argument("--lib", type=Path, help="the Liberty file (default lib/msr_<corner>.lib)")
    ap.add_argument("-j", type=int, default=JOBS)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or cell_names()
    lib = a.lib or lib_path(a.corner)
    try:
        recs = records(cells, a.corner, a.j)
        text = lib.read_text()
        bad = 0
        for c in cells:
            problems, n = check(text, recs[c], lib)
            print(f"{c} {a.corner}: {n['steps']} steps, {n['compared']} levels compared, "
                  f"{n['shown']} edges shown, {n['claimed']} claimed, {len(problems)} problems")
            for p in problems:
                print(f"  {p}")
            bad += bool(problems)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    except OSError as e:
        print(f"error: {e.filename}: {e.strerror}", file=sys.stderr)
        sys.exit(1)
    if bad:
        print(f"libcheck: problems in {bad} of {len(cells)} cells ({lib})", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
