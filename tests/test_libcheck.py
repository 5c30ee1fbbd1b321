"""The Liberty's functions and timing arcs against the extracted cells, simulated (msr.char.libcheck, issue 29).

Each cell's walk is simulated once per corner of libcheck.CORNERS and kept in build/libcheck/ (msr.common.once:
remade when the extracted netlist or the cell's description is newer); every check below is a pure function of a
Liberty text and that record, so the damaged copies are checked without simulating again. The committed lib/
must pass; a damaged copy must give a problem that names the damaged entry, one the committed text does not
give; the interpreter's semantics are pinned on a hand-written library."""
import re

import pytest

from msr.char import libcheck
from msr.common import BuildError, cell_names
from msr.corners import LIB_CORNERS, TYP

CELLS = cell_names()


def committed(corner):
    path = libcheck.lib_path(corner)
    return path, path.read_text()


@pytest.mark.parametrize("corner", libcheck.CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_committed_lib_matches_the_cell(cell, corner):
    path, text = committed(corner)
    problems, n = libcheck.check(text, libcheck.record(cell, corner), path)
    assert not problems, f"{len(problems)} problems:\n" + "\n".join(problems)
    assert n["compared"] > 0 and n["claimed"] > 0


def test_function_and_arc_text_same_in_every_corner():
    """Only the simulated corners are checked against the cell: the other files must say the same (pins,
    functions, state groups, statetables, retention pins, each timing group's pin, type, sense and tables)."""
    ref = libcheck.parse_library(committed(TYP)[1], committed(TYP)[0])
    for corner in LIB_CORNERS:
        path, text = committed(corner)
        lib = libcheck.parse_library(text, path)
        assert sorted(lib) == sorted(ref), f"{path}: cells {sorted(lib)}, {TYP} has {sorted(ref)}"
        for c in ref:
            diff = sorted(set(lib[c].summary()) ^ set(ref[c].summary()))
            assert lib[c].summary() == ref[c].summary(), f"{path}: {c} differs from {TYP}: {diff[:2]}"


# ---------------------------------------------------------------- damaged copies

def region(text, cell, anchors):
    """(start, end) of the group entered through `anchors` (each found after the one before) inside the cell's
    group: from the last anchor to the group's closing brace (the anchor opens a group: the first brace at its
    indentation or less; an attribute: the first brace indented less than it)."""
    start = text.index(f"  cell ({cell}) {{")
    stop = text.find("\n  cell (", start + 1)
    stop = len(text) if stop < 0 else stop
    for a in anchors:
        start = text.index(a, start, stop)
    line = text[text.rindex("\n", 0, start) + 1:text.index("\n", start)]
    limit = len(line) - len(line.lstrip()) + line.rstrip().endswith("{")
    closing = re.compile(r"\n( *)\}")
    m = closing.search(text, start)
    while len(m.group(1)) >= limit:
        m = closing.search(text, m.end())
    return start, m.start()


def damaged(text, cell, anchors, pattern, new):
    """The text with the first match of `pattern` in the group of `anchors` replaced by `new`."""
    a, b = region(text, cell, anchors)
    part, n = re.subn(pattern, new, text[a:b], count=1)
    assert n == 1, f"{cell} {anchors}: no `{pattern}` to damage"
    return text[:a] + part + text[b:]


def timing(pin, related):
    return [f"pin ({pin}) {{", f'related_pin : "{related}";']


DAMAGE = [   # (id, cell, anchors, pattern, replacement, text a problem must contain)
    ("ff_next_state", "msr_bdfrbp_1", ["ff (IQ,IQN) {"], r'next_state : "D";', 'next_state : "!D";',
     'next_state "!D"'),
    ("ff_clear", "msr_ldfrbp_1", ["ff (IQ,IQN) {"], r'clear : "!RESET_B&RETN";', 'clear : "RESET_B&RETN";',
     'clear "RESET_B&RETN"'),
    ("balloon_enable", "msr_bdfrbp_1", ["latch (IQB,IQBN) {"], r'enable : "SAVE";', 'enable : "!SAVE";',
     'enable "!SAVE"'),
    ("balloon_data_in", "msr_bdfrbp_1", ["latch (IQB,IQBN) {"], r'data_in : "IQ";', 'data_in : "IQN";',
     'data_in "IQN"'),
    ("latch_enable", "msr_cedlhq_1", ["latch (IQ,IQN) {"], r'enable : "GATE&RETN";', 'enable : "!GATE&RETN";',
     'enable "!GATE&RETN"'),
    ("latch_data_in", "msr_cedlhq_1", ["latch (IQ,IQN) {"], r'data_in : "D";', 'data_in : "!D";', 'data_in "!D"'),
    ("dice_enable", "msr_dicedlhq_1", ["latch (IQ,IQN) {"], r'enable : "GATE&RETN";', 'enable : "!GATE&RETN";',
     'enable "!GATE&RETN"'),
    ("dice_data_in", "msr_dicedlhq_1", ["latch (IQ,IQN) {"], r'data_in : "D";', 'data_in : "!D";', 'data_in "!D"'),
    ("function_inverted", "msr_stinv_1", ["pin (Y) {"], r'function : "!A";', 'function : "A";', 'function "A"'),
    ("statetable_row", "msr_cel2_1", ['statetable ("A B", "IY") {'], r"H H : - : L", "H H : - : H",
     'row "H H : - : H"'),
    *[(f"clear_sense_{c[4:-2]}", c, timing("Q", "RESET_B"), r"timing_sense : positive_unate;",
       "timing_sense : negative_unate;",
       'timing (related_pin "RESET_B", timing_type clear, timing_sense negative_unate, cell_fall) claims RESET_B '
       'rise -> Q fall, never seen') for c in ("msr_bdfrbp_1", "msr_ldfrbp_1")],
    ("clock_edge", "msr_bdfrbp_1", timing("Q", "CLK"), r"timing_type : rising_edge;", "timing_type : falling_edge;",
     'timing (related_pin "CLK", timing_type falling_edge, timing_sense non_unate, cell_rise/cell_fall) claims CLK '
     'fall -> Q rise, never seen'),
    ("combinational_sense", "msr_isolo_1", timing("X", "ISO"), r"timing_sense : negative_unate;",
     "timing_sense : positive_unate;",
     'timing (related_pin "ISO", timing_type combinational, timing_sense positive_unate, cell_rise/cell_fall) '
     'claims ISO rise -> X rise, never seen'),
    # issue 29's committed fault: Q_N rises when RESET_B falls, a preset by the Liberty definition (the kit's
    # sg13g2_dfrbp_1); typed clear, the group stands for no edge and the cell's edge has no arc
    ("qn_reset_typed_clear", "msr_bdfrbp_1", timing("Q_N", "RESET_B"), r"timing_type : (?:preset|clear);",
     "timing_type : clear;",
     'timing (related_pin "RESET_B", timing_type clear, timing_sense negative_unate, cell_rise) stands for no edge'),
]


@pytest.mark.parametrize("corner", libcheck.CORNERS)
@pytest.mark.parametrize("case", DAMAGE, ids=[d[0] for d in DAMAGE])
def test_damaged_copy_caught(case, corner):
    _, cell, anchors, pattern, new, named = case
    path, text = committed(corner)
    rec = libcheck.record(cell, corner)
    bad, _ = libcheck.check(damaged(text, cell, anchors, pattern, new), rec, f"damaged copy of {path}")
    assert any(named in p for p in bad), f"no problem names `{named}`:\n" + "\n".join(bad)
    good, _ = libcheck.check(text, rec, path)
    assert not any(named in p for p in good), "the committed text gives the same problem:\n" + "\n".join(good)


# ---------------------------------------------------------------- the interpreter and the checks, pinned

TINY = r"""
library (tiny) {
  cell (t_ret) {
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (Q_N) { direction : "output"; function : "IQN"; }
    pin (CLK) { direction : "input"; clock : true; }
    pin (D) { direction : "input"; }
    pin (RESET_B) { direction : "input"; }
    pin (RESTORE) { direction : "input"; retention_pin (restore, "0"); }
    pin (SAVE) { direction : "input"; retention_pin (save, "0"); }
    ff (IQ,IQN) { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
    latch (IQB,IQBN) {
      enable : "SAVE";
      data_in : "IQ";
      retention_condition () { required_condition : "!SAVE&!RESTORE"; }
    }
  }
  cell (t_lat) {
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (G) { direction : "input"; }
    pin (D) { direction : "input"; }
    latch (IQ,IQN) { enable : "G"; data_in : "D"; }
  }
  cell (t_cel) {
    statetable ("A B", "IY") {
      table : "L L : - : H, \
        L H : - : N, \
        H L : - : N, \
        H H : - : L";
    }
    pin (Y) { direction : "output"; state_function : "IY"; three_state : "Z"; }
    pin (A) { direction : "input"; }
    pin (B) { direction : "input"; }
    pin (Z) { direction : "input"; }
  }
  cell (t_buf) {
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.1"); }
        cell_fall (scalar) { values ("0.1"); }
      }
    }
    pin (A) { direction : "input"; }
  }
}
"""


def outputs(cell, init, moves, out):
    lc = libcheck.parse_library(TINY, "tiny.lib")[cell]
    pred, _ = libcheck.interpret(lc, init, moves)
    return [p.get(out, (None,))[0] for p in pred]


def test_ff_clear_clock_and_balloon_restore():
    """The state is unknown until a clear or a clock edge; next_state is taken before the edge; the balloon latch
    follows IQ while SAVE; RESTORE copies it into IQ, except while the clear holds, and again when it lets go."""
    init = {"CLK": 0, "D": 1, "RESET_B": 1, "RESTORE": 0, "SAVE": 0}
    moves = ["D", "CLK", "D", "CLK", "SAVE", "SAVE", "CLK", "D", "CLK", "CLK",
             "RESTORE", "RESTORE", "RESET_B", "RESTORE", "RESET_B", "RESTORE"]
    #  k: 0  D=0  CLK^ D=1  CLKv SAVE^ SAVEv CLK^ D=0 CLKv CLK^ RESTORE^ RESTOREv RST=0 RESTORE^ RST=1 RESTOREv
    q = [None, None, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert outputs("t_ret", init, moves, "Q") == q
    assert outputs("t_ret", init, moves, "Q_N") == [None if v is None else 1 - v for v in q]
    # a saved 1 comes back: SAVE while Q=1, clock a 0 in, restore
    moves2 = ["CLK", "SAVE", "SAVE", "CLK", "D", "CLK", "CLK", "RESTORE", "RESET_B", "RESET_B", "RESTORE"]
    #   k:  1 CLK^ 2 SAVE^ 3 SAVEv 4 CLKv 5 D=0 6 CLK^ 7 CLKv 8 RESTORE^ 9 RST=0 10 RST=1 (still restoring) 11
    assert outputs("t_ret", init, moves2, "Q") == [None, 1, 1, 1, 1, 1, 0, 0, 1, 0, 1, 1]


def test_latch_transparent_then_holds():
    init = {"G": 0, "D": 0}
    assert outputs("t_lat", init, ["D", "G", "D", "G", "D"], "Q") == [None, None, 1, 0, 0, 0]


def test_statetable_holds_and_three_state_is_not_predicted():
    init = {"A": 0, "B": 0, "Z": 0}
    moves = ["A", "B", "A", "Z", "B", "A", "Z"]
    #   k:  0 LL 1 HL 2 HH 3 LH 4 Z 5 LL(Z) 6 HL(Z) 7 HL driven
    assert outputs("t_cel", init, moves, "Y") == [1, 1, 0, 0, None, None, None, 1]


def test_claims_by_the_liberty_definitions():
    T = libcheck.Timing
    both = ("rise", "fall")
    assert libcheck.claims(T("A", "combinational", "negative_unate", both)) == {("rise", "fall"), ("fall", "rise")}
    assert libcheck.claims(T("A", "combinational_rise", "non_unate", both)) == {("rise", "rise"), ("fall", "rise")}
    assert libcheck.claims(T("CLK", "rising_edge", "non_unate", both)) == {("rise", "rise"), ("rise", "fall")}
    assert libcheck.claims(T("CLK", "falling_edge", "non_unate", ("rise",))) == {("fall", "rise")}
    assert libcheck.claims(T("R", "clear", "positive_unate", ("fall",))) == {("fall", "fall")}
    assert libcheck.claims(T("R", "clear", "negative_unate", ("rise",))) == set()
    assert libcheck.claims(T("R", "preset", "negative_unate", ("rise",))) == {("fall", "rise")}
    assert libcheck.claims(T("R", "preset", "positive_unate", ("rise",))) == {("rise", "rise")}
    assert libcheck.claims(T("E", "three_state_enable", "negative_unate", ("rise",))) == {("fall", "rise")}


def buffer_record(levels):
    return {"cell": "t_buf", "steps": 4, "inputs": ["A"], "outputs": ["X"], "init": {"A": 0},
            "moves": ["A"] * 4, "levels": {"X": levels}, "volts": {"X": [1.2 * (v or 0) for v in levels]}}


def test_check_on_a_hand_made_record():
    """A buffer that follows A passes; one that inverts gives level and arc problems; the Liberty's sense flipped
    gives "claimed, never seen" and "shown, no arc"; an output never at a rail where predicted is a problem."""
    assert libcheck.check(TINY, buffer_record([0, 1, 0, 1, 0]), "tiny.lib") == (
        [], {"steps": 4, "compared": 5, "shown": 2, "claimed": 2})
    bad, _ = libcheck.check(TINY, buffer_record([1, 0, 1, 0, 1]), "tiny.lib")
    assert any(p.startswith("tiny.lib: t_buf: step 1 (A rise): X is 1 by the Liberty, 0 in the extracted cell")
               for p in bad), bad
    assert any("A rise -> X fall shown by the cell" in p for p in bad)
    flipped = TINY.replace("positive_unate", "negative_unate")
    bad, _ = libcheck.check(flipped, buffer_record([0, 1, 0, 1, 0]), "tiny.lib")
    assert any("timing_sense negative_unate, cell_rise/cell_fall) claims A rise -> X fall, never seen" in p
               for p in bad), bad
    assert any("A rise -> X rise shown by the cell (step 1, 2 times), no timing group of X claims it" in p
               for p in bad), bad
    bad, _ = libcheck.check(TINY, buffer_record([0, 1, None, 1, 0]), "tiny.lib")
    assert any("step 2 (A fall): X is 0 by the Liberty, at neither level" in p for p in bad), bad


def test_bad_liberty_is_one_line_error():
    text = TINY.replace('function : "A";', 'function : "A &";')
    with pytest.raises(BuildError) as e:
        libcheck.parse_library(text, "tiny.lib")
    assert str(e.value).startswith("tiny.lib: cell t_buf: pin X function") and "\n" not in str(e.value)
    text = TINY.replace("H H : - : L", "H H : - : Q")
    with pytest.raises(BuildError) as e:
        libcheck.parse_library(text, "tiny.lib")
    assert str(e.value).startswith("tiny.lib: cell t_cel: statetable row `H H : - : Q`") and "\n" not in str(e.value)


def test_retention_operation_counts_for_levels_not_arcs():
    """t_buf with a restore pin R: steps from a state with R off its disable value (R=1) claim and show no arc, but the Liberty's
    levels are still checked there: an X that follows A in retention passes; one that inverts A there gives a
    level problem and no arc problem."""
    last = '    pin (A) { direction : "input"; }\n  }\n}\n'
    text = TINY.replace(last, '    pin (A) { direction : "input"; }\n    pin (R) { direction : "input"; '
                              'retention_pin (restore, "0"); }\n  }\n}\n')
    assert text != TINY

    def rec(levels):
        return {"cell": "t_buf", "steps": 6, "inputs": ["A", "R"], "outputs": ["X"], "init": {"A": 0, "R": 0},
                "moves": ["R", "A", "A", "R", "A", "A"], "levels": {"X": levels},
                "volts": {"X": [1.2 * (v or 0) for v in levels]}}
    assert libcheck.check(text, rec([0, 0, 1, 0, 0, 1, 0]), "tiny.lib")[0] == []
    bad, _ = libcheck.check(text, rec([0, 0, 0, 1, 0, 1, 0]), "tiny.lib")
    assert bad and all("by the Liberty" in p for p in bad), bad


def test_levels_just_past_the_cmos_thresholds():
    """A sample is read 0 up to VIL_FRAC of VDD and 1 from VIH_FRAC, neither a hair past either (or between)."""
    vdd, eps = 1.2, 1e-4
    assert libcheck._level(libcheck.VIL_FRAC * vdd - eps, vdd) == 0
    assert libcheck._level(libcheck.VIL_FRAC * vdd + eps, vdd) is None
    assert libcheck._level(libcheck.VIH_FRAC * vdd + eps, vdd) == 1
    assert libcheck._level(libcheck.VIH_FRAC * vdd - eps, vdd) is None
    assert libcheck._level(1.37, vdd) == 1 and libcheck._level(-0.05, vdd) == 0
