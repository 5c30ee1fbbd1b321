"""Proof that no msr cell is a copied or traced kit cell: XOR of Activ, GatPoly and Metal1 of every msr cell
against every kit cell of the same width (as drawn and mirrored about y) must cover at least DIFF of the
compared window (the kit cell's boundary).
A cell whose width no kit cell has (msr_isolo_1, widened by the 2.10 um PWell bands of its VDDAO
island) would otherwise go unchecked: there every narrower kit cell is compared, as drawn and
mirrored, at every site offset with the window of our cell it would cover."""
import sys

import klayout.db as db

from msr.common import BUILD, KIT_GDS, cell_names
from msr.gates import Gate

LAYERS = ((1, 0), (5, 0), (8, 0))  # Activ, GatPoly, Metal1
PRBOUNDARY = (189, 4)
SITE = 480
# A copy gives 0, a trace with a few shapes moved little more; the least of ours is 0.21 (a wide cell's
# window against sg13g2_fill_1). No factor-2 side: a cell that differs more from every kit cell is no fault.
DIFF = Gate("XOR against a kit cell over the compared window", "of the window", lo=0.05, step=0.001,
            factor2=False, why="a copy detector: 5 % of the kit cell's boundary")


def _layers(layout, cell, trans=db.Trans()):
    out = {}
    for ln in LAYERS:
        li = layout.find_layer(*ln)
        out[ln] = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).transformed(trans).merged()
    return out


def _box(layout, cell):
    li = layout.find_layer(*PRBOUNDARY)
    return cell.bbox_per_layer(li) if li is not None else cell.bbox()


def _width(layout, cell):
    return _box(layout, cell).width()


def compare(gds, cell_name):
    """Return [(kit cell, orientation, xor area um2, window area um2)] for kit cells of the same width; for
    kit cells narrower than ours, one entry per site offset (orientation 'R0@x' / 'MY@x', x in um)."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    ours = db.Layout()
    ours.read(str(gds))
    mine = ours.cell(cell_name)
    w = _width(ours, mine)
    wide = not any(_width(kit, kc) == w for kc in kit.each_cell() if kc.name.startswith("sg13g2_"))
    results = []
    for kc in kit.each_cell():
        kw = _width(kit, kc)
        if not kc.name.startswith("sg13g2_") or kc.is_proxy() or kw > w or (kw != w and not wide):
            continue
        b = _layers(kit, kc)
        win = kw * _box(kit, kc).height() * 1e-6
        for off in range(0, w - kw + 1, SITE):
            window = db.Region(db.Box(0, -10 ** 6, kw, 10 ** 6))
            for orient, t in (("R0", db.Trans(-off, 0)), ("MY", db.Trans(db.Trans.M90, off + kw, 0))):
                a = _layers(ours, mine, t)
                area = sum(((a[ln] & window) ^ b[ln]).area() for ln in LAYERS) * 1e-6
                results.append((kc.name, orient if kw == w else f"{orient}@{off / 1000:g}", area, win))
    return results


def main():
    bad = 0
    for c in sys.argv[1:] or cell_names():
        res = compare(BUILD / c / f"{c}.gds", c)
        least = min(res, key=lambda r: r[2] / r[3], default=None)
        fail = least and DIFF.judge(least[2] / least[3], f"{c} against {least[0]} {least[1]}")
        print(f"xor {c}: {len(res)} comparisons with kit cells, least XOR "
              f"{least and f'{least[2] / least[3]:.3f} of the window ({least[0]} {least[1]})'}: {fail or 'ok'}")
        bad += bool(fail) or least is None
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
