"""The cells' Verilog in both forms: plain logic, and with supply ports (`USE_POWER_PINS`) where an
output goes x while its own supply is off. Icarus compiles both without warnings; small benches
drive the power-pin form with VDD at 0 and check what the always-on outputs still do."""
import re

import pytest

from msr.common import BUILD, CELLS, cell_dir, run

VFILES = sorted(CELLS.glob("*/*.v"))


def work(name):
    d = BUILD / "tests" / "verilog_power" / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def compile_(d, sources, power):
    log = d / "iverilog.log"
    p = run(["iverilog", "-g2012", "-Wall", *(["-DUSE_POWER_PINS"] if power else []),
             "-o", d / "a.vvp", *sources], log)
    return p.returncode, log.read_text().strip()


def simulate(name, cell, ports, rows, vfile=None):
    """Power-pin form of `cell` under a bench: ports {pin: 'in' | 'out'}; rows [({pin: value}, ...)]
    applied in turn, 1 ns apart. Returns, per row, {out: value} as Icarus prints them ('0' '1' 'x' 'z').
    Inputs not set in a row keep their value; a value may be 0, 1, x or z."""
    d = work(name)
    ins = [p for p, k in ports.items() if k == "in"]
    outs = [p for p, k in ports.items() if k == "out"]
    tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(f'r_{p}' for p in ins)};",
          f"  wire {', '.join(ports)};",
          *[f"  assign {p} = r_{p};" for p in ins],
          f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ports)});", "  initial begin"]
    for row in rows:
        tb.append("    " + " ".join(f"r_{p} = 1'b{v};" for p, v in row.items()))
        fmt = " ".join(f"{o}=%b" for o in outs)
        tb.append(f'    #1 $display("{fmt}", {", ".join(outs)});')
    tb += ["    $finish;", "  end", "endmodule", ""]
    (d / "tb.v").write_text("\n".join(tb))
    rc, msg = compile_(d, [d / "tb.v", vfile or cell_dir(cell) / f"{cell}.v"], power=True)
    assert rc == 0 and msg == "", msg
    log = d / "vvp.log"
    assert run(["vvp", "-n", d / "a.vvp"], log).returncode == 0
    lines = [l for l in log.read_text().splitlines() if "=" in l and not l.startswith("VCD")]
    assert len(lines) == len(rows), log.read_text()
    return [dict(kv.split("=") for kv in l.split()) for l in lines]


def test_every_cell_has_a_model():
    names = {v.stem for v in VFILES}
    assert {"msr_cel2_1", "msr_cgcel2_1", "msr_stinv_1", "msr_aobuf_1", "msr_isolo_1",
            "msr_hdr_1", "msr_hdr_2", "msr_hdr_4"} <= names


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
@pytest.mark.parametrize("vfile", VFILES, ids=lambda v: v.stem)
def test_icarus_compiles_both_forms(vfile, power):
    d = work(f"compile_{vfile.stem}_{power}")
    rc, msg = compile_(d, [vfile], power)
    assert rc == 0 and msg == "", msg
    text = vfile.read_text()
    ports = re.search(rf"module {vfile.stem}\s*\((.*?)\);", text, re.S).group(1)
    supplies = re.search(r"`ifdef USE_POWER_PINS(.*?)`endif", ports, re.S)
    assert supplies and "VDD" in supplies.group(1) and "VSS" in supplies.group(1), \
        f"{vfile}: no supply ports behind `ifdef USE_POWER_PINS"


SUP_ON = {"VDD": 1, "VSS": 0}


def test_leaf_output_goes_x_with_vdd_off():
    ports = {"Y": "out", "A": "in", "VDD": "in", "VSS": "in"}
    got = simulate("stinv", "msr_stinv_1", ports, [
        {**SUP_ON, "A": 0}, {"A": 1}, {"VDD": 0}, {"A": 0}, {"VDD": 1}])
    assert [r["Y"] for r in got] == ["1", "0", "x", "x", "1"]


def test_leaf_c_element_loses_its_state_with_vdd_off():
    ports = {"Y": "out", "A": "in", "B": "in", "VDD": "in", "VSS": "in"}
    got = simulate("cel2", "msr_cel2_1", ports, [
        {**SUP_ON, "A": 0, "B": 0}, {"A": 1}, {"VDD": 0}, {"VDD": 1}, {"B": 1}])
    # holds 1 while A != B; VDD off -> x; back on while A != B -> still unknown; A == B -> 0
    assert [r["Y"] for r in got] == ["1", "1", "x", "x", "0"]


def test_clock_gated_leaf_goes_x_with_vdd_off():
    ports = {"Y": "out", "A": "in", "B": "in", "CLK": "in", "CLKN": "in", "VDD": "in", "VSS": "in"}
    got = simulate("cgcel2", "msr_cgcel2_1", ports, [
        {**SUP_ON, "A": 0, "B": 0, "CLK": 0, "CLKN": 1}, {"VDD": 0}, {"VDD": 1, "CLK": 1, "CLKN": 0}])
    assert [r["Y"] for r in got] == ["1", "x", "z"]


def test_isolation_clamps_low_with_vdd_off():
    ports = {"X": "out", "A": "in", "ISO": "in", "VDD": "in", "VDDAO": "in", "VSS": "in"}
    got = simulate("isolo", "msr_isolo_1", ports, [
        {**SUP_ON, "VDDAO": 1, "ISO": 0, "A": 1},     # passes A
        {"ISO": 1},                                   # clamps
        {"VDD": 0, "A": "x"},                         # the driver of A is off: still 0
        {"A": "z"},
        {"ISO": 0, "A": 1},                           # VDD still off, released: X = A from VDDAO
        {"VDDAO": 0}])                                # its own supply off
    assert [r["X"] for r in got] == ["1", "0", "0", "0", "1", "x"]


def test_always_on_buffer_drives_with_vdd_off():
    ports = {"X": "out", "A": "in", "VDD": "in", "VDDAO": "in", "VSS": "in"}
    got = simulate("aobuf", "msr_aobuf_1", ports, [
        {"VDD": 0, "VDDAO": 1, "VSS": 0, "A": 1}, {"A": 0}, {"A": 1}, {"VDDAO": 0}])
    assert [r["X"] for r in got] == ["1", "0", "1", "x"]


@pytest.mark.parametrize("cell", ["msr_hdr_1", "msr_hdr_2", "msr_hdr_4"])
def test_header_sleep_out_follows_sleep_with_vdd_off(cell):
    ports = {"SLEEP_OUT": "out", "SLEEP": "in", "VDD": "in", "VDDAO": "in", "VSS": "in"}
    got = simulate(f"{cell}_chain", cell, ports, [
        {"VDD": 0, "VDDAO": 1, "VSS": 0, "SLEEP": 1}, {"SLEEP": 0}, {"SLEEP": 1}, {"VDDAO": 0}])
    assert [r["SLEEP_OUT"] for r in got] == ["1", "0", "1", "x"]


@pytest.mark.parametrize("cell", ["msr_hdr_1", "msr_hdr_2", "msr_hdr_4"])
def test_header_switches_the_rail(cell):
    """VDD left to the header (a net with no other driver): VDDAO while SLEEP=0, released while SLEEP=1."""
    ports = {"SLEEP_OUT": "out", "VDD": "out", "SLEEP": "in", "VDDAO": "in", "VSS": "in"}
    got = simulate(f"{cell}_switch", cell, ports, [
        {"VDDAO": 1, "VSS": 0, "SLEEP": 1}, {"SLEEP": 0}, {"SLEEP": 1}])
    assert [r["VDD"] for r in got] == ["z", "1", "z"]


@pytest.mark.parametrize("cell", ["msr_cedlhq_1", "msr_dicedlhq_1"])
def test_retention_latch_holds_with_vdd_off(cell):
    """Transparent while GATE & RETN; RETN=0 holds through VDD off whatever GATE and D do; VDDAO off
    loses the state until the latch is written again."""
    ports = {"Q": "out", "D": "in", "GATE": "in", "RETN": "in", "VDD": "in", "VDDAO": "in", "VSS": "in"}
    got = simulate(f"{cell}_retn", cell, ports, [
        {**SUP_ON, "VDDAO": 1, "RETN": 1, "GATE": 1, "D": 1},   # transparent
        {"D": 0},
        {"D": 1},
        {"GATE": 0},                                           # hold
        {"D": 0},
        {"RETN": 0},                                           # retain
        {"VDD": 0, "D": "x", "GATE": "x"},                     # the VDD domain is off
        {"D": "z", "GATE": "z"},
        {"D": 0, "GATE": 1},                                   # garbage from a waking domain
        {"VDD": 1, "GATE": 0},
        {"RETN": 1},                                           # released in hold: the bit is back
        {"GATE": 1},                                           # transparent again
        {"VDDAO": 0, "GATE": 0},                               # its own supply off
        {"VDDAO": 1},                                          # back, not written: unknown
        {"GATE": 1, "D": 1}])
    assert [r["Q"] for r in got] == ["1", "0", "1", "1", "1", "1", "1", "1", "1", "1", "1", "0", "x", "x", "1"]


def retention_flop_rows(cell, v):
    """Capture v, enter retention, VDD off (inputs x, then z, then 0), VDD back, leave retention,
    normal clocking, then lose VDDAO; returns (ports, rows, expected Q per row)."""
    n = 1 - v
    sup = {**SUP_ON, "VDDAO": 1}
    if cell == "msr_bdfrbp_1":
        ports = {"Q": "out", "Q_N": "out", "CLK": "in", "D": "in", "RESET_B": "in", "RESTORE": "in",
                 "SAVE": "in", "VDD": "in", "VDDAO": "in", "VSS": "in"}
        seq = [({**sup, "CLK": 0, "D": v, "RESET_B": 0, "SAVE": 0, "RESTORE": 0}, 0),   # reset
               ({"RESET_B": 1}, 0), ({"CLK": 1}, v), ({"CLK": 0, "D": n}, v),
               ({"SAVE": 1}, v), ({"SAVE": 0}, v),                                   # save
               ({"VDD": 0, "CLK": "x", "D": "x", "RESET_B": "x"}, "x"),              # VDD off
               ({"CLK": "z", "D": "z", "RESET_B": "z"}, "x"),
               ({"CLK": 0, "D": 0, "RESET_B": 0}, "x"),
               ({"VDD": 1}, 0), ({"RESET_B": 1}, 0),                                 # back, reset
               ({"RESTORE": 1}, v), ({"RESTORE": 0}, v),                             # restore
               ({"D": n, "CLK": 1}, n), ({"CLK": 0}, n),                             # normal again
               ({"D": v, "CLK": 1}, v), ({"CLK": 0}, v),
               ({"RESET_B": 0, "RESTORE": 1}, 0), ({"RESET_B": 1, "RESTORE": 0}, 0),  # reset wins
               ({"D": v, "CLK": 1}, v), ({"CLK": 0}, v), ({"SAVE": 1}, v), ({"SAVE": 0}, v),
               ({"VDDAO": 0}, v), ({"VDDAO": 1}, v),                                 # balloon lost
               ({"VDD": 0}, "x"), ({"VDD": 1}, "x"), ({"RESTORE": 1}, "x"), ({"RESTORE": 0}, "x")]
    else:
        ports = {"Q": "out", "Q_N": "out", "CLK": "in", "D": "in", "RESET_B": "in", "RETN": "in",
                 "VDD": "in", "VDDAO": "in", "VSS": "in"}
        seq = [({**sup, "CLK": 0, "D": v, "RESET_B": 0, "RETN": 1}, 0),              # reset
               ({"RESET_B": 1}, 0), ({"CLK": 1}, v), ({"CLK": 0, "D": n}, v),
               ({"RETN": 0}, v),                                                     # retain
               ({"CLK": 1}, v), ({"RESET_B": 0}, v), ({"CLK": 0, "RESET_B": 1}, v),  # ignored
               ({"VDD": 0, "CLK": "x", "D": "x", "RESET_B": "x"}, "x"),              # VDD off
               ({"CLK": "z", "D": "z", "RESET_B": "z"}, "x"),
               ({"CLK": 0, "D": 0, "RESET_B": 0}, "x"),
               ({"VDD": 1}, v), ({"RESET_B": 1, "D": n}, v),                         # back
               ({"RETN": 1}, v),                                                     # resume
               ({"CLK": 1}, n), ({"CLK": 0, "D": v}, n), ({"CLK": 1}, v), ({"CLK": 0}, v),
               ({"RETN": 0}, v), ({"VDDAO": 0}, "x"), ({"VDDAO": 1}, "x"),            # slave lost
               ({"RETN": 1}, "x"), ({"CLK": 1}, v)]
    return ports, [r for r, _ in seq], [str(q) for _, q in seq]


@pytest.mark.parametrize("v", [0, 1])
@pytest.mark.parametrize("cell", ["msr_bdfrbp_1", "msr_ldfrbp_1"])
def test_retention_flop_save_power_down_restore(cell, v):
    """The whole retention sequence in Icarus: the value comes back after VDD off (inputs x, z,
    then 0), the flop clocks normally afterwards, RESET_B beats RESTORE, and with VDDAO off the
    state is lost (x) until the flop is clocked again. Q_N is always !Q (or x)."""
    ports, rows, want = retention_flop_rows(cell, v)
    got = simulate(f"{cell}_cycle_{v}", cell, ports, rows)
    assert [r["Q"] for r in got] == want
    assert [r["Q_N"] for r in got] == [{"0": "1", "1": "0"}.get(q, q) for q in want]


def test_retention_flop_without_the_shadow_is_caught():
    """A damaged balloon model (SAVE ignored) fails the same sequence: the check can fail."""
    src = (cell_dir("msr_bdfrbp_1") / "msr_bdfrbp_1.v").read_text()
    bad = src.replace("else if (SAVE === 1'b1) ib = iq;", "else if (1'b0) ib = iq;")
    assert bad != src
    d = work("bdfrbp_no_save")
    (d / "msr_bdfrbp_1.v").write_text(bad)
    ports, rows, want = retention_flop_rows("msr_bdfrbp_1", 1)
    got = simulate("bdfrbp_no_save", "msr_bdfrbp_1", ports, rows, vfile=d / "msr_bdfrbp_1.v")
    assert [r["Q"] for r in got] != want
