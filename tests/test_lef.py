"""LEF views (msr.views.lef): committed equals regenerated, pins sit on their layout shapes, OpenROAD reads them."""
import re
import subprocess

import pytest

from msr.views import lef
from msr.common import KIT_STDCELL, BuildError, cell_names, build_dir

CELLS = cell_names()


def work(name):
    return build_dir("tests", "lef", name)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_equals_regenerated(cell):
    """Numbers compared after parsing, rounded to the 0.005 um manufacturing grid."""
    committed = lef.committed_lef(cell)
    assert committed.exists(), f"{committed} missing: run python -m msr.views.lef {cell}"
    regen = lef.write_lef(cell, work(cell) / f"{cell}.lef")
    diff = lef.first_difference(committed.read_text(), regen.read_text(),
                                str(committed), str(regen))
    assert diff is None, diff


@pytest.mark.parametrize("cell", CELLS)
def test_lef_header_conventions(cell):
    text = lef.committed_lef(cell).read_text()
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    assert size and size.group(2) == "3.78"
    w_nm = round(float(size.group(1)) * 1000)
    assert w_nm % 480 == 0 and lef.um(w_nm) == size.group(1), "SIZE not whole sites or float noise"
    for line in ("CLASS CORE ;", "ORIGIN 0 0 ;", f"FOREIGN {cell} 0 0 ;", "SYMMETRY X Y ;", "SITE CoreSite ;"):
        assert re.search(rf"^\s*{re.escape(line)}$", text, re.M), line
    assert re.search(r"PIN VSS\s+DIRECTION INOUT ;\s+USE GROUND ;\s+SHAPE ABUTMENT ;", text)
    assert re.search(r"PIN VDD\s+DIRECTION INOUT ;\s+USE POWER ;\s+SHAPE ABUTMENT ;", text)
    for pin, d in lef.pininfo(cell):
        m = re.search(rf"PIN {pin}\s+DIRECTION (\w+) ;\s+USE (\w+) ;", text)
        assert m and m.group(1) == lef.DIRECTIONS[d] and m.group(2) == lef.pin_use(pin), pin


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_on_layout_shapes(cell):
    gds = lef.ensure_gds(cell)
    assert lef.pins_off_layout(cell, lef.committed_lef(cell).read_text(), gds) == []


@pytest.mark.parametrize("cell", CELLS)
def test_moved_pin_is_caught(cell):
    """A damaged copy in build/ with one signal pin rectangle (of the first input) moved by 0.5 um
    fails both checks."""
    pin = next(p for p, d in lef.pininfo(cell) if d == "I")
    gds = lef.ensure_gds(cell)
    text = lef.committed_lef(cell).read_text()
    lines = text.splitlines(keepends=True)
    in_pin, done = None, False
    for i, line in enumerate(lines):
        m = re.match(r"\s*PIN (\S+)", line)
        if m:
            in_pin = m.group(1)
        if not done and in_pin == pin and line.strip().startswith("RECT"):
            x1, y1, x2, y2 = (float(v) for v in line.split()[1:5])
            lines[i] = f"        RECT {x1 + 0.5:.3f} {y1} {x2 + 0.5:.3f} {y2} ;\n"
            done = True
    assert done, f"no RECT under PIN {pin}"
    damaged = work(cell) / f"{cell}.damaged.lef"
    damaged.write_text("".join(lines))
    problems = lef.pins_off_layout(cell, damaged.read_text(), gds)
    assert len(problems) == 1 and f"pin {pin}:" in problems[0], problems
    diff = lef.first_difference(text, damaged.read_text())
    assert diff is not None and f"PIN {pin}/" in diff and "RECT" in diff, diff


@pytest.mark.parametrize("cell", [c for c in CELLS if "VDDAO" in dict(lef.pininfo(c))])
def test_vddao_pin_is_the_metal2_track(cell):
    """VDDAO: USE POWER, one Metal2 port, the track of docs/template.md section 4 edge to edge."""
    text = lef.committed_lef(cell).read_text()
    assert re.search(r"PIN VDDAO\s+DIRECTION INOUT ;\s+USE POWER ;\s+SHAPE ABUTMENT ;", text)
    width = round(float(re.search(r"SIZE (\S+) BY", text).group(1)) * 1000)
    rects = lef.pin_rects(text)[(cell, "VDDAO")]
    assert [(l, (b.left, b.bottom, b.right, b.top)) for l, b in rects] == [("Metal2", (0, 460, width, 760))], rects


def test_missing_label_is_one_line_error(tmp_path):
    """A schematic pin with no label in the layout: one-line BuildError naming the GDS."""
    import klayout.db as db
    cell = "msr_cel2_1"
    ly = db.Layout()
    ly.read(str(lef.ensure_gds(cell)))
    top = ly.cell(cell)
    li = ly.find_layer(8, 25)
    for s in list(top.shapes(li).each()):
        if s.is_text() and s.text.string == "B":
            top.shapes(li).erase(s)
    bad = tmp_path / f"{cell}.gds"
    ly.write(str(bad))
    with pytest.raises(BuildError) as e:
        lef.lef_text(cell, bad)
    msg = str(e.value)
    assert "\n" not in msg and str(bad) in msg and " B" in msg


def test_parse_rounding_is_to_grid():
    a = "MACRO x\n  SIZE 2.4 BY 3.78 ;\nEND x\n"
    assert lef.first_difference(a, a.replace("2.4", "2.4010")) is None       # under half a grid step
    assert lef.first_difference(a, a.replace("2.4", "2.405")) is not None    # one grid step


def test_openroad_reads_our_lefs():
    lefdir = KIT_STDCELL / "lef"
    ours = [lef.committed_lef(c) for c in CELLS]
    d = work("openroad")
    script = d / "read.tcl"
    script.write_text(
        f"read_lef {lefdir / 'sg13g2_tech.lef'}\nread_lef {lefdir / 'sg13g2_stdcell.lef'}\n"
        + "".join(f"read_lef {p}\n" for p in ours)
        + "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
          "  if {[string match msr_* [$m getName]]} {\n"
          "    set pins {}; foreach t [$m getMTerms] { lappend pins [$t getName] }\n"
          "    puts \"MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName] [lsort $pins]\" } } }\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    # The kit's two LEFs read alone give no warning, so any warning or error here is about ours.
    bad = [l for l in out.splitlines() if re.search(r"WARN|ERROR", l, re.I)]
    assert not bad, "\n".join(bad)
    masters = {l.split()[1]: l.split() for l in out.splitlines() if l.startswith("MASTER ")}
    for c in CELLS:
        assert c in masters, out
        pins = sorted(p for p, _ in lef.pininfo(c))
        assert masters[c][5:] == pins and masters[c][3] == "3780" and masters[c][4] == "CoreSite", masters[c]
