"""klayout.db finishing pass: what lclayout cannot draw, drawn to the template of docs/template.md.

Each step exists for a reason lclayout leaves open (cells/<cell>/FINISHING.md repeats them per cell):
- width padded to whole 0.48 um CoreSites (lclayout sizes cells in gate pitches);
- kit-style substrate and NWell ties under the rails (lclayout draws none: LU.a/LU.b fire);
- pSD as full bands like the kit's cells (lclayout outlines pdiff only: pSD.c/pSD.i, Cnt.g2);
- NWell as one band over the PMOS row reaching past the cell edge (merges with abutting cells);
- Metal1 islands below M1.d area grown along y where spacing allows (lclayout's area fixer is
  UNSAT on these cells);
- notches narrower than M1.b inside one Metal1 polygon filled (lclayout leaves same-net notches;
  filling within one polygon cannot short two nets);
- texts only as pin labels on Metal1 text (8/25), where the kit's LVS reads them.
An always-on cell (layout.json "always_on") is first composed by msr.layout.compose (VDDAO track, NWell
island); it then gets the same rails and ties, but NWell only as the VDD tie strip (3.39..4.17) and
pSD only as the tie band plus the island's, and its VDDAO label and pin on the track (Metal2).
"""
import klayout.db as db

from msr.common import BuildError
from msr.tech.techcheck import load_tech
from msr.layout import compose, compose_header

# Layers (layers_def.drc of the kit's DRC deck).
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, NWELL, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0), (14, 0)
M1_PIN, M1_TEXT, PRBOUNDARY = (8, 2), (8, 25), (189, 4)
M2_PIN, M2_TEXT = (10, 2), (10, 25)
COPIED = (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, NWELL)

# Template numbers in nm, fixed in docs/template.md (the rule behind each is cited there).
ROW_H, SITE = 3780, 480
RAIL_HALF = 220             # 0.44 um Metal1 rails centred on the row edges
TIE_HALF = 150              # tie Activ: 0.30 um strip under each rail
TIE_PSD_HALF = 180          # pSD over the substrate tie: pSD.c1 0.03 beyond the Activ
PSD_X_OUT = 70              # pSD bands reach 0.07 past the cell edge so abutting bands merge
PSD_PMOS_BOT, PSD_PMOS_TOP = 1760, 3600
NWELL_BOT, NWELL_TOP, NWELL_X_OUT = 1750, 4170, 240
NWELL_STRIP_BOT = 3390      # always-on cells: the VDD NWell is only the tie strip (NW.e 0.24 below 3.63)
CONT_SIZE, TIE_CONT_PITCH = 160, 480


def _boxes(*boxes):
    r = db.Region()
    for b in boxes:
        r.insert(b)
    return r


def _region(cell, layout, ln):
    li = layout.find_layer(*ln)
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def _grow_small_islands(m1, min_area, space):
    """Grow Metal1 islands under min_area (both ways along y or x, else one way) while they keep
    `space` to every other shape."""
    out = db.Region()
    polys = list(m1.each())
    for i, p in enumerate(polys):
        if p.area() >= min_area:
            out.insert(p)
            continue
        others = _boxes(*[q for j, q in enumerate(polys) if j != i])
        box = p.bbox()
        grown = None
        for dl, db_, dr, dt in ((0, 1, 0, 1), (1, 0, 1, 0), (0, 0, 0, 1), (0, 1, 0, 0), (1, 0, 0, 0), (0, 0, 1, 0)):
            for step in range(10, 1000, 10):
                b = db.Box(box.left - dl * step, box.bottom - db_ * step, box.right + dr * step, box.top + dt * step)
                cand = (_boxes(p) + _boxes(b)).merged()
                if cand.area() < min_area:
                    continue
                if (others & _boxes(b).sized(space)).is_empty():
                    grown = cand
                break
            if grown is not None:
                break
        out += grown if grown is not None else _boxes(p)
    return out.merged()


def _fill_notches(layer, space):
    """Fill notches narrower than `space` inside each polygon (same net by construction)."""
    out = db.Region()
    for p in layer.each():
        one = _boxes(p)
        out += one + one.notch_check(space).polygons()
    return out.merged()


def _pin_box(metal1, text, path):
    """The largest rectangle of the Metal1 polygon under `text` that contains the text's point."""
    at = db.Point(text.x, text.y)
    for poly in metal1.each():
        if poly.inside(at) or poly.bbox().contains(at) and _boxes(poly).interacting(_boxes(db.Box(at, at).enlarged(1, 1))).count():
            boxes = [b.bbox() for b in _boxes(poly).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
            inside = [b for b in boxes if b.contains(at)]
            if inside:
                return max(inside, key=lambda b: b.area())
    raise BuildError(path, f"pin label {text.string} is on no Metal1")


def finish(cell_name, raw_gds, out_gds, tech_path, always_on=None, mixed=None):
    """always_on: the layout source (layout.json) of an always-on cell, else None. mixed: for a cell with
    VDD and VDDAO devices, msr.layout.compose_mixed's compose(rules) (raw_gds is then not read)."""
    rules = load_tech(tech_path).RULES  # the one table of rule values
    m1_space, m1_area = round(rules["M1_b"] * 1e3), round(rules["M1_d"] * 1e6)
    if not mixed:
        src = db.Layout()
        src.read(str(raw_gds))
        raw = src.cell(cell_name)
        if raw is None:
            raise BuildError(raw_gds, f"no cell {cell_name}")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    L = {ln: layout.layer(*ln) for ln in COPIED + (PSD, M1_PIN, M1_TEXT, PRBOUNDARY)}

    m2_texts = []   # pins labelled on their routed Metal2 too (compose_mixed, compose_split)
    if mixed:
        regions, mixed_psd, mixed_nwell, mixed_texts, width, m2_texts = mixed(rules)
        shift = db.Trans()
    elif always_on:
        extend = compose_header.extend_for(cell_name, always_on) if always_on.get("lclayout_devices") else None
        regions, island_psd, island, shift, width = compose.always_on(
            raw, src, lambda ln: _region(raw, src, ln), rules, raw_gds, extend)
        if always_on.get("split"):  # nets lclayout drew in pieces, joined on Metal2
            from msr.layout import compose_split   # (it imports compose_mixed, which imports this module)
            island_psd = compose_split.channel_ties(regions, island_psd, island)
            m2_texts = compose_split.join(regions, raw, src, shift, always_on,
                               compose_split.original_nets(cell_name, always_on), rules, raw_gds)
    else:
        raw_box = _region(raw, src, PRBOUNDARY).bbox()
        if raw_box.empty() or raw_box.height() != ROW_H:
            raise BuildError(raw_gds, "lclayout output has no 3.78 um prBoundary")
        width = -(-raw_box.width() // SITE) * SITE
        shift = db.Trans((width - raw_box.width()) // 2 // 10 * 10, 0)  # centre the padding, 10 nm grid

        regions = {ln: _region(raw, src, ln).transformed(shift) for ln in COPIED}

    # Rails and ties under them.
    rails = _boxes(db.Box(0, -RAIL_HALF, width, RAIL_HALF), db.Box(0, ROW_H - RAIL_HALF, width, ROW_H + RAIL_HALF))
    regions[METAL1] += rails
    regions[ACTIV] += _boxes(db.Box(0, -TIE_HALF, width, TIE_HALF),
                             db.Box(0, ROW_H - TIE_HALF, width, ROW_H + TIE_HALF))
    h = CONT_SIZE // 2
    for x in range(SITE // 2, width, TIE_CONT_PITCH):
        for y in (0, ROW_H):
            regions[CONT].insert(db.Box(x - h, y - h, x + h, y + h))

    if mixed:  # VDD part's NWell and pSD, the island's, the VDD tie strip across the whole cell
        psd = _boxes(db.Box(-PSD_X_OUT, -TIE_PSD_HALF, width + PSD_X_OUT, TIE_PSD_HALF)) + mixed_psd
        regions[NWELL] = (_boxes(db.Box(-NWELL_X_OUT, NWELL_STRIP_BOT, width + NWELL_X_OUT, NWELL_TOP)) + mixed_nwell).merged()
    elif always_on:
        psd = _boxes(db.Box(-PSD_X_OUT, -TIE_PSD_HALF, width + PSD_X_OUT, TIE_PSD_HALF)) + island_psd
        regions[NWELL] = (_boxes(db.Box(-NWELL_X_OUT, NWELL_STRIP_BOT, width + NWELL_X_OUT, NWELL_TOP)) + island).merged()
    else:
        psd = _boxes(db.Box(-PSD_X_OUT, -TIE_PSD_HALF, width + PSD_X_OUT, TIE_PSD_HALF),
                     db.Box(-PSD_X_OUT, PSD_PMOS_BOT, width + PSD_X_OUT, PSD_PMOS_TOP))
        nwell = db.Region(db.Box(-NWELL_X_OUT, NWELL_BOT, width + NWELL_X_OUT, NWELL_TOP))
        nwell += regions[NWELL] & db.Region(db.Box(-NWELL_X_OUT, 0, width + NWELL_X_OUT, NWELL_TOP))
        regions[NWELL] = nwell.merged()

    regions[METAL1] = _grow_small_islands(_fill_notches(regions[METAL1].merged(), m1_space), m1_area, m1_space)

    for ln, reg in regions.items():
        top.shapes(layout.layer(*ln)).insert(reg.merged())   # (a split cell adds Metal3/Via2)
    top.shapes(L[PSD]).insert(psd.merged())
    top.shapes(L[PRBOUNDARY]).insert(db.Box(0, 0, width, ROW_H))

    # Pin labels: signal pins where lclayout put them, supplies on the rails. The pin shape is the one
    # rectangle of the net's Metal1 under its label: Magic attaches a label to its pin shape's
    # bounding box, so a C-shaped pin polygon would swallow the pins inside it.
    if mixed:
        texts = list(mixed_texts)
    else:
        li_text = src.find_layer(*M1_TEXT)
        texts = [s.text.transformed(shift) for s in raw.shapes(li_text).each()
                 if s.is_text() and s.text.string not in ("VDD", "VSS")] if li_text is not None else []
    # ports given to lclayout only so that it draws a reachable pin (a header's SLEEPB) are no pins
    texts = [t for t in texts if not always_on or t.string not in always_on.get("lclayout_ports", [])]
    texts = [t for t in texts if not always_on or t.string.upper() not in {a.upper() for a in always_on.get("split", {})}]
    moved = getattr(extend, "pins", {}) if always_on else {}   # pins the composition redrew (a header's SLEEP)
    texts = [db.Text(t.string, db.Trans(moved[t.string])) if t.string in moved else t for t in texts]
    if always_on or mixed:  # VDDAO: pin and label on the Metal2 track, where the kit's LVS and Magic read it
        track = compose.track(width)
        top.shapes(layout.layer(*M2_TEXT)).insert(db.Text("VDDAO", db.Trans(width // 2, track.center().y)))
        top.shapes(layout.layer(*M2_PIN)).insert(track)
    for t in m2_texts:  # a composed cell's pin on its routed Metal2
        top.shapes(layout.layer(*M2_TEXT)).insert(t)
        top.shapes(layout.layer(*M2_PIN)).insert(_pin_box(regions[METAL2].merged(), t, raw_gds))
    texts += [db.Text("VDD", db.Trans(width // 2, ROW_H)), db.Text("VSS", db.Trans(width // 2, 0))]
    for t in texts:
        top.shapes(L[M1_TEXT]).insert(t)
        top.shapes(L[M1_PIN]).insert(_pin_box(regions[METAL1], t, raw_gds))
    pins = [t.string for t in texts if t.string not in ("VDD", "VSS")]

    tmp = str(out_gds) + ".tmp.gds"
    layout.write(tmp)
    import os
    os.replace(tmp, out_gds)
    return {"width_um": width / 1000, "sites": width // SITE, "pins": sorted(pins)}
