"""Liberty (msr.characterise): regenerated equals committed, OpenSTA reads and times it with the
kit's library, an off-grid point re-simulated with a fresh deck, a damaged copy is caught, and
the characteriser reproduces the kit's own Liberty within the stated targets.

Comparison rounding (msr.char.liberty): numbers equal when |a - b| <= 0.1 % of the larger
plus 1e-6 in library units (ns, pF, pW, pJ); strings equal after parsing.
"""
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from msr import characterise, kit_validation, netlist
from msr.char import liberty, model
from msr.common import BUILD, KIT_STDCELL, ROOT, cell_names
from msr.corners import HOT_C, LIB_CORNERS, TYP
from msr.spice import run_deck

CELLS = cell_names()
LIB = ROOT / "lib"
KIT_LIB = KIT_STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
OFF_GRID_TOL = 0.10
JOBS = os.cpu_count()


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
    """Every corner regenerated from the extracted netlists into build/ and compared after parsing."""
    out = work("regen")
    paths, secs, runs = characterise.run_all(CELLS, list(LIB_CORNERS), JOBS, out,
                                             work_root=work("regen_work"))
    assert len(paths) == len(LIB_CORNERS)
    for p in paths:
        committed = LIB / p.name
        assert committed.exists(), f"{committed} missing: run python -m msr.characterise"
        diff = liberty.compare(committed, p)
        assert diff is None, f"first difference: {diff}"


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
    ins, outs, body, cells = [], [], [], []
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
            else:
                outs.append(f"{net}_o")
                body.append(f"  sg13g2_buf_1 b_{net} (.A({net}), .X({net}_o));")
        body.insert(0, f"  {name} u_{name} ({', '.join(conns)});")
    wires = [o[:-2] for o in outs]
    text = "\n".join([f"module top ({', '.join(ins + outs)});", f"  input {', '.join(ins)};",
                      f"  output {', '.join(outs)};", f"  wire {', '.join(wires)};", *body, "endmodule", ""])
    return text, cells


@pytest.mark.parametrize("corner", list(LIB_CORNERS))
def test_opensta_reads_with_kit_and_times_every_cell(corner):
    lib = lib_path(corner)
    d = work("sta", corner)
    text, cells = sta_netlist(lib)
    (d / "top.v").write_text(text)
    checks = "\n".join(f"report_checks -through [get_pins u_{c}/*] -format full -digits 4" for c in cells)
    (d / "sta.tcl").write_text(f"""read_liberty {KIT_LIB}
read_liberty {lib}
read_verilog {d / 'top.v'}
link_design top
create_clock -name vclk -period 10
set_input_delay 0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
{checks}
exit
""")
    p = subprocess.run(["sta", "-no_init", "-exit", str(d / "sta.tcl")], capture_output=True, text=True,
                       timeout=300)
    out = p.stdout + p.stderr
    (d / "sta.log").write_text(out)
    assert p.returncode == 0, out[-2000:]
    assert not re.search(r"warning|error", out, re.I), [l for l in out.splitlines()
                                                        if re.search(r"warning|error", l, re.I)]
    for c in cells:
        rows = re.findall(rf"^\s*([-\d.]+)\s+([-\d.]+)\s+[v^]\s+u_{c}/\S+ \({c}\)", out, re.M)
        assert rows, f"no timed path through {c}"
        assert all(float(dl) > 0 for dl, _ in rows), f"{c}: {rows}"
    assert "No paths found" not in out


# ---------------------------------------------------------------- off-grid re-simulation

def interp_table(lib_text, cell, out_pin, related, table, slew, load):
    """Bilinear value of `table` of the (related -> out_pin) arc of `cell` in a Liberty text."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(lib_text)
    c = next(g for g in lib.get_groups("cell") if liberty._unq(g.args[0]) == cell)
    pin = next(g for g in c.get_groups("pin") if liberty._unq(g.args[0]) == out_pin)
    t = next(g for g in pin.get_groups("timing") if liberty._unq(g["related_pin"]) == related)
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


@pytest.mark.parametrize("cell", CELLS)
def test_off_grid_point_resimulated_within_10_percent(cell):
    """A fresh single-instance deck (its own stimulus, ngspice .meas) at slew 0.25 ns and load
    0.05 pF, between the table's grid lines, against the committed typ 25 C table interpolated."""
    slew, load = 0.25, 0.05
    c = characterise.library_cell(cell)
    arc = model.find_arcs(c)[0]
    corner = LIB_CORNERS[TYP]
    vdd = corner.vdd
    d = work("offgrid", cell)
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
        f".tran 1p {t_edge + full + 12}n 0 5p",
        f".meas tran dly TRIG v(n_{arc.pin}) VAL={vdd / 2} {in_dir}=LAST "
        f"TARG v(n_{arc.out}) VAL={vdd / 2} {out_dir}=LAST",
        ".end", ""])
    log = run_deck(d, "offgrid", deck)
    m = re.search(r"^dly\s*=\s*([-\d.e+]+)", log.read_text(), re.M)
    assert m, f"no measurement in {log}"
    sim_ns = float(m.group(1)) * 1e9
    table = interp_table(lib_path(TYP).read_text(), cell, arc.out, arc.pin, f"cell_{arc.out_edge}",
                         slew, load)
    (d / "result.txt").write_text(f"{arc.pin} {arc.in_edge} -> {arc.out} {arc.out_edge}: fresh deck "
                                  f"{sim_ns:.5f} ns, table {table:.5f} ns, {sim_ns / table - 1:+.2%}\n")
    assert abs(sim_ns / table - 1) <= OFF_GRID_TOL, (
        f"{cell} {arc.pin} {arc.in_edge} -> {arc.out} {arc.out_edge}: fresh deck {sim_ns:.4f} ns, "
        f"table {table:.4f} ns")


# ---------------------------------------------------------------- validation against the kit

def test_kit_cells_within_validation_targets():
    """sg13g2_inv_1, nand2_1, dfrbp_1 from the kit's CDL at tt 1.20 V 25 C against the kit's typ
    Liberty: median and worst |deviation| of delay, transition, capacitance and leakage within
    msr.kit_validation.TARGETS (the setup/hold search is left to python -m msr.kit_validation)."""
    res = kit_validation.validate(JOBS, constraints=False, work=work("kitval"))
    for q, (med, worst) in kit_validation.TARGETS.items():
        s = res["overall"][q]
        assert s["n"] >= {"delay": 300, "transition": 300, "capacitance": 9, "leakage": 10}[q], q
        assert s["median"] <= med, f"{q}: median {s['median']:.1%} > {med:.0%}"
        assert s["worst"] <= worst, f"{q}: worst {s['worst']:.1%} > {worst:.0%} at {s['worst_at']}"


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
    p = subprocess.run(["sta", "-no_init", "-exit", str(d / "sta.tcl")], capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"warning|error", out, re.I), out
    assert re.search(r"^\s*VDDAO power", out, re.M), out
