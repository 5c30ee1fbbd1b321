* msr_aobuf_1 with VDD off (0 V): A pulses 0 -> VDDAO -> 0 ($EDGE_PS ps edges), X loaded
* with $LOAD_FF fF. X must follow A on VDDAO alone.
* Filled in by msr/benches/power.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
.param vao=$VDD
Vss vss 0 0
Vao vao 0 {vao}
Vdd vdd 0 0
Va a 0 PWL(0 0 1n 0 {1n + $EDGE_PS * 1p} {vao} 3n {vao} {3n + $EDGE_PS * 1p} 0)
Cx x 0 ${LOAD_FF}f
$X_DUT
.control
set num_threads=1
tran 5p 5n
wrdata $OUT v(a) v(x)
.endc
.end
