"""What a cell does, as data: its description, a logic model, and the stimulus plans derived from it.

A cell description (cells/<cell>/<cell>.char.json, or an entry of msr/char/kit_cells.json)
names the cell's pg pins and says how each output behaves:
  {"function": "!A"}                         static logic (may use ff state names),
  {"drive1": "!A&!B", "drive0": "A&B"}       switch-level: pulled up / down when true, held
                                             (dynamic node) when neither; Liberty gets a
                                             statetable unless drive0 == !drive1,
  "three_state": "CLK&!CLKN"                 optional, Liberty three_state (pins in it get
                                             three_state_enable arcs),
an optional "ff" group (state names, clocked_on, next_state, clear, preset) as in Liberty,
"prefer": the pins' values in normal use (side inputs are chosen to match them), and
"constraints": setup/hold checks [{"pin": "D", "related": "CLK"}].
Power management (cells on two supplies; the Liberty attributes follow from these facts):
"related_power": the pg pin that powers the signal pins (default: the primary_power pin),
"switched": {"VDD": {"from": "VDDAO", "off_when": "SLEEP"}}   a header's switched rail
    (pg_type internal_power): Liberty switch_cell_type coarse_grain, switch_function,
    pg_function, switch_pin on the pins of off_when; the leakage bench holds the rail at 0 V
    while off_when is true (discharged) and at the supply otherwise,
"isolation": {"enable": "ISO", "data": ["A"]}   is_isolation_cell and its pin attributes,
"always_on": true, "dont_use": true             the Liberty cell attributes of those names.
Inputs and outputs come from the netlist's *.PININFO line.

Sequential and retention cells (issue 7; the Liberty form in msr.char.liberty):
"ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B",
       "power": "VDD", "restore": {"when": "RESTORE&RESET_B", "from": "IQB"}}
    Liberty's ff group; "power" is the supply that keeps the state (the group's
    power_down_function "!<power> + VSS", default related_power); "restore" (balloon flops)
    copies another state variable into IQ while `when` holds (the clear wins),
"latches": [{"state": ["IQB", "IQBN"], "enable": "SAVE", "data_in": "IQ", "power": "VDDAO"}]
    Liberty latch groups (level-sensitive: state = data_in while enable; optional clear, preset),
    evaluated after the ff, so data_in may name the ff's state (a balloon follows the slave).
    A retention latch on its own: {"latches": [{"state": ["IQ", "IQN"], "enable": "GATE&RETN",
    "data_in": "D", "power": "VDDAO"}], "outputs": {"Q": {"function": "IQ"}}}; the pins of an
    enable are clock pins (GATE -> Q a rising_edge arc, D checked against GATE's falling edge;
    a latch's setup passes on Q's final value, since Q follows D before the gate closes),
"pin_power": {"SAVE": "VDDAO"}   related_power_pin of single pins (default related_power),
"forbidden": "RESTORE&CLK"       input states the cell must never see (the model does not walk
    into them: no arc, leakage state or stimulus uses them),
"retention": {"cell": "balloon", "pins": {"SAVE": ["save", "0"], "RESTORE": ["restore", "0"]},
              "condition": "!SAVE&!RESTORE"}
    Liberty retention_cell, retention_pin (pin_class, disable_value) on each pin and the ff's
    (or the retention latch's) retention_condition required_condition. An edge from a state with
    every retention pin at its disable value that moves an output is an arc (a restore pin's: RESTORE
    -> Q, a preset or clear by the balloon's content); otherwise retention pins carry only the
    checks listed in "constraints",
"constraints": [{"pin": "D", "related": "CLK"},                  setup and hold, both edges
                {"pin": "RESET_B", "related": "CLK", "checks": [["recovery", "rise"], ["removal", "rise"]]},
                {"pin": "RETN", "related": "CLK", "checks": [["setup", "fall"], ["hold", "fall"]]}]
    each check of the pin's edge against the related pin's active edge (rising for a flop,
    falling for a latch enable); setup and recovery: the pin moves x before the edge; hold and
    removal: after it. What passes is found from the model (msr.char.sim.constraint_cases): the
    outcome of the edge with the pin's new level (setup, recovery) or its old level (hold,
    removal), seen on the first output. A check whose effect the output does not show at once
    names the moves that make it visible: "then": [["CLK", 0], ["RESTORE", 1]] (SAVE's checks:
    the balloon's content shows on Q after a restore); it then passes on Q's final value.

From this the model finds every arc (a single input edge that moves an output), picks one
side-input state per (pin, input edge, output edge), and plans one stimulus walk that
visits all of them from a state where every output is known. The benches (msr.char.sim)
run the walk; nothing in them is specific to a cell.
"""
import itertools
import json
import re
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

from msr import netlist
from msr.common import BuildError, cell_dir

KIT_CELLS = Path(__file__).with_name("kit_cells.json")


# ---------------------------------------------------------------- Liberty boolean expressions

_TOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def parse_expr(text):
    """Liberty boolean expression -> (function of an env dict, set of names).
    Operators: ! and postfix ' (not), & * (and), ^ (xor), | + (or), parentheses, 0 1."""
    toks = []
    for name, const, op in _TOK.findall(text):
        if name:
            toks.append(("n", name))
        elif const:
            toks.append(("c", int(const)))
        elif op.strip():
            toks.append(("o", op))
    pos = [0]
    names = set()

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else (None, None)

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        kind, v = take() if pos[0] < len(toks) else (None, None)
        if kind == "o" and v == "!":
            f = atom()
            g = lambda e, f=f: 1 - f(e)
        elif kind == "o" and v == "(":
            g = orx()
            if take() != ("o", ")"):
                raise ValueError(f"unbalanced parentheses in `{text}`")
        elif kind == "n":
            names.add(v)
            g = lambda e, v=v: e[v]
        elif kind == "c":
            g = lambda e, v=v: v
        else:
            raise ValueError(f"cannot parse `{text}`")
        while peek() == ("o", "'"):
            take()
            g = lambda e, f=g: 1 - f(e)
        return g

    def andx():
        f = atom()
        while peek()[0] == "o" and peek()[1] in "&*":
            take()
            g = atom()
            f = lambda e, f=f, g=g: f(e) & g(e)
        return f

    def xorx():
        f = andx()
        while peek() == ("o", "^"):
            take()
            g = andx()
            f = lambda e, f=f, g=g: f(e) ^ g(e)
        return f

    def orx():
        f = xorx()
        while peek()[0] == "o" and peek()[1] in "|+":
            take()
            g = xorx()
            f = lambda e, f=f, g=g: f(e) | g(e)
        return f

    f = orx()
    if pos[0] != len(toks):
        raise ValueError(f"trailing text in `{text}`")
    return f, names


# ---------------------------------------------------------------- description

@dataclass
class Arc:
    pin: str            # related (input) pin
    in_edge: str        # rise / fall
    out: str            # output pin
    out_edge: str       # rise / fall
    side: dict          # other inputs' values during the edge
    state: dict         # state before the edge (outputs and ff state)
    kind: str           # combinational, rising_edge, falling_edge, clear, preset, three_state_enable


@dataclass
class Cell:
    name: str
    netlist: Path
    inputs: list
    outputs: list
    pg_pins: dict                   # name -> pg_type (primary_power, primary_ground, backup_power ...)
    desc: dict
    footprint: str = ""
    area: float = 0.0
    out_model: dict = field(default_factory=dict)   # out -> dict of compiled expressions
    ff: dict = None
    prefer: dict = field(default_factory=dict)
    latches: list = field(default_factory=list)     # compiled latch groups
    forbidden: object = None                        # compiled expression or None

    # -------------------------------------------------------- logic
    def eval_outputs(self, vec, prev_vec, state):
        """Next (outputs, ff state) after the inputs go from prev_vec to vec (dicts of 0/1);
        state is the previous {name: value} of outputs and ff state (value None: unknown)."""
        new = dict(state)
        if self.ff:
            f = self.ff
            env = {**vec, **state}
            q = state.get(f["state"][0])
            clr = f["clear"](env) if f.get("clear") else 0
            pre = f["preset"](env) if f.get("preset") else 0
            if clr and pre:
                q = f.get("both", 0)
            elif clr:
                q = 0
            elif pre:
                q = 1
            else:
                if prev_vec is not None:
                    c_now = f["clocked_on"](vec)
                    c_before = f["clocked_on"](prev_vec)
                    if c_now and not c_before:
                        q = f["next_state"]({**prev_vec, **state})
                if f.get("restore_when") and f["restore_when"](env):
                    q = state.get(f["restore_from"])
            new[f["state"][0]] = q
            new[f["state"][1]] = None if q is None else 1 - q
        for lat in self.latches:
            env = {**vec, **new}
            q = new.get(lat["state"][0])
            try:
                clr = lat["clear"](env) if lat.get("clear") else 0
                pre = lat["preset"](env) if lat.get("preset") else 0
                if clr or pre:
                    q = None if clr and pre else int(bool(pre))
                elif lat["enable"](env):
                    q = lat["data_in"](env)
            except TypeError:          # data from an unknown state
                q = None
            new[lat["state"][0]] = q
            new[lat["state"][1]] = None if q is None else 1 - q
        for o, m in self.out_model.items():
            env = {**vec, **new}
            if "function" in m:
                try:
                    new[o] = m["function"](env)
                except TypeError:      # a None in the environment: unknown
                    new[o] = None
            else:
                d1, d0 = m["drive1"](env), m["drive0"](env)
                if d1 and d0:
                    raise BuildError(self.netlist, f"{self.name}: {o} pulled up and down at {vec}")
                new[o] = 1 if d1 else 0 if d0 else state.get(o)
        return new

    def driven(self, out, vec, state):
        """Is the output actively driven at this input vector (not held, not high-Z)?"""
        m = self.out_model[out]
        env = {**vec, **state}
        if "function" in m:
            return not (m.get("three_state") and m["three_state"](env))
        return bool(m["drive1"](env) or m["drive0"](env))

    def held_outputs(self, vec, state):
        return [o for o in self.outputs if not self.driven(o, vec, state)]

    def state_names(self):
        return list(self.outputs) + [n for g in self.seq_groups() for n in g["state"]]

    def seq_groups(self):
        """The description's ff and latch groups (raw text), ff first."""
        return ([self.ff_raw] if self.ff else []) + list(self.desc.get("latches", []))

    def retention_pins(self):
        return dict(self.desc.get("retention", {}).get("pins", {}))

    def restore_pins(self):
        """Retention pins of class restore (a balloon's RESTORE): their edge moves the state, so their arcs
        are timed (msr.char.model.arc_kind); save and save_restore pins move no output in normal use."""
        return {p for p, (cls, _) in self.retention_pins().items() if cls == "restore"}

    def pin_power(self, pin):
        """related_power_pin of a signal pin."""
        return self.desc.get("pin_power", {}).get(pin, self.related_power)

    def allowed(self, vec):
        return not (self.forbidden and self.forbidden(vec))

    # -------------------------------------------------------- Liberty-facing facts
    def function_string(self, out):
        """(kind, text): ('function', expr) for a static output, ('statetable', None) otherwise."""
        m = self.desc["outputs"][out]
        if "function" in m:
            return "function", m["function"]
        if _complementary(self, out):
            return "function", m["drive1"]
        return "statetable", None

    def three_state(self, out):
        return self.desc["outputs"][out].get("three_state")

    def three_state_pins(self, out):
        t = self.three_state(out)
        return parse_expr(t)[1] if t else set()

    def clock_pins(self):
        """Pins of the ff's clocked_on and the latches' enables, retention pins left out
        (RETN in `CLK&RETN` gates the clock; it is timed by its checks, not as a clock)."""
        pins = set()
        if self.ff:
            pins |= parse_expr(self.ff_raw["clocked_on"])[1]
        for lat in self.desc.get("latches", []):
            pins |= parse_expr(lat["enable"])[1]
        return (pins & set(self.inputs)) - set(self.retention_pins())

    def async_pins(self):
        """{pin: 'clear' | 'preset'} for the asynchronous controls of the ff and latches."""
        out = {}
        for g in self.seq_groups():
            for k in ("clear", "preset"):
                if g.get(k):
                    for p in parse_expr(g[k])[1] & set(self.inputs):
                        if p not in self.retention_pins():
                            out[p] = k
        return out

    @property
    def ff_raw(self):
        return self.desc.get("ff")

    def power_pins(self):
        return [p for p, t in self.pg_pins.items() if "power" in t]

    def ground_pins(self):
        return [p for p, t in self.pg_pins.items() if "ground" in t]

    def supply_value(self, pg, vdd):
        """Voltage of a pg pin at a corner whose nominal supply is vdd."""
        return 0.0 if "ground" in self.pg_pins[pg] else vdd

    def supply_level(self, pg, vec, vdd):
        """Voltage of a pg pin in the DC state `vec`: a switched rail is discharged while off."""
        sw = self.desc.get("switched", {}).get(pg)
        if sw and parse_expr(sw["off_when"])[0](vec):
            return 0.0
        return self.supply_value(pg, vdd)

    @property
    def related_power(self):
        return self.desc.get("related_power") or next(
            (p for p, t in self.pg_pins.items() if t == "primary_power"), self.power_pins()[0])

    def leakage_pins(self):
        """The supplies leakage is drawn from (a switched rail is an output of the cell, not one)."""
        return [p for p, t in self.pg_pins.items() if t in ("primary_power", "backup_power")]


def _complementary(cell, out):
    m = cell.out_model[out]
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        env = dict(zip(cell.inputs, bits))
        if m["drive1"](env) == m["drive0"](env):
            return False
    return True


def description(cell_name):
    """The description of a library cell (cells/<cell>/<cell>.char.json) or a kit cell."""
    p = cell_dir(cell_name) / f"{cell_name}.char.json"
    if p.exists():
        try:
            return p, json.loads(p.read_text())
        except ValueError as e:
            raise BuildError(p, f"bad JSON: {e}") from None
    kit = json.loads(KIT_CELLS.read_text())
    if cell_name in kit:
        return KIT_CELLS, kit[cell_name]
    raise BuildError(p, f"no characterisation description for {cell_name}")


def load_cell(cell_name, netlist_path, pininfo_path=None, area=0.0):
    """Cell model from its description and netlist (pins by *.PININFO of pininfo_path or the netlist)."""
    dpath, desc = description(cell_name)
    info = netlist.pininfo(pininfo_path or netlist_path, cell_name)
    ins = [p for p, d in info.items() if d == "I"]
    outs = [p for p, d in info.items() if d == "O"]
    pg = desc.get("pg_pins", {"VDD": "primary_power", "VSS": "primary_ground"})
    missing = [p for p, d in info.items() if d == "B" and p not in pg]
    if missing:
        raise BuildError(dpath, f"{cell_name}: pins {missing} are neither signals nor pg pins")
    if set(desc.get("outputs", {})) != set(outs):
        raise BuildError(dpath, f"{cell_name}: outputs {sorted(desc.get('outputs', {}))} "
                                f"differ from the netlist's {sorted(outs)}")
    for rail, sw in desc.get("switched", {}).items():
        if pg.get(rail) != "internal_power" or pg.get(sw.get("from")) not in ("primary_power", "backup_power"):
            raise BuildError(dpath, f"{cell_name}: switched rail {rail} must be internal_power, "
                                    f"switched from a primary or backup supply")
        try:
            parse_expr(sw["off_when"])
        except (ValueError, KeyError) as e:
            raise BuildError(dpath, f"{cell_name}: switched rail {rail}: {e}") from None
    iso = desc.get("isolation")
    if iso and (iso.get("enable") not in ins or not set(iso.get("data", [])) <= set(ins)):
        raise BuildError(dpath, f"{cell_name}: isolation pins {iso} are not all inputs")
    if desc.get("related_power") and desc["related_power"] not in pg:
        raise BuildError(dpath, f"{cell_name}: related_power {desc['related_power']} is no pg pin")
    c = Cell(cell_name, Path(netlist_path), ins, outs, pg, desc,
             footprint=desc.get("footprint", ""), area=area, prefer=desc.get("prefer", {}))
    try:
        for o, m in desc["outputs"].items():
            cm = {k: parse_expr(m[k])[0] for k in ("function", "drive1", "drive0", "three_state") if k in m}
            if "function" not in cm and not ("drive1" in cm and "drive0" in cm):
                raise ValueError(f"output {o} needs `function` or `drive1` and `drive0`")
            c.out_model[o] = cm
        if desc.get("ff"):
            f = desc["ff"]
            c.ff = {"state": f["state"], **{k: parse_expr(f[k])[0] for k in
                                            ("clocked_on", "next_state", "clear", "preset") if k in f}}
            if f.get("restore"):
                c.ff["restore_when"] = parse_expr(f["restore"]["when"])[0]
                c.ff["restore_from"] = f["restore"]["from"]
        for lat in desc.get("latches", []):
            c.latches.append({"state": lat["state"], **{k: parse_expr(lat[k])[0] for k in
                                                        ("enable", "data_in", "clear", "preset") if k in lat}})
        if desc.get("forbidden"):
            c.forbidden = parse_expr(desc["forbidden"])[0]
    except (ValueError, KeyError) as e:
        raise BuildError(dpath, f"{cell_name}: {e}") from None
    names = set(ins) | {n for g in c.seq_groups() for n in g["state"]}
    for g in c.seq_groups():
        for k in ("power",):
            if g.get(k) and g[k] not in pg:
                raise BuildError(dpath, f"{cell_name}: {k} {g[k]} of state {g['state'][0]} is no pg pin")
        used = set()
        for k in ("clocked_on", "next_state", "clear", "preset", "enable", "data_in"):
            if g.get(k):
                used |= parse_expr(g[k])[1]
        if g.get("restore"):
            used |= parse_expr(g["restore"]["when"])[1] | {g["restore"]["from"]}
        if used - names:
            raise BuildError(dpath, f"{cell_name}: state {g['state'][0]} uses unknown names {sorted(used - names)}")
    for p, pw in desc.get("pin_power", {}).items():
        if p not in ins + outs or pw not in pg:
            raise BuildError(dpath, f"{cell_name}: pin_power {p}: {pw} is not a signal pin and a pg pin")
    for p, v in desc.get("retention", {}).get("pins", {}).items():
        if p not in ins or len(v) != 2 or v[0] not in ("save", "restore", "save_restore") or v[1] not in ("0", "1"):
            raise BuildError(dpath, f"{cell_name}: retention pin {p}: {v} (want an input and "
                                    f"[save|restore|save_restore, \"0\"|\"1\"])")
    return c


# ---------------------------------------------------------------- states, arcs and walks

def _key(vec, state):
    return (tuple(sorted(vec.items())), tuple(sorted(state.items())))


def initial_state(cell):
    """An input vector where every output and ff state is known whatever came before;
    the preferred values first. Returns (vec, state)."""
    order = sorted(itertools.product((0, 1), repeat=len(cell.inputs)),
                   key=lambda b: sum(cell.prefer.get(p, v) != v for p, v in zip(cell.inputs, b)))
    names = cell.state_names()
    for bits in order:
        vec = dict(zip(cell.inputs, bits))
        if not cell.allowed(vec):
            continue
        results = []
        for guess in (0, 1):
            st = {n: guess for n in names}
            for g in cell.seq_groups():
                st[g["state"][1]] = 1 - guess
            results.append(cell.eval_outputs(vec, None, st))
        if results[0] == results[1] and None not in results[0].values():
            return vec, results[0]
    raise BuildError(cell.netlist, f"{cell.name}: no input vector sets every output")


def neighbours(cell, vec, state):
    for p in cell.inputs:
        nv = dict(vec)
        nv[p] = 1 - vec[p]
        if cell.allowed(nv):
            yield p, nv, cell.eval_outputs(nv, vec, state)


def reachable(cell):
    """All (vec, state) reachable by single-input steps from the initial state."""
    v0, s0 = initial_state(cell)
    seen = {_key(v0, s0): (v0, s0)}
    todo = deque([(v0, s0)])
    while todo:
        v, s = todo.popleft()
        for _, nv, ns in neighbours(cell, v, s):
            k = _key(nv, ns)
            if k not in seen:
                seen[k] = (nv, ns)
                todo.append((nv, ns))
    return list(seen.values())


def arc_kind(cell, pin, in_edge, out, out_edge):
    """Liberty timing_type of an arc. An asynchronous control's arc (a flop's reset, a balloon's restore) is
    typed by what it does to the output, as Liberty defines them: `clear` drives the output to 0, `preset`
    to 1 (so RESET_B -> Q is a clear and RESET_B -> Q_N a preset, as the kit's sg13g2_dfrbp_1 has them;
    RESTORE -> Q is either, by the balloon's content)."""
    if pin in cell.three_state_pins(out):
        return "three_state_enable"
    if pin in cell.clock_pins():
        return "rising_edge" if in_edge == "rise" else "falling_edge"
    if pin in cell.async_pins() or pin in cell.restore_pins():
        return "clear" if out_edge == "fall" else "preset"
    return "combinational"


def find_arcs(cell):
    """One Arc per (pin, input edge, output, output edge), the side state closest to `prefer`."""
    best = {}
    ret = cell.retention_pins()
    for vec, st in reachable(cell):
        for p, nv, ns in neighbours(cell, vec, st):
            if any(vec[q] != int(v[1]) for q, v in ret.items()):
                continue          # from a state with retention active: checks only
            in_edge = "rise" if nv[p] else "fall"
            for o in cell.outputs:
                if st[o] is None or ns[o] is None or st[o] == ns[o]:
                    continue
                kind = arc_kind(cell, p, in_edge, o, "rise" if ns[o] else "fall")
                if kind == "three_state_enable" and cell.driven(o, vec, st):
                    continue      # only edges that turn the driver on from high-Z
                side = {q: v for q, v in vec.items() if q != p}
                score = (sum(cell.prefer.get(q, v) != v for q, v in side.items()),
                         sorted(side.items()), sorted(st.items(), key=lambda x: (x[0], str(x[1]))))
                key = (p, in_edge, o, "rise" if ns[o] else "fall")
                if key not in best or score < best[key][0]:
                    best[key] = (score, Arc(p, in_edge, o, key[3], side, dict(st), kind))
    return [a for _, a in (best[k] for k in sorted(best))]


def _path(cell, start, goal):
    """Shortest toggle sequence [(pin, vec, state) ...] from start=(vec, state) to a goal predicate."""
    v0, s0 = start
    if goal(v0, s0):
        return []
    prev = {_key(v0, s0): None}
    todo = deque([(v0, s0)])
    while todo:
        v, s = todo.popleft()
        for p, nv, ns in neighbours(cell, v, s):
            k = _key(nv, ns)
            if k in prev:
                continue
            prev[k] = (_key(v, s), p, nv, ns)
            if goal(nv, ns):
                steps = []
                while prev[k] is not None:
                    pk, p_, v_, s_ = prev[k]
                    steps.append((p_, v_, s_))
                    k = pk
                return steps[::-1]
            todo.append((nv, ns))
    return None


@dataclass
class Walk:
    """A stimulus: the initial vector, then one input toggle per step."""
    init: dict
    init_state: dict
    steps: list          # [(pin, vec after, state after)]
    arc_steps: dict      # arc index -> step index

    def levels(self, pin):
        return [self.init[pin]] + [v[pin] for _, v, _ in self.steps]


def plan_walk(cell, arcs, exhaustive_max=7):
    """Visit every arc once, in the order that needs the fewest steps (every order tried when
    there are at most `exhaustive_max` distinct arc edges, else nearest-first)."""
    v0, s0 = initial_state(cell)
    edges = []                       # distinct (pin, in_edge, side, state): one step shows them all
    for i, a in enumerate(arcs):
        key = (a.pin, a.in_edge, a.side, a.state)
        for e in edges:
            if e[0] == key:
                e[1].append(i)
                break
        else:
            edges.append((key, [i]))

    def goal(key):
        pin, in_edge, side, state = key
        pre = {**side, pin: 1 if in_edge == "fall" else 0}
        return lambda vv, ss: vv == pre and all(ss.get(k) == x for k, x in state.items())

    def fire(v, s, key):
        nv = {**v, key[0]: 1 - v[key[0]]}
        return nv, cell.eval_outputs(nv, v, s)

    memo = {}

    def path(v, s, e):
        k = (_key(v, s), e)
        if k not in memo:
            memo[k] = _path(cell, (v, s), goal(edges[e][0]))
        return memo[k]

    def cost(order):
        v, s, n = v0, s0, 0
        for e in order:
            p = path(v, s, e)
            if p is None:
                return None
            if p:
                v, s = p[-1][1], p[-1][2]
            v, s = fire(v, s, edges[e][0])
            n += len(p) + 1
        return n

    if len(edges) <= exhaustive_max:
        best = None
        for order in itertools.permutations(range(len(edges))):
            c = cost(order)
            if c is not None and (best is None or c < best[0]):
                best = (c, order)
        if best is None:
            raise BuildError(cell.netlist, f"{cell.name}: no walk visits every arc")
        order = best[1]
    else:                            # nearest first
        order, v, s, todo = [], v0, s0, list(range(len(edges)))
        while todo:
            cands = [(len(p), e) for e in todo if (p := path(v, s, e)) is not None]
            if not cands:
                raise BuildError(cell.netlist, f"{cell.name}: arc {edges[todo[0]][0]} is not reachable")
            e = min(cands)[1]
            p = path(v, s, e)
            if p:
                v, s = p[-1][1], p[-1][2]
            v, s = fire(v, s, edges[e][0])
            order.append(e)
            todo.remove(e)
    walk = Walk(dict(v0), dict(s0), [], {})
    v, s = v0, s0
    for e in order:
        p = path(v, s, e)
        walk.steps += p
        if p:
            v, s = p[-1][1], p[-1][2]
        v, s = fire(v, s, edges[e][0])
        walk.steps.append((edges[e][0][0], v, s))
        for i in edges[e][1]:
            walk.arc_steps[i] = len(walk.steps) - 1
    # every input moves both ways (its capacitance), also pins without arcs (retention pins)
    for pin in cell.inputs:
        for lv in (1, 0):
            if any(q == pin and vv[pin] == lv for q, vv, _ in walk.steps):
                continue
            p = _path(cell, (v, s), lambda vv, ss, pin=pin, lv=lv: vv[pin] != lv and
                      cell.allowed({**vv, pin: lv}))
            if p is None:
                raise BuildError(cell.netlist, f"{cell.name}: no walk moves {pin} to {lv}")
            walk.steps += p
            if p:
                v, s = p[-1][1], p[-1][2]
            if v[pin] != lv:
                nv = {**v, pin: lv}
                v, s = nv, cell.eval_outputs(nv, v, s)
                walk.steps.append((pin, v, s))
    return walk


def path_to(cell, goal_vec, goal_state=None):
    """Walk from the initial state to an input vector (and optionally output/ff state)."""
    v, s = initial_state(cell)
    goal_state = goal_state or {}
    steps = _path(cell, (v, s), lambda vv, ss: vv == goal_vec and
                  all(ss.get(k) == x for k, x in goal_state.items()))
    if steps is None:
        return None
    return Walk(dict(v), dict(s), steps, {})


def leakage_states(cell):
    """Every reachable (inputs, outputs/ff state) pair, each once: leakage per state."""
    out, seen = [], set()
    for vec, st in reachable(cell):
        if None in st.values():
            continue
        key = _key(vec, {k: st[k] for k in cell.outputs})
        if key not in seen:
            seen.add(key)
            out.append((vec, st))
    return sorted(out, key=lambda x: (sorted(x[0].items()), sorted(x[1].items())))
