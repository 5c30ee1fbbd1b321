"""Pin access as the block's router sees it: every cell at every placement phase, and the access band.

1. OpenROAD's pin access (the detailed router's `pin_access`) on one small design per cell that holds
   it in R0 and MX rows, at every x phase of the 0.48 um site against the 0.42 um Metal2 track pitch
   (x mod 0.42 in 0.06 um steps: 7 phases) and at 8 row y offsets, which give every phase of the rows
   against the Metal1 tracks (0.48) and the Metal2 tracks (0.42). The result follows the Metal1 phase
   only: msr_cgcel2_1 failed at the same rows with every Metal2 y phase shifted by 0.06 um. The test
   runs the lean sweep QUICK_ROWS (2 offsets, one of each row class). The tech LEF and the kit's cell LEF
   (its site CoreSite) come from the kit ($PDK_ROOT/ihp-sg13g2, as in the block); the tracks from the flow's
   script, the ORFS platform's make_tracks.tcl that the block's floorplan sources too, and the routing
   layers Metal2..Metal5 as in the platform's config.mk. An instance passes when OpenROAD
   reports neither DRT-0085 (no valid access pattern) nor DRT-0073 (a pin without access point) for
   it and every signal pin has a preferred access point; instances stand alone, two sites apart.
2. The access band of docs/template.md section 3: every signal pin of the LEF covers a point with y in
   1.115 .. 3.205 in the cell frame, where the router's Via1 pad clears the VDDAO track and the rail
   via pads. The band is derived here from the rule values of the tech file.

    python -m msr.signoff.pinaccess [-j N] [cells]    # design scripts and logs in build/pinaccess/
"""
import re
import subprocess
import sys
from pathlib import Path

from msr.block.flow import PLATFORM_DIR
from msr.common import (NPROC, BUILD, JOBS, KIT_LEF, KIT_TECH_LEF, BuildError, Result, cell_dir, cell_names,
                        parallel, write_atomic)
from msr.layout.finish import RAIL_HALF, ROW_H, SITE
from msr.layout.generate import TECH
from msr.views.lef import pin_rects, pin_use
from msr.tech.techcheck import load_tech
from msr.views.template_png import VDDAO_W, VDDAO_Y

ROUTING_LAYERS = "Metal2-Metal5"     # MIN_ROUTING_LAYER / MAX_ROUTING_LAYER of the platform config.mk
X_PHASES = 7                         # distinct (k * 480) mod 420 (Metal2 x pitch of make_tracks.tcl): 0.06 um steps
Y_ROWS = 8                           # row y offsets: row j at j * Y_STEP
# The test's lean sweep: 2 of the 8 offsets, one of each row class a design can have (a core origin
# at 0 or 60 mod 120 nm puts its R0 rows on Metal1 phases 0, 120, 240, 360 or 60, 180, 300, 420); every
# x phase at each. The CI budget: 4 offsets took 289 s for msr_bdfrbp_1 alone on a CI core.
QUICK_ROWS = (0, 3)                  # Metal1 phases 0, 300
Y_STEP = 2 * ROW_H + 60              # mod 480 -> 420 j (all 8 Metal1 phases), mod 420 -> 60 j (all 7 Metal2)
GAP_SITES = 2                        # free sites between instances


def access_band():
    """(lo, hi) in nm: a Via1 landing pad (V1.a + 2 Mn.c1) centred on the pin keeps Mn.b from the
    VDDAO track top and from the VDD rail's via band (docs/template.md sections 3 and 4)."""
    rules = load_tech(TECH).RULES
    half_pad = (rules["V1_a"] + 2 * rules["Mn_c1"]) / 2
    lo = (VDDAO_Y + VDDAO_W / 2) + rules["Mn_b"] + half_pad
    hi = (ROW_H - RAIL_HALF) / 1000 - rules["Mn_b"] - half_pad
    return round(lo * 1000), round(hi * 1000)


def lef_path(cell):
    return cell_dir(cell) / f"{cell}.lef"


def band_problems(cell, band=None, lef=None):
    """One line per signal pin of the cell's LEF (or of another copy, `lef`) with no point inside
    the access band."""
    lo, hi = band or access_band()
    path = Path(lef or lef_path(cell))
    if not path.exists():
        raise BuildError(path, "no LEF: run python -m msr.views.lef " + cell)
    pins = {}
    for (macro, pin), rects in pin_rects(path.read_text()).items():
        if macro == cell and pin_use(pin) == "SIGNAL":
            pins[pin] = [b for layer, b in rects if layer == "Metal1"]
    if not pins:
        raise BuildError(path, f"no signal pin of {cell}")
    return [f"{cell} pin {p}: Metal1 y {min(b.bottom for b in bs) / 1000:g} .. {max(b.top for b in bs) / 1000:g}"
            f" misses the access band {lo / 1000:g} .. {hi / 1000:g}"
            for p, bs in sorted(pins.items()) if not any(b.bottom <= hi and b.top >= lo for b in bs)]


def placements(cell, lef, rows=range(Y_ROWS)):
    """[(instance, orient, x nm, y nm)]: per orientation the rows j of `rows`, in each row the cell at
    every x phase. Site index n gives the phase (n * 480) mod 420 = 60 (n mod 7). Returns also the row length."""
    m = re.search(r"^\s*SIZE\s+(\S+)\s+BY", lef.read_text(), re.M)
    if not m:
        raise BuildError(lef, "no SIZE line")
    width = round(float(m.group(1)) * 1000) // SITE
    out, n = [], 0
    for o, orient in enumerate(("R0", "MX")):
        for j in rows:
            n = GAP_SITES
            for k in range(X_PHASES):
                n += (k - n) % X_PHASES
                out.append((f"{cell}__{orient}_x{k}_y{j}", orient, n * SITE, (o * Y_ROWS + j) * Y_STEP))
                n += width + GAP_SITES
    return out, n


def design_tcl(cell, lef, place, row_sites, threads=1):
    rows = sorted({(y, orient) for _, orient, _, y in place})
    lines = [
        f"read_lef {KIT_TECH_LEF}",
        f"read_lef {KIT_LEF}",
        f"read_lef {lef}",
        "set db [ord::get_db]",
        "set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] pa]",
        f"$block setDieArea [odb::Rect x 0 0 {row_sites * SITE} {rows[-1][0] + ROW_H}]",
        "set site [[$db findLib sg13g2_stdcell] findSite CoreSite]",
        f"set master [$db findMaster {cell}]",
    ]
    lines += [f"odb::dbRow_create $block row{i} $site 0 {y} {o} HORIZONTAL {row_sites} {SITE}"
              for i, (y, o) in enumerate(rows)]
    lines.append("proc put {name orient x y} {\n"
                 "  set i [odb::dbInst_create $::block $::master $name]\n"
                 "  $i setOrient $orient; $i setLocation $x $y; $i setPlacementStatus PLACED\n"
                 "  foreach t [$i getITerms] { if {[[$t getMTerm] getSigType] eq \"SIGNAL\"} {\n"
                 "    $t connect [odb::dbNet_create $::block ${name}/[[$t getMTerm] getName]] } } }")
    lines += [f"put {n} {o} {x} {y}" for n, o, x, y in place]
    lines += [
        f"source {PLATFORM_DIR / 'make_tracks.tcl'}",
        f"set_routing_layers -signal {ROUTING_LAYERS}",
        f"set_thread_count {threads}",
        "pin_access",
        "foreach i [$block getInsts] { set ok 0; set n 0\n"
        "  foreach t [$i getITerms] { if {[[$t getMTerm] getSigType] eq \"SIGNAL\"} {\n"
        "    incr n; if {[llength [$t getPrefAccessPoints]] > 0} { incr ok } } }\n"
        "  puts \"PA [$i getName] $n $ok\" }",
    ]
    return "\n".join(lines) + "\n"


def access_problems(cell, lef=None, only=None, rows=range(Y_ROWS), work=None, threads=JOBS):
    """Problem lines of OpenROAD's pin access on the cell's placements (empty list: every instance
    has a valid access pattern). `lef` checks another copy of the LEF, `rows` picks the row
    offsets (index j of Y_ROWS), `only` keeps the named placements. The detailed router's pin access
    runs the unique instances on `threads` (a big cell's sweep, msr_bdfrbp_1's 56 placements of 103
    sites, takes minutes on one)."""
    lef = Path(lef or lef_path(cell))
    if not lef.exists():
        return [f"{lef}: no LEF (run python -m msr.views.lef {cell})"]
    work = Path(work or BUILD / "pinaccess")
    work.mkdir(parents=True, exist_ok=True)
    place, row_sites = placements(cell, lef, rows)
    if only is not None:
        place = [p for p in place if p[0] in only]
    script = work / f"{lef.stem}.tcl"
    write_atomic(script, design_tcl(cell, lef, place, row_sites, threads))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    log = work / f"{lef.stem}.log"
    write_atomic(log, out)
    names = {n for n, *_ in place}
    lines = out.splitlines()
    # DRT-0073: a pin with no access point at all; DRT-0085: no valid pattern for the instance (its
    # name follows on the next line). Both are errors that end OpenROAD's run after the search.
    problems = [f"{m.group(1)}/{m.group(2)}: DRT-0073 no access point"
                for m in re.finditer(r"DRT-0073\] No access point for (\S+)/(\S+) ", out) if m.group(1) in names]
    problems += [f"{nxt.strip()}: DRT-0085 no valid access pattern"
                 for line, nxt in zip(lines, lines[1:] + [""]) if "DRT-0085" in line and nxt.strip() in names]
    if re.search(r"DRT-00(73|85)", out) and not problems:
        problems.append(f"DRT-0073/0085 without a known instance name (see {log})")
    if problems:
        return problems
    if p.returncode != 0 or "Complete pin access" not in out:
        raise BuildError(log, f"OpenROAD pin access did not complete (exit {p.returncode})")
    seen = set()
    for line in lines:
        m = re.match(r"PA (\S+) (\d+) (\d+)$", line)
        if m:
            seen.add(m.group(1))
            if m.group(3) != m.group(2):
                problems.append(f"{m.group(1)}: {int(m.group(2)) - int(m.group(3))} of {m.group(2)} "
                                "signal pins without an access point")
    if seen != names:
        raise BuildError(log, f"pin access results for {len(seen)} of {len(names)} instances")
    return problems


def check(cell, band=None, threads=JOBS):
    """Both checks on one cell, as a Result that carries its problem lines."""
    problems = access_problems(cell, threads=threads)
    if lef_path(cell).exists():
        problems += band_problems(cell, band)
    res = Result(not problems, f"{len(problems)} problems" if problems else
                 f"ok: {2 * Y_ROWS * X_PHASES} placements with access, every signal pin in the band")
    res.problems = problems
    return res


def main(argv=None):
    import argparse
    import functools
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=NPROC)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or cell_names()
    jobs = max(1, min(a.j, JOBS, len(cells)))      # cells side by side, the JOBS budget shared among them
    try:
        res = parallel(functools.partial(check, threads=max(1, JOBS // jobs)), cells, jobs, "pin access")
    except BuildError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    for c, r in sorted(res.items()):
        for line in r.problems:
            print(f"{c}: {line}")
    sys.exit(0 if all(r.ok for r in res.values()) else 1)


if __name__ == "__main__":
    main()
