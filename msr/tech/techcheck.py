"""Check the lclayout technology file against the kit's DRC deck.

    python -m msr.tech.techcheck [--tech PATH] [--report PATH] [--deck JSON]

(a) every entry of the tech file's RULES table against the deck's value of that rule;
(b) every lclayout parameter that carries a rule value (a Ruled int: value in nm, nm2 for areas,
    with the rule name and the margin added on purpose) against the DECK value plus that margin;
    the margin must be >= 0. Plain ints in rule parameters are listed as 'no rule';
(c) the derived contacted gate pitch: unit_cell_width >= Gat.a + 2 Cnt.f + Cnt.a (deck values).
Exit 1 when any value is below its rule, an exact-size rule (Cnt.a, V1.a: 'Min. and max.') differs,
a margin is negative, or a rule name is not in the deck. The table goes to report/tech_check.md.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from importlib.machinery import SourceFileLoader
from pathlib import Path
import types

from msr.common import ROOT, BuildError, write_atomic
from msr.tech.deck_rules import DECK_JSON, load_deck

TECH = ROOT / "tech" / "sg13g2_lclayout.py"
REPORT = ROOT / "report" / "tech_check.md"

# lclayout parameters that hold rule values: dicts (keyed by layer or layer pair) and scalars.
RULE_DICTS = ("min_spacing", "minimum_width", "minimum_enclosure", "minimum_notch", "min_area",
              "via_size", "wire_width", "wire_width_horizontal")
RULE_SCALARS = ("gate_length", "gate_length_nmos", "gate_length_pmos", "gate_extension",
                "minimum_gate_width_nfet", "minimum_gate_width_pfet", "minimum_pin_width")

OK, BELOW, ABOVE_MAX, NEG, UNKNOWN, NORULE, MISMATCH = (
    "ok", "BELOW RULE", "ABOVE MAX", "NEGATIVE MARGIN", "NOT IN DECK", "no rule", "COPY DIFFERS")
FAILING = {BELOW, ABOVE_MAX, NEG, UNKNOWN, MISMATCH}


@dataclass
class Row:
    what: str        # RULES[...] / lclayout parameter / derived quantity
    rule: str        # deck name, '' when none
    deck: str        # deck value (+ margin), as text
    tech: str        # tech value, as text
    verdict: str
    note: str = ""

    @property
    def failing(self):
        return any(self.verdict.startswith(f) for f in FAILING)


def load_tech(path):
    """Load the tech file the way lclayout does (lclayout.tech_util.load_tech_file)."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(path, "tech file not found")
    loader = SourceFileLoader("module_name", str(path))
    tech = types.ModuleType(loader.name)
    tech.__file__ = str(path)
    try:
        loader.exec_module(tech)
    except Exception as e:   # a tech file that does not load is one error line, not a traceback
        raise BuildError(path, f"does not load: {type(e).__name__}: {e}")
    return tech


def _fmt_um(v):
    return f"{v:.4f}".rstrip("0").rstrip(".")


def _label(name, key=None):
    if key is None:
        return name
    k = ", ".join(key) if isinstance(key, tuple) else str(key)
    return f"{name}[{k}]"


def check_rules_table(tech, deck):
    rows = []
    for key, val in getattr(tech, "RULES", {}).items():
        name = deck.name(key)
        if not deck.has(key):
            rows.append(Row(f"RULES['{key}']", name, "-", _fmt_um(val), UNKNOWN, "name not in the deck"))
            continue
        dv = deck.value(key)
        src = deck.value_source(key)
        note = "" if src == "json" else f"value from the deck's {src}"
        d_nm, t_nm = round(dv * 1e6), round(val * 1e6)   # compare on a 1e-6 um grid, no float noise
        if t_nm < d_nm:
            verdict = BELOW
        elif t_nm > d_nm and deck.exact(key):
            verdict = ABOVE_MAX
        else:
            verdict = OK
            if t_nm > d_nm:
                note = (note + "; " if note else "") + "stricter than the deck"
        rows.append(Row(f"RULES['{key}']", name, _fmt_um(dv), _fmt_um(val), verdict, note))
    return rows


def check_value(label, v, deck):
    """One lclayout value: a Ruled int against deck + margin, a plain int listed as 'no rule'."""
    rule = getattr(v, "rule", None)
    if rule is None:
        reason = ("0: lclayout imposes nothing here" if v == 0
                  else "plain number, not derived from a rule")
        return Row(label, "", "-", str(int(v)), NORULE, reason)
    area = bool(getattr(v, "area", False))
    extra = float(getattr(v, "extra_um", 0.0))
    unit, scale = ("nm2", 1e6) if area else ("nm", 1e3)
    name = deck.name(rule)
    if not deck.has(rule):
        return Row(label, name, "-", f"{int(v)} {unit}", UNKNOWN, "rule name not in the deck")
    base = round(deck.value(rule) * scale)
    need = round((deck.value(rule) + max(extra, 0.0)) * scale)
    margin = round(extra * scale)
    deck_txt = f"{base} {unit}" + (f" + {margin}" if margin else "")
    note = f"margin {extra:+g} um" if margin else ""
    if extra < 0:
        verdict = NEG + (" / " + BELOW if int(v) < base else "")
    elif int(v) < need:
        verdict = BELOW
    elif deck.exact(rule) and margin == 0 and int(v) != base:
        verdict = ABOVE_MAX
    else:
        verdict = OK
    return Row(label, name, deck_txt, f"{int(v)} {unit}", verdict, note)


def check_parameters(tech, deck):
    """Walk the lclayout parameters. A tech file may hand lclayout plain int copies and keep the Ruled
    originals in RULED_PARAMS (lclayout's SMT steps want plain ints): the originals are checked against
    the deck and the copies lclayout reads must equal them."""
    ruled = getattr(tech, "RULED_PARAMS", None) or {}
    rows, seen = [], {"RULED_PARAMS", "RULES"}
    names = list(RULE_DICTS) + list(RULE_SCALARS) + [n for n in ruled if n not in RULE_DICTS + RULE_SCALARS]
    src = _source_lines(tech)
    for pname in names:
        seen.add(pname)
        live = getattr(tech, pname, None)
        orig = ruled.get(pname, live)
        if isinstance(orig, dict):
            live = live if isinstance(live, dict) else {}
            for key in list(orig) + [k for k in live if k not in orig]:
                row = _check_pair(_label(pname, key), orig.get(key, live.get(key)), live.get(key), deck)
                if row.verdict == NORULE:
                    row.note = _comment_for(src, key) or row.note
                rows.append(row)
        elif isinstance(orig, int):
            rows.append(_check_pair(pname, orig, live, deck))
    # Any other parameter that carries a Ruled value (scalar, or inside a dict/list) is checked too.
    for pname in sorted(vars(tech)):
        if pname.startswith("_") or pname in seen:
            continue
        v = getattr(tech, pname)
        items = ([(None, v)] if isinstance(v, int) else list(v.items()) if isinstance(v, dict)
                 else list(enumerate(v)) if isinstance(v, (list, tuple)) else [])
        for key, x in items:
            if isinstance(x, int) and hasattr(x, "rule"):
                rows.append(check_value(_label(pname, key), x, deck))
    return rows


def _source_lines(tech):
    try:
        return Path(tech.__file__).read_text().splitlines()
    except (AttributeError, OSError):
        return []


def _comment_for(lines, key):
    """The tech file's own comment on the line that sets `key` (a layer or layer pair): the reason a
    plain number carries no rule."""
    names = key if isinstance(key, tuple) else (key,)
    pat = r"\(?\s*" + r"\s*,\s*".join(rf"l_{re.escape(n)}" for n in names) + r"\s*\)?\s*:"
    for ln in lines:
        if re.search(pat, ln) and "#" in ln:
            return ln.split("#", 1)[1].strip()
    return ""


def _check_pair(label, orig, live, deck):
    row = check_value(label, orig, deck)
    if not isinstance(live, int) or int(live) != int(orig):
        row.verdict = MISMATCH
        row.note = (row.note + "; " if row.note else "") + f"lclayout reads {live!r}, its rule value is {int(orig)}"
    return row


def check_gate_pitch(tech, deck):
    need = round((deck.value("Gat_a") + 2 * deck.value("Cnt_f") + deck.value("Cnt_a")) * 1e3)
    have = getattr(tech, "unit_cell_width", None)
    if not isinstance(have, int):
        return Row("unit_cell_width (contacted gate pitch)", "Gat.a + 2 Cnt.f + Cnt.a", f"{need} nm",
                   "-", BELOW, "tech file has no unit_cell_width")
    return Row("unit_cell_width (contacted gate pitch)", "Gat.a + 2 Cnt.f + Cnt.a", f"{need} nm",
               f"{int(have)} nm", OK if int(have) >= need else BELOW)


def check(tech_path=TECH, deck_json=DECK_JSON):
    deck = load_deck(deck_json)
    tech = load_tech(tech_path)
    return check_rules_table(tech, deck) + check_parameters(tech, deck) + [check_gate_pitch(tech, deck)]


def to_markdown(rows, tech_path, deck_json):
    def rel(p):
        p = Path(p).resolve()
        try:
            return str(p.relative_to(ROOT))
        except ValueError:
            return str(p)

    bad = [r for r in rows if r.failing]
    norule = [r for r in rows if r.verdict == NORULE]
    lines = [
        "# Tech check: lclayout technology file against the kit's DRC deck",
        "",
        f"Generated by `python -m msr.tech.techcheck` (`make tech-check`). Tech file `{rel(tech_path)}`; deck values "
        f"from `{Path(deck_json).name}` (\"drc_rules\"), rule descriptions from the deck's .drc files.",
        "RULES rows compare the tech file's table (um); parameter rows compare each lclayout value "
        "(nm, nm2 for areas) with the deck value of its rule plus its declared margin.",
        "",
        f"**{len(rows)} rows: {len(rows) - len(bad) - len(norule)} ok, {len(norule)} no rule, "
        f"{len(bad)} failing.**" + ("" if bad else " All rule-derived values meet the deck."),
        "",
        "| what | rule | deck | tech | verdict | note |",
        "|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append(f"| `{r.what}` | {r.rule or '-'} | {r.deck} | {r.tech} | {r.verdict} | {r.note} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tech", default=str(TECH))
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--deck", default=str(DECK_JSON), help="the deck's sg13g2_tech_default.json")
    a = ap.parse_args(argv)
    try:
        rows = check(a.tech, a.deck)
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    w = [max(len(getattr(r, f)) for r in rows) for f in ("what", "rule", "deck", "tech")]
    for r in rows:
        print(f"{r.what:<{w[0]}}  {r.rule:<{w[1]}}  {r.deck:>{w[2]}}  {r.tech:>{w[3]}}  {r.verdict}"
              + (f"  ({r.note})" if r.note else ""))
    text = to_markdown(rows, a.tech, a.deck)
    if (Path(a.report).resolve(), Path(a.tech).resolve(), Path(a.deck)) == (REPORT, TECH, Path(DECK_JSON)):
        from msr import provenance     # the committed report from the committed sources: stamped
        provenance.write(REPORT, text)
    else:
        write_atomic(a.report, text)
    bad = [r for r in rows if r.failing]
    print(f"tech-check: {len(rows)} rows, {len(bad)} failing; report {a.report}")
    for r in bad:
        print(f"FAIL {r.rule or r.what}: {r.verdict} ({r.what}: tech {r.tech}, deck {r.deck})", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
