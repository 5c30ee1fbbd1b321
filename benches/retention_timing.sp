* Normal operation of a retention cell or its kit peer on ideal supplies (VDD = VDDAO), the
* retention controls idle: one run for clock-to-Q (both Q edges) and the charge the D and clock
* sources deliver over their edges (input capacitance), or one trial of a setup/hold bisection.
* Outputs loaded as msr/benches/retention.py says (LOAD_FF). Filled in by msr/benches/retention.py.
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
.param vdd=$VDD
Vss vss 0 0
Vdd vdd_dut 0 {vdd}
Vao vao 0 {vdd}
$SOURCES
$X_DUT
$LOADS
.control
set num_threads=1
tran 2p $TSTOP 0 $TMAX
wrdata $OUT v(clk) v(d) v(q) i(vd) i(vclk)
.endc
.end
