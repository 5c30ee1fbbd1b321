"""Write Liberty in the kit's conventions, and compare two Liberty files after parsing.

Conventions copied from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib:
units (ns, pF, uA, pW, kohm, V), thresholds (50 % delay, 20-80 % slew), the templates
TIMING_DELAY_7x7ds1 / POWER_7x7ds1 / CONSTRAINT_4x4 with the kit's indices, pin attributes
(max_transition 2.5074, min/max_capacitance 0.001/0.3, rise/fall capacitance and ranges),
leakage per state with `when`, cell_leakage_power as the mean of the states.
Added to the kit's form: voltage_map and pg_pin groups (VDD primary_power, VSS
primary_ground, VDDAO backup_power where a cell has it) with related_power_pin /
related_ground_pin on signal pins and power_down_function on outputs, leakage per state and
per supply (related_pg_pin), statetable groups for the held (C-element) outputs, and the
power-management attributes of the cell description (msr.char.model): a header's switched
rail (switch_cell_type coarse_grain; its pg_pin internal_power, direction output,
switch_function = the off condition, pg_function = the supply it is switched from; switch_pin
on the control), isolation (is_isolation_cell, isolation_cell_enable_pin / _data_pin,
isolation_enable_condition), dont_use, and always_on on every always-on cell (always_on():
the description says so, or the signal pins all sit on a supply kept on; set_cell_flags rewrites these
cell-level lines of a written file without characterising again).
Sequential and retention cells (msr.char.model's "ff", "latches", "retention"): the ff and
latch groups with power_down_function "!<power> + <ground>" of the supply that keeps each
state, retention_cell on the cell, retention_pin (pin_class, disable_value) on the retention
pins, a retention_condition group (power_down_function of the backup supply,
required_condition) in the group whose state lives on the backup supply, and the checks of
"constraints" as <check>_rising / _falling timing groups with the edges measured, each entry the
worse of the check's data polarities (msr.char.sim.constraint_cases). A balloon's restore has no
functional form beyond retention_pin (restore, ...) (the ff group cannot name the balloon latch's
state, OpenSTA warns "preset references unknown port"); its arcs RESTORE -> Q, Q_N are timed as a
preset (the output rises) and a clear (it falls), as a flop's reset (msr.char.model.arc_kind).
Clock and asynchronous pins get the kit's min_pulse_width group (rise_constraint: the high pulse,
fall_constraint: the low one, by the pin's slew; msr.char.clockpins.pulse_point) and clock pins the kit's
passive internal_power groups, one per `when` state, for the edges that move no output
(msr.char.clockpins.passive_power), and one without `when` holding their mean (a power tool's default).
"""
import re
import sys
from pathlib import Path

from msr.char.model import parse_expr
from msr.common import ROOT, BuildError, cell_dir, cell_names, write_atomic
from msr.char.sim import CONSTRAINT_SLEWS_NS, LOADS_PF, SLEWS_NS

# The kit's templates of a min_pulse_width table (by the pin's own slew) and of a clock pin's internal power
# (by its slew); with CONSTRAINT_4x4, the templates only sequential cells use (SEQUENTIAL_TEMPLATES).
MPW_TEMPLATE, PASSIVE_TEMPLATE = "mpw_CONSTRAINT_4x4", "passive_POWER_7x1ds1"
SEQUENTIAL_TEMPLATES = ("CONSTRAINT_4x4", MPW_TEMPLATE, PASSIVE_TEMPLATE)
# Numbers in a written file: 6 significant digits, as the kit's files.
SIG = 6
# Regenerated against committed: equal when |a - b| <= REL * max(|a|, |b|) + ABS (library units).
REL, ABS = 1e-3, 1e-6


def within(a, b, rel=REL, abs_=ABS):
    """Equal within the stated rounding: |a - b| <= rel * max(|a|, |b|) + abs_ (the larger magnitude sets it)."""
    return abs(a - b) <= rel * max(abs(a), abs(b)) + abs_


def fmt(x):
    if x == 0:
        return "0"
    return f"{x:.{SIG}g}"


def _row(vals):
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def _index(vals):
    return '("' + ", ".join(fmt(v) for v in vals) + '")'


def _table(kind, tmpl, idx1, idx2, vals, ind):
    p = " " * ind
    out = [f"{p}{kind} ({tmpl}) {{", f"{p}  index_1 {_index(idx1)};"]
    if idx2 is not None:
        out.append(f"{p}  index_2 {_index(idx2)};")
    rows = vals if idx2 is not None else [vals]
    out.append(f"{p}  values ( \\")
    out += [f"{p}    {_row(r)}{', ' if k < len(rows) - 1 else ' '}\\" for k, r in enumerate(rows)]
    out += [f"{p}  );", f"{p}}}"]
    return out


def when_string(cell, vec, state):
    """Kit style: inputs then outputs, `!` for 0, joined by `&`."""
    lits = [(p if vec[p] else "!" + p) for p in cell.inputs]
    lits += [(o if state[o] else "!" + o) for o in cell.outputs if state.get(o) is not None]
    return "&".join(lits)


def _sense(arcs):
    if all(a["kind"] == "three_state_enable" for a in arcs):
        # the enabling edge of the pin: rise -> positive_unate (the kit's ebufn TE_B: negative)
        edges = {a["in_edge"] for a in arcs}
        return "non_unate" if len(edges) > 1 else ("positive_unate" if "rise" in edges else "negative_unate")
    pos = any(a["in_edge"] == a["out_edge"] for a in arcs)
    neg = any(a["in_edge"] != a["out_edge"] for a in arcs)
    if any(a["kind"] in ("rising_edge", "falling_edge") for a in arcs) or (pos and neg):
        return "non_unate"
    return "positive_unate" if pos else "negative_unate"


def statetable(cell, out):
    """Liberty statetable for a switch-level (drive1/drive0) output: one row per input vector."""
    import itertools
    m = cell.out_model[out]
    rows = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        env = dict(zip(cell.inputs, bits))
        nxt = "H" if m["drive1"](env) else "L" if m["drive0"](env) else "N"
        rows.append(" ".join("H" if b else "L" for b in bits) + f" : - : {nxt}")
    return rows


def always_on(cell):
    """An always-on cell: its description says so, or it is no retention cell and every signal pin is
    related to a supply that stays on while the row's VDD is switched off: a backup_power pin, or the
    supply a header switches its rail from. So msr_aobuf_1 and msr_isolo_1 (signal pins on the backup
    VDDAO) and the headers (SLEEP -> SLEEP_OUT on VDDAO, from which they switch VDD). The retention
    cells are retention_cell, not always_on, also msr_cedlhq_1 and msr_dicedlhq_1 whose pins are all on
    VDDAO: their clock pins (CLK, GATE) stay open to CTS, which cannot rewire a dont_touch instance
    (ODB-0370), and flow/msr_always_on.tcl makes every always_on instance dont_touch."""
    if cell.desc.get("always_on"):
        return True
    if cell.desc.get("retention"):
        return False
    kept = {p for p, t in cell.pg_pins.items() if t == "backup_power"} | \
        {sw["from"] for sw in cell.desc.get("switched", {}).values()}
    pins = cell.inputs + cell.outputs
    return bool(pins) and all(cell.pin_power(p) in kept for p in pins)


# The cell-level flags cell_flags() writes, in its order, and their line in a written file.
CELL_FLAGS = ("dont_use", "always_on", "is_isolation_cell", "switch_cell_type", "retention_cell")
_FLAG_LINE = re.compile(r"^    (%s) : .*;$" % "|".join(CELL_FLAGS))
_CELL_LINE = re.compile(r"^  cell \((\w+)\) \{$")


def cell_flags(cell):
    """The cell group's flag lines. always_on (Liberty: an always-on cell) is what OpenROAD's resizer
    honours: Resizer::getBufferList never takes an always_on, isolation or level-shifter cell as a
    buffer to insert. No Liberty attribute keeps remove_buffers from deleting an instance of a cell
    that is a buffer by its function (msr_aobuf_1, the headers): flow/msr_always_on.tcl sets
    dont_touch on the instances of every always_on cell."""
    desc, I = cell.desc, "    "
    out = [f"{I}dont_use : true;"] if desc.get("dont_use") else []
    if always_on(cell):
        out.append(f"{I}always_on : true;")
    if desc.get("isolation"):
        out.append(f"{I}is_isolation_cell : true;")
    if desc.get("switched"):
        out.append(f"{I}switch_cell_type : coarse_grain;")
    if desc.get("retention"):
        out.append(f'{I}retention_cell : "{desc["retention"]["cell"]}";')
    return out


def set_cell_flags(path, models):
    """Rewrite the flag lines (cell_flags) of every cell of `models` ({name: Cell}) in the Liberty file
    `path` (written by library_text), leaving every other line as it is: a change of the cell-level
    attributes without characterising again. Returns the number of cells whose lines changed."""
    lines = Path(path).read_text().split("\n")
    out, done, changed, i = [], set(), 0, 0
    while i < len(lines):
        out.append(lines[i])
        m = _CELL_LINE.match(lines[i])
        i += 1
        if not m or m.group(1) not in models:
            continue
        while i < len(lines) and lines[i].startswith(("    area :", "    cell_footprint :")):
            out.append(lines[i])
            i += 1
        old = []
        while i < len(lines) and _FLAG_LINE.match(lines[i]):
            old.append(lines[i])
            i += 1
        if i == len(lines) or not lines[i].startswith("    cell_leakage_power :"):
            raise BuildError(path, f"cell {m.group(1)}: line {i + 1} is not where cell_text writes "
                                   f"cell_leakage_power after the flags")
        new = cell_flags(models[m.group(1)])
        out += new
        changed += new != old
        done.add(m.group(1))
    if set(models) - done:
        raise BuildError(path, f"no cell group for {', '.join(sorted(set(models) - done))}")
    write_atomic(path, "\n".join(out))
    return changed


def cell_text(cell, data):
    """Liberty text of one cell from its characterisation data (msr.char.characterise)."""
    I = "    "
    out = [f"  cell ({cell.name}) {{", f"{I}area : {fmt(cell.area)};"]
    if cell.footprint:
        out.append(f'{I}cell_footprint : "{cell.footprint}";')
    desc = cell.desc
    out += cell_flags(cell)
    leaks = data["leakage"]
    out.append(f"{I}cell_leakage_power : {fmt(sum(l['power_pw'] for l in leaks) / len(leaks))};")
    power = cell.related_power
    ground = cell.ground_pins()[0]
    for pg, t in cell.pg_pins.items():
        out += [f"{I}pg_pin ({pg}) {{", f"{I}  pg_type : {t};", f'{I}  voltage_name : "{pg}";']
        sw = desc.get("switched", {}).get(pg)
        if sw:
            out += [f"{I}  direction : output;", f'{I}  switch_function : "{sw["off_when"]}";',
                    f'{I}  pg_function : "{sw["from"]}";']
        out.append(f"{I}}}")
    for l in leaks:
        for pg, pw in (l.get("by_pg") or {power: l["power_pw"]}).items():
            out += [f"{I}leakage_power () {{", f"{I}  value : {fmt(pw)};",
                    f'{I}  when : "{l["when"]}";', f'{I}  related_pg_pin : "{pg}";', f"{I}}}"]
    st_outs = [o for o in cell.outputs if cell.function_string(o)[0] == "statetable"]
    for o in st_outs:
        rows = statetable(cell, o)
        out.append(f'{I}statetable ("{" ".join(cell.inputs)}", "I{o}") {{')
        out.append(f'{I}  table : "' + (", \\\n" + I + "    ").join(rows) + '";')
        out.append(f"{I}}}")
    for o in cell.outputs:
        out += _output_pin(cell, data, o, cell.pin_power(o), ground)
    for p in cell.inputs:
        out += _input_pin(cell, data, p, cell.pin_power(p), ground)
    groups = ([("ff", cell.ff_raw, ("clear", "preset", "clocked_on", "next_state"))] if cell.ff else []) + \
        [("latch", lat, ("clear", "preset", "enable", "data_in")) for lat in desc.get("latches", [])]
    for kind, g, keys in groups:
        out.append(f"{I}{kind} ({g['state'][0]},{g['state'][1]}) {{")
        out += [f'{I}  {k} : "{g[k]}";' for k in keys if g.get(k)]
        if g.get("power"):
            out.append(f'{I}  power_down_function : "!{g["power"]} + {ground}";')
            ret = desc.get("retention")
            if ret and cell.pg_pins.get(g["power"]) == "backup_power":
                out += [f"{I}  retention_condition () {{",
                        f'{I}    power_down_function : "!{g["power"]} + {ground}";',
                        f'{I}    required_condition : "{ret["condition"]}";', f"{I}  }}"]
        out.append(f"{I}}}")
    out.append("  }")
    return out


def _output_pin(cell, data, o, power, ground):
    I = "      "
    out = [f"    pin ({o}) {{", f'{I}direction : "output";']
    kind, fn = cell.function_string(o)
    if kind == "function":
        out.append(f'{I}function : "{fn}";')
    else:
        out.append(f'{I}state_function : "I{o}";')
    if cell.three_state(o):
        out.append(f'{I}three_state : "{cell.three_state(o)}";')
    out += [f'{I}related_power_pin : "{power}";', f'{I}related_ground_pin : "{ground}";',
            f'{I}power_down_function : "!{power} + {ground}";']
    if cell.desc.get("isolation"):
        out.append(f'{I}isolation_enable_condition : "{cell.desc["isolation"]["enable"]}";')
    out += [f"{I}min_capacitance : {fmt(LOADS_PF[0])};", f"{I}max_capacitance : {fmt(LOADS_PF[-1])};"]
    arcs = [a for a in data["arcs"] if a["out"] == o]
    groups = {}
    for a in arcs:
        groups.setdefault((a["pin"], a["kind"]), []).append(a)
    for (pin, kind), g in sorted(groups.items()):
        out += [f"{I}timing () {{", f'{I}  related_pin : "{pin}";', f"{I}  timing_sense : {_sense(g)};",
                f"{I}  timing_type : {kind};"]
        for edge in ("rise", "fall"):
            a = [x for x in g if x["out_edge"] == edge]
            if not a:
                continue
            out += _table(f"cell_{edge}", "TIMING_DELAY_7x7ds1", SLEWS_NS, LOADS_PF, a[0]["delay"], 8)
            out += _table(f"{edge}_transition", "TIMING_DELAY_7x7ds1", SLEWS_NS, LOADS_PF,
                          a[0]["transition"], 8)
        out.append(f"{I}}}")
    for (pin, kind), g in sorted(groups.items()):
        tabs = [(x["out_edge"], x["energy_pj"]) for x in g if x.get("energy_pj")]
        if not tabs:
            continue
        out += [f"{I}internal_power () {{", f'{I}  related_pin : "{pin}";']
        for edge, e in sorted(tabs, key=lambda x: x[0] != "rise"):
            out += _table(f"{edge}_power", "POWER_7x7ds1", SLEWS_NS, LOADS_PF, e, 8)
        out.append(f"{I}}}")
    out.append("    }")
    return out


def _input_pin(cell, data, p, power, ground):
    I = "      "
    c = data["caps"][p]
    rise, fall = c["rise"], c["fall"]
    mean = lambda v: sum(v) / len(v)
    out = [f"    pin ({p}) {{", f'{I}direction : "input";']
    if p in cell.clock_pins():
        out.append(f"{I}clock : true;")
    iso = cell.desc.get("isolation") or {}
    if p == iso.get("enable"):
        out.append(f"{I}isolation_cell_enable_pin : true;")
    if p in iso.get("data", []):
        out.append(f"{I}isolation_cell_data_pin : true;")
    if any(p in parse_expr(sw["off_when"])[1] for sw in cell.desc.get("switched", {}).values()):
        out.append(f"{I}switch_pin : true;")
    if p in cell.retention_pins():
        cls, disable = cell.retention_pins()[p]
        out.append(f'{I}retention_pin ({cls}, "{disable}");')
    out += [f'{I}related_power_pin : "{power}";', f'{I}related_ground_pin : "{ground}";',
            f"{I}max_transition : {fmt(SLEWS_NS[-1])};",
            f"{I}capacitance : {fmt((mean(rise) + mean(fall)) / 2)};",
            f"{I}rise_capacitance : {fmt(mean(rise))};",
            f"{I}rise_capacitance_range ({fmt(min(rise))}, {fmt(max(rise))});",
            f"{I}fall_capacitance : {fmt(mean(fall))};",
            f"{I}fall_capacitance_range ({fmt(min(fall))}, {fmt(max(fall))});"]
    for con in data.get("constraints", []):
        if con["pin"] != p:
            continue
        for check in ("hold", "setup", "recovery", "removal"):
            if check not in con:
                continue
            out += [f"{I}timing () {{", f'{I}  related_pin : "{con["related"]}";',
                    f"{I}  timing_type : {check}_{con.get('related_edge', 'rising')};"]
            for edge in ("rise", "fall"):
                if edge in con[check]:
                    out += _table(f"{edge}_constraint", "CONSTRAINT_4x4", CONSTRAINT_SLEWS_NS,
                                  CONSTRAINT_SLEWS_NS, con[check][edge], 8)
            out.append(f"{I}}}")
    mpw = next((m for m in data.get("pulse_widths", []) if m["pin"] == p), None)
    if mpw:     # the kit's form: rise_constraint the high pulse, fall_constraint the low pulse
        out += [f"{I}timing () {{", f'{I}  related_pin : "{p}";', f"{I}  timing_type : min_pulse_width;"]
        for edge, level in (("rise", "high"), ("fall", "low")):
            if mpw[level]:
                out += _table(f"{edge}_constraint", MPW_TEMPLATE, CONSTRAINT_SLEWS_NS, None, mpw[level], 8)
        out.append(f"{I}}}")
    whens = {}
    for e in data.get("passive", []):
        if e["pin"] == p:
            whens.setdefault(e["when"], {})[e["edge"]] = e["energy_pj"]
    for when, edges in whens.items():   # the kit's form: one group per state, the edges that move no output
        out += [f"{I}internal_power () {{", f'{I}  when : "{when}";']
        for edge in ("rise", "fall"):
            if edge in edges:
                out += _table(f"{edge}_power", PASSIVE_TEMPLATE, SLEWS_NS, None, edges[edge], 8)
        out.append(f"{I}}}")
    if whens:   # and a group without `when`, as the kit's: what a tool takes where no state matches (the mean)
        out.append(f"{I}internal_power () {{")
        for edge in ("rise", "fall"):
            rows = [e[edge] for e in whens.values() if edge in e]
            if rows:
                out += _table(f"{edge}_power", PASSIVE_TEMPLATE, SLEWS_NS, None,
                              [sum(r[i] for r in rows) / len(rows) for i in range(len(SLEWS_NS))], 8)
        out.append(f"{I}}}")
    out.append("    }")
    return out


def library_text(lib_name, corner, cells):
    """Whole library: cells is [(Cell, data)]."""
    pg = {}
    for cell, _ in cells:
        for p in cell.pg_pins:
            pg[p] = cell.supply_value(p, corner.vdd)
    uses_constraints = any(d.get("constraints") for _, d in cells)
    uses_mpw = any(d.get("pulse_widths") for _, d in cells)
    uses_passive = any(d.get("passive") for _, d in cells)
    L = [f"library ({lib_name}) {{",
         '  comment : "msr state-retention cells for IHP SG13G2: ngspice 45 on Magic-extracted netlists, '
         'generated by python -m msr.char.characterise";',
         '  revision : "1";',
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";',
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;",
         "  default_input_pin_cap : 0.006;",
         "  default_leakage_power_density : 0;",
         f"  default_max_capacitance : {fmt(LOADS_PF[-1])};",
         "  default_max_fanout : 8;",
         f"  default_max_transition : {fmt(SLEWS_NS[-1])};",
         "  default_output_pin_cap : 0;",
         "  in_place_swap_mode : match_footprint;",
         "  input_threshold_pct_fall : 50;",
         "  input_threshold_pct_rise : 50;",
         "  nom_process : 1;",
         f"  nom_temperature : {fmt(corner.temp)};",
         f"  nom_voltage : {fmt(corner.vdd)};",
         "  output_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;",
         "  slew_derate_from_library : 1;",
         "  slew_lower_threshold_pct_fall : 20;",
         "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;",
         "  slew_upper_threshold_pct_rise : 80;"]
    L += [f"  voltage_map ({p}, {fmt(v)});" for p, v in pg.items()]
    L += [f"  operating_conditions ({lib_name}) {{", "    process : 1;",
          f"    temperature : {fmt(corner.temp)};", f"    voltage : {fmt(corner.vdd)};", "  }",
          f"  default_operating_conditions : {lib_name};"]
    if uses_constraints:
        L += ["  lu_table_template (CONSTRAINT_4x4) {", "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;", f"    index_1 {_index(CONSTRAINT_SLEWS_NS)};",
              f"    index_2 {_index(CONSTRAINT_SLEWS_NS)};", "  }"]
    if uses_mpw:
        L += [f"  lu_table_template ({MPW_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
              f"    index_1 {_index(CONSTRAINT_SLEWS_NS)};", "  }"]
    if uses_passive:
        L += [f"  power_lut_template ({PASSIVE_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
              f"    index_1 {_index(SLEWS_NS)};", "  }"]
    L += ["  power_lut_template (POWER_7x7ds1) {", "    variable_1 : input_transition_time;",
          "    variable_2 : total_output_net_capacitance;", f"    index_1 {_index(SLEWS_NS)};",
          f"    index_2 {_index(LOADS_PF)};", "  }",
          "  lu_table_template (TIMING_DELAY_7x7ds1) {", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;", f"    index_1 {_index(SLEWS_NS)};",
          f"    index_2 {_index(LOADS_PF)};", "  }"]
    for cell, data in sorted(cells, key=lambda x: x[0].name):
        L += cell_text(cell, data)
    L.append("}")
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- reading and comparing

_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _unq(v):
    return str(v).strip().strip('"')


def flatten(path):
    """Parse a Liberty file (liberty-parser) into an ordered list of (entry path, value);
    numbers become floats, lists of numbers (index, values rows) one entry per number."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(open(path).read())
    out = []

    def name(g):
        return f"{g.group_name}({','.join(_unq(a) for a in g.args)})"

    def add(key, v):
        s = _unq(v)
        parts = [x.strip() for x in s.split(",")]
        if parts and all(_NUM.match(x) for x in parts):
            for k, x in enumerate(parts):
                out.append((f"{key}[{k}]" if len(parts) > 1 else key, float(x)))
        else:
            out.append((key, s))

    def walk(g, prefix):
        seen, seen_attr = {}, {}
        for a in g.attributes:
            n = seen_attr.get(a.name, 0)          # repeated attributes: voltage_map (VDD ...), (VSS ...)
            seen_attr[a.name] = n + 1
            key = f"{prefix}/{a.name}" + (f"@{n}" if n else "")
            vals = a.value if isinstance(a.value, list) else [a.value]
            for r, v in enumerate(vals):
                add(f"{key}#{r}" if len(vals) > 1 else key, v)
        for sub in g.groups:
            nm = name(sub)
            if sub.group_name in ("timing", "internal_power", "leakage_power"):
                # identify repeated groups by what they are about, not by their position
                tag = ",".join(_unq(sub[k]) for k in ("related_pin", "timing_type", "when", "related_pg_pin")
                               if sub[k] is not None)
                nm = f"{sub.group_name}({tag})"
            n = seen.get(nm, 0)
            seen[nm] = n + 1
            walk(sub, f"{prefix}/{nm}" + (f"#{n}" if n else ""))
    walk(lib, name(lib))
    return out


def compare(ref_path, new_path, rel=REL, abs_=ABS, keep=None):
    """None when equal within the stated rounding; else a one-line description of the first difference.
    `keep(entry path)` limits the comparison to the entries it accepts (in both files)."""
    a, b = flatten(ref_path), flatten(new_path)
    if keep:
        a, b = [e for e in a if keep(e[0])], [e for e in b if keep(e[0])]
    da, db = dict(a), dict(b)
    for key, va in a:
        if key not in db:
            return f"{key}: in {ref_path} only"
        vb = db[key]
        if isinstance(va, float) and isinstance(vb, float):
            if not within(va, vb, rel, abs_):
                return f"{key}: {va:g} in {ref_path}, {vb:g} in {new_path}"
        elif va != vb:
            return f"{key}: {va!r} in {ref_path}, {vb!r} in {new_path}"
    for key, _ in b:
        if key not in da:
            return f"{key}: in {new_path} only"
    return None


# ---------------------------------------------------------------- command line

def library_models(names):
    """{cell: Cell} of library cells from their descriptions and schematics (all cell_flags needs)."""
    from msr.char import model
    return {c: model.load_cell(c, cell_dir(c) / f"{c}.spice") for c in names}


def main(argv=None):
    """python -m msr.char.liberty flags [FILE ...]: set_cell_flags on every Liberty file of lib/ (or the
    files named), for the library cells each holds."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m msr.char.liberty")
    ap.add_argument("what", choices=["flags"])
    ap.add_argument("files", nargs="*", type=Path)
    a = ap.parse_args(argv)
    try:
        for f in a.files or sorted((ROOT / "lib").glob("*.lib")):
            names = [c for c in cell_names() if re.search(rf"^  cell \({c}\) \{{$", f.read_text(), re.M)]
            n = set_cell_flags(f, library_models(names))
            print(f"{f}: flags of {n} of {len(names)} cells changed")
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
