* Power-down cycle of a retention cell (issue 7 item 4; the latches of issue 8 use it too).
* The cell's VDD pin hangs on a virtual rail that one msr_hdr_1 switches from VDDAO (SLEEP
* driven from the always-on domain). Rail load: $C_RAIL_FF fF and $R_RAIL_MEG MOhm to VSS
* (msr/benches/retention.py says where they come from). The cell's VDDAO pin and the header's
* VDDAO are separate sources, so i(vao) is the cell's own always-on current; Vmvdd meters
* the cell's current from the rail. Sources (the sequence of msr/benches/retention.py):
* VDD-domain inputs fall to 0 while the rail is off, the save/restore controls stay driven.
* Filled in by msr/benches/retention.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
.include $HEADER
.param vdd=$VDD
Vss vss 0 0
Vao vao 0 {vdd}
Vaoh vaoh 0 {vdd}
Crail vrail 0 ${C_RAIL_FF}f
Rrail vrail 0 ${R_RAIL_MEG}meg
Vmvdd vrail vdd_dut 0
$SOURCES
$X_HDR
$X_DUT
$LOADS
.control
set num_threads=1
tran 10p $TSTOP 0 $TMAX
wrdata $OUT v(vrail) v(q) v(qn) i(vao) i(vmvdd)
.endc
.end
