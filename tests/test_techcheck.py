"""msr.tech.techcheck and msr.tech.deck_rules: the tech file against the kit's DRC deck."""
import json
import re
import subprocess
import sys

import pytest

from msr.common import BUILD, ROOT, BuildError
from msr.tech.deck_rules import DECK_JSON, key_to_name, load_deck, name_to_key, read_values
from msr.tech import techcheck

TECH = ROOT / "tech" / "sg13g2_lclayout.py"
OUT = BUILD / "tests" / "techcheck"


def run_check(tmp, *args):
    tmp.mkdir(parents=True, exist_ok=True)
    report = tmp / "tech_check.md"
    p = subprocess.run([sys.executable, "-m", "msr.tech.techcheck", "--report", str(report), *args],
                       cwd=ROOT, capture_output=True, text=True)
    return p, report


def rows_of(report):
    """{(what, rule): verdict} from the Markdown table."""
    out = {}
    for ln in report.read_text().splitlines():
        m = re.match(r"\| `([^`]*)` \| ([^|]*) \| ([^|]*) \| ([^|]*) \| ([^|]*) \|", ln)
        if m:
            out[(m.group(1), m.group(2).strip())] = (m.group(3).strip(), m.group(4).strip(), m.group(5).strip())
    return out


def damaged(name, old, new):
    OUT.mkdir(parents=True, exist_ok=True)
    text = TECH.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once in the tech file"
    p = OUT / f"{name}.py"
    p.write_text(text.replace(old, new))
    return p


# ---- the deck reader ------------------------------------------------------------------------------

def test_deck_values_are_the_json_values():
    raw = json.loads(DECK_JSON.read_text())["drc_rules"]
    deck = load_deck()
    for key in ("Cnt_a", "Cnt_f", "Gat_a", "Gat_b", "M1_b", "V1_a", "V1_b", "Mn_b", "NW_b1", "NW_e"):
        assert deck.value(key) == pytest.approx(float(raw[key]))
        assert deck.value(key_to_name(key, deck.descriptions)) == pytest.approx(float(raw[key]))
    assert deck.value("Cnt.f") == pytest.approx(0.11)
    assert deck.value("NW.b1") == pytest.approx(1.80)


def test_names_map_both_ways_and_descriptions_come_from_drc_files():
    deck = load_deck()
    assert name_to_key("Cnt.f") == "Cnt_f" and key_to_name("Cnt_f") == "Cnt.f"
    assert deck.name("NW_f1_digibnd") == "NW.f1.digibnd"
    assert "Cont width" in deck.description("Cnt_a")           # comment form in 5_14_cont.drc
    assert "Activ space to GatPoly" in deck.description("Cnt.f")  # output form in sg13g2_maximal.drc
    assert deck.exact("Cnt_a") and deck.exact("V1.a")
    assert not deck.exact("M1_b") and not deck.exact("Cnt_f")
    # Mn.c1 has no JSON key: its value is the number in the deck's own M2.c1 message
    assert deck.value_source("Mn_c1") == "drc text" and deck.value("Mn_c1") == pytest.approx(0.05)
    assert deck.value_source("M1_b") == "json"
    with pytest.raises(BuildError, match="no rule Foo.z"):
        deck.value("Foo_z")


def test_missing_and_broken_deck_file_are_one_line_errors():
    OUT.mkdir(parents=True, exist_ok=True)
    missing = OUT / "no_such_deck.json"
    with pytest.raises(BuildError) as e:
        read_values(missing)
    assert str(missing) in str(e.value) and "\n" not in str(e.value)
    broken = OUT / "broken_deck.json"
    broken.write_text('{"drc_rules": {"Cnt_a": 0.16,')
    with pytest.raises(BuildError) as e:
        read_values(broken)
    assert "not valid JSON" in str(e.value) and "\n" not in str(e.value)


# ---- the command ----------------------------------------------------------------------------------

def test_committed_tech_file_passes():
    p, report = run_check(OUT / "good")
    assert p.returncode == 0, p.stdout + p.stderr
    rows = rows_of(report)
    for key, rule in [("RULES['Cnt_a']", "Cnt.a"), ("RULES['Gat_b']", "Gat.b"), ("RULES['M1_b']", "M1.b"),
                      ("RULES['V1_b']", "V1.b"), ("via_size[via1]", "V1.a"),
                      ("min_spacing[metal1, metal1]", "M1.b"), ("min_spacing[poly, poly]", "Gat.b"),
                      ("via_size[ndiff_contact]", "Cnt.a"), ("min_area[metal2]", "Mn.d"),
                      ("gate_length", "Gat.a")]:
        assert rows[(key, rule)][2] == "ok", (key, rows.get((key, rule)))
    assert rows[("min_spacing[metal1, metal1]", "M1.b")][:2] == ("180 nm", "180 nm")
    assert rows[("min_area[metal1]", "M1.d")][:2] == ("90000 nm2", "90000 nm2")
    assert rows[("via_size[via1]", "V1.a")][:2] == ("190 nm", "190 nm")
    # the plain 0 NWell-PWell spacing is listed, not checked
    assert rows[("min_spacing[nwell, pwell]", "-")][2] == "no rule"
    # the derived contacted gate pitch from the deck: 0.13 + 2*0.11 + 0.16 = 0.51 um
    pitch = rows[("unit_cell_width (contacted gate pitch)", "Gat.a + 2 Cnt.f + Cnt.a")]
    assert pitch[0] == "510 nm" and pitch[2] == "ok"
    assert not [r for r, v in rows.items() if v[2] not in ("ok", "no rule")]


def test_lowered_spacing_is_below_rule():
    bad = damaged("m1b_low", "'M1_b': 0.18,", "'M1_b': 0.17,")
    p, report = run_check(OUT / "m1b_low", "--tech", str(bad))
    assert p.returncode == 1
    assert "FAIL M1.b: BELOW RULE" in p.stderr
    rows = rows_of(report)
    assert rows[("RULES['M1_b']", "M1.b")] == ("0.18", "0.17", "BELOW RULE")
    assert rows[("min_spacing[metal1, metal1]", "M1.b")] == ("180 nm", "170 nm", "BELOW RULE")
    assert rows[("minimum_notch[metal1]", "M1.b")][2] == "BELOW RULE"
    # nothing else is touched
    assert {v[2] for (k, r), v in rows.items() if r != "M1.b"} <= {"ok", "no rule"}


def test_negative_margin_is_caught():
    bad = damaged("neg_margin", "minimum_pin_width = r('M1_a')", "minimum_pin_width = r('M1_a', -0.01)")
    p, report = run_check(OUT / "neg_margin", "--tech", str(bad))
    assert p.returncode == 1
    rows = rows_of(report)
    deck, tech, verdict = rows[("minimum_pin_width", "M1.a")]
    assert tech == "150 nm" and verdict.startswith("NEGATIVE MARGIN") and "BELOW RULE" in verdict


def test_exact_size_rule_above_max_and_margin_below_rule():
    deck = load_deck()

    class Fake(int):
        pass

    def ruled(nm, rule, extra=0.0):
        v = Fake(nm)
        v.rule, v.extra_um, v.area = rule, extra, False
        return v

    assert techcheck.check_value("via_size[via1]", ruled(200, "V1_a"), deck).verdict == "ABOVE MAX"
    assert techcheck.check_value("via_size[via1]", ruled(190, "V1_a"), deck).verdict == "ok"
    # a declared +0.10 margin the value does not carry
    assert techcheck.check_value("wire_width[metal1]", ruled(250, "Cnt_a", 0.10), deck).verdict == "BELOW RULE"
    assert techcheck.check_value("x", ruled(100, "Nope_q"), deck).verdict == "NOT IN DECK"


def test_missing_deck_file_gives_one_line_error():
    missing = OUT / "missing" / "sg13g2_tech_default.json"
    p, report = run_check(OUT / "missing", "--deck", str(missing))
    assert p.returncode == 1
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and str(missing) in lines[0]
    assert "Traceback" not in p.stderr
    assert not report.exists()
