"""The one list of the figures the library does not yet meet.

    python -m msr.unmet          # prints the list (make test prints it at the end of every run)

A row per figure: an id, what is measured, the limit, the value last measured, where it is measured, and
the tests that check it. A test of an unmet figure is a strict xfail that reads its row (`xfail(id)`), so a
figure that becomes met fails the run (XPASS) until its row goes. Nothing else in tests/ or msr/ is skipped
or xfailed, and `make release` refuses while a row is here. The limits are the constants of the code that
measures the figure: a row quotes them, it never holds a second copy.
"""
import sys
from dataclasses import dataclass

from msr.benches import pulse_filter, strike
from msr.char import kit_validation
from msr.benches.power import SWITCH_W_PER_AREA_MIN
from msr.compare import C2Q_CORNERS, C2Q_MAX, LEAK_CORNER, LEAK_MAX
from msr.report import AREA_MAX, AREA_NET, PEERS


@dataclass(frozen=True)
class Row:
    id: str
    figure: str          # what is measured
    limit: str           # the limit, from the constant that the test asserts
    measured: str        # the value last measured, and when
    where: str           # the bench or step that measures it, and its report
    tests: tuple         # the tests that check it (pytest node ids, a parametrized test by its prefix)
    left_out: str = ""   # a cell the power-gated block leaves out while this row stands (msr/block/cells.py)

    def line(self):
        return (f"{self.id}: {self.figure}: limit {self.limit}; measured {self.measured} "
                f"[{self.where}; {', '.join(self.tests)}]")


def _area(cell):
    apart = " (the VDDAO island's PWell bands counted apart)" if cell in AREA_NET else ""
    return f"<= {AREA_MAX[cell]} x {PEERS[cell]}{apart}"


_PAIR_TEST = "tests/test_strikes.py::test_ring_pair_recovers"
_C2Q = f"<= {C2Q_MAX} x sg13g2_dfrbp_1 from the same bench at {' and '.join(C2Q_CORNERS)}"

ROWS = (
    Row("ced_pair_I2_I6", f"msr_cedlhq_1 ring pair I2/I6 struck at {strike.PAIR_MIN_FC} fC per node recovers "
        "(hold and retention, D = 0 and 1)", f"recovers at >= {strike.PAIR_MIN_FC} fC",
        "not recovered, D = 0 and 1, hold and retention (ss 1.08 V 150 C, extracted netlist, 2026-12-16)",
        "msr.benches.strike on the extracted netlist, report/strikes.md", (f"{_PAIR_TEST}[I2/I6-",)),
    Row("ced_pair_I5_I6", f"msr_cedlhq_1 ring pair I5/I6 struck at {strike.PAIR_MIN_FC} fC per node recovers "
        "(hold and retention, D = 0 and 1)", f"recovers at >= {strike.PAIR_MIN_FC} fC",
        "not recovered with D = 0, hold and retention (ss 1.08 V 150 C, extracted netlist, 2026-12-17: since the "
        "pin escape windows of issue 15, I6 carries 14.3 fF against 7.2 fF)",
        "msr.benches.strike on the extracted netlist, report/strikes.md", (f"{_PAIR_TEST}[I5/I6-",)),
    Row("ced_pair_I6_I7", f"msr_cedlhq_1 ring pair I6/I7 struck at {strike.PAIR_MIN_FC} fC per node recovers "
        "(hold and retention, D = 0 and 1)", f"recovers at >= {strike.PAIR_MIN_FC} fC",
        "not recovered, D = 0 and 1, hold and retention (ss 1.08 V 150 C, extracted netlist, 2026-12-17: since the "
        "pin escape windows of issue 15)",
        "msr.benches.strike on the extracted netlist, report/strikes.md", (f"{_PAIR_TEST}[I6/I7-",)),
    Row("ced_pair_I4_I8", f"msr_cedlhq_1 ring pair I4/I8 struck at {strike.PAIR_MIN_FC} fC per node recovers "
        "(hold and retention, D = 0 and 1)", f"recovers at >= {strike.PAIR_MIN_FC} fC",
        "not recovered, D = 0 and 1, hold and retention (ss 1.08 V 150 C, extracted netlist, 2026-12-16)",
        "msr.benches.strike on the extracted netlist, report/strikes.md", (f"{_PAIR_TEST}[I4/I8-",)),
    Row("ced_pairs_aim", f"every msr_cedlhq_1 ring pair and ring-node/Q pair struck at {strike.PAIR_AIM_FC} fC per "
        "node recovers (the aim), hold and retention, D = 0 and 1",
        f"all {len(strike.LATCHES['msr_cedlhq_1'].pairs)} pairs recover at {strike.PAIR_AIM_FC} fC",
        "32 of 36 recover at 75 fC (ss 1.08 V 150 C); I2/I6, I4/I8, I5/I6, I6/I7 do not (2026-12-17, after issue 15's "
        "pin escape windows; I3/I7 recovers since)",
        "msr.benches.strike on the extracted netlist, report/strikes.md",
        ("tests/test_strikes.py::test_ring_pairs_recover_at_the_aim",)),
    Row("ced_spfa", "msr_cedlhq_1 SPFA: widest D pulse that does not reach Q over the D-to-Q delay, both "
        "polarities", f">= {pulse_filter.SPFA_TARGET:.1%} (the paper's)",
        "62.7 % at tt 1.20 V 25 C: 311 ps / 496 ps (2026-12-17, after issue 15's pin escape windows; before: 62.0 .. "
        "63.2 % over the strike corners, tt 277 / 447 ps)",
        "msr.benches.pulse_filter on the extracted netlist, report/strikes.md",
        ("tests/test_strikes.py::test_c_element_latch_spfa",)),
    Row("area_bdfrbp", "msr_bdfrbp_1 area (LEF SIZE) over sg13g2_dfrbp_1's", _area("msr_bdfrbp_1"),
        "186.88 um2 = 3.55 x", "cells/msr_bdfrbp_1/msr_bdfrbp_1.lef, report/comparison.md",
        ("tests/test_targets.py::test_area_against_the_kit_peer[msr_bdfrbp_1]",)),
    Row("area_ldfrbp", "msr_ldfrbp_1 area (LEF SIZE) over sg13g2_dfrbp_1's", _area("msr_ldfrbp_1"),
        "154.22 um2 = 2.93 x", "cells/msr_ldfrbp_1/msr_ldfrbp_1.lef, report/comparison.md",
        ("tests/test_targets.py::test_area_against_the_kit_peer[msr_ldfrbp_1]",)),
    Row("area_cedlhq", "msr_cedlhq_1 area (LEF SIZE) over sg13g2_dlhq_1's", _area("msr_cedlhq_1"),
        "163.30 um2 = 5.29 x", "cells/msr_cedlhq_1/msr_cedlhq_1.lef, report/comparison.md",
        ("tests/test_targets.py::test_area_against_the_kit_peer[msr_cedlhq_1]",)),
    Row("area_aobuf", "msr_aobuf_1 area (LEF SIZE) over sg13g2_buf_1's", _area("msr_aobuf_1"),
        "1.81 x without the island cost (29.03 um2 with it)", "cells/msr_aobuf_1/msr_aobuf_1.lef, report/signoff.md",
        ("tests/test_targets.py::test_area_against_the_kit_peer[msr_aobuf_1]",)),
    Row("area_isolo", "msr_isolo_1 area (LEF SIZE) over sg13g2_and2_1's", _area("msr_isolo_1"),
        "2.25 x without the island cost (36.29 um2 with it)", "cells/msr_isolo_1/msr_isolo_1.lef, report/signoff.md",
        ("tests/test_targets.py::test_area_against_the_kit_peer[msr_isolo_1]",)),
    Row("c2q_bdfrbp", "msr_bdfrbp_1 clock-to-Q over sg13g2_dfrbp_1's", _C2Q,
        "1.49 x at tt 25 C (289 ps / 194 ps), 1.53 x at ss 125 C (456 / 298 ps) (2026-12-16)", "msr.benches.retention.normal, report/comparison.md",
        ("tests/test_retention.py::test_clock_to_q_against_dfrbp[msr_bdfrbp_1]",)),
    Row("c2q_ldfrbp", "msr_ldfrbp_1 clock-to-Q over sg13g2_dfrbp_1's", _C2Q,
        "1.67 x at tt 25 C (323 ps / 194 ps), 1.73 x at ss 125 C (516 / 298 ps) (2026-12-16)", "msr.benches.retention.normal, report/comparison.md",
        ("tests/test_retention.py::test_clock_to_q_against_dfrbp[msr_ldfrbp_1]",)),
    Row("leak_ldfrbp", f"msr_ldfrbp_1 VDDAO leakage with VDD off over sg13g2_dfrbp_1's whole leakage, {LEAK_CORNER}",
        f"<= {LEAK_MAX:.0%} from the same cycle bench", "1323 pW / 2618 pW = 51 % (msr_bdfrbp_1: 420 pW, 16 %; 2026-12-16)",
        "msr.benches.retention.cycle, report/comparison.md",
        ("tests/test_retention.py::test_vddao_leakage_off_against_dfrbp[msr_ldfrbp_1]",)),
    Row("hdr4_width_per_area", "msr_hdr_4 switch width (schematic) per cell area (LEF SIZE)",
        f">= {SWITCH_W_PER_AREA_MIN} um/um2", "9.28 um / 83.46 um2 = 0.111 um/um2",
        "cells/msr_hdr_4/msr_hdr_4.spice and .lef, report/power_benches.md",
        ("tests/test_targets.py::test_header_switch_width_per_area",)),
    Row("kitval_missing_entries", "timing tables of the kit's typ Liberty (sg13g2_inv_1, nand2_1, dfrbp_1) that the "
        "characteriser run on their schematics does not produce", "none",
        "2 of dfrbp_1: RESET_B recovery and removal against CLK (the kit description asks for none; 2026-12-18, "
        "after issue 29 typed Q_N's RESET_B arc preset and added min_pulse_width)",
        "msr.char.kit_validation, report/kit_validation.md",
        ("tests/test_kit_validation.py::test_every_kit_entry_is_compared",)),
    Row("liberty_sequential_regen", "entries of the sequential cells' committed Liberty (msr_bdfrbp_1, msr_ldfrbp_1, "
        "msr_cedlhq_1, msr_dicedlhq_1, every corner) that CI regenerates and compares",
        "all of them (the small cells': all, every corner)",
        "517 of 38619 (1.3 %): typ 25 C only, the fastest slew row of each table and of each clock pin's internal "
        "power, the fastest-slew point of each constraint and pulse width, no leakage, every word of each cell "
        "(tables about 600 s per cell and corner; make liberty regenerates all; 2026-12-18)",
        "msr.char.sample, tests/test_liberty.py", ("tests/test_liberty.py::test_every_sequential_entry_regenerated_in_ci",)),
    Row("race_ldfrbp", "a flop's Q through a CLK fall with D != Q at the Liberty's max_transition on CLK "
        "(2.5074 ns, 20-80 %), every Liberty corner", "Q within 10 % of VDD of its value",
        "msr_ldfrbp_1 at fast_1p32V_m40C: Q follows D during the fall (its slave closes after its master opens; "
        "held at 1.263 ns; every other corner and msr_bdfrbp_1 hold; 2026-12-18)",
        "tests/test_liberty_entries.py (a fresh deck per corner)",
        ("tests/test_liberty_entries.py::test_q_held_through_the_slowest_clock_fall[msr_ldfrbp_1-fast_1p32V_m40C]",)),
    Row("kitval_setup_hold", "the characteriser's setup/hold on sg13g2_dfrbp_1's schematic against the kit's typ "
        "Liberty, |ours - kit| over every entry",
        f"median <= {kit_validation.SETUP_HOLD_TARGET[0].hi} ps, worst <= {kit_validation.SETUP_HOLD_TARGET[1].hi} ps",
        "median 8 ps, worst 98 ps (hold, D fall, 2.5 ns data / 18.6 ps clock)",
        "msr.char.kit_validation, report/kit_validation.md",
        ("tests/test_kit_validation.py::test_setup_hold_within_target",)),
)

BY_ID = {r.id: r for r in ROWS}
assert len(BY_ID) == len(ROWS), "two rows with one id"


def row(id):
    return BY_ID[id]


def xfail(id):
    """The mark of a test of an unmet figure: strict, so that the run fails once the figure is met."""
    import pytest
    return pytest.mark.xfail(strict=True, reason=f"unmet {id} (msr/unmet.py): limit {row(id).limit}")


def marks_of(items):
    """{node id: [row ids its unmet marks read]} of collected pytest items."""
    return {it.nodeid: [m.kwargs["reason"].split()[1] for m in it.iter_markers("xfail")
                        if m.kwargs.get("reason", "").startswith("unmet ")] for it in items}


def problems(marks, rows=ROWS):
    """What ties the list to the tests, one line per defect. `marks`: {test node id: [row ids its unmet
    marks read]} of the collected suite. Every row is read by a test that its `tests` names, and every
    test that reads a row is named there."""
    out = []
    for r in rows:
        readers = [n for n, ids in marks.items() if r.id in ids]
        if not readers:
            out.append(f"{r.id}: no test reads the row")
        for pre in r.tests:
            if not any(n.startswith(pre) for n in readers):
                out.append(f"{r.id}: {pre} does not read the row")
        out += [f"{r.id}: {n} reads the row and is not in its tests" for n in readers
                if not any(n.startswith(pre) for pre in r.tests)]
    known = {r.id for r in rows}
    out += [f"{n}: reads {i}, which is no row" for n, ids in marks.items() for i in ids if i not in known]
    return out


# The words that mark a skipped or expected-to-fail test; outside this mechanism they may not stand in msr/ or tests/.
# As whole words: an identifier that holds one (ORFS's SKIP_PIN_SWAP, flow/msr.mk) is no skip.
SKIP_WORDS = r"\b(skip|skipif|skipped|skipping|xfail|xfailed|importorskip)\b"
MECHANISM = ("msr/unmet.py", "tests/test_unmet.py", "tests/cases/unmet_plain_skip.py")


def scan(root, files):
    """Lines of `files` (paths relative to root) that say skip or xfail other than through this list's mark
    (the files of MECHANISM are this list's own: the caller leaves them out)."""
    import re
    out = []
    for f in files:
        for k, line in enumerate((root / f).read_text().splitlines(), 1):
            if re.search(SKIP_WORDS, line, re.I) and not re.search(r"\bunmet\.xfail\(", line):
                out.append(f"{f}:{k}: {line.strip()}")
    return out


def summary(rows=ROWS):
    """The list as printed at the end of make test and by make release."""
    head = f"Unmet figures (msr/unmet.py): {len(rows)}"
    return "\n".join([head] + [f"  {k}. {r.line()}" for k, r in enumerate(rows, 1)])


def main():
    print(summary())
    sys.exit(0)


if __name__ == "__main__":
    main()
