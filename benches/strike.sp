* Particle strike on a latch holding its state (issue 8, item 5). The latch is written
* transparent (GATE=1), closed (GATE falls), D then moves to the other value (the latch
* must hold); in retention mode RETN falls and VDD, D and GATE ramp to 0 before the strike.
* One latch instance per strike set (the inputs shared), all struck at the same instant, so
* that every strike starts from the same clean state. Every struck node gets a double-
* exponential current pulse at one of its drain sub-nodes, discharging a node held high (n+
* drain, current out of the node) or charging a node held low (p+ drain, current into it);
* a 0 V source in series with each pulse measures the charge actually delivered.
* OPTIONS is empty unless a run failed to converge (the strike currents are tens of mA): the driver
* then retries with a tiny capacitance from every node to ground (cshunt, RETRY_OPTIONS in the driver).
* Echoes the probed nodes just before the strike and at the end of the window, and the
* delivered charges. Filled in by msr/benches/strike.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear $OPTIONS
.include $NETLIST
Vss vss 0 0
Vddao vddao 0 $VDD
$SOURCES
$X_DUT
$STRIKES
.control
set num_threads=1
tran $TSTEP $TSTOP 0 $TMAX
$MEASURES
.endc
.end
