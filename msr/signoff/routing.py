"""Routing test: every msr cell as the detailed router meets it in a dense block, then the kit's DRC and LVS.

For each cell a small design of ROWS abutting rows (R0 and MX in turn), built in OpenROAD's database:
- the cell at every x phase of the 0.48 um site against the 0.42 um Metal2 track pitch (X_PHASES), in
  R0 rows and in MX rows, and in rows at every phase against the 0.48 um pitch of the horizontal tracks
  (M1_PHASES: two groups of abutting rows, the second GROUP_GAP up; where a block's core starts decides
  the phase, and the test gave 3 of the 8 per orientation before issue 28);
- every instance abutted left and right by a kit cell; the kit cell types are dealt out over the designs of
  all cells so that every kit cell type appears as a neighbour somewhere;
- a VDDAO stripe over the template's track along every row (flow/msr_vddao.tcl, the fragment a block designer
  includes: Metal3, or the layer --layer names), tapped to the cells' tracks and joined to VDDAO straps on
  TopMetal1 by via stacks; VDD and VSS rails and straps by pdngen;
- every signal pin of every msr instance and of its neighbours on a net with a pin in another row: for
  alternate instances across the row's VSS rail (over both rows' VDDAO stripes) and across its VDD rail;
  spare sg13g2_buf_1 in the gaps take the pins left over;
- fill cells in every gap, then pin access, global and detailed routing by OpenROAD as the flow's
  global_route.tcl and detail_route.tcl run them (at most DRT_ITERATIONS), the
  layout merged with the cells' GDS (KLayout), the kit's DRC (default deck, --no_density) and the kit's
  LVS (deep) against write_cdl's netlist.

    python -m msr.signoff.routing [-j N] [--beside KIT_CELL] [--layer LAYER] [cells]   # build/routing/<cell>/

A cell passes with 0 router violations, 0 DRC findings and the kit's LVS match line.
"""
import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as db

from msr.common import (BUILD, JOBS, KIT_CDL, KIT_GDS, KIT_LEF, KIT_TECH_LEF, KIT, BuildError, cell_dir,
                        cell_names, once, parallel, run, write_atomic, ROOT)
from msr.block.flow import PLATFORM_DIR
from msr.signoff.drc import run_drc
from msr.signoff.lvs import run_lvs, write_cdl
from msr.views.lef import SITE_W, ROW_H, parse_lef, pin_rects, GRID

FLOW = ROOT / "flow"
GROUP_ROWS = 8                 # abutting rows R0, MX, ... from the bottom: ROW_H mod TRACK_Y = 420, so 8 rows give
                               # each orientation 4 of the 8 phases against the horizontal tracks
GROUPS = 2                     # the second group shifted by 60 nm in phase: the other 4
ROWS = GROUP_ROWS * GROUPS
TRACK_Y = 480                  # nm: y pitch of the Metal1, Metal3 and Metal5 tracks (the platform's make_tracks.tcl)
M1_PHASES = TRACK_Y // 60      # 8: row y mod TRACK_Y in 60 nm steps
GROUP_GAP = 1020               # nm between the groups: = 60 mod TRACK_Y, and the two VSS rails 0.58 um apart (M1.b)
X_PHASES = 7                   # distinct (k * 480) mod 420: the site against the Metal2 x pitch, 0.06 um steps
PER_ORIENT = ROWS // 2         # instances per orientation: one in every row, the x phases in turn (>= X_PHASES)
GAP_SITES = 1                  # free sites either side of the spare buffer after each group (fill)
SPARE = "sg13g2_buf_1"
FILL = ("sg13g2_fill_1", "sg13g2_fill_2")     # as the flow's FILL_CELLS in block/config.mk
DRT_ITERATIONS = 30            # the detailed router's limit by count (block/config.mk's)
STRAP_W = 2200                 # nm: TopMetal1 straps as the platform's grid (VDD, VSS, VDDAO)
STRAP_PITCH = 25200            # nm: one group of three straps every 25.2 um, as the block's grid
STRAP_SPACE = 1640             # nm: TM1.b
STRAP_OFFSET = 2000            # nm: the first group's VDD strap from the core's left edge
MARGIN = 2520                  # nm: die beyond the core above and below (the straps' via stacks of the outer rows)
MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
WORK = BUILD / "routing"


def lef_macros(path):
    """{macro: (width in sites, [signal pins], {pin: x centre nm})} of a LEF file."""
    text = Path(path).read_text()
    out = {}
    for ctx, stmt in parse_lef(text):
        c = dict(ctx)
        if stmt[0] == "SIZE" and "MACRO" in c and "PIN" not in c:
            width = stmt[1] * GRID
            if width % SITE_W:
                raise BuildError(path, f"{c['MACRO']}: width {width} nm is not whole sites")
            out[c["MACRO"]] = [width // SITE_W, [], {}]
        elif stmt[0] == "USE" and "PIN" in c and "PORT" not in c and stmt[1] == "SIGNAL":
            out[c["MACRO"]][1].append(c["PIN"])
    for (macro, pin), rects in pin_rects(text).items():
        if macro in out and pin in out[macro][1]:
            xs = [(b.left + b.right) // 2 for layer, b in rects if layer == "Metal1"]
            out[macro][2][pin] = sum(xs) // max(1, len(xs))
    return {m: tuple(v) for m, v in out.items()}


def neighbour_types(kit):
    """Every kit cell type, in name order (the designs deal them out)."""
    return sorted(kit)


def plan(cell, index, kit, ours, types, forced=None):
    """Rows, instances and nets of the design of `cell` (the index-th cell: it takes the kit types from
    index * slots on). `forced`: a kit type put beside every instance instead (a case past the limit).
    Returns {"rows": [orient], "sites": row length, "insts": [(name, master, row, site)], "nets": [(name, [(inst, pin)])],
             "neighbours": [kit types used]}."""
    width = ours[cell][0]
    per_orient = [[k for k in range(PER_ORIENT)] for _ in range(2)]
    rows_of = {0: [r for r in range(ROWS) if r % 2 == 0], 1: [r for r in range(ROWS) if r % 2 == 1]}
    insts, cursor, used = [], [0] * ROWS, []
    slot = index * 2 * 2 * PER_ORIENT
    j = 0
    for o in (0, 1):
        for k in per_orient[o]:
            r = rows_of[o][k % len(rows_of[o])]
            left, right = (forced, forced) if forced else (types[slot % len(types)], types[(slot + 1) % len(types)])
            slot += 2
            used += [left, right]
            wl = kit[left][0]
            c = cursor[r]
            c += (k % X_PHASES - (c + wl)) % X_PHASES           # the cell's site index n: (n * 480) mod 420 = 60 k
            insts.append((f"L{j}", left, r, c))
            insts.append((f"C{j}", cell, r, c + wl))
            insts.append((f"R{j}", right, r, c + wl + width))
            c += wl + width + kit[right][0]
            insts.append((f"S{j}", SPARE, r, c + GAP_SITES))
            cursor[r] = c + GAP_SITES + kit[SPARE][0] + GAP_SITES
            j += 1
    sites = max(cursor) + 2
    masters = {**kit, **ours}
    pins = []          # (priority, inst, pin, row, x nm, target rows in order)
    for name, master, r, site in insts:
        jj = int(name[1:])
        stripe_side = r - 1 if r % 2 == 0 else r + 1      # R0: VSS rail (and both stripes) below; MX: above
        vdd_side = r + 1 if r % 2 == 0 else r - 1
        targets = [t for t in ((stripe_side, vdd_side) if jj % 2 == 0 else (vdd_side, stripe_side)) if 0 <= t < ROWS]
        for p in masters[master][1]:
            x = site * SITE_W + masters[master][2].get(p, 0)
            prio = {"C": 0, "L": 1, "R": 1, "S": 2}[name[0]]
            pins.append((prio, name, p, r, x, targets))
    pins.sort(key=lambda t: (t[0], t[3], t[4]))
    free = {(n, p): (r, x) for prio, n, p, r, x, _ in pins}
    where = {(n, p): (r, x) for prio, n, p, r, x, _ in pins}
    net_of, nets = {}, []
    for prio, n, p, r, x, targets in pins:
        if prio == 2 or (n, p) not in free:
            continue
        del free[(n, p)]
        best = None
        for t in targets + [t for t in range(ROWS) if t != r and t not in targets]:
            cands = [(abs(xx - x), k) for k, (rr, xx) in free.items() if rr == t]
            if cands:
                best = min(cands)[1]
                break
        if best is not None:
            del free[best]
            net_of[(n, p)] = net_of[best] = len(nets)
            nets.append([(n, p), best])
            continue
        # every pin of the other rows is taken: join the net of the nearest one in the first target row
        t = targets[0] if targets else next(t for t in range(ROWS) if t != r)
        k = min((abs(xx - x), k) for k, (rr, xx) in where.items() if rr == t and k in net_of)[1]
        net_of[(n, p)] = net_of[k]
        nets[net_of[k]].append((n, p))
    nets = [(f"n{i}", ends) for i, ends in enumerate(nets)]
    return {"rows": ["R0" if r % 2 == 0 else "MX" for r in range(ROWS)], "sites": sites, "insts": insts,
            "nets": nets, "neighbours": used}


def row_y(r):
    """nm: the bottom of row r (the core from MARGIN)."""
    return MARGIN + r * ROW_H + (r // GROUP_ROWS) * GROUP_GAP


def design_tcl(top, p, lefs, work, threads, iterations=DRT_ITERATIONS):
    w, h = p["sites"] * SITE_W, row_y(ROWS - 1) + ROW_H - MARGIN
    L = [f"read_lef {KIT_TECH_LEF}", f"read_lef {KIT_LEF}"] + [f"read_lef {f}" for f in lefs] + [
        "set db [ord::get_db]",
        f"set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] {top}]",
        "$block setDefUnits [[$db getTech] getDbUnitsPerMicron]",   # else write_def rounds to 0.01 um
        f"$block setDieArea [odb::Rect x 0 0 {w} {h + 2 * MARGIN}]",
        f"$block setCoreArea [odb::Rect x 0 {MARGIN} {w} {h + MARGIN}]",
        "set site [[$db findLib sg13g2_stdcell] findSite CoreSite]",
    ]
    L += [f"odb::dbRow_create $block row{r} $site 0 {row_y(r)} {o} HORIZONTAL {p['sites']} {SITE_W}"
          for r, o in enumerate(p["rows"])]
    L.append("proc put {name master orient x y} {\n"
             "  set i [odb::dbInst_create $::block [$::db findMaster $master] $name]\n"
             "  $i setOrient $orient; $i setLocation $x $y; $i setPlacementStatus FIRM }")
    L += [f"put {n} {m} {p['rows'][r]} {s * SITE_W} {row_y(r)}" for n, m, r, s in p["insts"]]
    L.append("proc net {name args} {\n  set n [odb::dbNet_create $::block $name]\n"
             "  foreach {i t} $args { [[$::block findInst $i] findITerm $t] connect $n } }")
    L += [f"net {n} " + " ".join(f"{i} {t}" for i, t in ends) for n, ends in p["nets"]]
    L += [
        f"source {FLOW / 'msr_vddao.tcl'}",
        "set_thread_count " + str(threads),
        "add_global_connection -net VDD -pin_pattern {^VDD$} -power",
        "add_global_connection -net VDDAO -pin_pattern {^VDDAO$} -power",
        "add_global_connection -net VSS -pin_pattern {^VSS$} -ground",
        "global_connect",
        "set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDAO",
        "define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1",
        "add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins",
        f"add_pdn_stripe -grid grid -layer TopMetal1 -width {STRAP_W / 1000} -spacing {STRAP_SPACE / 1000} "
        f"-pitch {STRAP_PITCH / 1000} -offset {STRAP_OFFSET / 1000}",
        "add_pdn_connect -grid grid -layers {Metal1 TopMetal1}",
        "pdngen",
        # VDDAO's strap in the group after VDD's and VSS's, at the same spacing
        f"puts \"vddao: [msr_vddao_straps TopMetal1 {STRAP_W / 1000} {STRAP_PITCH / 1000} "
        f"{(STRAP_OFFSET + 2 * (STRAP_W + STRAP_SPACE)) / 1000}] straps, [msr_vddao_stripes] stripes, "
        "[msr_vddao_taps] taps, [msr_vddao_stacks TopMetal1] via stacks\"",
        # VDDAO's block pin on its straps, as pdngen -pins gives VDD and VSS theirs
        "set t [odb::dbBTerm_create [$block findNet VDDAO] VDDAO]; $t setSigType POWER; $t setIoType INOUT",
        "foreach s [[$block findNet VDDAO] getSWires] { foreach w [$s getWires] {",
        "  if {![$w isVia] && [[$w getTechLayer] getName] eq \"TopMetal1\"} {",
        "    set p [odb::dbBPin_create $t]; $p setPlacementStatus FIRM",
        "    odb::dbBox_create $p [$w getTechLayer] [$w xMin] [$w yMin] [$w xMax] [$w yMax] } } }",
        "foreach net {VDD VSS VDDAO} { check_power_grid -net $net }",
        f"filler_placement {{{' '.join(FILL)}}}",
        "global_connect",
        f"source {PLATFORM_DIR / 'make_tracks.tcl'}",
        "set_routing_layers -signal Metal2-Metal5",
        "set_global_routing_layer_adjustment Metal2-Metal5 0.05",
        "pin_access",      # as the flow's global_route.tcl: the global router then takes the access points
        "global_route",
        f"detailed_route -output_drc {work / 'route_drc.rpt'} -droute_end_iter {iterations} -verbose 1",
        f"write_def {work / (top + '.def')}",
        f"write_db {work / (top + '.odb')}",
    ]
    return "\n".join(L) + "\n"


def merge_gds(top, def_file, lefs, gds_files, out):
    """DEF -> GDS with the kit's LEF/DEF layer map, the cells' layouts taken from their GDS."""
    tech = db.Technology()
    tech.load(str(PLATFORM_DIR / "sg13g2.lyt"))      # the LEF/DEF reader settings of the flow's merge step
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.map_file = str(MAP)
    cfg.lef_files = [str(KIT_TECH_LEF), str(KIT_LEF)] + [str(f) for f in lefs]
    ly = db.Layout()
    ly.read(str(def_file), opt)
    topc = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in gds_files:
        ly.read(str(g))
    out_ly = db.Layout()
    out_ly.dbu = ly.dbu
    out_ly.create_cell(top).copy_tree(ly.cell(top))
    empty = [c.name for c in out_ly.each_cell() if c.is_empty() and c.name != top and not c.name.startswith("VIA_")]
    if empty:
        raise BuildError(out, f"cells without layout after the merge: {' '.join(sorted(empty)[:5])}")
    out_ly.write(str(out))


def violations(report, log):
    """{(type, layer): count} of the detailed router's DRC report, which must hold as many as the router's own
    last count in its log (an empty report of a run that never finished would read as clean)."""
    text = Path(log).read_text(errors="replace")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    if not counts:
        raise BuildError(log, "the detailed router gave no violation count")
    out = {}
    rpt = Path(report).read_text() if Path(report).exists() else ""
    for m in re.finditer(r"violation type: (.+?)\n(?:.*\n)*?\s*bbox = .*? on Layer (\S+)", rpt):
        out[(m.group(1).strip(), m.group(2))] = out.get((m.group(1).strip(), m.group(2)), 0) + 1
    if sum(out.values()) != int(counts[-1]):
        raise BuildError(report, f"{sum(out.values())} violations read, the router counted {counts[-1]}")
    return out


def route_cell(cell, forced=None, work=None, threads=1, lef=None, gds=None, layer=None, iterations=DRT_ITERATIONS):
    """Build, route and sign off the design of `cell` (with `forced` beside every instance, or another
    copy of the cell's `lef` and `gds`). Returns a dict of the figures."""
    kit = lef_macros(KIT_LEF)
    own_lef = Path(lef or cell_dir(cell) / f"{cell}.lef").resolve()
    own_gds = Path(gds or BUILD / cell / f"{cell}.gds").resolve()
    for f in (own_lef, own_gds):
        if not f.exists():
            raise BuildError(f, "missing: run make layout lef")
    ours = lef_macros(own_lef)
    if cell not in ours:
        raise BuildError(own_lef, f"no MACRO {cell}")
    types = neighbour_types(kit)
    index = cell_names().index(cell) if cell in cell_names() else 0
    p = plan(cell, index, kit, ours, types, forced)
    top = f"rt_{cell}" + (f"_{forced}" if forced else "") + (f"_{layer}" if layer else "")
    work = Path(work or WORK / top)
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*"):
        if old.is_file() and not old.name.startswith("."):    # (.result.json.lock: msr.common.once's)
            old.unlink()
    script = work / "route.tcl"
    # every LEF of the library, as a block that includes flow/msr.mk reads them (the VDDAO track comes from them)
    lefs = [cell_dir(c) / f"{c}.lef" for c in cell_names() if c != cell] + [own_lef]
    write_atomic(script, design_tcl(top, p, lefs, work, threads, iterations))
    log = work / "route.log"
    proc = run(["openroad", "-no_init", "-no_splash", "-exit", script], log,
               env={"MSR_VDDAO_LAYER": layer} if layer else None)
    text = log.read_text(errors="replace")
    if proc.returncode or not (work / f"{top}.odb").exists():
        err = next((l for l in text.splitlines() if "[ERROR" in l or l.startswith("Error")), f"exit {proc.returncode}")
        raise BuildError(log, f"routing run failed: {err.strip()}")
    viol = violations(work / "route_drc.rpt", log)
    gds_out = work / f"{top}.gds"
    used = sorted({m for _, m, _, _ in p["insts"]} | set(FILL))
    merge_gds(top, work / f"{top}.def", lefs, [KIT_GDS, own_gds], gds_out)
    drc = run_drc(gds_out, top, work / "drc")
    cdl = write_cdl(work / f"{top}.odb", [KIT_CDL, cell_dir(cell) / f"{cell}.spice"], work, top)
    lvs = run_lvs(gds_out, cdl, top, work / "lvs", mode="deep")
    res = {"cell": cell, "forced": forced, "layer": layer or "Metal3", "iterations": iterations, "instances": len(p["insts"]), "nets": len(p["nets"]),
           "msr_instances": sum(m == cell for _, m, _, _ in p["insts"]), "sites": p["sites"],
           "neighbours": sorted(set(p["neighbours"])), "masters": used,
           "router_violations": sum(viol.values()),
           "router_by_kind": {f"{t} {l}": n for (t, l), n in sorted(viol.items())},
           "drc": drc.total, "drc_by_rule": drc.counts, "lvs": lvs.line, "lvs_ok": lvs.ok}
    res["ok"] = res["router_violations"] == 0 and res["drc"] == 0 and res["lvs_ok"]
    write_atomic(work / "result.json", json.dumps(res, indent=1))
    return res


def routed(cell, threads=1):
    """route_cell(cell) once: its result.json when it is newer than the cell's LEF and GDS, the fragment's Tcl and this
    module, else a run under a lock
    (several test workers may ask at once, msr.common.once)."""
    work = WORK / f"rt_{cell}"
    out = once(work / "result.json", lambda: route_cell(cell, threads=threads),
               after=[cell_dir(cell) / f"{cell}.lef", BUILD / cell / f"{cell}.gds", FLOW / "msr_vddao.tcl", Path(__file__)])
    return json.loads(out.read_text())


def missing_neighbours(results, kit=None):
    """Kit cell types allowed beside our cells that no design put beside one."""
    kit = kit or lef_macros(KIT_LEF)
    seen = {t for r in results for t in r["neighbours"]}
    return sorted(set(neighbour_types(kit)) - seen)


REPORT = ROOT / "report" / "routing.md"


def report_text(results, missing):
    """report/routing.md: one row per cell of the last full run."""
    rows = ["# Routing test (msr.signoff.routing, `make routing`)", "",
            f"Each cell: {2 * PER_ORIENT} instances ({X_PHASES} x phases against the 0.42 um Metal2 pitch, R0 and MX, one in "
            f"each of {ROWS} rows that give both orientations all {M1_PHASES} phases against the {TRACK_Y / 1000} um horizontal "
            f"tracks), abutted by kit cells, a VDDAO stripe on every row (flow/msr_vddao.tcl, Metal3 over the track), every pin on a "
            f"net to another row; OpenROAD detailed routing (at most {DRT_ITERATIONS} iterations), the kit's DRC (default "
            "deck, --no_density) and LVS (deep) on the merged layout.", "",
            "| cell | instances | kit neighbours | nets | router violations | kit DRC findings | kit LVS |", "|---|---|---|---|---|---|---|"]
    for r in results:
        kinds = ", ".join(f"{k} {v}" for k, v in r["router_by_kind"].items())
        rules = ", ".join(f"{k} {v}" for k, v in r["drc_by_rule"].items())
        rows.append(f"| {r['cell']} | {r['msr_instances']} of {r['instances']} | {len(r['neighbours'])} types | {r['nets']} | "
                    f"{r['router_violations']}{' (' + kinds + ')' if kinds else ''} | {r['drc']}{' (' + rules + ')' if rules else ''} | "
                    f"{r['lvs']} |")
    rows += ["", f"Kit cell types never beside an msr cell: {' '.join(missing) or 'none'}."]
    return "\n".join(rows) + "\n"


def line(r):
    return (f"{r['cell']}: {r['msr_instances']} instances, {r['router_violations']} router violations"
            + (f" ({', '.join(f'{k}: {v}' for k, v in r['router_by_kind'].items())})" if r['router_by_kind'] else "")
            + f", kit DRC {r['drc']}" + (f" ({r['drc_by_rule']})" if r['drc'] else "") + f", kit LVS: {r['lvs']}")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=JOBS)
    ap.add_argument("--beside", help="a kit cell type put beside every instance (a case: one whose pin lies in the VDDAO band under --layer Metal2)")
    ap.add_argument("--layer", help="the VDDAO stripes' layer (flow/msr_vddao.tcl's MSR_VDDAO_LAYER; default Metal3)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or cell_names()
    from msr import provenance
    try:
        made_from = provenance.snapshot(str(REPORT.relative_to(ROOT)))
        res = parallel(_Beside(a.beside, a.layer), cells, a.j, "routing")
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for c in cells:
        print(line(res[c]))
    if not a.beside and not a.layer and set(cells) == set(cell_names()):
        miss = missing_neighbours(res.values())
        print(f"kit cell types never beside an msr cell: {' '.join(miss) or 'none'}")
        provenance.write(REPORT, report_text([res[c] for c in cells], miss), made_from)
        print(f"wrote {REPORT.relative_to(ROOT)}")
    sys.exit(0 if all(r["ok"] for r in res.values()) else 1)


class _Beside:
    """route_cell with a kit type forced beside every instance (None: the dealt-out neighbours), picklable."""
    def __init__(self, kit_cell, layer=None):
        self.kit_cell, self.layer = kit_cell, layer

    def __call__(self, cell):
        return route_cell(cell, self.kit_cell, layer=self.layer)


if __name__ == "__main__":
    main()
