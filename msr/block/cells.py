"""Which library cells the block uses: the one list, and the check that their views exist.

Every cell of the library appears in block/msr_block.v. The nine first cells are always there; a
retention rival enters the build (Verilog define HAVE_<cell>) only once its LEF, GDS, Liberty,
schematic and power-pin Verilog exist, and every build says which are missing.
"""
from msr import unmet
from msr.common import BUILD, ROOT, cell_dir
from msr.corners import LIB_CORNERS

LIBRARY = ("msr_cel2_1", "msr_cgcel2_1", "msr_stinv_1", "msr_cel2s_1", "msr_aobuf_1", "msr_isolo_1",
           "msr_hdr_1", "msr_hdr_2", "msr_hdr_4",
           "msr_bdfrbp_1", "msr_ldfrbp_1", "msr_cedlhq_1", "msr_dicedlhq_1")
RETENTION = LIBRARY[-4:]
RETN_CELLS = ("msr_ldfrbp_1", "msr_cedlhq_1", "msr_dicedlhq_1")   # the cells with a RETN pin
# The platform's three Liberty corners (platforms/ihp-sg13g2/config.mk) and ours for the same points.
SIGNOFF_CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
assert all(c in LIB_CORNERS for c in SIGNOFF_CORNERS.values())


def lib_path(corner):
    return ROOT / "lib" / f"msr_{corner}.lib"


def views(cell):
    d = cell_dir(cell)
    return {"LEF": d / f"{cell}.lef", "GDS": BUILD / cell / f"{cell}.gds", "schematic": d / f"{cell}.spice",
            "Verilog": d / f"{cell}.v"}


def missing_views(cell):
    """Names of the views of `cell` the block needs and does not find."""
    miss = [k for k, p in views(cell).items() if not p.exists()]
    for corner in SIGNOFF_CORNERS.values():
        lib = lib_path(corner)
        if not lib.exists() or f"cell ({cell})" not in lib.read_text():
            miss.append(f"Liberty {corner}")
    return miss


# Cells with every view that the block leaves out, and why: the rows of the unmet list that name them
# (the test of the whole library in the block reads that row).
NOT_ROUTED = {r.left_out: f"{r.figure}: {r.measured} (msr/unmet.py {r.id})" for r in unmet.ROWS if r.left_out}


def available():
    """(cells in the build, {missing cell: [missing views, or why it is left out]})."""
    miss = {c: m for c in LIBRARY
            if (m := [f"no {v}" for v in missing_views(c)] or ([NOT_ROUTED[c]] if c in NOT_ROUTED else []))}
    return [c for c in LIBRARY if c not in miss], miss


def defines(cells):
    d = [f"-DHAVE_{c}" for c in cells if c in RETENTION]
    if any(c in cells for c in RETN_CELLS):
        d.append("-DHAVE_RETN")
    return d
