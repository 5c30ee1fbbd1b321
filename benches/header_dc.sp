* Header DC bench at one corner: three copies of the header, each on its own VDDAO source.
*  ron:   SLEEP = 0, VDD loaded by a resistor that draws the header's rated current
*         ($I_LOAD_UA uA) at 95 % of VDDAO: R_on = (VDDAO - VDD) / I(load)
*  rated: SLEEP = 0, VDD forced to 95 % of VDDAO: the current at a 5 % drop
*  leak:  SLEEP = VDDAO, VDD discharged (held at 0 V): the VDDAO current (switch + buffer),
*         from an operating point (no settling error, kit-recipes.md on leakage)
* Filled in by msr/benches/power.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP
.include $NETLIST
.param vao=$VDD iload=$I_LOAD_UA
Vss vss 0 0
Vao_ron ao_ron 0 {vao}
Vsl_ron sl_ron 0 0
Rload vdd_ron 0 {0.95 * vao / (iload * 1u)}
$X_RON
Vao_rat ao_rat 0 {vao}
Vsl_rat sl_rat 0 0
Vdd_rat vdd_rat 0 {0.95 * vao}
$X_RATED
Vao_lk ao_lk 0 {vao}
Vsl_lk sl_lk 0 {vao}
Vdd_lk vdd_lk 0 0
$X_LEAK
.control
set num_threads=1
op
let iload = v(vdd_ron) * $I_LOAD_UA * 1e-6 / (0.95 * $VDD)
let ron = ($VDD - v(vdd_ron)) / iload
let irated = i(vdd_rat)
let ileak = -i(vao_lk)
echo "RESULT ron $$&ron vdd_ron $$&v(vdd_ron) irated $$&irated ileak $$&ileak"
.endc
.end
