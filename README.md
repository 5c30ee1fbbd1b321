# msr: state-retention cells for IHP SG13G2

An open cell library for power-gated logic on IHP SG13G2 (130 nm, 1.2 V core devices): retention
flops and latches, their leaf cells, header switches, an always-on buffer and an isolation cell.
Every cell is generated from our own LibreCell technology file, signed off with the kit's own DRC
and LVS decks, extracted with Magic and simulated with ngspice 45 on the kit's cornerMOSlv models.

## The two commands

    make all     # build everything: cells, sign-off, views, reports (into build/, git-ignored)
    make test    # run the test suite

Both create `.venv` with the pinned packages of `requirements.txt` first, and install Icarus Verilog
with apt if it is missing. The kit (`$PDK_ROOT/ihp-sg13g2`, default /opt/pdk), KLayout with its
Python (`$PYTHON_EXE`, for the kit's run_drc.py / run_lvs.py), Magic, ngspice 45, OpenROAD and
OpenSTA are used where the machine has them. The Makefile sets `PDK=ihp-sg13g2` itself.

## Packages that differ from the statement of work
- LibreCell's `lclayout` 0.0.18 needs `klayout<0.30` (0.30.x crashes its notch-fill step): the venv
  pins klayout 0.29.12, while the kit's decks run on the machine's KLayout 0.30.
- `lclayout`'s internal LVS is not used for sign-off: only the kit's DRC and LVS count.

## Layout of the repository
See shared/design.md for the folder layout; docs/template.md fixes the cell template; tech/ holds the
lclayout technology file; msr/ is the build (one module per step: layout, finish, drc, lvs, extract,
simcheck, abut, xorcheck, techcheck, report); report/ holds the short committed reports.
