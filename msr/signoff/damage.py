"""Damaged copies of a finished cell, built in build/ for the tests: each must be caught by the same
check that passes the good cell. Layout damages edit a copy of its GDS; schematic damages edit a copy of its
.spice as text."""
import re
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from msr.common import write_atomic

ACTIV, GATPOLY, CONT, METAL1, M1_TEXT = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25)
ROW_H, TIE_BAND = 3780, 300


def _load(gds):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def remove_only_contact(gds_in, gds_out):
    """Delete the single Cont of a source/drain island that has exactly one (not a rail tie)."""
    ly, top = _load(gds_in)
    li = {ln: ly.find_layer(*ln) for ln in (ACTIV, GATPOLY, CONT)}
    islands = db.Region(top.shapes(li[ACTIV])) - db.Region(top.shapes(li[GATPOLY]))
    for island in islands.each():
        if island.bbox().top <= TIE_BAND or island.bbox().bottom >= ROW_H - TIE_BAND:
            continue
        conts = [s for s in top.shapes(li[CONT]).each() if island.bbox().contains(s.bbox().center())
                 and db.Region(island).interacting(db.Region(s.polygon)).count()]
        if len(conts) == 1:
            box = conts[0].bbox()
            top.shapes(li[CONT]).erase(conts[0])
            ly.write(str(gds_out))
            return box
    raise ValueError(f"{gds_in}: no source/drain island with a single contact")


def swap_labels(gds_in, gds_out, a, b):
    """Exchange the pin labels a and b: two inputs swapped."""
    ly, top = _load(gds_in)
    li = ly.find_layer(*M1_TEXT)
    texts = {s.text.string: s for s in top.shapes(li).each() if s.is_text()}
    ta, tb = texts[a].text, texts[b].text
    texts[a].text = db.Text(a, tb.trans)
    texts[b].text = db.Text(b, ta.trans)
    ly.write(str(gds_out))


def cut_net(gds_in, gds_out, net):
    """Cut the Metal1 of `net` (found by its pin label) across the row middle, where the wire that
    joins its NMOS and PMOS terminals must pass."""
    ly, top = _load(gds_in)
    lm, lt = ly.find_layer(*METAL1), ly.find_layer(*M1_TEXT)
    label = next(s.text for s in top.shapes(lt).each() if s.is_text() and s.text.string == net)
    m1 = db.Region(top.shapes(lm)).merged()
    wire = m1.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    if wire.is_empty():
        raise ValueError(f"{gds_in}: label {net} is on no Metal1")
    bb = wire.bbox()
    band = db.Region(db.Box(bb.left, ROW_H // 2 - 150, bb.right, ROW_H // 2 + 150)) & wire
    if band.is_empty():
        raise ValueError(f"{gds_in}: the Metal1 of {net} does not cross the row middle")
    top.shapes(lm).clear()
    top.shapes(lm).insert(m1 - band)
    # keep the label on the part that still carries the pin
    ly.write(str(gds_out))
    return band.bbox()


VIA1, PSD, NWELL = (19, 0), (14, 0), (31, 0)
TRACK_Y = 610  # VDDAO track centre (docs/template.md section 4)


def remove_track_via(gds_in, gds_out, kind, every=False):
    """Delete the one Via1 on the VDDAO track whose Metal1 reaches a PMOS source (kind 'source':
    Cont on Activ under pSD) or the NWell island's tie (kind 'tie': Cont on Activ in NWell, no pSD).
    More than one such via is an error (the damage must leave that connection open), unless `every`:
    then all of them go (a composed cell's always-on latch, with a track Via1 per PMOS source stub).
    Returns the number removed."""
    ly, top = _load(gds_in)
    r = {ln: db.Region(top.shapes(ly.find_layer(*ln))).merged() for ln in (ACTIV, CONT, METAL1, PSD, NWELL)}
    li_via = ly.find_layer(*VIA1)
    p_conts = r[CONT] & r[ACTIV] & r[PSD]
    n_conts = (r[CONT] & r[ACTIV] & r[NWELL]) - r[PSD]
    conts = {"source": p_conts, "tie": n_conts}[kind]
    hits = []
    for s in top.shapes(li_via).each():
        if s.bbox().center().y != TRACK_Y:
            continue
        metal = r[METAL1].interacting(db.Region(s.bbox()))
        if not conts.interacting(metal).is_empty():
            hits.append(s)
    if not hits or len(hits) != 1 and not every:
        raise ValueError(f"{gds_in}: {len(hits)} track Via1 reach a PMOS {kind}, expected exactly one")
    n = len(hits)
    for h in hits:
        top.shapes(li_via).erase(h)
    ly.write(str(gds_out))
    return n


def remove_switch_source_vias(gds_in, gds_out):
    """Delete every Via1 between a header's switch source bus (the Metal1 reaching PMOS sources that
    carries the most track vias) and the VDDAO track: the switch sources are then cut from VDDAO."""
    ly, top = _load(gds_in)
    r = {ln: db.Region(top.shapes(ly.find_layer(*ln))).merged() for ln in (ACTIV, CONT, METAL1, PSD)}
    li_via = ly.find_layer(*VIA1)
    p_conts = r[CONT] & r[ACTIV] & r[PSD]
    on_track = [s for s in top.shapes(li_via).each() if s.bbox().center().y == TRACK_Y]
    best = []
    for poly in r[METAL1].each():
        if p_conts.interacting(db.Region(poly)).is_empty():
            continue
        hits = [s for s in on_track if db.Region(poly).interacting(db.Region(s.bbox())).count()]
        if len(hits) > len(best):
            best = hits
    if len(best) < 2:
        raise ValueError(f"{gds_in}: no switch source bus with several track Via1")
    for s in best:
        top.shapes(li_via).erase(s)
    ly.write(str(gds_out))
    return len(best)


def cut_inner_node(cell, gds_in, gds_out, net, work):
    """Cut an internal node of an always-on cell (no pin label in the finished GDS): lclayout's net labels
    on Metal1 in the cell's raw layout (drawn into `work`) locate the net's Metal1, carried into the
    finished frame by msr.layout.compose; that Metal1 is cut across the gap between the island's PMOS
    row and the NMOS row above it, where the wire joining the node's PMOS and NMOS drains must pass."""
    from msr.layout import compose, generate
    from msr.tech.techcheck import load_tech
    raw_gds, _, _ = generate.run_lclayout(cell, out_dir=work)
    src, raw = _load(raw_gds)
    li_m1 = src.find_layer(*METAL1)
    region_of = lambda ln: (db.Region(raw.begin_shapes_rec(src.find_layer(*ln))).merged()
                            if src.find_layer(*ln) is not None else db.Region())
    *_, trans, _ = compose.always_on(raw, src, region_of, load_tech(generate.TECH).RULES, raw_gds)
    pts = [s.text.transformed(trans) for s in raw.shapes(li_m1).each() if s.is_text() and s.text.string == net]
    ly, top = _load(gds_in)
    lm = ly.find_layer(*METAL1)
    m1 = db.Region(top.shapes(lm)).merged()
    wire = m1.interacting(db.Region([db.Polygon(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)) for t in pts]))
    if not pts or wire.is_empty():
        raise ValueError(f"{gds_in}: no Metal1 of net {net} (lclayout labels {len(pts)})")
    bb = wire.bbox()
    band = db.Region(db.Box(bb.left, compose.PMOS_TOP + 10, bb.right, compose.NMOS_BOT - 10)) & wire
    if band.is_empty():
        raise ValueError(f"{gds_in}: the Metal1 of {net} does not cross between the PMOS and NMOS rows")
    top.shapes(lm).clear()
    top.shapes(lm).insert(m1 - band)
    ly.write(str(gds_out))
    return band.bbox()


def remove_track_vias(gds_in, gds_out, kind):
    """A cell drawn in pieces (msr.layout.compose_split) reaches VDDAO through several track Via1: kind
    'tie' deletes every Via1 whose Metal1 reaches an island tie (the island's NWell is one net, so one
    via less opens nothing), kind 'source' the leftmost one whose Metal1 reaches PMOS sources (each piece
    has its own). Returns the number deleted."""
    ly, top = _load(gds_in)
    r = {ln: db.Region(top.shapes(ly.find_layer(*ln))).merged() for ln in (ACTIV, CONT, METAL1, PSD, NWELL)}
    li_via = ly.find_layer(*VIA1)
    conts = {"source": r[CONT] & r[ACTIV] & r[PSD], "tie": (r[CONT] & r[ACTIV] & r[NWELL]) - r[PSD]}[kind]
    hits = sorted((s for s in top.shapes(li_via).each() if s.bbox().center().y == TRACK_Y and
                   not conts.interacting(r[METAL1].interacting(db.Region(s.bbox()))).is_empty()),
                  key=lambda s: s.bbox().left)
    if len(hits) < 2:
        raise ValueError(f"{gds_in}: {len(hits)} track Via1 reach a PMOS {kind}: not a cell drawn in pieces")
    gone = hits if kind == "tie" else hits[:1]
    for s in gone:
        top.shapes(li_via).erase(s)
    ly.write(str(gds_out))
    return len(gone)


NM_PER = {"n": 1, "u": 1000}     # the units the schematics write W and L in


def resize_device(spice_in, spice_out, device, param, delta_nm, unit="n"):
    """Change `param` (w or l) of the element line `device` by delta_nm (one grid step, msr.views.lef.GRID, is
    the least two drawn devices differ by), written in `unit` (n: 655.00n, u: 0.655u; delta 0 in the other
    unit changes nothing electrical). Returns the value written."""
    text = Path(spice_in).read_text()
    m = re.search(rf"^{re.escape(device)}\s.*?\s{param}=(\S+)", text, re.I | re.M)
    v = m and re.fullmatch(r"(\d+\.?\d*)([nu])", m.group(1), re.I)
    if not v:
        raise ValueError(f"{spice_in}: no element {device} with {param}= in n or u")
    nm = Decimal(v.group(1)) * NM_PER[v.group(2).lower()] + delta_nm
    if nm <= 0:
        raise ValueError(f"{spice_in}: {device} {param} {m.group(1)} {delta_nm:+} nm is not a size")
    new = f"{nm:.2f}n" if unit == "n" else format((nm / NM_PER[unit]).normalize(), "f") + unit
    write_atomic(spice_out, text[:m.start(1)] + new + text[m.end(1):])
    return new


def swap_ports(spice_in, spice_out, cell, a, b):
    """Exchange ports a and b on the `.SUBCKT <cell>` line only: the same circuit, another port order."""
    text = Path(spice_in).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s[^\n]*", text, re.I | re.M)
    tok = m.group(0).split() if m else []
    if a == b or a not in tok[2:] or b not in tok[2:]:
        raise ValueError(f"{spice_in}: no ports {a} and {b} on a .SUBCKT {cell} line")
    tok = [{a: b, b: a}.get(t, t) if i > 1 else t for i, t in enumerate(tok)]
    write_atomic(spice_out, text[:m.start()] + " ".join(tok) + text[m.end():])
