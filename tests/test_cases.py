"""Every committed test input has its origin: each file of tests/cases/ (ours) and tests/fixtures/ (from
elsewhere) has its row in the folder's README.md, and each row names a file that is there and a test that
reads it. A README that misses a file, or names one that is gone, is caught by the same check."""
import re
from pathlib import Path

import pytest

from msr.common import ROOT

FOLDERS = ("tests/cases", "tests/fixtures")


def rows(readme):
    """{file: (origin, test)} from a README's table."""
    out = {}
    for line in readme.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == 3 and cells[0] not in ("file", "") and not set(cells[0]) <= set("-"):
            out[cells[0]] = (cells[1], cells[2])
    return out


def problems(folder, readme=None):
    """One line per file without its row, per row without its file, per row without origin or reader."""
    d = ROOT / folder
    readme = readme or d / "README.md"
    table = rows(readme)
    files = {p.relative_to(d).as_posix() for p in d.rglob("*") if p.is_file() and p.name != "README.md"}
    out = [f"{folder}/{f}: no row in {readme.name}" for f in sorted(files - set(table))]
    out += [f"{readme}: row for {f}, which is not in {folder}" for f in sorted(set(table) - files)]
    for f, (origin, test) in table.items():
        if not origin:
            out.append(f"{readme}: {f} has no origin")
        if not (ROOT / test).is_file() or Path(f).name not in (ROOT / test).read_text():
            out.append(f"{readme}: {f}: {test} does not read it")
    return out



@pytest.mark.parametrize("folder", FOLDERS)
def test_every_input_has_its_origin(folder):
    assert problems(folder) == []


def test_a_readme_missing_a_file_is_caught(tmp_path):
    text = (ROOT / "tests" / "cases" / "README.md").read_text()
    cut = tmp_path / "README.md"
    cut.write_text(re.sub(r"^\| tiny_two_supply\.lib .*\n", "", text, flags=re.M))
    assert problems("tests/cases", cut) == ["tests/cases/tiny_two_supply.lib: no row in README.md"]
