* Independent check of the Liberty's setup and hold on a retention pin (issue 26): one trial of one
* data polarity. tests/test_retention_checks.py writes the input waveforms (PWL sources built
* from its own sequence, not from msr.char) and the offset of the checked pin's edge from CLK's; Q is
* loaded with 1 fF. One fixed maximum step; ngspice's own .meas reads Q: the time Q crosses half the
* supply after CLK's edge (-1 when it does not), its level at the end, and its extremes after the edge.
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
.param vdd=$VDD
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vvddao vddao 0 {vdd}
$SOURCES
$X_DUT
Cq q 0 1f
.control
set num_threads=1
tran $STEP $STOP 0 $STEP
let tq = -1
meas tran tq when v(q)=$HALF $DIR=1 from=$TCLK
meas tran qend find v(q) at=$STOP
meas tran qmin min v(q) from=$TCLK to=$STOP
meas tran qmax max v(q) from=$TCLK to=$STOP
echo RESULT tq $$&tq qend $$&qend qmin $$&qmin qmax $$&qmax
.endc
.end
