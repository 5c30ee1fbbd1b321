"""The block's sign-off conditions: the one table msr_block is timed against, each value with its source.

block/msr_block.sdc states the constraints; block/config.mk gives the flow the same SDC and the corners;
msr.block.signoff times each corner with its own parasitics (RC below) and writes back, with OpenSTA's
write_sdc, what it applied. compare() reads such a write_sdc file against this table and names every
difference: a value changed, a constraint missing, one that the table does not have. tests/test_block.py
runs it on every corner's sign-off and on the flow's own 6_final.sdc, and on damaged copies.

"The kit's design defaults" are $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/sg13g2_stdcell/config.tcl
(CLOCK_UNCERTAINTY_CONSTRAINT, TIME_DERATING_CONSTRAINT, IO_DELAY_CONSTRAINT, OUTPUT_CAP_LOAD,
SYNTH_DRIVING_CELL); "the kit's Liberty" is libs.ref/sg13g2_stdcell/lib (its default_max_* attributes,
the same in ours).
"""
import re
from collections import namedtuple

Row = namedtuple("Row", "what value unit source")

CLOCK, CLOCK_PORT = "clk", "clk"
ROWS = (
    Row("clock period", 10.0, "ns", "the block's choice: the sequencer's clock"),
    Row("clock uncertainty, setup and hold", 0.25, "ns", "the kit's design defaults (CLOCK_UNCERTAINTY_CONSTRAINT)"),
    Row("input and output delay (every port but the clock)", 0.2, "of the period", "the kit's design defaults (IO_DELAY_CONSTRAINT 20 %)"),
    Row("output load", 0.006, "pF", "the kit's design defaults (OUTPUT_CAP_LOAD 6 fF)"),
    Row("input driver", "sg13g2_buf_4/X", "", "the kit's design defaults (SYNTH_DRIVING_CELL)"),
    Row("timing derate, late (cells and nets, clock and data)", 1.05, "", "the kit's design defaults (TIME_DERATING_CONSTRAINT 5 %)"),
    Row("timing derate, early (cells and nets, clock and data)", 0.95, "", "the kit's design defaults (TIME_DERATING_CONSTRAINT 5 %)"),
    Row("max transition, every pin", 2.5074, "ns", "the kit's Liberty (default_max_transition: the last slew of its tables)"),
    Row("max capacitance, each driver", "its Liberty max_capacitance", "", "the Liberty (the kit's 0.3, 0.6, 1.2 pF by drive, ours 0.3 pF): a design-wide value would hold the kit's strong drivers to their weakest's"),
    Row("max fanout, every pin", 8, "", "the kit's Liberty (default_max_fanout; tighter than the kit's design default MAX_FANOUT_CONSTRAINT 10)"),
    Row("max delay through the header chain (g_hdr1/SLEEP)", 3, "periods", "the sequencer waits for the acknowledge (block/msr_block.sdc)"),
    Row("hold check through msr_cgcel2_1's phase pins (g_cgc/CLK, g_cgc/CLKN)", "none", "", "SLEEP changes only while ISO stops the region's clock: no capturing edge at its launching edge (block/msr_block.sdc; checked on the RTL by block/msr_block_tb.v)"),
    Row("max delay to each latch's RETN pin", 1, "period", "RETN has no check in the Liberty (block/msr_block.sdc)"),
    Row("clock network", "propagated", "", "sign-off after clock-tree synthesis"),
)
VALUE = {r.what: r.value for r in ROWS}

# Corner -> the RC it is timed with. "nominal" is the kit's rule file the flow extracts with (IHP_rcx_patterns.rules,
# the kit's own default for every corner); "max" and "min" are that file with its resistance, ground capacitance
# and coupling capacitance each scaled by the kit's Magic-derived max (min) rule set over its Magic-derived
# nominal one, measured on the block's layout (msr.block.signoff.parasitics). The Magic-derived sets are not
# used as they are: their coupling is 5.5 x the kit's nominal rules' on this block (README, "The block's sign-off").
RC = {"typ": "nominal", "slow": "max", "fast": "min"}
RC_SOURCE = "the kit's libs.tech/librelane/openrcx: IHP_rcx_patterns.rules, spread by ihp-sg13g2.{min,nom,max}.magic.rules"


def expected(inputs, outputs, retn_pins, hdr_sleep="g_hdr1/SLEEP", cg_phase=("g_cgc/CLK", "g_cgc/CLKN")):
    """{fact: value} the table gives for a design with these ports (the clock excluded from `inputs`)
    and these latch RETN pins."""
    period = VALUE["clock period"]
    io = round(VALUE["input and output delay (every port but the clock)"] * period, 4)
    unc = VALUE["clock uncertainty, setup and hold"]
    cell, pin = VALUE["input driver"].split("/")
    facts = {f"clock {CLOCK} period": period, f"clock {CLOCK} port": CLOCK_PORT,
             f"clock {CLOCK} uncertainty setup": unc, f"clock {CLOCK} uncertainty hold": unc,
             f"clock {CLOCK} propagated": True,
             "derate -late": VALUE["timing derate, late (cells and nets, clock and data)"],
             "derate -early": VALUE["timing derate, early (cells and nets, clock and data)"],
             "max_transition design": VALUE["max transition, every pin"],
             "max_fanout design": float(VALUE["max fanout, every pin"]),
             f"max_delay -through {hdr_sleep}": VALUE["max delay through the header chain (g_hdr1/SLEEP)"] * period}
    for p in cg_phase:
        facts[f"false_path -hold -through {p}"] = True
    for p in inputs:
        facts[f"input_delay {p}"] = (CLOCK, io)
        facts[f"driving_cell {p}"] = (cell, pin)
    for p in outputs:
        facts[f"output_delay {p}"] = (CLOCK, io)
        facts[f"load {p}"] = VALUE["output load"]
    for p in retn_pins:
        facts[f"max_delay -to {p}"] = VALUE["max delay to each latch's RETN pin"] * period
    return facts


def _names(text):
    """Object names of a write_sdc object list: [get_ports {a}] [list [get_pins {b}] ...]."""
    return [n for a, b in re.findall(r"\[get_(?:ports|pins|cells|nets|clocks) (?:\{([^}]+)\}|([^\s\]]+))\]", text)
            for n in (a or b).split()]


def sides(options):
    """ " -max", " -rise -min" ...: the min/max and rise/fall options of a constraint, "" for both."""
    return "".join(f" {o}" for o in re.findall(r"-(?:min|max|rise|fall)\b", options.split("[")[0] + " "))


def applied(text):
    """{fact: value} of a write_sdc file. A constraint the table has no row for (a false path, a multicycle)
    is a fact of its own ("other: <line>"), so compare() names it."""
    facts = {}
    for line in re.sub(r"\\\n\s*", " ", text).splitlines():
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("current_design"):
            continue
        cmd, rest = line.split(None, 1) if " " in line else (line, "")
        if cmd == "create_clock":
            m = re.search(r"-name (\S+) -period ([\d.]+)", rest)
            facts[f"clock {m.group(1)} period"] = float(m.group(2))
            facts[f"clock {m.group(1)} port"] = " ".join(_names(rest))
        elif cmd == "set_clock_uncertainty":
            m = re.search(r"(-setup |-hold )?([\d.]+) (\S+)$", rest)
            for side in [m.group(1).strip()[1:]] if m.group(1) else ["setup", "hold"]:
                facts[f"clock {m.group(3).strip('{}')} uncertainty {side}"] = float(m.group(2))
        elif cmd == "set_propagated_clock":
            for c in _names(rest):
                facts[f"clock {c} propagated"] = True
        elif cmd in ("set_input_delay", "set_output_delay"):
            m = re.match(r"([\d.]+) -clock \[get_clocks \{(\S+)\}\] (?:-add_delay )?(.*)$", rest)
            if not m:
                facts[f"other: {line}"] = True
                continue
            for p in _names(m.group(3)):
                facts[f"{cmd[4:]}{sides(m.group(3))} {p}"] = (m.group(2), float(m.group(1)))
        elif cmd == "set_load":
            m = re.search(r"-pin_load ([\d.]+) (.*)$", rest)
            for p in _names(m.group(2)):
                facts[f"load{sides(rest)} {p}"] = float(m.group(1))
        elif cmd == "set_driving_cell":
            m = re.match(r"(?:-(?:min|max|rise|fall) )*-lib_cell (\S+) -pin \{(\S+)\}", rest)
            for p in _names(rest):
                facts[f"driving_cell{sides(rest)} {p}"] = (m.group(1), m.group(2))
        elif cmd == "set_timing_derate":
            opts = " ".join(sorted(re.findall(r"-\w+", rest)))
            facts[f"derate {opts}"] = float(rest.split()[-1])
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            if "[current_design]" not in rest:      # on some pins or ports only
                facts[f"other: {line}"] = True
                continue
            facts[f"{cmd[4:]} design"] = float(rest.split()[0])
        elif cmd in ("set_max_delay", "set_min_delay", "set_false_path"):
            value = True if cmd == "set_false_path" else float(rest.split()[-1])
            if cmd == "set_false_path":
                cmd = "set_false_path" + "".join(f" {o}" for o in ("-setup", "-hold") if re.search(o + r"\b", rest))
            for kind in ("-through", "-to", "-from"):
                m = re.search(kind + r" (\[list .*?\]\]|\[get_\w+ [^\]]*\])", rest)
                if m:
                    for p in _names(m.group(1)):
                        facts[f"{cmd[4:]} {kind} {p}"] = value
        else:
            facts[f"other: {line}"] = True
    return facts


def compare(facts, want):
    """One line per difference between applied `facts` and the table's `want`; [] when they agree."""
    out = []
    for k in sorted(set(facts) | set(want)):
        a, w = facts.get(k), want.get(k)
        if a != w:
            out.append(f"{k}: applied {a if k in facts else 'nothing'}, the table says {w if k in want else 'nothing'}")
    return out


def markdown():
    """The table as report/block.md gives it."""
    lines = ["| condition | value | source |", "|---|---|---|"]
    lines += [f"| {r.what} | {r.value} {r.unit} | {r.source} |".replace("  |", " |") for r in ROWS]
    lines.append(f"| RC of each corner | " + ", ".join(f"{k}: {v}" for k, v in RC.items()) + f" | {RC_SOURCE} |")
    return "\n".join(lines)
