* msr_isolo_1 clamped (ISO = VDDAO) with its driver's supply VDD off (0 V): A swept over
* 0 .. VDDAO in $STEPS steps. A floating input may sit anywhere in that range, so the sweep's
* worst point is the floating case. Read: X and the VDDAO current at every A.
* Filled in by msr/benches/power.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP
.include $NETLIST
.param vao=$VDD
Vss vss 0 0
Vao vao 0 {vao}
Vdd vdd 0 0
Viso iso 0 {vao}
Va a 0 0
Cx x 0 5f
$X_DUT
.control
set num_threads=1
dc Va 0 $VDD $VSTEP
let iao = -i(vao)
wrdata $OUT v(x) iao
.endc
.end
