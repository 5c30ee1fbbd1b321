"""Sign-off of every cell with the kit's own tools, and the damaged copies those same checks must catch.

The layouts are built by `make test` before pytest starts (msr.layout.generate, in parallel over cells).
"""
import shutil

import pytest

from msr.signoff import abut, damage, drc, em, extract, lvs, simcheck, xorcheck

from msr.layout import generate as layout
from msr.common import BUILD, CELLS, ROOT, BuildError, cell_names, once

ALL = cell_names()


def gds(cell):
    path = BUILD / cell / f"{cell}.gds"
    assert path.exists(), f"{path} missing: `make test` builds the layouts first"
    return path


def work(*parts):
    d = BUILD.joinpath("tests", "signoff", *parts)
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


@pytest.mark.parametrize("cell", ALL)
def test_drc_clean_full_deck(cell):
    res = drc.run_drc(gds(cell), cell, work(cell, "drc"))
    assert res.total == 0, res


@pytest.mark.parametrize("cell", ALL)
def test_lvs_matches_schematic(cell):
    res = lvs.cell_lvs(gds(cell), CELLS / cell / f"{cell}.spice", cell, work(cell, "lvs"))
    assert res.ok, res


@pytest.mark.parametrize("cell", ALL)
def test_extracted_netlist_matches_verilog(cell):
    d = work(cell, "extract")
    ext = extract.extract(gds(cell), cell, d)
    assert ext.caps > 0 and ext.res > 0, "extraction lost its parasitics"
    res = simcheck.simcheck(cell, ext.path, kind="extracted", workdir=work(cell, "sim"))
    assert res.ok, res
    for corner, fig in res.corners.items():
        assert not fig["mismatches"], (corner, fig["mismatches"][:3])
    if cell == "msr_stinv_1":
        bad = simcheck.HYST.judge_all({c: f["hysteresis_v"] for c, f in res.corners.items()})
        assert not bad, bad


# The abutment array's DRC, run this many times (issue 32: with 6 KLayout worker threads, 2 runs in 10 crashed):
# every run must finish, in KLayout's main thread, and be clean.
ARRAY_RUNS = 10


@pytest.fixture(scope="module")
def abut_array():
    """One array for every run and xdist worker, written whole (through a temporary name) under once()'s lock."""
    out = BUILD / "tests" / "signoff" / "abut" / "msr_abut.gds"

    def make():
        abut.build_array(ALL, out.with_suffix(".tmp.gds")).replace(out)
    return once(out, make, after=[gds(c) for c in ALL])


@pytest.mark.parametrize("run", range(ARRAY_RUNS))
def test_abutment_array_clean(abut_array, run):
    d = work("abut", f"run{run}")
    res = drc.run_drc(abut_array, "msr_abut", d / "drc")   # refuses a crashed run, or one with worker threads
    assert res.total == 0, res


def test_kit_drc_with_a_worker_thread_fails_the_thread_check(monkeypatch):
    """The same run with one KLayout worker thread (--density_thr=1, a worker beside the main thread) on
    msr_stinv_1: the thread check of run_drc refuses it, naming each deck it ran."""
    monkeypatch.setattr(drc, "THREADS", 1)
    d = work("damage", "threads")
    with pytest.raises(BuildError) as e:
        drc.run_drc(gds("msr_stinv_1"), "msr_stinv_1", d / "drc")
    msg = str(e.value)
    for deck in ("main", "sg13g2_maximal"):
        assert f"msr_stinv_1_msr_stinv_1_{deck}.log: KLayout worker threads of a deck of the kit's DRC: 1 threads > limit 0" in msg, msg


@pytest.mark.parametrize("cell", ALL)
def test_no_kit_cell_copied(cell):
    res = xorcheck.compare(gds(cell), cell)
    assert res, f"no kit cell of the same width to compare {cell} with"
    least = min(res, key=lambda r: r[2] / r[3])
    xorcheck.DIFF.require(least[2] / least[3], f"{cell} against {least[0]} {least[1]}")


def test_a_kit_cell_under_our_name_fails_the_copy_check():
    """sg13g2_inv_1's layout under msr_stinv_1's name (a copy, build/ only) fails the same check; with a
    Metal1 box of 4 % of the window added (a trace) it still fails, with 6 % it passes."""
    import klayout.db as db
    from msr.common import KIT_GDS
    d = work("kitcopy")
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    src = kit.cell("sg13g2_inv_1")
    box = xorcheck._box(kit, src)
    out = {}
    for name, frac in (("copy", 0.0), ("trace_4", 0.04), ("trace_6", 0.06)):
        ly = db.Layout()
        ly.dbu = kit.dbu
        top = ly.create_cell("msr_stinv_1")
        top.copy_tree(src)
        if frac:
            h = round(frac * box.height())       # above the cell: nothing of it overlaps the copy
            top.shapes(ly.layer(8, 0)).insert(db.Box(box.left, box.top + 1000, box.right, box.top + 1000 + h))
        ly.write(str(d / f"{name}.gds"))
        res = [r for r in xorcheck.compare(d / f"{name}.gds", "msr_stinv_1") if r[0] == "sg13g2_inv_1" and r[1] == "R0"]
        out[name] = xorcheck.DIFF.judge(res[0][2] / res[0][3])
    assert out["copy"] and out["trace_4"] and out["trace_6"] is None, out


# Damaged copies: the same check that passes the good cell must fail each.

def test_only_contact_removed_fails_lvs():
    cell, d = "msr_cel2_1", work("damage", "contact")
    damage.remove_only_contact(gds(cell), d / f"{cell}.gds")
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok


def test_inner_node_cut_fails_lvs():
    cell, d = "msr_cel2_1", work("damage", "cut")
    damage.cut_net(gds(cell), d / f"{cell}.gds", "Y")
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok


LATCH_NODES = [("msr_cedlhq_1", "I1"), ("msr_dicedlhq_1", "X1")]


@pytest.mark.parametrize("cell,node", LATCH_NODES)
def test_latch_storage_node_cut_fails_lvs(cell, node):
    """A storage node of a retention latch cut between its PMOS and NMOS drains (msr_cedlhq_1: ring node
    I1, CE1's output and an input of CE2 and CE6; msr_dicedlhq_1: X1): the kit's LVS must see it."""
    d = work("damage", f"{cell}_node_cut")
    damage.cut_inner_node(cell, gds(cell), d / f"{cell}.gds", node, d / "raw")
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok


def test_swapped_inputs_fail_lvs_and_simulation():
    cell, d = "msr_cgcel2_1", work("damage", "swap")
    damage.swap_labels(gds(cell), d / f"{cell}.gds", "A", "CLK")
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok
    ext = extract.extract(d / f"{cell}.gds", cell, d / "extract")
    res = simcheck.simcheck(cell, ext.path, kind="extracted", workdir=d / "sim")
    assert not res.ok
    assert all(fig["mismatches"] for fig in res.corners.values())


ALWAYS_ON = [c for c in ALL if layout.layout_source(c).get("always_on")]


@pytest.mark.parametrize("cell", ALWAYS_ON)
def test_vddao_is_a_port_of_the_extracted_netlist(cell):
    """Magic reads the VDDAO label on the Metal2 track as a port, and every PMOS body is on it."""
    ext = extract.extract(gds(cell), cell, work(cell, "extract_ports"))
    text = ext.path.read_text()
    ports = next(l for l in text.splitlines() if l.lower().startswith(".subckt")).split()[2:]
    assert "VDDAO" in ports, ports
    bodies = [l.split()[4].split(".")[0] for l in text.splitlines() if "sg13_lv_pmos" in l]
    assert bodies and set(bodies) == {"VDDAO"}, bodies


HEADERS = [c for c in ALWAYS_ON if layout.layout_source(c).get("lclayout_devices")]


# Cells drawn in pieces (msr.layout.compose_split) have a track Via1 per piece and several island ties.
SPLIT = [c for c in ALWAYS_ON if layout.layout_source(c).get("split")]


@pytest.mark.parametrize("cell,kind", [(c, "tie") for c in ALWAYS_ON if c not in SPLIT] +
                         [(c, "source") for c in ALWAYS_ON if c not in HEADERS + SPLIT])
def test_track_via_removed_fails_lvs(cell, kind):
    """The one Via1 from the PMOS sources (or from the island's tie) to the VDDAO track removed."""
    d = work("damage", f"{cell}_{kind}")
    damage.remove_track_via(gds(cell), d / f"{cell}.gds", kind)
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok


@pytest.mark.parametrize("cell,kind", [(c, k) for c in SPLIT for k in ("tie", "source")])
def test_track_vias_of_pieces_removed_fail_lvs(cell, kind):
    """A cell in pieces: every island tie's Via1 to the VDDAO track removed, or one piece's PMOS source Via1."""
    d = work("damage", f"{cell}_{kind}_pieces")
    assert damage.remove_track_vias(gds(cell), d / f"{cell}.gds", kind) >= 1
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok


@pytest.mark.parametrize("cell", HEADERS)
def test_switch_source_vias_removed_fail_lvs(cell):
    """Every Via1 from the header's switch source bus to the VDDAO track removed (the switch has one
    bus, sized for its rated current, not one via)."""
    d = work("damage", f"{cell}_switch_vias")
    assert damage.remove_switch_source_vias(gds(cell), d / f"{cell}.gds") >= 2
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok


@pytest.mark.parametrize("cell", HEADERS)
def test_swapped_sleep_pins_fail_lvs(cell):
    """The SLEEP and SLEEP_OUT pin labels exchanged (tests/test_power_benches.py: the delay check too)."""
    d = work("damage", f"{cell}_swap")
    damage.swap_labels(gds(cell), d / f"{cell}.gds", "SLEEP", "SLEEP_OUT")
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok


@pytest.mark.parametrize("cell", HEADERS)
def test_switch_wiring_carries_rated_current(cell):
    """Via1 to the track, Metal1 source bus and drain columns, Metal2 track, measured on the layout,
    each carry the rated current (cells/msr_hdr_1/DEVICE.md) at the kit's DC current densities."""
    from msr.benches.power import I_RATED_UA
    cap = em.capacity_ua(em.switch_wiring(gds(cell)))
    short = {k: round(v, 1) for k, v in cap.items() if v < I_RATED_UA[cell]}
    assert not short, (I_RATED_UA[cell], short)


def test_tech_spacing_below_rule_fails_techcheck_and_drc():
    """M1.b 0.18 -> 0.10 in the tech file's rule table: the tech check and the kit's DRC both fail."""
    cell, d = "msr_cel2_1", work("damage", "tech")
    tech = d / "sg13g2_lclayout.py"
    good = (ROOT / "tech" / "sg13g2_lclayout.py").read_text()
    assert good.count("'M1_b': 0.18,") == 1
    tech.write_text(good.replace("'M1_b': 0.18,", "'M1_b': 0.10,"))
    import subprocess, sys
    chk = subprocess.run([sys.executable, "-m", "msr.tech.techcheck", "--tech", str(tech), "--report", str(d / "tc.md")],
                         cwd=ROOT, capture_output=True, text=True)
    assert chk.returncode == 1 and "M1.b" in chk.stdout + chk.stderr
    layout.build(cell, tech=tech, out_dir=d)
    res = drc.run_drc(d / f"{cell}.gds", cell, d / "drc")
    assert res.counts.get("M1.b", 0) > 0, res


# Cells composed from lclayout parts on VDD and VDDAO (the retention flops, msr.layout.compose_mixed).
MIXED = [c for c in ALL if (CELLS / c / "layout.json").exists() and layout.layout_source(c).get("composer") == "mixed"]


@pytest.mark.parametrize("cell,kind", [(c, k) for c in MIXED for k in ("source", "tie")])
def test_shadow_latch_cut_from_track_fails_lvs(cell, kind):
    """The shadow latch's (balloon's or live slave's) contacts to the VDDAO track removed: every track Via1
    of its PMOS source stubs ('source'; one per stub, so all go), or of its NWell island ties ('tie')."""
    d = work("damage", f"{cell}_track_{kind}")
    assert damage.remove_track_via(gds(cell), d / f"{cell}.gds", kind, every=True) >= 1
    assert not lvs.cell_lvs(d / f"{cell}.gds", CELLS / cell / f"{cell}.spice", cell, d / "lvs").ok
