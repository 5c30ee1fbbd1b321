"""The kit's files a flow must read, and the check that it reads them from $PDK_ROOT/ihp-sg13g2.

The ORFS platform (platforms/ihp-sg13g2) carries its own copies of the kit's views, and they differ from
the kit: its typ Liberty is revision 0.1.3 against the kit's 0.1.4, its tech LEF gives TopMetal1 a pitch
of 2.28 um against the kit's 3.28 and lacks the kit's TopMetal2 spacing table, its CDL differs. So
block/config.mk takes every ORFS variable of FLOW_FILES from the kit (msr.block.flow passes the paths
as KIT_<variable>), and check_flow() / check_outside() fail a flow or a script that reads a kit view from anywhere else.
"""
from pathlib import Path

from msr.block.cells import SIGNOFF_CORNERS
from msr.common import KIT, KIT_CDL, KIT_GDS, KIT_LEF, KIT_RCX_RULES, KIT_TECH_LEF, ROOT, BuildError, kit_lib

# ORFS variable -> the kit's file it must name (the Liberty variables also name our Liberty, GDS_FILES our GDS)
FLOW_FILES = {"TECH_LEF": KIT_TECH_LEF, "SC_LEF": KIT_LEF, "GDS_FILES": KIT_GDS, "CDL_FILE": KIT_CDL,
              "RCX_RULES": KIT_RCX_RULES,
              **{f"{key.upper()}_LIB_FILES": kit_lib(corner) for key, corner in SIGNOFF_CORNERS.items()}}
FLOW_FILES["LIB_FILES"] = FLOW_FILES["TYP_LIB_FILES"]      # what synthesis and the flow's STA read
# Kinds of file that are kit views when a flow names them (by suffix)
VIEW_SUFFIXES = (".lef", ".lib", ".gds", ".gds2", ".oas", ".cdl", ".spice", ".rules")


def under(path, folder):
    return Path(path).resolve().is_relative_to(Path(folder).resolve())


def check_outside(values, source, own=(ROOT,)):
    """`values`: {variable or what: text naming files}, as a flow or a script reads them. Every view
    file named (VIEW_SUFFIXES) must lie under the kit or under one of `own` (our cells, lib/, build/).
    Raises a one-line BuildError on `source`."""
    for name, text in values.items():
        for token in text.split():
            if token.startswith("/") and token.endswith(VIEW_SUFFIXES) and \
                    not any(under(token, d) for d in (KIT, *own)):
                raise BuildError(source, f"{name} reads {token}, outside the kit {KIT} ($PDK_ROOT/ihp-sg13g2)")


def check_flow(values, source, own=(ROOT,)):
    """check_outside() on the flow's variables, and every variable of FLOW_FILES names its kit file."""
    check_outside(values, source, own)
    for name, kit_file in FLOW_FILES.items():
        if not any(Path(t) == kit_file for t in values.get(name, "").split()):
            raise BuildError(source, f"{name} = '{values.get(name, '').strip()}' does not name the kit's {kit_file}")
