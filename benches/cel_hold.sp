* Dynamic hold time of a C-element output (issue 8, item 4). The inputs first agree on one
* level, then on the other (0.2 ns), which flips Y; for the clock-gated cell the clock then turns its stacks off
* (1 ns); at 2 ns the inputs move to the hold state. Y has no load: only the cell's own
* (extracted) capacitance holds it, against the leakage of the off devices.
* Read Y from the hold edge on: the time it stays within 10 % of its rail.
* Filled in by msr/benches/hold.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
.param vdd=$VDD
Vss vss 0 0
Vdd vdd 0 {vdd}
$SOURCES
$X_DUT
* Y starts at the level the agreeing inputs give it: a keeper loop also has a metastable
* operating point near VDD/2, which the solver may otherwise pick.
.ic v(y)=$Y0
.control
set num_threads=1
tran 10p $WINDOW_NS 0 $TMAX_NS
wrdata $OUT v(y)
.endc
.end
