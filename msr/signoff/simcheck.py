"""Functional check of a cell netlist against its Verilog model, at tt and ss.

The same vector sequence runs in ngspice (the netlist, kit models) and in Icarus (the
cell's .v); every output is sampled at the end of every step in both and compared. The sequence
is an Euler walk of the input hypercube: every input combination is visited and every
single-input change is made from every state (so for a C-element each agreeing state
goes to each disagreeing state and back). Inputs change one at a time on purpose: two
simultaneous edges race in silicon but not in a zero-delay model.
Where the Verilog model says 'z' (the clock-gated C-element off), the analog node must
still hold the last driven value on its load capacitance. Where it says 'x' (a state the model
declares unknown: a latch or flop before its first write, a retention control used against its
rules) the step is not compared; more than COMPARED.lo of the steps must be compared.
For the Schmitt inverter a slow triangle on A measures VTH+, VTH- and the hysteresis.
"""
import argparse
import json
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from msr import netlist
from msr.gates import Gate
from msr.spice import crossing, ngspice  # noqa: F401  (shared with msr.char)
from msr.common import (BUILD, BuildError, build_dir, cell_dir, main_over_cells, run,
                        write_atomic)

# corner: (cornerMOSlv.lib section, VDD, temperature C)
CORNERS = {"tt": ("mos_tt", 1.20, 25), "ss": ("mos_ss", 1.08, 125)}
STEP_PS = 2000        # per vector: a 3-stack at ss 125 C settles in well under 1 ns
# The headers' SLEEP buffer is slow on purpose (weak MPB0, cells/msr_hdr_1/DEVICE.md): SLEEP falling
# to SLEEP_OUT falling takes several ns on the extracted netlist (report/power_benches.md), so their
# vectors are held 20 ns.
SLOW_STEP_PS = {"msr_hdr_1": 20000, "msr_hdr_2": 20000, "msr_hdr_4": 20000}
EDGE_PS = 30
SAMPLE_BEFORE_PS = 20  # sample the outputs this long before the next step's edge
# ngspice's largest time step: the PWL corners are breakpoints and the truncation error control resolves
# the edges; between them the outputs only settle (10 ps made a flop's run 6 min on a CI core)
TMAX_PS = 100
# fraction of the steps with a known (0/1/z) model output, per output: more than half, so an output the
# model leaves unknown twice as often fails
COMPARED = Gate("steps where the model's output is known", "of the steps", lo=0.55)
LOAD_FF = 5
SCHMITT_CELLS = {"msr_stinv_1"}
# VTH+ - VTH- at every corner: the aim of cells/msr_stinv_1 (>= 150 mV; ~290 mV at tt, ~260 mV at ss)
HYST = Gate("Schmitt hysteresis VTH+ - VTH-", "V", lo=0.150, step=0.001)
# each threshold on its side of VDD/2 (tt: VTH+ 0.64, VTH- 0.40 of VDD)
VTH_PLUS = Gate("Schmitt VTH+", "of VDD", lo=0.5, hi=0.8, step=0.001)
VTH_MINUS = Gate("Schmitt VTH-", "of VDD", lo=0.26, hi=0.5, step=0.001)
RAMP_US = 2.0         # slow triangle for the thresholds: 0.6 mV/ns at 1.2 V
# VDDAO (always-on cells) at the supply voltage; VDD too, though no always-on device uses it.
SUPPLY_NODES = {"VDD": "vdd", "VDDAO": "vdd", "VSS": "0"}


@dataclass
class Result:
    cell: str
    kind: str
    ok: bool = True
    corners: dict = field(default_factory=dict)   # corner -> figures, incl. mismatches
    error: str = ""

    def __str__(self):
        if self.error:
            return f"error: {self.error}"
        if self.ok:
            return "ok"
        n = sum(len(f["mismatches"]) for f in self.corners.values())
        return f"FAIL ({n} mismatches, {'; '.join(self.problems())})"

    def problems(self):
        return [p for f in self.corners.values() for p in f.get("problems", [])]


def pins(cell):
    """Inputs and outputs from the schematic's *.PININFO line (kit CDL convention)."""
    path = cell_dir(cell) / f"{cell}.spice"
    info = netlist.pininfo(path, cell)
    ins = [p for p, d in info.items() if d == "I"]
    outs = [p for p, d in info.items() if d == "O"]
    if not outs:
        raise BuildError(path, "no output pin in *.PININFO")
    return ins, outs


def step_ps(cell):
    return SLOW_STEP_PS.get(cell, STEP_PS)


def euler_walk(n):
    """Closed walk over the n-cube that uses every directed single-bit edge once (Hierholzer)."""
    unused = {v: [v ^ (1 << b) for b in range(n)] for v in range(1 << n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def netlist_path(cell, kind):
    if kind == "schematic":
        return cell_dir(cell) / f"{cell}.spice"
    return BUILD / cell / "extract" / f"{cell}.pex.spice"


# ---------------------------------------------------------------- Icarus side

def verilog_samples(cell, ins, outs, vectors, work):
    """Run the vectors through <cell>.v in Icarus; return {output: ['0', '1', 'x' or 'z' per step]}."""
    fmt = " ".join(f"{o}=%b" for o in outs)
    tb = ["`timescale 1ps/1ps", "module tb;",
          f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};",
          f"  {cell} dut ({', '.join(f'.{p}({p})' for p in [*outs, *ins])});",
          "  initial begin"]
    for v in vectors:
        tb.append("    " + " ".join(f"{p} = 1'b{(v >> i) & 1};" for i, p in enumerate(ins)))
        tb.append(f"    #{step_ps(cell) - SAMPLE_BEFORE_PS} $display(\"S {fmt}\", {', '.join(outs)});"
                  f" #{SAMPLE_BEFORE_PS};")
    tb += ["    $finish;", "  end", "endmodule", ""]
    write_atomic(work / "tb.v", "\n".join(tb))
    log = work / "iverilog.log"
    p = run(["iverilog", "-g2012", "-Wall", "-o", work / "tb.vvp", work / "tb.v",
             cell_dir(cell) / f"{cell}.v"], log)
    if p.returncode or log.read_text().strip():   # a warning counts as a failure too
        raise BuildError(log, "iverilog failed or warned: " + log.read_text().strip().splitlines()[0])
    log = work / "vvp.log"
    if run(["vvp", "-n", work / "tb.vvp"], log).returncode:
        raise BuildError(log, "vvp failed")
    lines = [l.split()[1:] for l in log.read_text().splitlines() if l.startswith("S ")]
    if len(lines) != len(vectors):
        raise BuildError(log, f"expected {len(vectors)} samples, got {len(lines)}")
    return {o: [l[k].split("=", 1)[1].lower() for l in lines] for k, o in enumerate(outs)}


# ---------------------------------------------------------------- ngspice side

def pwl(levels, vdd, step_ps):
    """PWL text: level k is applied at k*step with a 30 ps edge."""
    pts = [(0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts += [(k * step_ps, levels[k - 1]), (k * step_ps + EDGE_PS, levels[k])]
    return "PWL(" + " ".join(f"{t}p {lv * vdd:g}" for t, lv in pts) + ")"


def deck(cell, cell_ports, corner, sources, t_stop_ps, t_max_ps, data, outs=("Y",)):
    """ngspice deck: DUT connected by port name, sources {pin: PWL text}, the outputs (each loaded)
    then the inputs to the data file."""
    section, vdd, temp = CORNERS[corner]
    ins = list(sources)
    conn = []
    for p in cell_ports:
        up = p.upper()
        if up in SUPPLY_NODES:
            conn.append(SUPPLY_NODES[up])
        elif up in (i.upper() for i in ins):
            conn.append("in_" + up.lower())
        elif up in (o.upper() for o in outs):
            conn.append("out_" + up.lower())
        else:
            raise BuildError(cell, f"netlist port {p} is not a pin of the cell")
    return "\n".join([
        f"* simcheck {cell} {corner}",
        f".lib cornerMOSlv.lib {section}",
        f".include {cell}.ngspice.spice",
        f".options temp={temp} method=gear",
        f"VDD vdd 0 {vdd}",
        *[f"V{p} in_{p.lower()} 0 {w}" for p, w in sources.items()],
        f"XDUT {' '.join(conn)} {cell}",
        *[f"CL{o} out_{o.lower()} 0 {LOAD_FF}f" for o in outs],
        ".control",
        "set wr_singlescale",
        f"tran 1p {t_stop_ps}p 0 {t_max_ps}p",
        f"wrdata {data} " + " ".join([f"v(out_{o.lower()})" for o in outs] + [f"v(in_{p.lower()})" for p in sources]),
        "quit",
        ".endc",
        ".end", ""])


# ---------------------------------------------------------------- the check

def check_corner(cell, ins, outs, cell_ports, vectors, expect, corner, work):
    _, vdd, _ = CORNERS[corner]
    t0 = time.time()
    step = step_ps(cell)
    sources = {p: pwl([(v >> i) & 1 for v in vectors], vdd, step) for i, p in enumerate(ins)}
    d = ngspice(work, "logic", deck(cell, cell_ports, corner, sources, len(vectors) * step,
                                    TMAX_PS, "logic.txt", outs))
    times = (np.arange(len(vectors)) + 1) * step * 1e-12 - SAMPLE_BEFORE_PS * 1e-12
    mism, margins, problems = [], [], []
    for j, out in enumerate(outs):
        vs = np.interp(times, d[:, 0], d[:, 1 + j])
        held, compared = None, 0
        for k, (vec, ver, v) in enumerate(zip(vectors, expect[out], vs)):
            if ver in "01":
                held = ver
            if ver == "x" or (ver == "z" and held is None):
                continue   # the model declares the output unknown: nothing to compare
            exp = held if ver == "z" else ver   # high-Z: the node keeps the last driven value
            got = "1" if v > vdd / 2 else "0"
            compared += 1
            margins.append(abs(v - vdd / 2))
            if got != exp:
                mism.append({"step": k, "output": out, "inputs": {p: (vec >> i) & 1 for i, p in enumerate(ins)},
                             "verilog": ver, "expected": exp, "v": round(float(v), 4)})
        bad = COMPARED.judge(compared / len(vectors), f"{corner} {out}")
        if bad:
            problems.append(f"{bad} ({compared} of {len(vectors)})")
    fig = {"vdd": vdd, "steps": len(vectors), "mismatches": mism, "problems": problems,
           "min_margin_v": round(float(min(margins, default=0)), 4)}
    if mism:
        fig["problems"].append(f"{corner}: {len(mism)} of {len(vectors)} samples differ from {cell}.v")
    if cell in SCHMITT_CELLS:
        fig.update(hysteresis(cell, cell_ports, ins[0], corner, work))
    fig["sim_s"] = round(time.time() - t0, 2)
    return fig


def hysteresis(cell, cell_ports, pin, corner, work):
    """Slow triangle 0 -> VDD -> 0 on the input: VTH+ where Y falls, VTH- where Y rises."""
    _, vdd, _ = CORNERS[corner]
    ramp = int(RAMP_US * 1e6)
    tri = f"PWL(0 0 {ramp}p {vdd} {2 * ramp}p 0)"
    d = ngspice(work, "hyst", deck(cell, cell_ports, corner, {pin: tri}, 2 * ramp, 500, "hyst.txt"))
    t, vy, va = d[:, 0], d[:, 1], d[:, 2]   # one output (Y), then the input
    T = ramp * 1e-12
    up, down = crossing(t, vy, vdd / 2, True, 0, T), crossing(t, vy, vdd / 2, False, T, 2 * T)
    fig, probs = {}, []
    if up is None or down is None:
        probs.append(f"{corner}: Y does not switch on the input ramp")
    else:
        vth_p, vth_m = float(np.interp(up, t, va)), float(np.interp(down, t, va))
        fig = {"vth_plus_v": round(vth_p, 4), "vth_minus_v": round(vth_m, 4),
               "hysteresis_v": round(vth_p - vth_m, 4)}
        probs += [m for m in (HYST.judge(vth_p - vth_m, corner), VTH_PLUS.judge(vth_p / vdd, corner),
                              VTH_MINUS.judge(vth_m / vdd, corner)) if m]
    return {**fig, "problems": probs}


def simcheck(cell, path=None, kind="extracted", workdir=None, corners=tuple(CORNERS)):
    """Check `path` (default: the cell's netlist of `kind`) in build/<cell>/sim or `workdir`."""
    path = Path(path or netlist_path(cell, kind))
    if not path.exists():
        raise BuildError(path, f"no {kind} netlist (build it first)")
    work = Path(workdir) if workdir else build_dir(cell, "sim")
    work.mkdir(parents=True, exist_ok=True)
    ins, outs = pins(cell)
    vectors = euler_walk(len(ins))
    expect = verilog_samples(cell, ins, outs, vectors, work)
    res = Result(cell, kind)
    for corner in corners:
        cw = work / corner
        cw.mkdir(exist_ok=True)
        cell_ports = netlist.write_ngspice(path, cell, cw / f"{cell}.ngspice.spice")
        fig = check_corner(cell, ins, outs, cell_ports, vectors, expect, corner, cw)
        res.corners[corner] = fig
        res.ok &= not fig["problems"]
    write_atomic(work / "result.json", json.dumps(
        {"cell": cell, "kind": kind, "netlist": str(path), "ok": res.ok, "corners": res.corners},
        indent=1) + "\n")
    return res


def corner_line(res, corner):
    f = res.corners[corner]
    s = f"{res.cell} {corner} {f['vdd']:.2f}V: {len(f['mismatches'])}/{f['steps']} mismatches"
    if "hysteresis_v" in f:
        s += (f", VTH+ {f['vth_plus_v']:.3f} VTH- {f['vth_minus_v']:.3f}"
              f" hyst {f['hysteresis_v'] * 1000:.0f} mV")
    return s + f", {f['sim_s']:.1f}s" + ("" if not f["problems"] else "  FAIL: " + "; ".join(f["problems"]))


class _CLI:
    """Picklable per-cell job for msr.common.parallel: prints one line per corner."""

    def __init__(self, kind):
        self.kind = kind

    def __call__(self, cell):
        # BuildError does not survive pickling back from a worker (its __init__ takes two
        # arguments), so the error travels as a failed Result instead.
        try:
            res = simcheck(cell, kind=self.kind)
        except BuildError as e:
            return Result(cell, self.kind, ok=False, error=str(e))
        for c in res.corners:
            print(corner_line(res, c), flush=True)
        return res


def main(argv=None):
    ap = argparse.ArgumentParser(add_help=False)
    ap.add_argument("--netlist-kind", choices=["schematic", "extracted"], default="extracted")
    a, rest = ap.parse_known_args(argv)
    main_over_cells(_CLI(a.netlist_kind), "simcheck", rest)


if __name__ == "__main__":
    os.environ["PDK"] = "ihp-sg13g2"
    main(sys.argv[1:])
