"""The comparison report of the retention rivals (issue 7 item 8, issue 8 item 8): report/comparison.md
and the retention-leakage plot build/comparison/retention_leakage.png, from the results of
msr.benches.retention (one file per job in build/benches/retention/jobs/). One table generator: a rival joins by
its row in msr.benches.retention.ROWS.

    python -m msr.compare
"""
import math
import sys

from msr import provenance
from msr.benches import retention as ret
from msr.char.characterise import KIT_LEF, lef_area
from msr.gates import Gate
from msr.report import AREA_MAX
from msr.common import BUILD, BuildError, ROOT, cell_dir
from msr.corners import BENCH_CORNERS, HOT_C

REPORT = ROOT / "report" / "comparison.md"
PNG = BUILD / "comparison" / "retention_leakage.png"
# Targets of issue 7 (clock-to-Q: within 10 % of the peer at these corners; VDDAO leakage during power-down
# at ss 125 C <= 25 % of the peer's whole leakage); the area limits are msr.report.AREA_MAX.
C2Q_CORNERS, C2Q_MAX = ("typ_1p20V_25C", "slow_1p08V_125C"), 1.10
LEAK_CORNER, LEAK_MAX = "slow_1p08V_125C", 0.25
TIMING_PEERS = ("sg13g2_dfrbp_1",)     # issue 7's clock-to-Q and leakage targets are the flops'; issue 8 sets none
# The switched rail of the power-down cycle really went down: its floor is far below what a CMOS latch on VDD
# needs (measured 1 .. 21 mV at the slow corners). A bound, not a figure: the reported floor is held to the
# independent runs of tests/test_retention.py.
FLOOR = Gate("switched rail's floor with VDD off", "of VDD", hi=0.1, step=0.001, factor2=False,
             why="the rail is off below 10 % of VDD, however far below")


def ratio_problem(what, ours, peer, limit):
    """One line when ours / peer is past `limit` (the clock-to-Q and leakage targets), else None."""
    r = ours / peer
    return f"{what}: {ours:.4g} / {peer:.4g} = {r:.3f} x the peer > {limit}" if r > limit else None


def area(cell):
    """um^2 from the cell's LEF (the kit's LEF for a kit cell); None while there is no LEF."""
    lef = KIT_LEF if cell.startswith("sg13g2_") else cell_dir(cell) / f"{cell}.lef"
    return lef_area(lef, cell) if lef.exists() else None


def figures(res, cell, corner):
    """One (cell, corner): the figures of the report, None where a run is missing."""
    def get(kind, v):
        return res.get((kind, cell, corner, v))
    cyc = [get("cycle", v) for v in (0, 1)]
    if None in cyc:
        return None
    f = {"kept": [c["kept"] for c in cyc], "netlist": cyc[0]["netlist"],
         "leak_ao": max(c["leak_ao"] for c in cyc),                 # worse stored value
         "leak_on": sum(c["leak_on"] for c in cyc) / 2,             # mean of the two states, as Liberty
         "floor_v": max(c["floor_v"] for c in cyc), "floor_s": max(c["floor_s"] for c in cyc),
         "restore": max(c["restore_s"] for c in cyc)}
    n = get("normal", 0)
    if n:
        f.update(c2q=max(n["c2q_rise"], n["c2q_fall"]), cap_d=n["cap_d"], cap_clk=n["cap_clk"])
    for ch in ("setup", "hold"):
        vals = [get(ch, d0) for d0 in (0, 1)]
        if None not in vals:
            f[ch] = max(vals)
    saves = [get("save", v) for v in (0, 1)]
    if None not in saves:
        f["save"] = max(saves)
    return f


def _t(s, unit=1e-12):
    if s is None:
        return "-"
    if s == float("inf"):
        return "never"
    return f"{s / unit:.0f}"


def _p(w):
    return "-" if w is None else f"{w * 1e12:.3g}"


def _kept(k):
    return "/".join("kept" if x else "LOST" for x in k)


def rows_of(res):
    return [c for c in ret.ROWS if any(k[1] == c for k in res)]


def corner_table(res, cells):
    L = ["| cell | corner | v=0/v=1 | rail floor mV, us | VDDAO leak off pW | whole leak on pW | save ps | restore ps "
         "| clk-to-Q ps | setup ps | hold ps | C_D fF | C_clk fF |", "|" + "---|" * 13]
    for cn in BENCH_CORNERS:
        for cell in cells:
            f = figures(res, cell, cn)
            if f is None:
                continue
            kit = cell.startswith("sg13g2_")
            fl = f"{f['floor_v'] * 1e3:.0f}, {f['floor_s'] * 1e6:.1f}"
            L.append(f"| {cell} | {cn} | {_kept(f['kept'])} | {fl} | {'-' if kit else _p(f['leak_ao'])} | {_p(f['leak_on'])} "
                     f"| {_t(f.get('save')) if not kit else '-'} | {_t(f['restore']) if not kit else '-'} "
                     f"| {_t(f.get('c2q'))} | {_t(f.get('setup'))} | {_t(f.get('hold'))} "
                     f"| {f['cap_d'] * 1e15:.2f} | {f['cap_clk'] * 1e15:.2f} |" if "cap_d" in f else
                     f"| {cell} | {cn} | {_kept(f['kept'])} | {fl} | {_p(f['leak_ao'])} | {_p(f['leak_on'])} | - | - | - | - | - | - | - |")
    return L


def targets(res, cells):
    L = ["| rival | target | figure | peer | ratio | limit | margin |", "|---|---|---|---|---|---|---|"]
    for cell in cells:
        peer = ret.ROWS[cell].peer
        if not peer:
            continue
        a, ap = area(cell), area(peer)
        if cell in AREA_MAX:
            if a is None:
                L.append(f"| {cell} | area | no LEF yet | {ap:.2f} um^2 | - | {AREA_MAX[cell]}x | - |")
            else:
                r = a / ap
                L.append(f"| {cell} | area | {a:.2f} um^2 | {ap:.2f} um^2 | {r:.2f} | {AREA_MAX[cell]} "
                         f"| {(AREA_MAX[cell] - r) / AREA_MAX[cell]:+.0%} |")
        for cn in C2Q_CORNERS if peer in TIMING_PEERS else ():
            f, g = figures(res, cell, cn), figures(res, peer, cn)
            if f and g and "c2q" in f and "c2q" in g:
                r = f["c2q"] / g["c2q"]
                L.append(f"| {cell} | clock-to-Q {cn} | {f['c2q'] * 1e12:.0f} ps | {g['c2q'] * 1e12:.0f} ps | {r:.3f} "
                         f"| {C2Q_MAX} | {(C2Q_MAX - r) / C2Q_MAX:+.1%} |")
        f, g = figures(res, cell, LEAK_CORNER), figures(res, peer, LEAK_CORNER)
        if f and g and peer in TIMING_PEERS:
            r = f["leak_ao"] / g["leak_on"]
            L.append(f"| {cell} | VDDAO leak off / peer whole leak, {LEAK_CORNER} | {f['leak_ao'] * 1e12:.0f} pW "
                     f"| {g['leak_on'] * 1e12:.0f} pW | {r:.3f} | {LEAK_MAX} | {(LEAK_MAX - r) / LEAK_MAX:+.0%} |")
        cases = [(cn, v) for cn in BENCH_CORNERS for v, k in
                 enumerate((figures(res, cell, cn) or {"kept": [None, None]})["kept"]) if k is False]
        n = sum(1 for cn in BENCH_CORNERS if figures(res, cell, cn)) * 2
        L.append(f"| {cell} | state kept in every cycle | {n - len(cases)} of {n} kept | - | - | all | "
                 + (", ".join(f"lost {cn} v={v}" for cn, v in cases) or "none lost") + " |")
    return L


def curve(res, cells):
    """{section: {cell: [(T, leakage W, kept both)]}}: VDDAO leakage off for rivals, whole leakage for kit cells."""
    out = {}
    for sec in ret.CURVE_SECTIONS:
        for cell in cells:
            pts = []
            for t in ret.CURVE_TEMPS:
                f = figures(res, cell, ret.curve_corner(sec, t))
                if f:
                    kit = cell.startswith("sg13g2_")
                    pts.append((t, f["leak_on"] if kit else f["leak_ao"], all(f["kept"])))
            if pts:
                out.setdefault(sec, {})[cell] = pts
    return out


def curve_table(cv):
    L = []
    for sec, series in cv.items():
        temps = sorted({t for pts in series.values() for t, _, _ in pts})
        L += ["", f"{sec} (VDD {ret.corner_of(ret.curve_corner(sec, 25)).vdd:.2f} V): pW; rivals: VDDAO leakage with the "
              "rail off; kit cells: whole leakage powered; LOST marks a point whose cycle lost the state (rivals).", "",
              "| cell | " + " | ".join(f"{t:g} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
        for cell, pts in series.items():
            d = {t: (w, k) for t, w, k in pts}
            kit = cell.startswith("sg13g2_")
            L.append(f"| {cell} | " + " | ".join(
                "-" if t not in d else f"{d[t][0] * 1e12:.3g}" + ("" if kit or d[t][1] else " LOST") for t in temps) + " |")
    return L


def plot(cv, png=PNG):
    """Leakage (log) against temperature, one line per (cell, section), drawn with klayout.db and
    rendered with klayout.lay (as msr.views.template_png)."""
    import klayout.db as db
    import klayout.lay as lay
    colors = [0x1f77b4, 0xd62728, 0x2ca02c, 0x9467bd, 0xff7f0e, 0x8c564b, 0x17becf, 0x7f7f7f]
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("retention_leakage")
    axis, text = ly.layer(1, 0), ly.layer(2, 0)
    series = [(cell, sec, pts) for sec, s in cv.items() for cell, pts in s.items()]
    vals = [w for _, _, pts in series for _, w, _ in pts if w > 0]
    if not vals:
        raise BuildError(ret.JOBS_DIR, "no leakage-temperature points to plot (run the retention bench with --curve)")
    t0, t1 = min(ret.CURVE_TEMPS), max(ret.CURVE_TEMPS)
    d0, d1 = math.floor(math.log10(min(vals))), math.ceil(math.log10(max(vals)))
    W, H = 100.0, 60.0
    x = lambda t: (t - t0) / (t1 - t0) * W
    y = lambda w: (math.log10(w) - d0) / (d1 - d0) * H

    def label(s, px, py, size=2.0):
        tx = db.DText(s, px, py)
        tx.size = size
        top.shapes(text).insert(tx)
    top.shapes(axis).insert(db.DPath([db.DPoint(0, H), db.DPoint(0, 0), db.DPoint(W, 0)], 0.3))
    for dec in range(d0, d1 + 1):
        top.shapes(axis).insert(db.DPath([db.DPoint(0, y(10 ** dec)), db.DPoint(W, y(10 ** dec))], 0.05))
        label(f"1e{dec} W", -14, y(10 ** dec) - 1)
    for t in ret.CURVE_TEMPS:
        top.shapes(axis).insert(db.DPath([db.DPoint(x(t), 0), db.DPoint(x(t), -1.5)], 0.2))
        label(f"{t:g}", x(t) - 2, -5)
    label(f"temperature (C); hot point {HOT_C} C (dashed)", W / 2 - 20, -10, 2.5)
    for k in range(0, int(H), 4):      # the hot point of msr.corners, dashed
        top.shapes(axis).insert(db.DBox(x(HOT_C) - 0.15, k, x(HOT_C) + 0.15, k + 2))
    label("retention leakage: rivals VDDAO with VDD off; kit cells whole leakage powered; "
          "big square: state lost", 0, H + 3, 2.5)
    props = []
    for k, (cell, sec, pts) in enumerate(series):
        li = ly.layer(10 + k, 0)
        path = [db.DPoint(x(t), y(w)) for t, w, _ in pts if w > 0]
        top.shapes(li).insert(db.DPath(path, 0.5))
        for (t, w, kept), p in zip(pts, path):
            top.shapes(li).insert(db.DBox(p.x - 0.8, p.y - 0.8, p.x + 0.8, p.y + 0.8) if kept or cell.startswith("sg13g2_")
                                  else db.DBox(p.x - 2, p.y - 2, p.x + 2, p.y + 2))
        top.shapes(li).insert(db.DBox(W + 4, H - 5 * k - 1, W + 8, H - 5 * k + 1))
        label(f"{cell} {sec[4:]}", W + 10, H - 5 * k - 1)
        props.append((f"{10 + k}/0@1", colors[k % len(colors)]))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.show_layout(ly, True)
    view.clear_layers()
    view.active_cellview().cell = top
    for src, col in [("1/0@1", 0x000000), ("2/0@1", 0x000000)] + props:
        lp = lay.LayerProperties()
        lp.source, lp.fill_color, lp.frame_color, lp.dither_pattern = src, col, col, 0
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_box(db.DBox(-18, -14, W + 55, H + 6))
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_name(png.stem + ".tmp.png")
    view.save_image(str(tmp), 1400, int(1400 * (H + 20) / (W + 73)))
    tmp.replace(png)
    return png


def report(res):
    cells = rows_of(res)
    kinds = {c: next((r["netlist"] for k, r in res.items() if k[0] == "cycle" and k[1] == c), "?") for c in cells}
    L = ["# Retention rivals beside the kit's flip-flop and latch (issue 7 item 8, issue 8 item 8)", "",
         "Generated by `python -m msr.compare` (`make comparison`) from `python -m msr.benches.retention` "
         "(`make retention`); benches benches/retention_cycle.sp and benches/retention_timing.sp, driver and "
         "sequence in msr/benches/retention.py. Netlists:", ""]
    L += [f"- {c}: {kinds[c]}" + (" **(figures of the schematic: rerun once the layout is extracted)**"
                                  if kinds[c].startswith("schematic") else "") for c in cells]
    L += ["", "Power-down cycle: clock in v (0 and 1), save (SAVE pulse {} ns, or RETN low), hold powered "
          "{:g} us, power down through one msr_hdr_1 (extracted; SLEEP from VDDAO) with the rail loaded by "
          "{:.0f} fF and {:g} MOhm (the gated logic one msr_hdr_1 serves in report/power_benches.md), VDD-domain "
          "inputs at 0 while off, hold off {:g} us, power up, release RESET_B, clock in !v (a balloon slave takes "
          "it, a frozen slave or latch must not), restore, check Q = v and Q_N = !v within {:.0%} of VDD. "
          "The kit's cells run the same sequence without save/restore and lose the state: the bench tells kept "
          "from lost.".format(ret.SAVE_NS, ret.ON_HOLD_US, ret.power.chain_share_ff(ret.HEADER), ret.R_RAIL_MEG,
                              ret.OFF_US, ret.KEEP_FRACTION),
          "", "Figures: VDDAO leakage with the rail off (cell's VDDAO pin only, the header apart; worse stored "
          f"value; mean over the last {ret.AVG_US} us of the off window, the rail on its leakage floor: moved "
          f"< {ret.FLOOR_FRACTION:.0%} of VDD over that time, else the bench stops); whole leakage powered "
          f"(VDD + VDDAO pins, clock stopped, mean of the two states, last {ret.AVG_US} us of the powered hold); save: "
          "shortest save (SAVE pulse, or RETN low before the inputs collapse) that still keeps the state (bisection, "
          "8 ps; 'never': no width up to "
          f"{ret.SAVE_NS} ns keeps it); restore: restore edge to Q within {ret.KEEP_FRACTION:.0%} of its final value "
          "(0: Q already right at the edge, as for a live slave whose output wakes with VDD); normal operation on "
          f"ideal supplies, {ret.EDGE_PS} ps ramps, {ret.LOAD_FF} fF on each output: clock-to-Q (worse Q edge; a "
          "latch: GATE-to-Q), setup and hold (worse data edge; bisection to 6 ps, pass: Q captures with clock-to-Q "
          "<= 110 % of its long-margin value), C_D and C_clk (charge of the source over a rise and a fall, over VDD).",
          "", "## Targets", "", "The figures of this run against the targets; a target not yet met is a row of "
          "msr/unmet.py, which make test prints.", ""]
    L += targets(res, cells)
    L += ["", "## Area", "", "| cell | area um^2 | peer | peer um^2 | ratio |", "|---|---|---|---|---|"]
    for c in cells:
        a, p = area(c), ret.ROWS[c].peer
        ap = area(p) if p else None
        L.append(f"| {c} | {'no LEF yet' if a is None else f'{a:.2f}'} | {p or '-'} | {'-' if ap is None else f'{ap:.2f}'} "
                 f"| {'-' if a is None or ap is None else f'{a / ap:.2f}'} |")
    L += ["", "## Every corner", ""] + corner_table(res, cells)
    cv = curve(res, cells)
    if cv:
        L += ["", "## Retention leakage against temperature (docs/temperature.md)", "",
              f"Plot: `{PNG.relative_to(ROOT)}` (built by `make comparison`)."] + curve_table(cv)
    return "\n".join(L) + "\n", cv


def main(argv=None):
    try:
        res = ret.load_results()
        text, cv = report(res)
        if cv:
            plot(cv)
            print(f"wrote {PNG.relative_to(ROOT)}")
        provenance.write(REPORT, text, provenance.agree(ret.job_inputs(), ret.JOBS_DIR))
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"wrote {REPORT.relative_to(ROOT)}")



if __name__ == "__main__":
    main()
