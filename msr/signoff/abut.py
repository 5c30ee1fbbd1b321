"""Abutment array: every msr cell between kit cells, beside itself, in normal and mirrored rows.

Row k sits at y = k * 3.78; odd rows are mirrored about x (MX) so they share the rail with the row
below, as a placer does. Each row reads: kit | cell | cell | kit | cell(MY) | kit.
A row that holds an always-on cell gets a Metal2 stripe on the VDDAO track across the whole row, as
a block joins the tracks (docs/template.md section 4: y 0.46..0.76 from the VSS rail, so 3.02..3.32
above the row's bottom edge in a mirrored row).
The array is checked with the kit's full DRC deck (msr.signoff.drc).
"""
import sys

import klayout.db as db

from msr.common import BUILD, KIT_GDS, BuildError, build_dir, cell_names
from msr.layout import compose
from msr.signoff import drc

ROW_H = 3780
NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")
METAL2, M2_TEXT = (10, 0), (10, 25)


def has_vddao(layout, cell):
    li = layout.find_layer(*M2_TEXT)
    return li is not None and any(s.is_text() and s.text.string == "VDDAO" for s in cell.shapes(li).each())


def build_array(cells, out_gds, gds_of=lambda c: BUILD / c / f"{c}.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(KIT_GDS))
    for c in cells:
        path = gds_of(c)
        if not path.exists():
            raise BuildError(path, "no finished layout (run msr.layout.generate first)")
        layout.read(str(path))
    top = layout.create_cell("msr_abut")

    def width(name):
        return layout.cell(name).bbox_per_layer(layout.layer(189, 4)).width()

    rows = []
    for i, c in enumerate(cells):
        for mirror in (False, True):
            k1, k2 = NEIGHBOURS[i % 3], NEIGHBOURS[(i + 1) % 3]
            rows.append([(k1, False), (c, False), (c, False), (k2, False), (c, True), (k1, False)])
    for r, row in enumerate(rows):
        x = 0
        mx = r % 2 == 1
        for name, my in row:
            cell = layout.cell(name)
            w = width(name)
            # MX rows: origin at the top edge; MY cells: origin at the right edge.
            rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                   (False, True): db.Trans.M90, (True, True): db.Trans.R180}[(mx, my)]
            dx = x + (w if my else 0)
            dy = r * ROW_H + (ROW_H if mx else 0)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, dx, dy)))
            x += w
        if any(has_vddao(layout, layout.cell(name)) for name, _ in row):
            lo, hi = (ROW_H - compose.TRACK_TOP, ROW_H - compose.TRACK_BOT) if mx else (compose.TRACK_BOT, compose.TRACK_TOP)
            top.shapes(layout.layer(*METAL2)).insert(db.Box(0, r * ROW_H + lo, x, r * ROW_H + hi))
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return out_gds


def main():
    cells = sys.argv[1:] or cell_names()
    d = build_dir("abut")
    gds = build_array(cells, d / "msr_abut.gds")
    res = drc.run_drc(gds, "msr_abut", d / "drc")
    print(f"abutment array ({len(cells)} cells, {2 * len(cells)} rows): {res}")
    sys.exit(0 if res.ok else 1)


if __name__ == "__main__":
    main()


# nm: how close to its cell's edge the detailed router put a Via1 pad on a kit pin (the pad overhangs the pin:
# sg13g2_a22oi_1's A2 ends 0.16 um from its right edge, the pad 0.075; routing test of msr_cgcel2_1, issue 15)
KIT_PAD_EDGE = 75


def edge_keepout():
    """nm: what a cell's signal Metal1 keeps from its left and right edges (docs/template.md section 6):
    M1.b from a kit pad KIT_PAD_EDGE inside the neighbour."""
    from msr.layout.generate import TECH
    from msr.tech.techcheck import load_tech
    return round(load_tech(TECH).RULES["M1_b"] * 1000) - KIT_PAD_EDGE


def edge_problems(cell, gds=None):
    """One line per Metal1 shape between the rails of the finished layout closer than edge_keepout() to the
    cell's left or right edge."""
    from msr.views.lef import read_layout
    from msr.layout.finish import RAIL_HALF
    _, _, width, pins, rest = read_layout(cell, gds or BUILD / cell / f"{cell}.gds")
    keep = edge_keepout()
    m1 = rest["Metal1"] + sum((p["Metal1"] for p in pins.values() if "Metal1" in p), db.Region())
    inner = m1.merged() & db.Region(db.Box(-1000, RAIL_HALF + 1, width + 1000, ROW_H - RAIL_HALF - 1))
    out = []
    for poly in inner.each():
        b = poly.bbox()
        gap = min(b.left, width - b.right)
        if gap < keep:
            out.append(f"{cell}: Metal1 {b} is {gap / 1000:g} um from the cell edge (keep-out {keep / 1000:g} um)")
    return out
