"""Current capacity of a header's switch wiring against its rated current.

Figures from the kit: DCCURRENTDENSITY AVERAGE of sg13g2_tech.lef (Metal1 1 mA per um of width,
Metal2 2 mA/um, Via1 0.4 mA per um2 of cut, LEF units for routing and cut layers). Measured on the
finished layout: the Via1 that join the switch's source bus to the VDDAO track, the bus's width,
the drain columns that carry the switched current up into the VDD rail, and the track.
"""
import re

import klayout.db as db

from msr.common import KIT_TECH_LEF

ACTIV, CONT, METAL1, VIA1, PSD, METAL2 = (1, 0), (6, 0), (8, 0), (19, 0), (14, 0), (10, 0)
TRACK_Y, RAIL_BOT = 610, 3560


def kit_densities():
    """{layer: DCCURRENTDENSITY AVERAGE} from the kit's technology LEF."""
    text = KIT_TECH_LEF.read_text()
    out = {}
    for m in re.finditer(r"^LAYER (\S+)(.*?)^END \1", text, re.S | re.M):
        d = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", m.group(2))
        if d:
            out[m.group(1)] = float(d.group(1))
    return out


def _regions(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    return {ln: db.Region(top.begin_shapes_rec(ly.find_layer(*ln))).merged() if ly.find_layer(*ln) is not None
            else db.Region() for ln in (ACTIV, CONT, METAL1, VIA1, PSD, METAL2)}


def switch_wiring(gds):
    """Measured switch wiring: source-bus Via1 count and via size, bus width, drain columns and
    their narrowest width, track width (um)."""
    r = _regions(gds)
    p_conts = r[CONT] & r[ACTIV] & r[PSD]
    track_vias = db.Region([v for v in r[VIA1].each() if v.bbox().center().y == TRACK_Y])
    best = None
    for poly in r[METAL1].each():
        one = db.Region(poly)
        if p_conts.interacting(one).is_empty():
            continue
        n = track_vias.interacting(one).count()
        if best is None or n > best[0]:
            best = (n, one)
    n_vias, bus = best
    boxes = [b.bbox() for b in bus.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    bus_w = max(boxes, key=lambda b: b.width()).height()
    vdd = [p for p in r[METAL1].each() if p.bbox().top > RAIL_BOT and not p_conts.interacting(db.Region(p)).is_empty()]
    cols = db.Region()
    for p in vdd:
        cols += db.Region(p) & db.Region(db.Box(p.bbox().left, -10 ** 6, p.bbox().right, RAIL_BOT))
    col_boxes = [b.bbox() for b in cols.merged().decompose_trapezoids_to_region(db.Polygon.TD_vtrapezoids).each()]
    via = next(iter(track_vias.interacting(bus).each())).bbox()
    track = [b.bbox() for b in r[METAL2].each() if b.bbox().bottom <= TRACK_Y <= b.bbox().top]
    return {"vias": n_vias, "via_um2": via.width() * via.height() * 1e-6, "bus_um": bus_w / 1000,
            "drain_cols": len(col_boxes), "drain_um": min(b.width() for b in col_boxes) / 1000,
            "track_um": min(b.height() for b in track) / 1000}


def capacity_ua(w):
    """What each part of the measured wiring may carry (uA), by the kit's densities."""
    j = kit_densities()
    return {"Via1 to the track": w["vias"] * w["via_um2"] * j["Via1"] * 1000,
            "Metal1 source bus": w["bus_um"] * j["Metal1"] * 1000,
            "Metal1 drain columns": w["drain_cols"] * w["drain_um"] * j["Metal1"] * 1000,
            "Metal2 track": w["track_um"] * j["Metal2"] * 1000}
