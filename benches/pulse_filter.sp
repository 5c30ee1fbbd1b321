* D-input pulse filtering of a latch in transparent mode (GATE=1, RETN=1, VDD on), issue 8 item 6.
* D rests at one level and carries a train of pulses to the other level, each of its own width
* (50 % to 50 %, 10 ps edges) and followed by a quiet gap; each pulse's Q excursion is measured
* over its own window. A D step up and down gives the D-to-Q delays.
* Filled in by msr/benches/pulse_filter.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
Vss vss 0 0
Vddao vddao 0 $VDD
Vvdd vdd 0 $VDD
Vgate gate 0 $VDD
Vretn retn 0 $VDD
$SOURCES
$X_DUT
Cload q 0 ${LOAD_FF}f
.control
set num_threads=1
tran 1p $TSTOP 0 $TMAX
$MEASURES
.endc
.end
