"""One-page datasheet per cell: `python -m msr.views.datasheet [cells]` writes cells/<cell>/datasheet.md.

The Markdown is committed (generated: do not edit by hand); its pictures are made at build time into
build/<cell>/layout.png (the finished GDS through klayout.lay with the kit's layer properties) and
build/<cell>/symbol.png (a symbol drawn with klayout.db lines and text), and are not committed.

Sources: function from the header comments of cells/<cell>/<cell>.v and .spice (which state no status);
the status from the `**Status:` line of cells/<cell>/FINISHING.md; pins from the .spice
(*.PININFO) and the LEF conventions of msr.views.lef; size from the finished layout; the kit peer's SIZE from
the kit's sg13g2_stdcell.lef; delay, input capacitance and leakage from lib/*.lib (liberty-parser),
picked by the library's nom_voltage and nom_temperature: tt 1.20 V 25 C and ss 1.08 V 125 C.
Delay is cell_rise / cell_fall interpolated (bilinear, in the table's own index) at an input transition
of 30 ps and a load of 5 fF; a cell with two supplies also gets its leakage per supply (related_pg_pin).
With no Liberty yet the table says `not characterised`.
Bench figures are quoted from the committed bench reports, never typed: the C-elements' hold time from
report/cel_hold.md (msr.benches.hold), the power-gating cells' figures from report/power_benches.md
(msr.benches.power); a header's switch device from the `**Choice:` line of its DEVICE.md.
"""
import re
from pathlib import Path

import klayout.db as db

from msr.views import lef
from msr.common import Result, KIT, KIT_LEF, KIT_STDCELL, ROOT, BuildError, build_dir, cell_dir, main_over_cells, write_atomic
from msr.layout.compose import TRACK_BOT, TRACK_TOP
from msr.benches import hold
from msr.corners import BENCH_CHECKED, HOT_C
from msr.report import PEERS  # the kit peers of shared/design.md, one table
from msr.views.specify_check import lib_cell, lib_files, parsed_lib, specify_arcs

CORNERS = [("tt 1.20 V, 25 C", 1.20, 25.0), ("ss 1.08 V, 125 C", 1.08, 125.0)]
SLEW_NS, LOAD_PF = 0.030, 0.005          # datasheet operating point: 30 ps input edge, 5 fF load
KIT_LYP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
ANNOT = (1000, 0)                        # pin-name polygons drawn over the layout picture
POWER_REPORT = ROOT / "report" / "power_benches.md"
COMPARISON = ROOT / "report" / "comparison.md"
# The comparison rows a datasheet quotes: the checked bench corners and the leakiest one.
RETENTION_ROWS = BENCH_CHECKED + (f"fast_1p32V_{HOT_C}C",)
# The header study (device choice) is one note for the three header widths.
DEVICE_NOTE = {h: cell_dir("msr_hdr_1") / "DEVICE.md" for h in ("msr_hdr_1", "msr_hdr_2", "msr_hdr_4")}


# ---- text sources ---------------------------------------------------------------------------------

# A cell's status (layout closed or not, library cell or not) is its FINISHING.md's `**Status: ...**` line,
# the one place for it; a header that states one too is refused (it went stale: issue 27).
STATUS = re.compile(r"^\*\*Status: ([^*]+?)\.?\*\*", re.M)
HEADER_STATUS = re.compile(r"(?i)\b(?:layout|status)\s*:")


def header_comment(path, prefix):
    """The leading comment block of a file (lines starting with `prefix`), without the prefix; BuildError
    if it states the cell's status."""
    out = []
    for line in Path(path).read_text().splitlines():
        s = line.strip()
        if s.startswith(prefix) and not s.startswith(prefix + "."):   # `*.PININFO` is not prose
            out.append(s[len(prefix):].strip())
        elif s:
            break
    text = " ".join(l for l in out if l)
    m = HEADER_STATUS.search(text)
    if m:
        raise BuildError(path, f"the header states a status ('{m.group(0)}'): the cell's status is the "
                         "**Status:** line of its FINISHING.md alone")
    return text


def status(cell):
    """The cell's status: the `**Status: ...**` line of cells/<cell>/FINISHING.md."""
    path = cell_dir(cell) / "FINISHING.md"
    m = STATUS.search(path.read_text()) if path.exists() else None
    if not m:
        raise BuildError(path, "no **Status: ...** line (the one place for the cell's status)")
    return m.group(1)


def kit_size(macro):
    text = KIT_LEF.read_text()
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}", text, re.S | re.M)
    s = m and re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1))
    if not s:
        raise BuildError(KIT_LEF, f"no SIZE for {macro}")
    return round(float(s.group(1)) * 1000), round(float(s.group(2)) * 1000)


def devices(cell):
    """'4 transistors: 2 sg13_lv_pmos, 2 sg13_lv_nmos' from the schematic."""
    text = (cell_dir(cell) / f"{cell}.spice").read_text()
    models = re.findall(r"^[Mm]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
    counts = {m: models.count(m) for m in sorted(set(models))}
    return f"{len(models)} transistors ({', '.join(f'{n} {m}' for m, n in counts.items())})"


# ---- Liberty ---------------------------------------------------------------------------------------

def _unq(v):
    return str(v).strip().strip('"')


def _unit_scale(lib, attr, base):
    """Scale from the library's unit to `base` ('s', 'F', 'W'): e.g. time_unit "1ns" -> 1e-9."""
    prefix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    v = lib[attr]
    if attr == "capacitive_load_unit":
        num, unit = float(v[0]), str(v[1]).strip().lower()
        return num * prefix[unit[0] if len(unit) > 1 else ""]
    m = re.match(r"(\d*\.?\d*)\s*([fpnum]?)" + base, _unq(v), re.I)
    if not m:
        raise ValueError(f"{attr} {v}")
    return float(m.group(1) or 1) * prefix[m.group(2).lower()]


def _floats(v):
    if isinstance(v, (list, tuple)):
        out = []
        for x in v:
            out += _floats(x)
        return out
    return [float(x) for x in re.split(r"[,\s]+", _unq(v)) if x]


def _interp(xs, x):
    """Index i and weight w for linear interpolation (linear extrapolation outside)."""
    if len(xs) == 1:
        return 0, 0.0
    i = max(0, min(len(xs) - 2, sum(1 for v in xs[1:-1] if v <= x)))
    return i, (x - xs[i]) / (xs[i + 1] - xs[i])


def table_value(lib, group, slew_ns, load_pf):
    """Bilinear value of an NLDM table at (input transition, load), variables read from its template."""
    tmpl = None
    for t in lib.get_groups("lu_table_template"):
        if group.args and _unq(t.args[0]) == _unq(group.args[0]):
            tmpl = t
    idx, var = {}, {}
    for k in ("1", "2"):
        v = group[f"index_{k}"] if group[f"index_{k}"] is not None else (tmpl and tmpl[f"index_{k}"])
        idx[k] = _floats(v) if v is not None else [0.0]
        var[k] = _unq(tmpl[f"variable_{k}"]) if tmpl is not None and tmpl[f"variable_{k}"] is not None else ""
    vals = [_floats(row) for row in (group["values"] if isinstance(group["values"], list) else [group["values"]])]
    if len(vals) == 1 and len(idx["1"]) > 1 and len(vals[0]) == len(idx["1"]) * len(idx["2"]):
        vals = [vals[0][i * len(idx["2"]):(i + 1) * len(idx["2"])] for i in range(len(idx["1"]))]
    pt = {k: (load_pf if "capacitance" in var[k] else slew_ns) for k in idx}
    i, wi = _interp(idx["1"], pt["1"])
    j, wj = _interp(idx["2"], pt["2"])
    g = lambda a, b: vals[min(a, len(vals) - 1)][min(b, len(vals[0]) - 1)]
    return ((1 - wi) * ((1 - wj) * g(i, j) + wj * g(i, j + 1))
            + wi * ((1 - wj) * g(i + 1, j) + wj * g(i + 1, j + 1)))


def corner_lib(volts, temp, libs=None):
    """The lib/*.lib whose nom_voltage and nom_temperature are this corner's (None when absent)."""
    for path in (lib_files() if libs is None else libs):
        lib = parsed_lib(path)
        try:
            v, t = float(lib["nom_voltage"]), float(lib["nom_temperature"])
        except (TypeError, ValueError):
            continue
        if abs(v - volts) < 1e-3 and abs(t - temp) < 1e-3:
            return path, lib
    return None


def characterisation(cell, libs=None):
    """{corner label: None | {'lib': name, 'delay': {(src, dst): (rise ps, fall ps)}, 'cap': {pin: fF},
    'leak': pW}}."""
    out = {}
    for label, volts, temp in CORNERS:
        found = corner_lib(volts, temp, libs)
        c = found and lib_cell(found[1], cell)
        if not c:
            out[label] = None
            continue
        path, lib = found
        ts, cs, ps = (_unit_scale(lib, "time_unit", "s"), _unit_scale(lib, "capacitive_load_unit", "F"),
                      _unit_scale(lib, "leakage_power_unit", "W"))
        slew, load = SLEW_NS * 1e-9 / ts, LOAD_PF * 1e-12 / cs
        delay, cap = {}, {}
        for pin in c.get_groups("pin"):
            name = _unq(pin.args[0])
            if pin["capacitance"] is not None and _unq(pin["direction"]) == "input":
                cap[name] = float(pin["capacitance"]) * cs / 1e-15
            for t in pin.get_groups("timing"):
                ttype = _unq(t["timing_type"]) if t["timing_type"] is not None else "combinational"
                if ttype.split("_")[0] in ("setup", "hold", "recovery", "removal", "min", "non", "skew"):
                    continue
                rf = []
                for kind in ("cell_rise", "cell_fall"):
                    g = t.get_groups(kind)
                    rf.append(table_value(lib, g[0], slew, load) * ts / 1e-12 if g else None)
                key = (_unq(t["related_pin"]), name)
                old = delay.get(key, (None, None))
                delay[key] = tuple(max(x for x in (a, b) if x is not None) if (a, b) != (None, None) else None
                                   for a, b in zip(old, rf))
        by_pg = {}
        for g in c.get_groups("leakage_power"):
            if g["value"] is not None and g["related_pg_pin"] is not None:
                by_pg.setdefault(_unq(g["related_pg_pin"]), []).append(float(g["value"]) * ps / 1e-12)
        if c["cell_leakage_power"] is not None:
            leak = float(c["cell_leakage_power"])
        else:
            vals = [float(g["value"]) for g in c.get_groups("leakage_power") if g["value"] is not None]
            leak = sum(vals) / len(vals) if vals else None
        out[label] = {"lib": Path(path).name, "delay": delay, "cap": cap,
                      "leak": None if leak is None else leak * ps / 1e-12,
                      "leak_pg": {pg: sum(v) / len(v) for pg, v in by_pg.items()} if len(by_pg) > 1 else {}}
    return out


# ---- pictures ----------------------------------------------------------------------------------------

def _view(bg="#ffffff"):
    import klayout.lay as lay
    v = lay.LayoutView()
    for k, val in (("background-color", bg), ("grid-visible", "false"), ("text-visible", "false"),
                   ("bitmap-oversampling", "2"), ("show-markers", "false")):
        v.set_config(k, val)
    return v


def _text(region_out, s, x, y, height, dbu=0.001, align="c"):
    """Text as polygons (the default font), `height` nm high, centred in y on `y`; x is its centre,
    left end or right end for align c, l, r."""
    g = db.TextGenerator.default_generator()
    r = g.text(s, dbu, height / 700)  # the default font is 0.7 um high at magnification 1
    b = r.bbox()
    x0 = {"c": b.center().x, "l": b.left, "r": b.right}[align]
    region_out.insert(r.moved(x - x0, y - b.center().y))


def layout_png(cell, gds, out):
    """The finished layout with the kit's layer colours; pin names drawn as solid text over their labels."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    annot = db.Region()
    for ln in ((8, 25), (10, 25)):
        li = ly.find_layer(*ln)
        if li is None:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                t = s.text
                _text(annot, t.string, t.x, t.y, 280)
    top.shapes(ly.layer(*ANNOT)).insert(annot)
    v = _view()
    v.show_layout(ly, False)
    v.load_layer_props(str(KIT_LYP))
    _add_solid_layer(v, ANNOT, "#000000")
    v.max_hier()
    v.zoom_box(top.bbox().enlarged(200, 200).to_dtype(ly.dbu))
    bb = top.bbox()
    aspect = (bb.height() + 400) / (bb.width() + 400)
    w = max(900, -(-300 // aspect))      # wide cells (the headers): keep the picture >= 300 px high
    h = int(w * aspect)
    w = int(w)
    v.save_image(str(out), w, h)
    return out


def _add_solid_layer(v, ln, colour):
    import klayout.lay as lay
    p = lay.LayerPropertiesNode()
    p.source = f"{ln[0]}/{ln[1]}@1"
    p.fill_color = p.frame_color = int(colour[1:], 16)
    p.dither_pattern = 0  # solid
    p.width = 1
    v.insert_layer(v.end_layers(), p)


def symbol_png(cell, out):
    """A symbol: box, inputs left, outputs right (a bubble when the cell inverts), supplies on top
    (VDD, VDDAO) and bottom (VSS)."""
    pins = lef.pininfo(cell)
    ins = [p for p, d in pins if d == "I"]
    right = [p for p, d in pins if d == "O"] + [p for p, d in pins if d == "B" and lef.pin_use(p) == "SIGNAL"]
    tops = [p for p, _ in pins if lef.pin_use(p) == "POWER"]
    bots = [p for p, _ in pins if lef.pin_use(p) == "GROUND"]
    lw, stub, th, bub = 40, 800, 380, 130
    n = max(len(ins), len(right), 1)
    bw = max(3200, 1400 * max(len(tops), len(bots), 1), int(len(cell) * th * 0.95) + 800)
    bh = (n + 1) * 900
    lines, texts = db.Region(), db.Region()
    lines.insert(db.Region(db.Box(0, 0, bw, bh)) - db.Region(db.Box(lw, lw, bw - lw, bh - lw)))
    _text(texts, cell, bw // 2, bh // 2, th)

    def ys(k):
        return [bh - (i + 1) * bh // (k + 1) for i in range(k)]
    for p, y in zip(ins, ys(len(ins))):
        lines.insert(db.Box(-stub, y - lw // 2, 0, y + lw // 2))
        _text(texts, p, -stub - 150, y, th * 0.9, align="r")
    inverting = "invert" in header_comment(cell_dir(cell) / f"{cell}.v", "//").lower()
    for p, y in zip(right, ys(len(right))):
        x0 = bw
        if inverting and dict(pins)[p] == "O":
            circle = db.Polygon.ellipse(db.Box(bw, y - bub, bw + 2 * bub, y + bub), 48)
            lines.insert(db.Region(circle) - db.Region(circle).sized(-lw))
            x0 = bw + 2 * bub
        lines.insert(db.Box(x0, y - lw // 2, bw + stub, y + lw // 2))
        _text(texts, p, bw + stub + 150, y, th * 0.9, align="l")
    for group, y0, sign in ((tops, bh, 1), (bots, 0, -1)):
        for k, p in enumerate(group):
            x = bw * (k + 1) // (len(group) + 1)
            y1 = y0 + sign * stub // 2
            lines.insert(db.Box(x - lw // 2, min(y0, y1), x + lw // 2, max(y0, y1)))
            _text(texts, p, x, y1 + sign * 300, th * 0.8)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    top.shapes(ly.layer(1, 0)).insert(lines.merged())
    top.shapes(ly.layer(2, 0)).insert(texts)
    v = _view()
    v.show_layout(ly, False)
    _add_solid_layer(v, (1, 0), "#000000")
    _add_solid_layer(v, (2, 0), "#000000")
    v.max_hier()
    bb = top.bbox().enlarged(400, 400)
    v.zoom_box(bb.to_dtype(ly.dbu))
    w = max(700, -(-300 * bb.width() // bb.height()))   # keep the picture >= 300 px high
    v.save_image(str(out), w, int(w * bb.height() / bb.width()))
    return out


# ---- the page ----------------------------------------------------------------------------------------

def fmt(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def datasheet_md(cell, libs=None):
    gds = lef.ensure_gds(cell)
    _, _, width, _, _ = lef.read_layout(cell, gds)
    pins = lef.pininfo(cell)
    func = header_comment(cell_dir(cell) / f"{cell}.v", "//")
    circuit = header_comment(cell_dir(cell) / f"{cell}.spice", "*")
    func = re.sub(rf"^{cell}:\s*", "", func)
    circuit = re.sub(rf"^{cell}:\s*", "", circuit)
    area = width * lef.ROW_H / 1e6
    peer = PEERS.get(cell)
    lines = [f"# {cell}", "",
             "<!-- generated by `python -m msr.views.datasheet`; do not edit. Pictures are made at build time. -->", "",
             f"**Function.** {func}", "",
             f"**Circuit.** {circuit} {devices(cell)}. **Status:** {status(cell)} (FINISHING.md).", "",
             "| layout (finished GDS) | symbol |", "|---|---|",
             f"| ![layout of {cell}](../../build/{cell}/layout.png) | ![symbol of {cell}](../../build/{cell}/symbol.png) |",
             "", "**Pins**", "",
             "| pin | direction | use | LEF port layer |", "|---|---|---|---|"]
    lef_text_ = lef.committed_lef(cell).read_text() if lef.committed_lef(cell).exists() else ""
    for p, d in pins:
        layers = sorted({l for l, _ in lef.pin_rects(lef_text_).get((cell, p), [])}) if lef_text_ else []
        lines.append(f"| {p} | {lef.DIRECTIONS[d].lower()} | {lef.pin_use(p).lower()} | {', '.join(layers) or '-'} |")
    lines += ["", "**Size.** " + f"{lef.um(width)} x {lef.um(lef.ROW_H)} um = {area:.3f} um2, "
              f"{width // lef.SITE_W} CoreSites."]
    if peer:
        pw, ph = kit_size(peer)
        lines[-1] += (f" Kit peer {peer}: {lef.um(pw)} x {lef.um(ph)} um = {pw * ph / 1e6:.3f} um2, "
                      f"{pw // lef.SITE_W} sites; ratio {width / pw:.2f}.")
    else:
        lines[-1] += " No kit peer."
    lines += supplies_md(cell, pins)
    char = characterisation(cell, libs)
    lines += ["", f"**Characterisation** (lib/*.lib; delay = cell_rise / cell_fall at {SLEW_NS * 1000:.0f} ps "
              f"input transition and {LOAD_PF * 1000:.0f} fF load)", ""]
    labels = [l for l, _, _ in CORNERS]
    lines += ["| quantity | " + " | ".join(labels) + " |", "|---|" + "---|" * len(labels)]
    if all(v is None for v in char.values()):
        lines.append("| delay, input capacitance, leakage | " + " | ".join("not characterised" for _ in labels) + " |")
    else:
        spec_pairs = sorted(specify_arcs(cell_dir(cell) / f"{cell}.v", cell)[0])
        arcs = sorted({a for v in char.values() if v for a in v["delay"]}) or spec_pairs
        for a in arcs:
            row = []
            for l in labels:
                v = char[l]
                r = v and v["delay"].get(a)
                row.append("not characterised" if v is None else "-" if not r else f"{fmt(r[0])} / {fmt(r[1])}")
            lines.append(f"| delay {a[0]} -> {a[1]}, rise / fall (ps) | " + " | ".join(row) + " |")
        for p, d in pins:
            if d != "I":
                continue
            row = ["not characterised" if char[l] is None else fmt(char[l]["cap"].get(p), 2) for l in labels]
            lines.append(f"| input capacitance {p} (fF) | " + " | ".join(row) + " |")
        pgs = sorted({pg for l in labels if char[l] for pg in char[l]["leak_pg"]})    # a cell on two supplies: each
        row = ["not characterised" if char[l] is None else " / ".join(
            [fmt(char[l]["leak"], 1)] + [fmt(char[l]["leak_pg"].get(pg), 1) for pg in pgs]) for l in labels]
        lines.append("| leakage, mean over states" + "".join(f" / from {pg}" for pg in pgs) + " (pW) | "
                     + " | ".join(row) + " |")
        src = [f"{l}: {char[l]['lib']}" for l in labels if char[l]]
        lines += ["", "Source: " + "; ".join(src) + "."]
    lines += hold_md(cell) + power_md(cell) + retention_md(cell)
    return "\n".join(lines) + "\n"


def supplies_md(cell, pins):
    """Two-supply cells: where VDDAO arrives; headers: the switch device chosen in DEVICE.md."""
    out = []
    if "VDDAO" in dict(pins):
        out.append(f"**Supplies.** VDD and VSS on the Metal1 rails; VDDAO, the always-on supply, on its own "
                   f"Metal2 track, y {lef.um(TRACK_BOT)} .. {lef.um(TRACK_TOP)} um across the whole cell "
                   "(docs/template.md section 4), never on the shared rails.")
    note = DEVICE_NOTE.get(cell)
    if note:
        choice = [l.strip() for l in note.read_text().splitlines() if l.startswith("**Choice:")]
        if not choice:
            raise BuildError(note, "no `**Choice:` line (the header's switch device)")
        out[-1:] = [(out[-1] + " " if out else "") + f"Switch device ({note.relative_to(ROOT)}): "
                    + choice[0].replace("**Choice: ", "").replace("**", "")]
    return ["", *out] if out else []


def hold_md(cell):
    """The hold-time row of report/cel_hold.md, both levels at every bench corner."""
    found = hold.read_report(cell)
    if not found:
        return []
    corners = list(next(iter(found.values())))
    return ["", f"**Hold time** ({hold.REPORT.relative_to(ROOT)}, `make cel-hold`): Y within "
            f"{hold.HOLD_FRACTION:.0%} of its rail after the inputs stop driving it, no load, extracted netlist; "
            f"\"> {hold.WINDOW_US:g} us\" = the whole bench window; without a keeper that means Y's leakage balance "
            "point lies near the held rail at that corner, and the other level is the one lost. Each figure is the "
            "shortest hold state; one near 1 ns is charge sharing, not leakage: the input that moved connects Y to a "
            "stack node still at the other rail.", "",
            "| held | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)] + \
        [f"| {lv} | " + " | ".join(found[lv][c] for c in corners) + " |" for lv in found]


def power_md(cell, path=POWER_REPORT):
    """The cell's section of report/power_benches.md (heading, limits, table) as written by the bench."""
    if not path.exists():
        return []
    lines = path.read_text().splitlines()
    start = next((i for i, l in enumerate(lines) if l.startswith(f"## {cell}:")), None)
    if start is None:
        return []
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("#")), len(lines))
    body = [l for l in lines[start + 1:end] if l.strip()]
    if not any(l.startswith("|") for l in body):
        raise BuildError(path, f"section {cell} has no table")
    prose = [l for l in body if not l.startswith("|")]
    table = [l for l in body if l.startswith("|")]
    return ["", f"**Power benches** ({path.relative_to(ROOT)}, `make power-benches`, extracted netlist): "
            + " ".join([lines[start].split(":", 1)[1].strip() + "."] + prose), ""] + table


def retention_md(cell, path=COMPARISON):
    """The cell's rows of the every-corner table of report/comparison.md (the power-down cycle and
    normal-operation figures, `make comparison`), under that table's header."""
    if not path.exists():
        return []
    lines = path.read_text().splitlines()
    start = next((i for i, l in enumerate(lines) if l.startswith("## Every corner")), None)
    if start is None:
        return []
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("#")), len(lines))
    table = [l for l in lines[start + 1:end] if l.startswith("|")]
    rows = [l for l in table if l.startswith(f"| {cell} |") and l.split("|")[2].strip() in RETENTION_ROWS]
    if not rows:
        return []
    return ["", f"**Retention** ({path.relative_to(ROOT)}, `make comparison`: power-down cycle through msr_hdr_1 "
            "and normal operation; every bench corner is in the report, report/strikes.md has the strikes)", ""] \
        + table[:2] + rows


def build_pictures(cell):
    """build/<cell>/layout.png and symbol.png (not committed; the datasheet links to them)."""
    gds = lef.ensure_gds(cell)
    d = build_dir(cell)
    return [layout_png(cell, gds, d / "layout.png"), symbol_png(cell, d / "symbol.png")]


def build(cell):
    build_pictures(cell)
    out = cell_dir(cell) / "datasheet.md"
    write_atomic(out, datasheet_md(cell))
    return Result(True, f"wrote cells/{cell}/datasheet.md, build/{cell}/layout.png, symbol.png")


if __name__ == "__main__":
    main_over_cells(build, "datasheet")
