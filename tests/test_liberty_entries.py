"""The sequential cells' Liberty entries that no NLDM table covers, each against a fresh ngspice deck on the
extracted netlist (its own stimulus and .meas, not msr.char.sim's benches) and in OpenSTA (issue 29):
- min_pulse_width (msr.char.clockpins.pulse_point): at the fastest slew, a pulse 1.1 x the entry must do its job
  (the output ends at its new value, its delay at most PUSHOUT x the delay after a wide pulse) and one of
  the entry / 1.5 must not: a table off by a factor of 1.5 either way fails;
- a clock pin's internal_power per `when` state (msr.char.clockpins.passive_power): the energy of the edge from
  the supplies' currents (.meas INTEG), within msr.char.accuracy.PASSIVE of the table at an off-grid slew;
- OpenSTA times RESET_B -> Q_N as a preset and RESTORE -> Q as a preset and a clear, checks the clock
  pins' pulse widths with the table's values, and counts clock power for a flop whose Q stays put.
"""
import re
import subprocess

import numpy as np
import pytest

from msr import unmet
from msr.benches import deck as bench_deck
from msr.char import accuracy, characterise, clockpins, model, sim
from msr.char.liberty import _unq
from msr.common import BUILD, ROOT, cell_names
from msr.corners import LIB_CORNERS, TYP
from msr.spice import run_deck

SEQUENTIAL = [c for c in cell_names() if characterise.sequential(c)]
LIB = ROOT / "lib" / f"{characterise.lib_name(TYP)}.lib"
CORNER = LIB_CORNERS[TYP]
PASSIVE_SLEW = 0.25          # ns, between the table's grid lines 0.174 and 0.3294
PRE_STEP = 2.0               # ns per step of the walk into the start state


def work(*name):
    d = BUILD.joinpath("tests", "liberty_entries", *name)
    d.mkdir(parents=True, exist_ok=True)
    return d


def lib_cell(text, cell):
    from liberty.parser import parse_liberty
    return next(c for c in parse_liberty(text).get_groups("cell") if _unq(c.args[0]) == cell)


def floats(v):
    parts = v if isinstance(v, list) else [v]
    return [float(x) for p in parts for x in _unq(p).replace("\\", "").split(",") if x.strip()]


def pulse_entries(text, cell):
    """{(pin, level): [ns per constrained-pin slew]} of the cell's min_pulse_width groups."""
    out = {}
    for p in lib_cell(text, cell).get_groups("pin"):
        for t in p.get_groups("timing"):
            if _unq(t["timing_type"]) == "min_pulse_width":
                for table, level in (("rise_constraint", 1), ("fall_constraint", 0)):
                    for g in t.get_groups(table):
                        out[(_unq(p.args[0]), level)] = floats(g["values"])
    return out


def passive_entries(text, cell):
    """[(pin, edge, when or None, index, values)] of the cell's input pins' internal_power tables."""
    out = []
    for p in lib_cell(text, cell).get_groups("pin"):
        if _unq(p["direction"]) != "input":
            continue
        for g in p.get_groups("internal_power"):
            for table, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                for t in g.get_groups(table):
                    out.append((_unq(p.args[0]), edge, None if g["when"] is None else _unq(g["when"]),
                                floats(t["index_1"]), floats(t["values"])))
    return out


def deck(c, name, d, sources, tstop, meas, n=1, corner=CORNER):
    """n instances of the cell (its supplies at the corner's levels, the inputs of instance k from
    sources[k]), 5 fF on each output, one transient and the .meas lines; returns {name: value}."""
    vdd = corner.vdd
    sub, ports = bench_deck.prepare(c.name, d, c.netlist)
    lines = [f"* {name}", f".lib cornerMOSlv.lib {corner.section}", f".include {sub.name}",
             f".options temp={corner.temp} method=gear reltol=1e-4 trtol=1"]
    for k in range(n):
        lines += [f"V{pg}_{k} n{k}_{pg} 0 {c.supply_value(pg, vdd)}" for pg in [*c.leakage_pins(), *c.ground_pins()]]
        lines += [f"V{p}_{k} n{k}_{p} 0 PWL({' '.join(f'{t:.10g}n {v:g}' for t, v in sources[k][p])})"
                  for p in c.inputs]
        nodes = {q.upper(): f"n{k}_{q}" for q in [*c.pg_pins, *c.inputs, *c.outputs]}
        lines.append(bench_deck.instance(str(k), c.name, ports, nodes, c.netlist))
        lines += [f"C{o}_{k} n{k}_{o} 0 5f" for o in c.outputs]
    lines += [f".tran 1p {tstop:.6g}n 0 20p", *meas, ".end", ""]
    log = run_deck(d, name, "\n".join(lines))
    got = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+\d.eE]+)", log.read_text(), re.M):
        got[m.group(1).lower()] = float(m.group(2))
    return got


def walk_sources(c, w, vdd):
    """{pin: [(ns, V)]} of a walk, one step every PRE_STEP ns, 50 ps edges."""
    out = {}
    for p in c.inputs:
        lv = w.levels(p)
        pts = [(0.0, lv[0] * vdd)]
        for k in range(1, len(lv)):
            if lv[k] != lv[k - 1]:
                pts += [(PRE_STEP * k, lv[k - 1] * vdd), (PRE_STEP * k + 0.05, lv[k] * vdd)]
        out[p] = pts
    return out


# ---------------------------------------------------------------- min_pulse_width

PULSE_CASES = [(c, pin, level) for c in SEQUENTIAL
               for pin, level, *_ in clockpins.pulse_cases(model.load_cell(c, ROOT / "cells" / c / f"{c}.spice"), model)]


def pulse_outcome(c, case, width, slew, d):
    """(output's end value right, its delay after the moving edge's 50 % point in ns) for one pulse."""
    pin, level, w, out, value = case
    vdd = CORNER.vdd
    ramp = slew / 0.6
    t_a = PRE_STEP * (len(w.steps) + 1)
    src = walk_sources(c, w, vdd)
    src[pin] = src[pin] + [(t_a, (1 - level) * vdd), (t_a + ramp, level * vdd),
                           (t_a + width, level * vdd), (t_a + width + ramp, (1 - level) * vdd)]
    v0 = w.steps[-1][1] if w.steps else w.init
    s0 = w.steps[-1][2] if w.steps else w.init_state
    leading = c.eval_outputs({**v0, pin: level}, v0, s0)[out] == value
    t_edge = t_a + ramp / 2 + (0 if leading else width)
    tstop = t_a + width + ramp + 4.0
    got = deck(c, f"pulse_{width:.4f}", d, [src], tstop, [
        f".meas tran vend FIND v(n0_{out}) AT={tstop - 0.01:.6g}n",
        f".meas tran t50 WHEN v(n0_{out})={vdd / 2} {'RISE' if value else 'FALL'}=1 FROM={t_a:.6g}n"])
    ok = abs(got["vend"] - value * vdd) <= 0.1 * vdd
    return ok, (got["t50"] * 1e9 - t_edge) if "t50" in got else None


@pytest.mark.parametrize("cell,pin,level", PULSE_CASES)
def test_min_pulse_width_resimulated(cell, pin, level):
    """The entry at the fastest slew: a pulse 1.1 x as wide does its job, one 1 / 1.5 as wide does not."""
    c = characterise.library_cell(cell)
    case = next(x for x in clockpins.pulse_cases(c, model) if x[:2] == (pin, level))
    entries = pulse_entries(LIB.read_text(), cell)
    assert (pin, level) in entries, f"{LIB}: {cell}/{pin} has no min_pulse_width {'rise' if level else 'fall'}_constraint"
    table = entries[(pin, level)][0]
    slew = sim.CONSTRAINT_SLEWS_NS[0]
    d = work("mpw", cell, f"{pin}_{level}")
    ok, ref = pulse_outcome(c, case, table + 3.0, slew, d)
    assert ok and ref is not None, f"{cell}/{pin}: a wide pulse does not move {case[3]}"
    res = {}
    for name, width in (("wider", 1.1 * table), ("narrower", table / 1.5)):
        ok, dl = pulse_outcome(c, case, width, slew, d)
        res[name] = ok and dl is not None and dl <= sim.PUSHOUT * ref
    (d / "result.txt").write_text(f"{cell}/{pin} level {level}: table {table:.4f} ns, reference delay {ref:.4f} ns, "
                                  f"{res}\n")
    assert res == {"wider": True, "narrower": False}, (
        f"{cell}/{pin} {'high' if level else 'low'} pulse, table {table:.4f} ns at {slew} ns: {res}")


# ---------------------------------------------------------------- a flop's function up to max_transition

FLOPS = [c for c in SEQUENTIAL if model.description(c)[1].get("ff")]


def max_transition(path, cell, pin):
    p = next(g for g in lib_cell(path.read_text(), cell).get_groups("pin") if _unq(g.args[0]) == pin)
    return float(p["max_transition"])


@pytest.mark.parametrize("cell,corner", [
    pytest.param(c, k, marks=unmet.xfail("race_ldfrbp")) if (c, k) == ("msr_ldfrbp_1", "fast_1p32V_m40C") else (c, k)
    for c in FLOPS for k in LIB_CORNERS])
def test_q_held_through_the_slowest_clock_fall(cell, corner):
    """The ff group says Q changes on CLK's rise only. With D != Q and CLK high, CLK falls with the slew the
    Liberty allows on the pin (its max_transition, 20-80 %); Q must stay within 10 % of VDD of its value over the
    fall and 3 ns after it (a flop whose slave closes after its master opens lets D through)."""
    c = characterise.library_cell(cell)
    k = LIB_CORNERS[corner]
    path = ROOT / "lib" / f"{characterise.lib_name(corner)}.lib"
    slew = max_transition(path, cell, "CLK")
    q0 = 1
    vec = {p: c.prefer.get(p, 0) for p in c.inputs}
    vec.update(CLK=1, D=1 - q0)
    w = model.path_to(c, vec, {"Q": q0})
    assert w is not None, f"{cell}: CLK high with D != Q not reachable"
    src = walk_sources(c, w, k.vdd)
    t_f = PRE_STEP * (len(w.steps) + 2)
    ramp = slew / 0.6
    src["CLK"] = src["CLK"] + [(t_f, k.vdd), (t_f + ramp, 0.0)]
    got = deck(c, "race", work("race", cell, corner), [src], t_f + ramp + 3.0,
               [f".meas tran qmin MIN v(n0_Q) FROM={t_f:.6g}n TO={t_f + ramp + 3.0:.6g}n"], corner=k)
    accuracy.HELD.require(got["qmin"] / k.vdd, corner, f"{cell}: Q falls to {got['qmin']:.3f} V while CLK falls in "
                          f"{slew} ns with D = 0")


def passive_within(sim_pj, table_pj):
    return accuracy.PASSIVE.judge(sim_pj / table_pj) is None


# ---------------------------------------------------------------- clock pins' internal power

def when_state(c, pin, edge, when):
    """(input vector before the edge, outputs) named by a `when` of the pin's internal power."""
    lits = dict((l.lstrip("!"), int(not l.startswith("!"))) for l in re.split(r"\s*[&*]\s*", when.strip("() ")))
    vec = {p: lits[p] for p in c.inputs if p != pin}
    vec[pin] = 0 if edge == "rise" else 1
    return vec, {o: lits[o] for o in c.outputs}


@pytest.mark.parametrize("cell", SEQUENTIAL)
def test_clock_pin_internal_power_resimulated(cell):
    """Every internal_power table of the cell's input pins (a clock pin's edges that move no output, one
    `when` each): a fresh deck walks one instance per entry into the entry's state and gives it the edge
    at PASSIVE_SLEW; (E(power pins) + E(ground pins)) / 2 from .meas INTEG of the supplies' currents over
    the edge and 3 ns after it, within msr.char.accuracy.PASSIVE of the table interpolated at that slew."""
    c = characterise.library_cell(cell)
    every = passive_entries(LIB.read_text(), cell)
    entries = [e for e in every if e[2] is not None]
    assert entries, f"{LIB}: {cell} has no internal_power on an input pin"
    assert {p for p, *_ in entries} == c.clock_pins()
    for pin, edge, _, _, values in (e for e in every if e[2] is None):     # the default: the states' mean
        rows = [v for p, e, w, _, v in entries if (p, e) == (pin, edge)]
        assert values == pytest.approx(np.mean(rows, axis=0), rel=1e-5), f"{cell}/{pin} {edge}: default group"
    assert {(p, e) for p, e, w, *_ in every if w is None} == {(p, e) for p, e, *_ in entries}
    vdd, ramp = CORNER.vdd, PASSIVE_SLEW / 0.6
    walks = []
    for pin, edge, when, _, _ in entries:
        vec, outs = when_state(c, pin, edge, when)
        w = model.path_to(c, vec, outs)
        assert w is not None, f"{cell}: state {when} not reachable"
        walks.append(w)
    t_e = PRE_STEP * (max(len(w.steps) for w in walks) + 2)
    t_end = t_e + ramp + 3.0
    srcs, meas = [], []
    for k, ((pin, edge, *_), w) in enumerate(zip(entries, walks)):
        s = walk_sources(c, w, vdd)
        lv = w.levels(pin)[-1] * vdd
        s[pin] = s[pin] + [(t_e, lv), (t_e + ramp, vdd - lv)]
        srcs.append(s)
        meas += [f".meas tran q_{k}_{pg.lower()} INTEG i(V{pg}_{k}) FROM={t_e:.6g}n TO={t_end:.6g}n"
                 for pg, t in c.pg_pins.items() if t != "internal_power"]
        meas += [f".meas tran o_{k}_{o.lower()} MAX v(n{k}_{o}) FROM={t_e:.6g}n TO={t_end:.6g}n" for o in c.outputs]
        meas += [f".meas tran u_{k}_{o.lower()} MIN v(n{k}_{o}) FROM={t_e:.6g}n TO={t_end:.6g}n" for o in c.outputs]
    d = work("passive", cell)
    got = deck(c, "passive", d, srcs, t_end + 0.1, meas, n=len(entries))
    rows = []
    for k, (pin, edge, when, index, values) in enumerate(entries):
        outs = when_state(c, pin, edge, when)[1]
        for o, v in outs.items():       # the edge moves no output
            assert abs(got[f"o_{k}_{o.lower()}"] - v * vdd) < 0.5 * vdd and abs(got[f"u_{k}_{o.lower()}"] - v * vdd) < 0.5 * vdd, \
                f"{cell}: {o} moves on {pin} {edge} in {when}"
        e_pow = e_gnd = 0.0
        for pg, t in c.pg_pins.items():
            if t == "internal_power":
                continue
            q = got[f"q_{k}_{pg.lower()}"]          # charge into the source's + terminal
            if "ground" in t:
                e_gnd += q * vdd
            else:
                e_pow += -q * c.supply_value(pg, vdd)
        sim_pj = (e_pow + e_gnd) / 2 * 1e12
        table = float(np.interp(PASSIVE_SLEW, index, values))
        rows.append((pin, edge, when, sim_pj, table))
    (d / "result.txt").write_text("".join(f"{p} {e} {w}: fresh {s:.5f} pJ, table {t:.5f} pJ, {s / t - 1:+.1%}\n"
                                          for p, e, w, s, t in rows))
    bad = [r for r in rows if not passive_within(r[3], r[4])]
    assert not bad, f"{cell}: {len(bad)} of {len(rows)} entries outside {accuracy.PASSIVE.lo}..{accuracy.PASSIVE.hi} of the table: {bad[:3]}"


# ---------------------------------------------------------------- OpenSTA

def sta_report(lib, d):
    """OpenSTA with the kit's library and `lib`, one instance of every cell on ports, preset and clear arcs
    enabled, a 10 ns clock on every clock pin, the other inputs held (activity 0, duty 0.5), 18.6 ps input
    edges: the edges from the flops' RESET_B and RESTORE to Q and Q_N and each sequential instance's power;
    then with a 0.1 ns clock, the pulse-width checks of every clock pin (all violated)."""
    from tests.test_liberty import KIT_LIB, sta_netlist
    text, cells, clocks = sta_netlist(lib)
    (d / "top.v").write_text(text)
    seq = [c for c in cells if c in SEQUENTIAL]
    lines = [f"read_liberty {KIT_LIB}", f"read_liberty {lib}", f"read_verilog {d / 'top.v'}", "link_design top",
             "set sta_preset_clear_arcs_enabled 1",
             f"create_clock -name clk -period 10 [get_ports {{{' '.join(clocks)}}}]",
             "set_input_transition 0.0186 [all_inputs]",
             f"set_power_activity -input_ports [delete_from_list [all_inputs] [get_ports {{{' '.join(clocks)}}}]] "
             "-activity 0 -duty 0.5"]
    for c in seq:
        for p, q in (("RESET_B", "Q_N"), ("RESET_B", "Q"), ("RESTORE", "Q")):
            lines.append(f'catch {{puts "EDGES {c}"; report_edges -from u_{c}/{p} -to u_{c}/{q}}}')
    lines.append(f"report_power -instances [get_cells {{{' '.join(f'u_{c}' for c in seq)}}}] -digits 6")
    # pulses of 50 ps violate every clock pin's minimum: each is listed with the width it requires
    lines += [f"create_clock -name clk -period 0.1 [get_ports {{{' '.join(clocks)}}}]",
              'puts "PULSE WIDTHS"', "report_check_types -min_pulse_width -violators -digits 4", "exit"]
    (d / "sta.tcl").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(d / "sta.tcl")], capture_output=True, text=True)
    out = p.stdout + p.stderr
    (d / "sta.log").write_text(out)
    assert p.returncode == 0, out[-2000:]
    return out


def sta_edges(out):
    """{(cell, from pin, to pin, 'v -> ^')} of report_edges' Reg Set/Clr (preset and clear) arcs."""
    got = set()
    for block in out.split("EDGES ")[1:]:
        cell = block.split()[0]
        for a, b, body in re.findall(r"^(\w+) -> (\w+) Reg Set/Clr\n((?:\s+[v^] -> [v^] [\d.]+:[\d.]+\n)+)", block, re.M):
            got |= {(cell, a, b, e) for e in re.findall(r"([v^] -> [v^])", body)}
    return got


def test_opensta_times_reset_restore_pulse_width_and_clock_power():
    """OpenSTA on the typ Liberty: RESET_B fall -> Q_N rise (a preset, as the kit's sg13g2_dfrbp_1) and
    RESET_B fall -> Q fall on both flops, RESTORE rise -> Q rise and fall on the balloon flop; a pulse-width
    check on every clock pin of a sequential cell with the table's width at that slew; internal power for
    every sequential instance whose clock runs while its outputs stay put (the clock pins' internal_power)."""
    out = sta_report(LIB, work("sta"))
    edges = sta_edges(out)
    for c in ("msr_bdfrbp_1", "msr_ldfrbp_1"):
        assert {(c, "RESET_B", "Q_N", "v -> ^"), (c, "RESET_B", "Q", "v -> v")} <= edges, sorted(edges)
    assert {("msr_bdfrbp_1", "RESTORE", "Q", "^ -> ^"), ("msr_bdfrbp_1", "RESTORE", "Q", "^ -> v")} <= edges
    widths = {(m.group(1), m.group(2)): float(m.group(3)) for m in re.finditer(
        r"^u_(\w+)/(\w+ \((?:high|low)\))\s+([-\d.]+)\s+[-\d.]+\s+[-\d.]+ \(VIOLATED\)", out.split("PULSE WIDTHS")[1], re.M)}
    for c in SEQUENTIAL:
        entries = pulse_entries(LIB.read_text(), c)
        for p in model.load_cell(c, ROOT / "cells" / c / f"{c}.spice").clock_pins():
            for level in (1, 0):
                if (p, level) in entries:
                    key = (c, f"{p} ({'high' if level else 'low'})")
                    assert key in widths, f"no pulse-width check on u_{c}/{key[1]}: {sorted(widths)}"
                    assert widths[key] == pytest.approx(entries[(p, level)][0], abs=1e-4), (key, widths[key])
    for c in SEQUENTIAL:
        m = re.search(rf"^\s*([-\d.eE+]+)\s+[-\d.eE+]+\s+[-\d.eE+]+\s+[-\d.eE+]+\s+u_{c}$", out, re.M)
        assert m and float(m.group(1)) > 0, f"{c}: no internal power with its clock running: {m and m.group(0)}"
