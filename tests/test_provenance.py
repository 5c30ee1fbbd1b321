"""Every committed document is what its command makes from the committed sources (issue 27, msr.provenance).

Each Markdown file under report/, docs/, cells/<cell>/, block/ and flow/ is a row of msr.provenance.DOCS; a made report
carries the stamp its command wrote (the digests of its text and of every input it was made from), a note
the stamp of its last reading against the files it names. Asserted here: every committed document matches
its stamp with the inputs as they are now. The planted cases go through the same check, on a copy of a
document and its inputs in a run folder: the issue's report/strikes.md (written before the latch's pin
windows), a changed layout or extraction, a changed bench, a changed constant, a figure edited by hand, a note
whose quoted report changed, a document no row names, a document without its stamp; and just inside: a
comment or docstring changed, which changes no figure. The datasheet quotes a cell's status from its
FINISHING.md alone: the schematic header that said `Layout: not closed yet` is refused."""
import json
import shutil

import pytest

from msr import provenance as pv
from msr.benches import strike_report
from msr.common import BUILD, ROOT, BuildError
from msr.views import datasheet as ds

CASES = ROOT / "tests" / "cases"
HEADER = "report/header_device.md"


@pytest.mark.parametrize("doc", [d for d in pv.documents() if not isinstance(pv.row(d), pv.Compared)])
def test_committed_document_matches_its_stamp(doc):
    assert pv.problems(doc, pv.load()) == []


def test_every_stamp_names_a_document():
    assert sorted(set(pv.load()) - set(pv.documents())) == []


def test_fast_reports_regenerate_to_the_committed_text():
    """The reports whose command takes seconds are remade here and compared whole: the header device study
    (12 ngspice runs) and the tech check."""
    from msr.benches import device
    from msr.corners import BENCH_CORNERS
    from msr.tech import techcheck
    assert device.report({c: device.measure(c) for c in BENCH_CORNERS}) == (ROOT / HEADER).read_text()
    text = techcheck.to_markdown(techcheck.check(str(techcheck.TECH), str(techcheck.DECK_JSON)), str(techcheck.TECH),
                                 str(techcheck.DECK_JSON))
    assert text == techcheck.REPORT.read_text()


def copy_of(name, docs):
    """A run folder holding `docs` and their inputs (kit files and tools stay where they are) and the
    committed stamps."""
    root = BUILD / "tests" / "provenance" / name
    shutil.rmtree(root, ignore_errors=True)
    for doc in docs:
        for n, p in {doc: ROOT / doc, **pv.input_files(doc)}.items():
            if not isinstance(p, tuple) and not n.startswith("kit:"):
                (root / n).parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(p, root / n)
    shutil.copyfile(pv.STAMPS, root / pv.STAMPS.relative_to(ROOT))
    return root


def found(root, doc):
    return pv.problems(doc, pv.load(root / pv.STAMPS.relative_to(ROOT)), root)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


STRIKES = "report/strikes.md"


def test_the_issues_stale_strike_report_is_caught():
    """The committed report/strikes.md of c7731e2 (last written at edfac15, before the latch's pin windows):
    its text is not the text the command stamped."""
    root = copy_of("stale_strikes", [STRIKES])
    assert found(root, STRIKES) == []
    shutil.copyfile(CASES / "strikes_edfac15.md", root / STRIKES)
    assert any("not the stamped text" in p for p in found(root, STRIKES)), found(root, STRIKES)


def test_a_changed_layout_or_extraction_stales_the_strike_report():
    """The issue's cause: the latch's layout changed after the report was made (here one byte of a
    coordinate in its GDS); and so does a change of the extraction that makes its netlist."""
    root = copy_of("layout_changed", [STRIKES])
    assert found(root, STRIKES) == []
    gds = root / "build" / "msr_cedlhq_1" / "msr_cedlhq_1.gds"
    data = bytearray(gds.read_bytes())
    data[-40] ^= 1
    gds.write_bytes(bytes(data))
    p = found(root, STRIKES)
    assert len(p) == 1 and "other inputs than now: build/msr_cedlhq_1/msr_cedlhq_1.gds changed since" in p[0] \
        and "make strikes" in p[0], p
    root = copy_of("extraction_changed", [STRIKES])
    edit(root / "msr/signoff/extract.py", "ext2spice", "ext2spice ")
    assert "other inputs than now: msr/signoff/extract.py changed since" in found(root, STRIKES)[0], found(root, STRIKES)



def test_a_changed_bench_or_constant_stales_its_report_and_a_comment_does_not():
    root = copy_of("bench_changed", [HEADER])
    assert found(root, HEADER) == []
    # just inside: comments and docstrings change no figure
    edit(root / "benches/header_device.sp", "\n", "\n* a comment added\n")
    edit(root / "msr/benches/device.py", '"""', '"""A docstring line added. ')
    edit(root / "msr/benches/device.py", "\ndef ", "\n# a comment added\ndef ")
    assert found(root, HEADER) == []
    # just past: one element of the bench, one value of the driver
    edit(root / "benches/header_device.sp", "\n.end", "\nRextra 0 0 1\n.end")
    assert [p for p in found(root, HEADER) if "benches/header_device.sp" in p], found(root, HEADER)
    root = copy_of("constant_changed", [HEADER])
    edit(root / "msr/corners.py", "HOT_C = 150", "HOT_C = 151")
    assert [p for p in found(root, HEADER) if "msr/corners.py" in p], found(root, HEADER)


def test_a_figure_edited_by_hand_is_caught():
    root = copy_of("hand_edit", [HEADER])
    text = (root / HEADER).read_text()
    row = next(l for l in text.splitlines() if l.startswith("| typ_1p20V_25C"))
    cells = row.split("|")
    cells[4] = f" {int(cells[4]) + 1} "
    edit(root / HEADER, row, "|".join(cells))
    assert [p for p in found(root, HEADER) if "not the stamped text" in p and "make power-benches" in p]


NOTE = "docs/temperature.md"


def test_a_note_whose_quoted_report_changed_is_caught():
    """docs/temperature.md quotes report/comparison.md: a figure changed there stales the note."""
    root = copy_of("note", [NOTE])
    assert found(root, NOTE) == []
    edit(root / "report/comparison.md", "| kept/kept |", "| LOST/kept |")
    p = found(root, NOTE)
    assert len(p) == 1 and "report/comparison.md" in p[0] and "--reviewed docs/temperature.md" in p[0], p


def test_a_note_names_its_inputs_by_path_and_by_module():
    got = pv.named_files("from msr.benches.strike.LATCHES (report/strikes.md, benches/strike.sp; not "
                         "libs.tech/klayout/tech/x.json, not report/none.md)")
    assert got == ["benches/strike.sp", "msr/benches/strike.py", "report/strikes.md"]


def test_a_document_without_row_or_stamp_is_caught():
    assert pv.row("report/new_figures.md") is None
    assert "not a row" in pv.problems("report/new_figures.md", {})[0]
    assert "no stamp" in pv.problems(HEADER, {})[0]


def test_a_bad_stamps_file_is_a_one_line_error(tmp_path):
    f = tmp_path / "provenance.json"
    f.write_text('{"report/x.md": ')
    with pytest.raises(BuildError, match=r"provenance.json: not JSON"):
        pv.load(f)
    f.write_text('{"report/x.md": {"text": "1"}}')
    with pytest.raises(BuildError, match=r"provenance.json: not a stamps file"):
        pv.load(f)


def test_parts_made_from_different_inputs_are_refused():
    assert pv.agree([{"a": "1", "b": "2"}, {"a": "1", "b": "2"}], "jobs") == {"a": "1", "b": "2"}
    with pytest.raises(BuildError, match="jobs: results made from different versions of b"):
        pv.agree([{"a": "1", "b": "2"}, {"a": "1", "b": "3"}], "jobs")
    with pytest.raises(BuildError, match="jobs: results made from different versions of b"):
        pv.agree([{"a": "1", "b": "2"}, {"a": "1"}], "jobs")


def test_strike_results_of_other_inputs_are_not_merged(tmp_path):
    old = {"inputs": {"x": "1"}, "sources": {"a": "extracted"}, "spacing": {}, "latched": [{"cell": "a"}],
           "qcrit": [], "pairs": [], "filter": []}
    new = {"sources": {"b": "extracted"}, "spacing": {}, "latched": [{"cell": "b"}], "qcrit": [], "pairs": [],
           "filter": []}
    f = tmp_path / "results.json"
    f.write_text(json.dumps(old))
    assert set(strike_report.merge(f, new, {"x": "1"})["sources"]) == {"a", "b"}
    assert set(strike_report.merge(f, new, {"x": "2"})["sources"]) == {"b"}


def test_datasheet_status_is_finishing_md_and_a_header_stating_one_is_refused():
    """The header of msr_cedlhq_1's schematic at c7731e2 said `Layout: not closed yet`."""
    assert ds.status("msr_cedlhq_1") == "library cell"
    assert "**Status:** library cell (FINISHING.md)." in (ROOT / "cells/msr_cedlhq_1/datasheet.md").read_text()
    with pytest.raises(BuildError, match=r"msr_cedlhq_1_status_header.spice: the header states a status"):
        ds.header_comment(CASES / "msr_cedlhq_1_status_header.spice", "*")
