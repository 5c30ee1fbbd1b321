"""Power-gating benches of issue 6 on the cell netlists, at every bench corner.

Headers (msr_hdr_*): on-resistance at the rated current, VDDAO leakage with SLEEP = 1 and
VDD discharged, SLEEP -> SLEEP_OUT delay, wake-up of a daisy chain against all switches at
once. msr_isolo_1: X and the VDDAO current with ISO = 1, VDD off and A anywhere in 0..VDDAO.
msr_aobuf_1: X follows A with VDD off. Every bench runs on the extracted netlist
(build/<cell>/extract/<cell>.pex.spice, made by msr.char.characterise.ensure_extracted when missing
or older than the layout). SPICE templates: benches/. Results: report/power_benches.md.

    python -m msr.benches.power [-j N]
"""
from pathlib import Path

import numpy as np

from msr import netlist
from msr.benches import deck
from msr.common import ROOT, BuildError, build_dir, cell_dir
from msr.gates import Gate
from msr.corners import BENCH_CORNERS, HOT_C
from msr.spice import crossing

HEADERS = ("msr_hdr_1", "msr_hdr_2", "msr_hdr_4")
# Rated current: the switch keeps VDDAO - VDD <= 5 % of VDDAO up to this load at
# slow 1.08 V 150 C (the worst corner, measured: report/header_device.md, cells/msr_hdr_1/DEVICE.md).
I_RATED_UA = {"msr_hdr_1": 40, "msr_hdr_2": 80, "msr_hdr_4": 160}
SWITCH_W_PER_AREA_MIN = 0.30  # um of switch width per um2 of cell area, msr_hdr_4 (issue 6)
DROP = Gate("drop at the rated current", "of VDDAO", hi=0.05, why="the on-resistance limit of issue 6")
# VDDAO leakage with SLEEP = 1, per um of switch width (switch and buffer together): under
# twice the switch finger's own I_off/um of report/header_device.md, so a second path (a buffer
# crowbar, a switch not fully off) fails it, and under twice the three headers' figures.
LEAK = Gate("VDDAO leakage with SLEEP = 1 per um of switch", "pA/um",
            hi={"typ_1p20V_25C": 90, "slow_1p08V_125C": 750, f"slow_1p08V_{HOT_C}C": 2400})
# SLEEP -> SLEEP_OUT at typ 25 C: going to sleep (rise) is fast; waking (fall) is slow by
# design, the weak MPB0 spaces the switches of a chain (cells/msr_hdr_1/DEVICE.md).
DELAY_RISE = Gate("SLEEP -> SLEEP_OUT rise delay", "ps", hi=270, step=1)
DELAY_FALL = Gate("SLEEP -> SLEEP_OUT fall delay", "ps", hi=5000, step=1)
EDGE_PS = 30
# SLEEP falls at 1 ns and rises DELAY_WINDOW_NS later; each edge's SLEEP_OUT is looked for within
# the window (the extracted wake-up delay reaches about 10 ns at slow 150 C).
DELAY_WINDOW_NS = 20
# Virtual rail of the wake-up bench: each header's share is the gated logic a switch of
# its width serves, 12.5 NAND2-equivalent gates per 0.58 um finger, each gate 2 x 2.9 fF
# (its fan-out's input, sg13g2_nand2_1 pin A/B 2.89/2.98 fF in the kit's typ Liberty, plus
# its own output and internal diffusion of about the same size). At 10 % activity that is
# 9 fC per finger per cycle, within the rated current up to about 1 GHz.
CHAIN_N = 8
GATES_PER_FINGER = 12.5
C_GATE_FF = 2 * 2.9
CHAIN_STOP_NS = 120       # every stage of the chain has switched (8 x the slowest extracted wake delay, < 10 ns)
R_BLOCK_MEG = 1.0         # static load of the whole gated block (discharges the rail when off)
INRUSH = Gate("inrush: daisy-chain peak over all-at-once peak", "", hi=0.25)
WAKE = Gate(f"wake-up of a daisy chain of {CHAIN_N}: rail at 90 % of VDDAO after the first SLEEP edge", "ns",
            hi=15, step=0.01)
ISOLO_STEPS = 24          # A sweep; VDD/2 is a sweep point
# VDDAO current at an A in 0..VDDAO over the current at A = 0: a crowbar through a floating A fails it
ISOLO_CURRENT = Gate("msr_isolo_1 VDDAO current over its value at A = 0", "", hi=1.5)
# X "low" for the isolation cell and aobuf, as a fraction of VDDAO; "high" for aobuf: the read resolution
# of X is 1 mV, below which it is at the rail
CLAMP_LOW = Gate("X low", "of VDDAO", hi=0.1, step=0.001, ideal_within=0.001)
CLAMP_HIGH = Gate("X high", "of VDDAO", lo=0.9, step=0.001)
AOBUF_LOAD_FF = 5
# at the checked corners, 5 fF: a working buffer, not a weak leak path (74 .. 118 ps measured)
AOBUF_TPD = Gate(f"msr_aobuf_1 A -> X delay into {AOBUF_LOAD_FF} fF (worse edge)", "ps", hi=150, step=1)
REPORT = ROOT / "report" / "power_benches.md"
SUPPLY_NODES = {"VSS": "vss", "VDDAO": "vao"}


def switch_width_um(cell):
    """Total width of the switch fingers (PMOS from VDDAO to VDD) in the cell's schematic."""
    path = cell_dir(cell) / f"{cell}.spice"
    w = 0.0
    for dev in netlist.read_subckt(path, cell).devices:
        tok = dev.split()
        if tok[0][0] in "xX" and tok[5] == "sg13_lv_pmos" and {tok[1], tok[3]} == {"VDD", "VDDAO"}:
            par = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
            w += _si(par["w"]) * 1e6 * float(par.get("m", 1)) * float(par.get("ng", 1))
    if not w:
        raise BuildError(path, f"{cell} has no switch PMOS between VDDAO and VDD")
    return w


def width_per_area(cell, lef=None):
    """Switch width (um, schematic) per cell area (um2, the LEF's SIZE, or another copy's)."""
    from msr.report import ROW_H_UM, lef_width
    return switch_width_um(cell) / (lef_width(cell, lef) * ROW_H_UM)


def _si(text):
    """A SPICE length as written in the schematics (580.00n, 0.58u, 5.8e-07) in metres."""
    scale = {"n": 1e-9, "u": 1e-6}
    t = text.lower()
    return float(t[:-1]) * scale[t[-1]] if t[-1] in scale else float(t)


def _corner_vals(corner):
    c = BENCH_CORNERS[corner]
    return c, dict(SECTION=c.section, TEMP=c.temp, VDD=c.vdd)


def header_dc(cell, corner, path=None, tag="good"):
    """{'ron' ohm, 'drop' fraction of VDDAO at the rated current, 'irated' A, 'ileak' A}."""
    path = Path(path) if path else deck.netlist_of(cell)
    work = build_dir("benches", "power", tag, cell, corner, "dc")
    net, ports = deck.prepare(cell, work, path)
    c, vals = _corner_vals(corner)
    x = {}
    for k in ("ron", "rat", "lk"):
        nodes = {"VDD": f"vdd_{k}", "VDDAO": f"ao_{k}", "SLEEP": f"sl_{k}", "SLEEP_OUT": f"slo_{k}",
                 "VSS": "vss"}
        x[k] = deck.instance(k, cell, ports, nodes, path)
    r = deck.run(work, "header_dc", "header_dc.sp", NETLIST=net, I_LOAD_UA=I_RATED_UA[cell],
                 X_RON=x["ron"], X_RATED=x["rat"], X_LEAK=x["lk"], **vals)
    return {"ron": r["ron"], "drop": 1 - r["vdd_ron"] / c.vdd, "irated": r["irated"],
            "ileak": r["ileak"]}


def header_delay(cell, corner, path=None, tag="good"):
    """{'fall' s (SLEEP falls: wake), 'rise' s}; inf where SLEEP_OUT never crosses."""
    path = Path(path) if path else deck.netlist_of(cell)
    work = build_dir("benches", "power", tag, cell, corner, "delay")
    net, ports = deck.prepare(cell, work, path)
    c, vals = _corner_vals(corner)
    dut = deck.instance("dut", cell, ports, {"SLEEP": "sl", "SLEEP_OUT": "slo", "VDD": "vao",
                                     **SUPPLY_NODES}, path)
    nxt = deck.instance("next", cell, ports, {"SLEEP": "slo", "SLEEP_OUT": "slo2", "VDD": "vao",
                                      **SUPPLY_NODES}, path)
    deck.run(work, "header_delay", "header_delay.sp", False, NETLIST=net, EDGE_PS=EDGE_PS,
             T_RISE_NS=1 + DELAY_WINDOW_NS, T_STOP_NS=1 + 2 * DELAY_WINDOW_NS,
             X_DUT=dut, X_NEXT=nxt, OUT="delay.txt", **vals)
    d = np.loadtxt(work / "delay.txt")
    t, sl, slo = d[:, 0], d[:, 1], d[:, 3]
    half = c.vdd / 2
    out = {}
    win = DELAY_WINDOW_NS * 1e-9 - 0.1e-9
    for edge, falling, t0 in (("fall", True, 1e-9), ("rise", False, 1e-9 + DELAY_WINDOW_NS * 1e-9)):
        a = crossing(t, sl, half, falling, t0, t0 + win)
        b = crossing(t, slo, half, falling, t0, t0 + win)
        out[edge] = (b - a) if a is not None and b is not None else float("inf")
    return out


def chain_share_ff(cell):
    return GATES_PER_FINGER * C_GATE_FF * switch_width_um(cell) / 0.58


def header_chain(cell, corner, path=None, tag="good", t_stop_ns=CHAIN_STOP_NS):
    """Wake-up of CHAIN_N headers on one rail: peak VDDAO current and time to 90 % of VDDAO
    (from the controller's SLEEP edge), daisy chain and all-at-once."""
    path = Path(path) if path else deck.netlist_of(cell)
    work = build_dir("benches", "power", tag, cell, corner, "chain")
    net, ports = deck.prepare(cell, work, path)
    c, vals = _corner_vals(corner)
    duts = []
    for k in range(CHAIN_N):
        sl_d = "sl" if k == 0 else f"so_d{k - 1}"
        duts.append(deck.instance(f"d{k}", cell, ports, {"SLEEP": sl_d, "SLEEP_OUT": f"so_d{k}",
                                                 "VDD": "rail_d", "VDDAO": "vao_d", "VSS": "vss"}, path))
        duts.append(deck.instance(f"a{k}", cell, ports, {"SLEEP": "sl", "SLEEP_OUT": f"so_a{k}",
                                                 "VDD": "rail_a", "VDDAO": "vao_a", "VSS": "vss"}, path))
    share = chain_share_ff(cell)
    deck.run(work, "header_chain", "header_chain.sp", False, NETLIST=net, N=CHAIN_N, EDGE_PS=EDGE_PS,
             C_SHARE_FF=f"{share:.0f}", C_RAIL_FF=f"{share * CHAIN_N:.0f}", R_BLOCK_MEG=R_BLOCK_MEG,
             T_STOP_NS=t_stop_ns, DUTS="\n".join(duts), OUT="chain.txt", **vals)
    d = np.loadtxt(work / "chain.txt")
    t = d[:, 0]
    res = {"c_share_ff": share}
    for k, name in enumerate(("daisy", "all")):
        i, v = -d[:, 1 + 2 * k], d[:, 5 + 2 * k]
        res[f"peak_{name}"] = float(i.max())
        t90 = crossing(t, v, 0.9 * c.vdd, False, 1e-9, t[-1])
        res[f"t90_{name}"] = (t90 - 1e-9) if t90 is not None else float("inf")
    res["ratio"] = res["peak_daisy"] / res["peak_all"]
    return res


def isolo(corner, path=None, tag="good"):
    """ISO = 1, VDD off: {'x_max' V, 'i_a0', 'i_half', 'i_max' A (VDDAO current)}."""
    cell = "msr_isolo_1"
    path = Path(path) if path else deck.netlist_of(cell)
    work = build_dir("benches", "power", tag, cell, corner, "isolo")
    net, ports = deck.prepare(cell, work, path)
    c, vals = _corner_vals(corner)
    dut = deck.instance("dut", cell, ports, {"X": "x", "A": "a", "ISO": "iso", "VDD": "vdd",
                                     **SUPPLY_NODES}, path)
    deck.run(work, "isolo_dc", "isolo_dc.sp", False, NETLIST=net, STEPS=ISOLO_STEPS,
             VSTEP=c.vdd / ISOLO_STEPS, X_DUT=dut, OUT="isolo.txt", **vals)
    d = np.loadtxt(work / "isolo.txt")
    a, x, i = d[:, 0], d[:, 1], d[:, 3]
    return {"x_max": float(x.max()), "i_a0": float(i[0]),
            "i_half": float(i[np.argmin(abs(a - c.vdd / 2))]), "i_max": float(i.max())}


def aobuf(corner, path=None, tag="good"):
    """VDD off: {'x_high', 'x_low' V (settled levels), 'tpd' s (worse edge, inf if none)}."""
    cell = "msr_aobuf_1"
    path = Path(path) if path else deck.netlist_of(cell)
    work = build_dir("benches", "power", tag, cell, corner, "aobuf")
    net, ports = deck.prepare(cell, work, path)
    c, vals = _corner_vals(corner)
    dut = deck.instance("dut", cell, ports, {"X": "x", "A": "a", "VDD": "vdd", **SUPPLY_NODES}, path)
    deck.run(work, "aobuf_tran", "aobuf_tran.sp", False, NETLIST=net, EDGE_PS=EDGE_PS,
             LOAD_FF=AOBUF_LOAD_FF, X_DUT=dut, OUT="aobuf.txt", **vals)
    d = np.loadtxt(work / "aobuf.txt")
    t, a, x = d[:, 0], d[:, 1], d[:, 3]
    half, tpd = c.vdd / 2, 0.0
    for falling, t0 in ((False, 1e-9), (True, 3e-9)):
        ta = crossing(t, a, half, falling, t0, t0 + 1.9e-9)
        tx = crossing(t, x, half, falling, t0, t0 + 1.9e-9)
        tpd = max(tpd, tx - ta if tx is not None else float("inf"))
    return {"x_high": float(np.interp(2.9e-9, t, x)), "x_low": float(np.interp(4.9e-9, t, x)),
            "tpd": tpd}


# ---------------------------------------------------------------- the whole run

BENCHES = {"dc": header_dc, "delay": header_delay, "chain": header_chain}


def _job(item):
    bench, cell, corner = item
    if bench == "isolo":
        return isolo(corner)
    if bench == "aobuf":
        return aobuf(corner)
    return BENCHES[bench](cell, corner)


def jobs():
    items = [(b, h, c) for h in HEADERS for b in BENCHES for c in BENCH_CORNERS]
    for cell, bench in (("msr_isolo_1", "isolo"), ("msr_aobuf_1", "aobuf")):
        items += [(bench, cell, c) for c in BENCH_CORNERS]
    return items


def _fmt_t(s):
    return "none" if s == float("inf") else f"{s * 1e12:.0f}"


def report(res):
    cells = sorted({c for _, c, _ in res})
    L = ["# Power-gating benches (issue 6)", "",
         "Generated by `python -m msr.benches.power` (`make power-benches`); templates in benches/, "
         "limits in msr/benches/power.py, asserted by tests/test_power_benches.py at "
         "typ 25 C, slow 125 C and slow at the hot point. Every bench runs on the cell's Magic-extracted "
         "netlist (`build/<cell>/extract/<cell>.pex.spice`)."]
    for h in (c for c in HEADERS if c in cells):
        w = switch_width_um(h)
        ch = res[("chain", h, next(iter(BENCH_CORNERS)))]
        L += ["", f"## {h}: switch {w:.2f} um, rated {I_RATED_UA[h]} uA",
              "", f"R_on at the rated current (limit: drop <= {DROP.hi:.0%} of VDDAO), current at a "
              f"5 % drop, VDDAO leakage with SLEEP = 1 and VDD at 0 V (.op), SLEEP -> SLEEP_OUT delay "
              f"into the next header's SLEEP ({EDGE_PS} ps edges), wake-up of {CHAIN_N} headers on "
              f"one rail of {CHAIN_N} x {ch['c_share_ff']:.0f} fF (peak VDDAO current, time to 90 % "
              f"from the first SLEEP edge).", "",
              "| corner | R_on ohm | drop % | I(5 % drop) uA | leak nA | leak pA/um | SLEEP_OUT fall ps "
              "| rise ps | peak daisy mA | peak all mA | ratio | t90 daisy ns | t90 all ns |",
              "|" + "---|" * 13]
        for cn in BENCH_CORNERS:
            d, t, ch = res[("dc", h, cn)], res[("delay", h, cn)], res[("chain", h, cn)]
            L.append(f"| {cn} | {d['ron']:.1f} | {d['drop'] * 100:.2f} | {d['irated'] * 1e6:.0f} "
                     f"| {d['ileak'] * 1e9:.3g} | {d['ileak'] * 1e12 / w:.3g} | {_fmt_t(t['fall'])} "
                     f"| {_fmt_t(t['rise'])} | {ch['peak_daisy'] * 1e3:.2f} | {ch['peak_all'] * 1e3:.2f} "
                     f"| {ch['ratio']:.2f} | {ch['t90_daisy'] * 1e9:.2f} | {ch['t90_all'] * 1e9:.2f} |")
    if "msr_isolo_1" in cells:
        L += ["", "## msr_isolo_1: ISO = 1, VDD at 0 V, A swept 0 .. VDDAO (a floating A sits somewhere "
              "in it)", "", f"Limits: X <= {CLAMP_LOW.hi:.0%} of VDDAO; VDDAO current at every A <= "
              f"{ISOLO_CURRENT.hi} x the current at A = 0.", "",
              "| corner | X max mV | I(A=0) pA | I(A=VDD/2) pA | I max over A pA | max / A=0 |",
              "|---|---|---|---|---|---|"]
        for cn in BENCH_CORNERS:
            r = res[("isolo", "msr_isolo_1", cn)]
            L.append(f"| {cn} | {r['x_max'] * 1e3:.2f} | {r['i_a0'] * 1e12:.3g} | {r['i_half'] * 1e12:.3g} "
                     f"| {r['i_max'] * 1e12:.3g} | {r['i_max'] / r['i_a0']:.2f} |")
    if "msr_aobuf_1" in cells:
        L += ["", f"## msr_aobuf_1: VDD at 0 V, A pulsed, X into {AOBUF_LOAD_FF} fF", "",
              "| corner | X high V | X low mV | t_pd (worse edge) ps |", "|---|---|---|---|"]
        for cn in BENCH_CORNERS:
            r = res[("aobuf", "msr_aobuf_1", cn)]
            L.append(f"| {cn} | {r['x_high']:.3f} | {r['x_low'] * 1e3:.2f} | {_fmt_t(r['tpd'])} |")
    return "\n".join(L) + "\n"


def main(argv=None):
    deck.main("power", _job, jobs(), report, REPORT, argv)


if __name__ == "__main__":
    main()
