# msr: state-retention cells for IHP SG13G2

An open cell library for power-gated logic on IHP SG13G2 (130 nm, 1.2 V core devices): retention
flops and latches, their leaf cells, header switches, an always-on buffer and an isolation cell.
Every cell is generated from our own LibreCell technology file, signed off with the kit's own DRC
and LVS decks, extracted with Magic and simulated with ngspice 45 on the kit's cornerMOSlv models.

## The two commands

    make all     # build everything: cells, sign-off, views, reports (into build/, git-ignored)
    make test    # run the test suite

Both first install what a package manager serves: with apt, whichever of git, time (GNU time, for
OpenROAD-flow-scripts), Icarus Verilog (iverilog, vvp) and python3-venv is missing (`.ci/run` installs
make itself before it calls `make test`), then `.venv` with the pinned packages of `requirements.txt`.
Then `make preflight` (python -m msr.preflight) checks, before the first step or test, what the machine
must provide: `PDK` is ihp-sg13g2 (the Makefile sets it over the environment), `$PDK_ROOT/ihp-sg13g2`
(default /opt/pdk) holds every kit file the project reads, and the EDA tools are on PATH: ngspice 45,
Magic, Netgen, KLayout and `$PYTHON_EXE` with its klayout module (for the kit's run_drc.py /
run_lvs.py), OpenROAD, OpenSTA (sta), Yosys, Icarus Verilog and OpenROAD-flow-scripts (`$FLOW_HOME`). A
missing one stops the run with one line naming it. Nothing needs a file in `$HOME` (the preflight, the
kit tests and the block flow were run with HOME set to an empty folder). Every flow reads the kit's
views (tech and cell LEF, Liberty, GDS, CDL, RC rules) from `$PDK_ROOT/ihp-sg13g2`, never from the ORFS
platform's copies (msr/kit.py).

## What the library does not yet meet, and the release
`msr/unmet.py` is the one list of the figures not yet met: a row per figure with its limit, the value last
measured, where it is measured and the tests that check it (`python -m msr.unmet` prints it). `make test`
prints the list, its count and its rows, at the end of every run. A test of an unmet figure is a strict
xfail that reads its row, so a figure that becomes met fails the run until its row goes; nothing else in
msr/ or tests/ is skipped or xfailed (tests/test_unmet.py checks both).

    make release   # build/release/msr-<version>.tar.gz: lib/ and every cell's LEF, Verilog, schematic
                   # and datasheet, with SHA256SUMS inside and msr-<version>.sha256 beside it

`make release` refuses, printing the list, while it holds a row; the version is `msr.__version__`.

## How a figure is judged
A limit that a test or a bench judges a measured figure against is a `Gate` (msr/gates.py) held by the
module that measures the figure, and the one `judge` of that gate is what the test, the bench and the
planted cases call. A figure fails past the limit, and also more than a factor 2 inside a limit that is not
a zero (the limit is then loose: a figure twice or half as large would pass). tests/test_gates.py finds
every gate and feeds it values one step past and one step inside each side, a factor 2 inside, and, over
several corners or cells, one key past while the rest pass. An agreement (|ours / theirs - 1|) has no loose
side; a relative one is under 50 %. Two bounds have no loose side either and say why: the copy check (XOR
against every kit cell >= 5 % of the compared window) and the switched rail's floor with VDD off (<= 10 %
of VDD). The limits that stay outside it have their own just-past cases: the area and switch-width
targets (tests/test_targets.py), clock-to-Q and leakage against the kit flop (tests/test_retention.py), the
C-element latch's SPFA (tests/test_strikes.py). Every worst, least or greatest value that is judged,
reported or written to Liberty is pinned by tests/test_worst.py on unequal inputs in both orders, and each
cell's LVS (msr.signoff.lvs.cell_lvs) sees port order: the schematic as its Verilog's port order connects it.

## Packages that differ from the statement of work
- LibreCell's `lclayout` 0.0.18 needs `klayout<0.30` (0.30.x crashes its notch-fill step): the venv
  pins klayout 0.29.12, while the kit's decks run on the machine's KLayout 0.30.
- `lclayout`'s internal LVS is not used for sign-off: only the kit's DRC and LVS count.

## The kit's DRC runs in one thread
The machine's KLayout 0.30.8 crashes at random when a deck of the kit's DRC runs with worker threads. The
kit's run_drc.py on the abutment array (build/abut/msr_abut.gds) with `--density_thr=6` ended 2 runs in 10
with "ERROR: Signal number: 11", both in `free()` as the sg13g2_maximal deck destroys its DeepShapeStore,
after its report is written: the heap was corrupted while the workers ran. `--density_thr` is each deck's
`threads()`; with n > 0 KLayout's deep-mode processor starts n workers beside the main thread (with 1, one
worker still runs beside it), with 0 none. Every run of the kit's DRC here passes 0 (msr.signoff.drc.THREADS):
one thread per KLayout process, runs side by side for parallel work. msr.signoff.drc refuses a run whose
decks' own logs show another thread count, as it refuses one whose exit and report disagree (a crash is
never a pass), and `make test` runs the array's DRC 10 times. Measured on this machine on the same array:
0 threads, 30 runs, all finished and clean (1 thread: 30 of 30). Threads bought no time: the array took
31-40 s with 6 threads, 35-51 s with 0 (six runs side by side); the block's final GDS 70-72 s with 5, 61-66 s
with 0. The kit's `--mp` (its decks split over processes) is not used: run_drc.py logs a crashed part and
merges the others' reports, so a crash would read as clean. The kit's LVS deck sets no `threads()` and runs
KLayout's default of one worker; 40 runs of the block's LVS all finished and matched.

## Using the cells in your own OpenROAD-flow-scripts design
`include flow/msr.mk` at the end of the design's config.mk (after `make layout` here): it adds every cell's
LEF, GDS and Liberty, keeps the always-on cells (msr_aobuf_1, msr_isolo_1, msr_hdr_*) through the resizer
with their supply pins connected, and draws the VDDAO stripes with their taps and via stacks. flow/README.md
says what to set (MSR_CELLS, MSR_VDDAO_ROWS, the VDDAO straps of your grid) and which hooks it uses;
block/config.mk is a worked example.

**msr_ldfrbp_1 does not route reliably in such a design (issue 28, open).** In rows at
some phases against the 0.48 um horizontal tracks (where the core starts decides them), OpenROAD's detailed
router reaches its RETN pin only across the cell's own VDDAO track and leaves a Metal2 short there (or a spacing
at RETN's Metal2) that no iteration clears: OpenROAD-flow-scripts' gcd with its 35 flops as msr_ldfrbp_1 ended
with 4 violations after 27 iterations. The routing test (`make routing`, now at every row phase) routes it, and
does not yet reproduce that failure: issue 28 stays open. The cause is in the
cell: its pins have a window for the router's Via1 only, and the cell's own Metal3 lanes leave RETN no room for
the Via2 above it (msr_cedlhq_1's pins have the window of the whole Via1-Via2-Via3 escape, its FINISHING.md).
Until that layout is redone, a design that uses msr_ldfrbp_1 must check the router's violations
(5_route_drc.rpt); msr_bdfrbp_1, the balloon flop, routes at every phase.

**msr_ldfrbp_1 needs CLK edges faster than its Liberty's max_transition at fast 1.32 V -40 C.** With D
different from Q and CLK high, a CLK fall of 2.5074 ns (20-80 %, the max_transition every pin's Liberty
gives) lets D through to Q there: its slave closes after its master opens. It holds at 1.263 ns and at every
other corner, and msr_bdfrbp_1 holds at all of them (tests/test_liberty_entries.py, msr/unmet.py row
race_ldfrbp). Until the cell or its Liberty changes, keep that clock's transition at or below 1.26 ns.
Liberty's preset and clear arcs (RESET_B and a balloon's RESTORE to Q and Q_N) are timed by OpenSTA only with
`set sta_preset_clear_arcs_enabled 1`, as the kit's own reset arcs.

## What `make all` makes
tech check (report/tech_check.md), layout and sign-off of every cell (report/signoff.md: kit DRC,
kit LVS, Magic extraction, extracted-netlist simulation against the Verilog, XOR against the kit's
cells, abutment array), LEF (cells/<cell>/<cell>.lef), Liberty at every corner (lib/, from ngspice on
the extracted netlists, each setup, hold, recovery and removal entry the worse of the data polarities;
min_pulse_width on every clock and reset pin, the clock pins' internal power per state, reset and
restore arcs typed preset or clear by the way the output moves; every cell's functions and arc types
simulated on its extracted netlist by msr.char.libcheck; hot point 150 C, set in msr/corners.py), the power-gating benches
(report/header_device.md, report/power_benches.md), the C-elements' dynamic hold time
(report/cel_hold.md), OpenROAD pin access at every placement phase, datasheets
(cells/<cell>/datasheet.md) and the template picture (build/template/template.png). Single steps:
`make layout drc lvs extract sim xor abut lef liberty power-benches cel-hold pin-access datasheet`.
Also in `make all`: the routing test (`make routing`, report/routing.md: every cell packed among kit cells
under VDDAO stripes at every x phase and every row phase, R0 and MX, routed by OpenROAD, then the kit's DRC and
LVS), the strike,
pair-recovery and D-pulse benches of the retention latches (`make strikes`,
report/strikes.md), the power-down cycle of every retention rival beside the kit's sg13g2_dfrbp_1 and
sg13g2_dlhq_1 and the hot point's leakage curve (`make comparison`, report/comparison.md,
docs/temperature.md), and the power-gated OpenROAD block with its sign-off (`make block`, block/README.md,
report/block.md).

**The block's sign-off conditions** are one table, msr/block/spec.py (report/block.md repeats it): a 10 ns
clock with the kit's design defaults (libs.tech/librelane/sg13g2_stdcell/config.tcl: clock uncertainty 0.25 ns,
input and output delay 20 % of the period, 6 fF load, sg13g2_buf_4 driving the inputs, every delay derated
5 % either way), the kit Liberty's max transition (2.5074 ns) and max fanout (8) on every pin and each
driver's own max capacitance, and the block's path exceptions. The flow times and repairs at typ, slow and
fast (ORFS `CORNERS`); the sign-off extracts each corner's parasitics with OpenRCX and times it with them
(slow with the largest RC, fast with the smallest), writes back what OpenSTA applied, and
tests/test_block.py compares that, and the flow's own final SDC, with the table; damaged copies of the SDC
and exchanged RC corners fail it. **The kit has no minimum or maximum of its reference RC:** its
libs.tech/librelane/openrcx holds the reference rules (IHP_rcx_patterns.rules, "generated using proprietary
reference extractor", the flow's and its librelane's rules for every corner) and three Magic-derived sets
(ihp-sg13g2.{min,nom,max}.magic.rules, commented out there). On the block those give the reference's R
and ground capacitance within 1.6 % but 5.5 x its coupling capacitance (1.12 against 0.20 pF), their
"min" 4.8 x; used as they are, the fast corner would be timed with more coupling than the typical one. typ is
therefore timed with the reference rules, slow and fast with the reference rules scaled (OpenRCX adjust_rc) by
the Magic sets' max / nom and min / nom ratios of R, ground C and coupling C measured on the block (+1.8 / -1.8 %,
+13 / -13 %, +11 / -12 %): a spread borrowed from the Magic sets, not an RC corner of the kit.

Each committed report is what its command made from the committed sources, and `make test` checks it:
the command stamps the report as it writes it with the digests of its text and of every input it was made
from (bench decks and drivers, the cells' schematics, finished layouts and extracted netlists, the kit's
models, ngspice's version) in report/provenance.json, and tests/test_provenance.py fails a report whose
text was edited since or whose inputs changed since, naming them and the command to rerun. A hand-written
note (docs/, cells/<cell>/*.md, block/README.md, flow/README.md, the dated records in report/) is stamped against every file it names (and
its cell's layout) by `python -m msr.provenance --reviewed FILE` once read against them, and fails in the
same way when one of them changes. msr/provenance.py's DOCS says who writes each document and from what; a
cell's status is the `**Status:` line of its FINISHING.md alone (the datasheet quotes it).

Cell layouts come from LibreCell's lclayout; its router does not give the same wiring twice, so the
chosen run of each cell is kept as a klayout.db script (cells/<cell>/<cell>_raw.py, FINISHING.md
says why) and finished by msr/layout/finish.py. `python -m msr.layout.freeze CELL` records a new lclayout run.
Cells on the always-on supply (msr_aobuf_1, msr_isolo_1, msr_hdr_*) are drawn by lclayout on VDDAO
alone in a short row and composed into the template's VDDAO island and Metal2 track by msr/layout/compose.py
(the headers' switch array and long-gate device by msr/layout/compose_header.py).

## Layout of the repository
See shared/design.md for the folder layout; docs/template.md fixes the cell template; tech/ holds the
lclayout technology file; msr/ is the build, grouped by stage: msr/layout (lclayout runs, frozen results,
composition of always-on cells, finishing), msr/signoff (kit DRC and LVS, extraction, extracted-netlist
simulation, abutment, XOR, pin access, current density, damaged copies), msr/char (characterisation and
Liberty), msr/views (LEF, datasheets, Verilog specify checks, template picture), msr/benches (drivers of the
SPICE benches in benches/), msr/tech (tech-file check); report/ holds the short committed reports.
