"""Liberty (msr.char.characterise): regenerated equals committed, OpenSTA reads and times it with the
kit's library, an off-grid point re-simulated with a fresh deck, a damaged copy is caught, and
the characteriser reproduces the kit's own Liberty within the stated targets.

Comparison rounding (msr.char.liberty): numbers equal when |a - b| <= 0.1 % of the larger
plus 1e-6 in library units (ns, pF, pW, pJ); strings equal after parsing.
"""
import os
import re
import subprocess

import numpy as np
import pytest

from msr import unmet
from msr.char import accuracy, characterise, sample

from msr import netlist
from msr.char import liberty, model
from msr.common import BUILD, JOBS, ROOT, cell_dir, cell_names, kit_lib
from msr.corners import HOT_C, LIB_CORNERS, TYP
from msr.spice import run_deck

CELLS = cell_names()
SEQUENTIAL = [c for c in CELLS if characterise.sequential(c)]
SMALL = [c for c in CELLS if c not in SEQUENTIAL]
LIB = ROOT / "lib"
KIT_LIB = kit_lib(TYP)


def work(*name):
    d = BUILD.joinpath("tests", "liberty", *name)
    d.mkdir(parents=True, exist_ok=True)
    return d


def lib_path(corner):
    return LIB / f"{characterise.lib_name(corner)}.lib"


def test_one_file_per_corner_hot_point_from_one_place():
    assert f"typ_1p20V_{HOT_C}C" in LIB_CORNERS and f"slow_1p08V_{HOT_C}C" in LIB_CORNERS
    assert len(LIB_CORNERS) == 7
    for name, c in LIB_CORNERS.items():
        text = lib_path(name).read_text()
        assert re.search(rf"^library \({characterise.lib_name(name)}\)", text, re.M)
        assert re.search(rf"nom_temperature : {c.temp:g};", text)
        assert re.search(rf"nom_voltage : {c.vdd:g};", text)
    assert sorted(p.name for p in LIB.glob("*.lib")) == sorted(lib_path(n).name for n in LIB_CORNERS)


def test_regenerated_liberty_equals_committed():
    """Every corner of the combinational and switch cells regenerated from the extracted netlists into
    build/ and compared after parsing. The sequential cells' groups, and the templates only they use
    (msr.char.liberty.SEQUENTIAL_TEMPLATES), are not in this run: their sample is the next test, and what CI does not regenerate of them is the
    unmet row liberty_sequential_regen."""
    out = work("regen")
    paths, secs, runs = characterise.run_all(SMALL, list(LIB_CORNERS), JOBS, out,
                                             work_root=work("regen_work"))
    assert len(paths) == len(LIB_CORNERS)
    for p in paths:
        committed = LIB / p.name
        assert committed.exists(), f"{committed} missing: run python -m msr.char.characterise"
        diff = liberty.compare(committed, p, keep=lambda k: not any(f"({t})" in k for t in liberty.SEQUENTIAL_TEMPLATES)
                               and not any(f"/cell({c})/" in k for c in SEQUENTIAL))
        assert diff is None, f"first difference: {diff}"


@pytest.mark.parametrize("cell", SEQUENTIAL)
def test_sequential_cell_sample_regenerated_equals_committed(cell):
    """A flop or latch at the typical corner (msr.char.sample: the fastest slew row of every table, the
    fastest-slew point of every setup/hold/recovery/removal table): equal
    to the committed Liberty. `make liberty` regenerates every entry at every corner."""
    committed, new = sample.regenerate(cell, TYP, JOBS, work("sample", cell))
    diff = sample.compare(committed, new, cell)
    assert diff is None, f"first difference: {diff}"


@unmet.xfail("liberty_sequential_regen")
def test_every_sequential_entry_regenerated_in_ci():
    """The sequential cells' Liberty in CI: the sample above against every numeric entry of lib/."""
    done, total = sample.coverage(SEQUENTIAL)
    assert done == total, f"CI regenerates {done} of {total} entries of {', '.join(SEQUENTIAL)} ({done / total:.1%})"


def test_sample_comparison_catches_a_halved_constraint():
    """The sample's comparison (no simulation here): the first constraint value of a sequential cell
    halved in a copy of the committed file is named."""
    cell = SEQUENTIAL[0]
    src = lib_path(TYP)
    text = src.read_text()
    start = text.index(f"cell ({cell})")
    m = re.compile(r"rise_constraint \(CONSTRAINT_4x4\) \{.*?values \( \\\s*\"([-\d.e]+)", re.S).search(text, start)
    assert m, f"no constraint table of {cell}"
    old = float(m.group(1))
    bad = text[:m.start(1)] + liberty.fmt(old / 2) + text[m.end(1):]
    dst = work("damaged_sample") / src.name
    dst.write_text(bad)
    assert sample.compare(src, src, cell) is None
    diff = sample.compare(src, dst, cell)
    assert diff is not None and "constraint" in diff and "values#0[0]" in diff, diff


@pytest.mark.parametrize("old,new,named", [('next_state : "D";', 'next_state : "!D";', "'!D'"),
                                           ("timing_type : preset;", "timing_type : clear;", "clear)#1")])
def test_sample_comparison_catches_a_changed_word(old, new, named):
    """The sample's comparison (no simulation here) also takes every entry of the cell that is not a number:
    msr_bdfrbp_1's ff group storing !D, or its first preset arc (RESTORE -> Q) typed clear (a second clear
    group of that pin), in a copy of the committed file is named."""
    src = lib_path(TYP)
    text = src.read_text()
    start = text.index("cell (msr_bdfrbp_1)")
    k = text.index(old, start)
    dst = work("damaged_word") / src.name
    dst.write_text(text[:k] + new + text[k + len(old):])
    diff = sample.compare(src, dst, "msr_bdfrbp_1")
    assert diff is not None and "cell(msr_bdfrbp_1)" in diff and named in diff, diff


def test_damaged_copy_is_caught():
    """One delay value halved in a copy under build/: the same comparison names that entry."""
    src = lib_path(TYP)
    assert liberty.compare(src, src) is None
    text = src.read_text()
    m = re.search(r"cell_rise \(TIMING_DELAY_7x7ds1\) \{.*?values \( \\\s*\"([-\d.e]+)", text, re.S)
    assert m, "no cell_rise table"
    old = float(m.group(1))
    bad = text[:m.start(1)] + liberty.fmt(old / 2) + text[m.end(1):]
    dst = work("damaged") / src.name
    dst.write_text(bad)
    diff = liberty.compare(src, dst)
    assert diff is not None and "cell_rise" in diff and "values" in diff, diff
    assert liberty.fmt(old) in diff.replace(f"{old:g}", liberty.fmt(old))


# ---------------------------------------------------------------- OpenSTA

def sta_netlist(lib):
    """A top module with one instance of every cell of `lib`: each input from a port, each output
    through a kit buffer to a port."""
    from liberty.parser import parse_liberty
    parsed = parse_liberty(lib.read_text())
    ins, outs, body, cells, clocks = [], [], [], [], []
    for c in parsed.get_groups("cell"):
        name = liberty._unq(c.args[0])
        cells.append(name)
        conns = []
        for p in c.get_groups("pin"):
            pin = liberty._unq(p.args[0])
            net = f"{name}_{pin}"
            conns.append(f".{pin}({net})")
            if liberty._unq(p["direction"]) == "input":
                ins.append(net)
                if p["clock"] is not None and liberty._unq(p["clock"]) == "true":
                    clocks.append(net)
            else:
                outs.append(f"{net}_o")
                body.append(f"  sg13g2_buf_1 b_{net} (.A({net}), .X({net}_o));")
        body.insert(0, f"  {name} u_{name} ({', '.join(conns)});")
    wires = [o[:-2] for o in outs]
    text = "\n".join([f"module top ({', '.join(ins + outs)});", f"  input {', '.join(ins)};",
                      f"  output {', '.join(outs)};", f"  wire {', '.join(wires)};", *body, "endmodule", ""])
    return text, cells, clocks


@pytest.mark.parametrize("corner", list(LIB_CORNERS))
def test_opensta_reads_with_kit_and_times_every_cell(corner):
    lib = lib_path(corner)
    d = work("sta", corner)
    text, cells, clocks = sta_netlist(lib)
    (d / "top.v").write_text(text)
    # each output pin of each cell (the worst path through a latch ends at its D setup check)
    out_pins = re.findall(r"sg13g2_buf_1 b_(\S+) \(\.A\((\S+)\)", text)
    checks = "\n".join(f"report_checks -through [get_pins u_{c}/{net[len(c) + 1:]}] -format full -digits 4"
                       for c in cells for _, net in out_pins if net.startswith(c + "_"))
    (d / "sta.tcl").write_text(f"""read_liberty {KIT_LIB}
read_liberty {lib}
read_verilog {d / 'top.v'}
link_design top
create_clock -name vclk -period 10 [get_ports {{{" ".join(clocks)}}}]
set_input_delay 0.2 -clock vclk [delete_from_list [all_inputs] [get_ports {{{" ".join(clocks)}}}]]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
{checks}
exit
""")
    p = subprocess.run(["sta", "-no_init", "-exit", str(d / "sta.tcl")], capture_output=True, text=True)
    out = p.stdout + p.stderr
    (d / "sta.log").write_text(out)
    assert p.returncode == 0, out[-2000:]
    assert not re.search(r"warning|error", out, re.I), [l for l in out.splitlines()
                                                        if re.search(r"warning|error", l, re.I)]
    for c in cells:
        # every timed arc of the cell ends on an output pin with a positive delay (a flop's clock
        # pin shows its ideal clock arrival, 0)
        rows = re.findall(rf"^\s*([-\d.]+)\s+([-\d.]+)\s+[v^]\s+u_{c}/(\S+) \({c}\)", out, re.M)
        outs = [(dl, pin) for dl, _, pin in rows if f"b_{c}_{pin} " in text]
        assert outs, f"no timed path through {c} to an output"
        assert all(float(dl) > 0 for dl, _ in outs), f"{c}: {outs}"
    assert "No paths found" not in out


# ---------------------------------------------------------------- off-grid re-simulation

def interp_table(lib_text, cell, out_pin, related, table, slew, load, timing_type=None):
    """Bilinear value of `table` of the (related -> out_pin) arc of `cell` (of that timing_type, when
    given) in a Liberty text."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(lib_text)
    c = next(g for g in lib.get_groups("cell") if liberty._unq(g.args[0]) == cell)
    pin = next(g for g in c.get_groups("pin") if liberty._unq(g.args[0]) == out_pin)
    t = next(g for g in pin.get_groups("timing") if liberty._unq(g["related_pin"]) == related
             and (timing_type is None or liberty._unq(g["timing_type"]) == timing_type))
    g = t.get_groups(table)[0]
    def floats(v):
        parts = v if isinstance(v, list) else [v]
        return [float(x) for p in parts for x in liberty._unq(p).split(",")]
    i1, i2 = floats(g["index_1"]), floats(g["index_2"])
    rows = g["values"] if isinstance(g["values"], list) else [g["values"]]
    v = np.array([floats(r) for r in rows])
    a = int(np.searchsorted(i1, slew) - 1)
    b = int(np.searchsorted(i2, load) - 1)
    wa = (slew - i1[a]) / (i1[a + 1] - i1[a])
    wb = (load - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - wa) * ((1 - wb) * v[a, b] + wb * v[a, b + 1])
            + wa * ((1 - wb) * v[a + 1, b] + wb * v[a + 1, b + 1]))


def arc_kinds(cell):
    """[(related pin, timing_type)] of a cell's arcs, each once (from its description)."""
    c = model.load_cell(cell, cell_dir(cell) / f"{cell}.spice")
    return sorted({(a.pin, a.kind) for a in model.find_arcs(c)})


@pytest.mark.parametrize("cell,pin,kind", [(c, p, k) for c in CELLS for p, k in arc_kinds(c)])
def test_off_grid_point_resimulated_within_10_percent(cell, pin, kind):
    """A fresh single-instance deck (its own stimulus, ngspice .meas) at slew 0.25 ns and load
    0.05 pF, between the table's grid lines, against the committed typ 25 C table interpolated: the
    first arc of every (related pin, timing_type) of every cell (a flop's clock, its reset's clear and
    preset, a balloon's restore)."""
    slew, load = 0.25, 0.05
    c = characterise.library_cell(cell)
    arc = next(a for a in model.find_arcs(c) if (a.pin, a.kind) == (pin, kind))
    corner = LIB_CORNERS[TYP]
    vdd = corner.vdd
    d = work("offgrid", cell, f"{pin}_{kind}")
    ports = netlist.write_ngspice(c.netlist, cell, d / f"{cell}.spice")
    # reach the arc's start state from a known state, 2 ns per step, then the measured edge
    pre = {**arc.side, arc.pin: 1 if arc.in_edge == "fall" else 0}
    w = model.path_to(c, pre, arc.state)
    assert w is not None
    full = slew / 0.6                      # 20-80 % = slew
    t_edge = 2.0 * (len(w.steps) + 1)
    src = []
    for p in c.inputs:
        lv = w.levels(p)
        pts = [f"0 {lv[0] * vdd}"]
        for k in range(1, len(lv)):
            if lv[k] != lv[k - 1]:
                pts += [f"{2.0 * k}n {lv[k - 1] * vdd}", f"{2.0 * k + 0.05}n {lv[k] * vdd}"]
        if p == arc.pin:
            pts += [f"{t_edge}n {lv[-1] * vdd}", f"{t_edge + full}n {(1 - lv[-1]) * vdd}"]
        src.append(f"V{p} n_{p} 0 PWL({' '.join(pts)})")
    conn = {pg: f"n_{pg}" for pg in c.pg_pins}
    conn.update({p: f"n_{p}" for p in c.inputs + c.outputs})
    pin_of = {q.upper(): q for q in conn}
    out_dir = "RISE" if arc.out_edge == "rise" else "FALL"
    in_dir = "RISE" if arc.in_edge == "rise" else "FALL"
    deck = "\n".join([
        f"* off-grid check {cell}",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {cell}.spice",
        f".options temp={corner.temp} method=gear reltol=1e-4 trtol=1",
        *[f"V{pg} n_{pg} 0 {c.supply_value(pg, vdd)}" for pg in c.pg_pins],
        *src,
        f"X1 {' '.join(conn[pin_of[q.upper()]] for q in ports)} {cell}",
        f"CL n_{arc.out} 0 {load}p",
        f".tran 1p {t_edge + full + 12}n 0 100p",   # (the edge's steps come from the tolerances)
        f".meas tran dly TRIG v(n_{arc.pin}) VAL={vdd / 2} {in_dir}=LAST "
        f"TARG v(n_{arc.out}) VAL={vdd / 2} {out_dir}=LAST",
        ".end", ""])
    log = run_deck(d, "offgrid", deck)
    m = re.search(r"^dly\s*=\s*([-\d.e+]+)", log.read_text(), re.M)
    assert m, f"no measurement in {log}"
    sim_ns = float(m.group(1)) * 1e9
    table = interp_table(lib_path(TYP).read_text(), cell, arc.out, arc.pin, f"cell_{arc.out_edge}",
                         slew, load, arc.kind)
    (d / "result.txt").write_text(f"{arc.pin} {arc.in_edge} -> {arc.out} {arc.out_edge}: fresh deck "
                                  f"{sim_ns:.5f} ns, table {table:.5f} ns, {sim_ns / table - 1:+.2%}\n")
    accuracy.OFF_GRID.require(sim_ns / table, context=f"{cell} {arc.pin} {arc.in_edge} -> {arc.out} {arc.out_edge}: "
                              f"fresh deck {sim_ns:.4f} ns, table {table:.4f} ns")


def test_backup_power_pin_is_data_and_opensta_reads_it():
    """A VDDAO backup supply is one more entry in a cell description's pg_pins: the writer gives
    it a voltage_map and a pg_pin with pg_type backup_power, and OpenSTA reads that with the kit's
    library and no warnings (placeholder tables: this checks the form, not the numbers)."""
    cell = model.load_cell("msr_cel2_1", ROOT / "cells" / "msr_cel2_1" / "msr_cel2_1.spice", area=1.0)
    cell.pg_pins = {"VDD": "primary_power", "VSS": "primary_ground", "VDDAO": "backup_power"}
    n = len(liberty.SLEWS_NS)
    tab = [[0.1] * len(liberty.LOADS_PF) for _ in range(n)]
    arcs = [{"pin": a.pin, "in_edge": a.in_edge, "out": a.out, "out_edge": a.out_edge, "kind": a.kind,
             "delay": tab, "transition": tab, "energy_pj": tab} for a in model.find_arcs(cell)]
    data = {"arcs": arcs, "caps": {p: {"rise": [0.002], "fall": [0.002]} for p in cell.inputs},
            "leakage": [{"when": liberty.when_string(cell, v, s), "power_pw": 1.0}
                        for v, s in model.leakage_states(cell)], "constraints": []}
    text = liberty.library_text("msr_backup_test", LIB_CORNERS[TYP], [(cell, data)])
    assert "voltage_map (VDDAO, 1.2);" in text
    assert re.search(r"pg_pin \(VDDAO\) \{\s+pg_type : backup_power;", text)
    d = work("backup")
    (d / "backup.lib").write_text(text)
    (d / "sta.tcl").write_text(f"read_liberty {KIT_LIB}\nread_liberty {d / 'backup.lib'}\n"
                               "report_lib_cell msr_backup_test/msr_cel2_1\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(d / "sta.tcl")], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"warning|error", out, re.I), out
    assert re.search(r"^\s*VDDAO power", out, re.M), out


# ---------------------------------------------------------------- power-aware form (issue 6)

POWER_CELLS = [c for c in CELLS if set(model.description(c)[1]) & {"switched", "isolation", "always_on"}]


def read_problems(lib, d):
    """Warnings and errors of OpenSTA (with the kit's library), OpenROAD and Yosys reading `lib`."""
    (d / "read.tcl").write_text(f"read_liberty {KIT_LIB}\nread_liberty {lib}\nexit\n")
    out = {}
    for tool, cmd in (("sta", ["sta", "-no_init", "-exit", str(d / "read.tcl")]),
                      ("openroad", ["openroad", "-no_init", "-exit", str(d / "read.tcl")]),
                      ("yosys", ["yosys", "-q", "-p", f"read_liberty -lib {lib}"])):
        p = subprocess.run(cmd, capture_output=True, text=True)
        text = p.stdout + p.stderr
        (d / f"{tool}.log").write_text(text)
        bad = [l for l in text.splitlines() if re.search(r"warning|error", l, re.I)]
        if p.returncode or bad:
            out[tool] = bad or [f"exit {p.returncode}"]
    return out


def form_problems(lib_text):
    """What block tools need of every cell: related power/ground pins that are pg pins of the
    cell on every signal pin, power_down_function on every output, leakage groups naming a
    supply, and the power-management attributes its description asks for."""
    from liberty.parser import parse_liberty
    probs = []
    for c in parse_liberty(lib_text).get_groups("cell"):
        name = liberty._unq(c.args[0])
        pgs = {liberty._unq(g.args[0]): liberty._unq(g["pg_type"]) for g in c.get_groups("pg_pin")}
        for p in c.get_groups("pin"):
            pin = liberty._unq(p.args[0])
            for k in ("related_power_pin", "related_ground_pin"):
                if p[k] is None or liberty._unq(p[k]) not in pgs:
                    probs.append(f"{name}/{pin}: {k} missing or not a pg_pin")
            if liberty._unq(p["direction"]) == "output":
                pdf = p["power_down_function"]
                want = f"!{liberty._unq(p['related_power_pin'])} + {liberty._unq(p['related_ground_pin'])}"
                if pdf is None or liberty._unq(pdf) != want:
                    probs.append(f"{name}/{pin}: power_down_function is not \"{want}\"")
        for g in c.get_groups("leakage_power"):
            if g["related_pg_pin"] is None or liberty._unq(g["related_pg_pin"]) not in pgs:
                probs.append(f"{name}: leakage_power without a related_pg_pin of the cell")
        if name not in CELLS:
            continue
        desc = model.description(name)[1]
        if desc.get("always_on") and str(c["always_on"]) != "true":
            probs.append(f"{name}: always_on missing")
        if desc.get("isolation"):
            iso = desc["isolation"]
            pins = {liberty._unq(p.args[0]): p for p in c.get_groups("pin")}
            if str(c["is_isolation_cell"]) != "true" \
                    or str(pins[iso["enable"]]["isolation_cell_enable_pin"]) != "true" \
                    or any(str(pins[d]["isolation_cell_data_pin"]) != "true" for d in iso["data"]):
                probs.append(f"{name}: isolation attributes missing")
        for rail, sw in desc.get("switched", {}).items():
            g = next(g for g in c.get_groups("pg_pin") if liberty._unq(g.args[0]) == rail)
            if str(c["switch_cell_type"]) != "coarse_grain" or pgs[rail] != "internal_power" \
                    or liberty._unq(g["switch_function"]) != sw["off_when"] \
                    or liberty._unq(g["pg_function"]) != sw["from"]:
                probs.append(f"{name}: switched rail {rail} not described")
        leak_pgs = {liberty._unq(g["related_pg_pin"]) for g in c.get_groups("leakage_power")}
        want = {p for p, t in pgs.items() if t in ("primary_power", "backup_power")}
        if leak_pgs != want:
            probs.append(f"{name}: leakage given for {sorted(leak_pgs)}, not per supply {sorted(want)}")
    return probs


@pytest.mark.parametrize("corner", list(LIB_CORNERS))
def test_every_reader_takes_the_library_without_warnings(corner):
    lib = lib_path(corner)
    assert read_problems(lib, work("readers", corner)) == {}
    assert form_problems(lib.read_text()) == []


@pytest.mark.parametrize("corner", list(LIB_CORNERS))
def test_every_library_cell_is_in_every_file(corner):
    from liberty.parser import parse_liberty
    have = {liberty._unq(c.args[0]) for c in parse_liberty(lib_path(corner).read_text()).get_groups("cell")}
    assert set(CELLS) - have == set(), "run python -m msr.char.characterise"


def placeholder_lib(cells, name="msr_form_test"):
    """Liberty of `cells` from their descriptions and schematics with placeholder numbers: the form
    of the power-aware attributes without a characterisation run."""
    n = len(liberty.SLEWS_NS)
    tab = [[0.1] * len(liberty.LOADS_PF) for _ in range(n)]
    entries = []
    for c in cells:
        cell = model.load_cell(c, cell_dir(c) / f"{c}.spice", area=1.0)
        arcs = [{"pin": a.pin, "in_edge": a.in_edge, "out": a.out, "out_edge": a.out_edge, "kind": a.kind,
                 "delay": tab, "transition": tab, "energy_pj": tab} for a in model.find_arcs(cell)]
        leak = [{"when": liberty.when_string(cell, v, s), "power_pw": 2.0,
                 "by_pg": {pg: 1.0 for pg in cell.leakage_pins()}} for v, s in model.leakage_states(cell)]
        entries.append((cell, {"arcs": arcs, "caps": {p: {"rise": [0.002], "fall": [0.002]} for p in cell.inputs},
                               "leakage": leak, "constraints": []}))
    return liberty.library_text(name, LIB_CORNERS[TYP], entries)


def test_power_cells_form_is_read_without_warnings():
    """The new cells' Liberty form (placeholder numbers) in all three readers; a copy with one pg_type
    misspelt is refused by the same check, and one without a power_down_function is caught."""
    assert {"msr_aobuf_1", "msr_isolo_1", "msr_hdr_1"} <= set(POWER_CELLS)
    text = placeholder_lib(CELLS)
    d = work("power_form")
    good = d / "good.lib"
    good.write_text(text)
    assert read_problems(good, d) == {}
    assert form_problems(text) == []
    assert re.search(r"pg_pin \(VDD\) \{\s+pg_type : internal_power;\s+voltage_name : \"VDD\";\s+"
                     r"direction : output;\s+switch_function : \"SLEEP\";\s+pg_function : \"VDDAO\";", text)
    bad = d / "bad.lib"
    bad.write_text(text.replace("pg_type : backup_power;", "pg_type : backup_pwr;", 1))
    assert "sta" in read_problems(bad, d)
    cut = re.sub(r'\n\s*power_down_function : "!VDDAO \+ VSS";', "", text, count=1)
    assert len(form_problems(cut)) == 1 and "power_down_function" in form_problems(cut)[0]


def test_leakage_split_by_supply_and_switched_rail_discharged():
    """On the schematics at tt 25 C: msr_aobuf_1 draws its leakage from VDDAO only (no device on
    VDD: msr.char.accuracy.AOBUF_VDDAO_SHARE); msr_hdr_4 asleep with its rail discharged leaks
    SWITCHED_RAIL times what it does with the rail held at the supply (the switch's off current: a
    description that forgets the switched rail is caught)."""
    from msr.char import sim
    corner = LIB_CORNERS[TYP]
    c = model.load_cell("msr_aobuf_1", ROOT / "cells" / "msr_aobuf_1" / "msr_aobuf_1.spice")
    b = sim.Bench(c, corner, work("leak_split", "aobuf"))
    b.prepare()
    for p in sim.leakage(b, model.leakage_states(c), model):
        accuracy.AOBUF_VDDAO_SHARE.require(p["VDDAO"] / (p["VDD"] + p["VDDAO"]), context=str(p))
    h = model.load_cell("msr_hdr_4", ROOT / "cells" / "msr_hdr_4" / "msr_hdr_4.spice")
    states = model.leakage_states(h)
    asleep = [k for k, (v, _) in enumerate(states) if v["SLEEP"]]
    assert len(asleep) == 1

    def leak(cell, name):
        bench = sim.Bench(cell, corner, work("leak_split", name))
        bench.prepare()
        return sim.leakage(bench, states, model)[asleep[0]]["VDDAO"]
    down = leak(h, "hdr4")
    h.desc = {k: v for k, v in h.desc.items() if k != "switched"}   # damaged: rail held up
    up = leak(h, "hdr4_held")
    accuracy.SWITCHED_RAIL.require(down / up, context=f"{down:.4g} / {up:.4g} pW")


# ---------------------------------------------------------------- retention flip-flops (issue 7)

RET_CELLS = ["msr_bdfrbp_1", "msr_ldfrbp_1"]
# placeholder constraint values, one per (pin, check), so that each can be found in OpenSTA's report
RET_PLACEHOLDER = {("D", "setup"): 0.111, ("D", "hold"): 0.022, ("RESET_B", "recovery"): 0.133,
                   ("RESET_B", "removal"): 0.044, ("RESTORE", "recovery"): 0.155, ("RETN", "setup"): 0.166,
                   ("RETN", "hold"): 0.077, ("SAVE", "setup"): 0.188, ("SAVE", "hold"): 0.099}


def retention_placeholder_lib():
    """The two flops' Liberty with placeholder numbers, checks included (sim.constraint_tables form)."""
    from msr.char import clockpins, sim
    n = len(liberty.CONSTRAINT_SLEWS_NS)
    entries = []
    for c in RET_CELLS:
        cell = model.load_cell(c, cell_dir(c) / f"{c}.spice", area=1.0)
        cons = [sim.constraint_tables({(chk, e, i, j): RET_PLACEHOLDER[(s["pin"], chk)]
                                       for chk, e in sim.check_list(s) for i in range(n) for j in range(n)},
                                      s, cell) for s in cell.desc["constraints"]]
        entries.append((cell, cons))
    # same file, with the constraint groups: rebuild through the writer
    tab = [[0.1] * len(liberty.LOADS_PF) for _ in range(len(liberty.SLEWS_NS))]
    full = []
    for cell, cons in entries:
        arcs = [{"pin": a.pin, "in_edge": a.in_edge, "out": a.out, "out_edge": a.out_edge, "kind": a.kind,
                 "delay": tab, "transition": tab, "energy_pj": tab} for a in model.find_arcs(cell)]
        leak = [{"when": liberty.when_string(cell, v, s), "power_pw": 2.0,
                 "by_pg": {pg: 1.0 for pg in cell.leakage_pins()}} for v, s in model.leakage_states(cell)]
        mpw = {}
        for pin, level, *_ in clockpins.pulse_cases(cell, model):
            mpw.setdefault(pin, {"pin": pin, "high": None, "low": None})["high" if level else "low"] = [0.2] * n
        passive = [{"pin": pin, "edge": edge, "when": clockpins.passive_when(cell, pin, v, s),
                    "energy_pj": [0.01] * len(liberty.SLEWS_NS)} for pin, edge, v, s in clockpins.passive_states(cell, model)]
        full.append((cell, {"arcs": arcs, "caps": {p: {"rise": [0.002], "fall": [0.002]} for p in cell.inputs},
                            "leakage": leak, "constraints": cons, "pulse_widths": list(mpw.values()),
                            "passive": passive}))
    return liberty.library_text("msr_ret_form", LIB_CORNERS[TYP], full)


def retention_problems(lib_text):
    """What the retention form needs, from each flop's description: retention_cell, retention_pin
    (class, disable value) on exactly the retention pins, VDDAO backup_power, the ff group with its
    clocked_on / next_state / clear and a power_down_function, a retention_condition in the group
    whose state lives on VDDAO, related_power_pin / related_ground_pin on every pin, and one timing
    check per (pin, check) of the description."""
    from liberty.parser import parse_liberty
    from msr.char import sim
    probs = []
    for c in parse_liberty(lib_text).get_groups("cell"):
        name = liberty._unq(c.args[0])
        if name not in RET_CELLS:
            continue
        desc = model.description(name)[1]
        ret = desc["retention"]
        if c["retention_cell"] is None or liberty._unq(c["retention_cell"]) != ret["cell"]:
            probs.append(f"{name}: retention_cell missing")
        pgs = {liberty._unq(g.args[0]): liberty._unq(g["pg_type"]) for g in c.get_groups("pg_pin")}
        if pgs.get("VDDAO") != "backup_power":
            probs.append(f"{name}: VDDAO is not backup_power")
        pins = {liberty._unq(p.args[0]): p for p in c.get_groups("pin")}
        for pin, p in pins.items():
            rp = [a for a in p.attributes if a.name == "retention_pin"]
            want = ret["pins"].get(pin)
            have = [liberty._unq(x) for x in rp[0].value] if rp else None
            if have != want:
                probs.append(f"{name}/{pin}: retention_pin {have} instead of {want}")
            for k in ("related_power_pin", "related_ground_pin"):
                if p[k] is None or liberty._unq(p[k]) not in pgs:
                    probs.append(f"{name}/{pin}: {k} missing")
            checks = {(liberty._unq(t["timing_type"]), liberty._unq(t["related_pin"]))
                      for t in p.get_groups("timing")}
            for s in desc["constraints"]:
                if s["pin"] == pin:
                    for chk, _ in sim.check_list(s):
                        if (f"{chk}_rising", s["related"]) not in checks:
                            probs.append(f"{name}/{pin}: no {chk}_rising check against {s['related']}")
        ff = c.get_groups("ff")
        if len(ff) != 1 or any(ff[0][k] is None or liberty._unq(ff[0][k]) != desc["ff"][k]
                               for k in ("clocked_on", "next_state", "clear")):
            probs.append(f"{name}: ff group missing or not the description's")
        seqs = ff + c.get_groups("latch")
        if not any(s.get_groups("retention_condition") for s in seqs):
            probs.append(f"{name}: no retention_condition")
        if any(s["power_down_function"] is None for s in seqs):
            probs.append(f"{name}: a state group without power_down_function")
    return probs


def drop_checks(text, pin_head):
    """A copy of a Liberty text without the timing groups of the first pin group `pin_head`."""
    i = text.index(pin_head)
    j = text.index("\n    }\n", i) + 1
    return text[:i] + re.sub(r"      timing \(\) \{\n.*?\n      \}\n", "", text[i:j], flags=re.S) + text[j:]


def test_retention_form_read_without_warnings_and_damaged_copies_caught():
    """The flops' Liberty form (placeholder numbers) is read by OpenSTA, OpenROAD and Yosys without a
    warning and has every retention attribute; a copy without SAVE's retention_pin and one without
    the RETN checks are caught by the same check."""
    text = retention_placeholder_lib()
    d = work("ret_form")
    good = d / "good.lib"
    good.write_text(text)
    assert read_problems(good, d) == {}
    assert form_problems(text) == [] and retention_problems(text) == []
    cut = text.replace('retention_pin (save, "0");', "", 1)
    assert retention_problems(cut) == ["msr_bdfrbp_1/SAVE: retention_pin None instead of ['save', '0']"]
    nochk = drop_checks(text, "pin (RETN)")
    assert sorted(retention_problems(nochk)) == ["msr_ldfrbp_1/RETN: no hold_rising check against CLK",
                                                 "msr_ldfrbp_1/RETN: no setup_rising check against CLK"]


def sta_check_report(lib, d):
    """OpenSTA on one instance of each flop, every input from a port clocked by its CLK port: the
    library time of each check (setup, hold, recovery, removal) and clock-to-Q, as printed."""
    text, cells, clocks = sta_netlist(lib)
    (d / "top.v").write_text(text)
    lines = [f"read_liberty {KIT_LIB}", f"read_liberty {lib}", f"read_verilog {d / 'top.v'}", "link_design top"]
    for c in cells:
        lines += [f"create_clock -name clk_{c} -period 10 [get_ports {c}_CLK]"]
    pins = {"msr_bdfrbp_1": ("D", "RESET_B", "RESTORE", "SAVE"), "msr_ldfrbp_1": ("D", "RESET_B", "RETN")}
    for c in cells:
        lines.append(f"set_input_delay 0.5 -clock clk_{c} [get_ports {{{' '.join(f'{c}_{p}' for p in pins[c])}}}]")
        lines.append(f"set_output_delay 0.2 -clock clk_{c} [get_ports {{{c}_Q_o {c}_Q_N_o}}]")
    lines += ["set_input_transition 0.1 [all_inputs]", "set_load 0.005 [all_outputs]"]
    for c in cells:
        for p in pins[c]:
            for kind in ("max", "min"):
                lines.append(f"catch {{report_checks -to [get_pins u_{c}/{p}] -path_delay {kind} -format full "
                             f"-digits 4}}")
        lines.append(f"report_checks -from [get_pins u_{c}/CLK] -through [get_pins u_{c}/Q] -format full -digits 4")
    lines.append("exit")
    (d / "sta.tcl").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(d / "sta.tcl")], capture_output=True, text=True)
    out = p.stdout + p.stderr
    (d / "sta.log").write_text(out)
    return p.returncode, out


def test_opensta_times_retention_checks_and_a_missing_one_is_caught():
    """OpenSTA times every check of the flops (D setup/hold, RESET_B recovery/removal, RESTORE recovery,
    SAVE setup/hold, RETN setup/hold: each placeholder value shows as the library time of its check) and clock-to-Q;
    with RESTORE's check removed from the file, its path is gone from the report."""
    text = retention_placeholder_lib()
    d = work("ret_sta")
    lib = d / "ret.lib"
    lib.write_text(text)
    rc, out = sta_check_report(lib, d)
    assert rc == 0 and not re.search(r"warning|error", out, re.I), out[-3000:]
    got = set()
    for m in re.finditer(r"library (setup|hold|recovery|removal) time", out):
        line = out[out.rfind("\n", 0, m.start()) + 1:m.end()]
        got.add((m.group(1), abs(float(line.split()[0]))))
    want = {(chk, v) for (_, chk), v in RET_PLACEHOLDER.items()}
    assert want <= {(k, round(v, 4)) for k, v in got}, (sorted(want), sorted(got))
    assert re.search(r"u_msr_bdfrbp_1/Q \(msr_bdfrbp_1\)", out) and re.search(r"u_msr_ldfrbp_1/Q \(msr_ldfrbp_1\)", out)
    cut = d / "cut.lib"
    cut.write_text(drop_checks(text, "pin (RESTORE)"))
    rc, out = sta_check_report(cut, work("ret_sta_cut"))
    assert rc == 0
    assert not any(abs(float(out[out.rfind("\n", 0, m.start()) + 1:m.end()].split()[0])) == 0.155
                   for m in re.finditer(r"library recovery time", out))
