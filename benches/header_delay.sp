* SLEEP to SLEEP_OUT delay at one corner: the header's SLEEP_OUT drives the SLEEP input
* of a second header of the same kind (the next stage of a daisy chain). Both switches
* sit on a rail held at VDDAO, so only the buffer is timed. SLEEP: $EDGE_PS ps edges.
* Filled in by msr/benches/power.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
.param vao=$VDD
Vss vss 0 0
Vao vao 0 {vao}
Vsl sl 0 PWL(0 {vao} 1n {vao} {1n + $EDGE_PS * 1p} 0 ${T_RISE_NS}n 0 {${T_RISE_NS}n + $EDGE_PS * 1p} {vao})
$X_DUT
$X_NEXT
.control
set num_threads=1
tran 20p ${T_STOP_NS}n
wrdata $OUT v(sl) v(slo)
.endc
.end
