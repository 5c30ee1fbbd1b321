# msr_bdfrbp_1: balloon retention flip-flop (circuit)

`.SUBCKT msr_bdfrbp_1 Q Q_N CLK D RESET_B RESTORE SAVE VDD VDDAO VSS` (msr_bdfrbp_1.spice, 61 devices,
49 on VDD, 12 on VDDAO). Positive-edge D flip-flop with asynchronous active-low RESET_B, drawn in the
structure of sg13g2_dfrbp_1 (our own netlist and sizing), plus a balloon latch on VDDAO.

## Parts
| part | devices | supply | what it does |
|---|---|---|---|
| clock inverters | MN0/MP0A-B, MN1/MP1A-B | VDD | CN = !CLK, CP = CLK (kit strength: 0.74u N, 1.12u P as two 0.56u fingers) |
| input NAND | MN2-3, MP2-3 | VDD | DB = !(D & RESET_B) |
| master | MN4/MP4 (transmission gate, open for CLK=0), MP5-7/MN5-7 (clocked NAND feedback, CLK=1), MN8/MP8 (MA = !M) | VDD | holds !D while CLK=1; RESET_B=0 forces M=1 (MA=0) |
| slave | MN9/MP9 (transmission gate, open for CLK=1), MN10-11/MP10-11 (S2 = !(S & RESET_B)), MP12-13/MN12-13 (clocked feedback S = !S2, CLK=0; MN12 minimum width 0.15u) | VDD | S is the flop's state, Q = S |
| outputs | MN14/MP14A-B (Q_N = !S), MN15/MP15A-B, MN16/MP16A-B (Q = !!S) | VDD | the kit's output strength |
| restore enable | MN17-18/MP17-18 (RN = !(RESTORE & RESET_B)), MN19/MP19 (RE = !RN) | VDD | the restore driver works only while RESET_B=1 |
| restore driver | MP20-21, MN20-21 (clocked inverter BN -> S, enabled by RE/RN) | VDD | writes the balloon's value into S, 0.84u P / 0.64u N stacks against the slave feedback's 0.42u P stack and 0.15u/0.42u N stack |
| SAVE inverter | MNA0/MPA0 | VDDAO | SN = !SAVE |
| save driver | MPA1-2, MNA1-2 (clocked inverter S2 -> B, enabled by SAVE/SN) | VDDAO | B = !S2 = S while SAVE=1 |
| balloon | MNA3/MPA3 (BN = !B), MNA4-5/MPA4-5 (keeper B = !BN, clocked: on while SAVE=0) | VDDAO | holds the saved value while VDD is off |

Devices on VDDAO: MNA0-MNA5, MPA0-MPA5 (six PMOS, each one finger of at most 0.58u, body VDDAO, for the
template island). Every other PMOS has body VDD; every NMOS body VSS.

Only two nets cross between the domains, and both only into gates: S2 (slave, VDD) into the save
driver, and BN (balloon, VDDAO) into the restore driver. SAVE is a pin of the VDDAO part only, RESTORE
of the VDD part only. Because the domains meet only at gates, no channel-connected group mixes the
two supplies (the layout split of docs/template.md section 5 follows from the netlist).

## Why these choices
- Clocked inverters, not transmission gates, between the domains: a transmission gate from S into the
  balloon (or back) would join the slave's and the balloon's channel-connected groups, and while VDD
  is off it would connect the balloon node to an unpowered node. The save driver's inputs are gated
  by SAVE: with SAVE=0 (the retention state) its stack is cut, so a floating S2 draws no current.
- The RESTORE enable inverter sits on VDD (our shared decision had the SAVE/RESTORE inverters on
  VDDAO): restore is only used with VDD on, RESTORE then needs no VDDAO device and no crossing
  net (RN/RE would otherwise cross). The SAVE inverter is on VDDAO as decided.
- Clocked keeper in the balloon: a plain minimum inverter (0.15u) as weak feedback lost to the save
  driver's 0.58u PMOS stack at ff 1.32 V -40 C (the balloon kept 0 when 1 was saved); the clocked
  keeper lets go while SAVE=1, so SAVE writes at every corner without a ratio.

## Restore of a 1 against the slave feedback (issue 7, extracted netlist)
Restoring a stored 1 is a ratio fight: the restore driver's PMOS stack (MP20-21, 0.84u) pulls S up while
the slave's clocked feedback NMOS stack (MN12-13, CLK low, S2 = 1) holds S at 0, until S passes the S2
NAND's threshold. With MN12-13 both 0.42u the PMOS stack was equivalent to a narrower NMOS stack than
the feedback's: on the schematic the restore at ss 1.08 V -40 C took 1.99 ns of the bench's 2 ns pulse,
and on the Magic-extracted netlist it lost at ss -40 C and 25 C: S stopped at 0.42 V during the whole
RESTORE pulse, S2 stayed at 1.05 V (probed in ngspice; the balloon held B = 1, BN = 0, so the balloon
was not the cause; the extracted device sizes equal the schematic's, the resistances are below 50 Ohm,
no nets merged: the loss is the marginal ratio, tipped by the extracted node capacitances and diffusion).
Fix: MN12 (gate CN, the feedback's clocked device) at the minimum width 0.15u, which sets the stack's
strength; MN13 stays 0.42u (both at 0.15u made lclayout route a diffusion jog below the NMOS row,
Act.b/pSD.d in the kit's DRC). The feedback only holds S against leakage while CLK is low; the slave's
transmission gate drives S when CLK is high, so clock-to-Q does not depend on it. Gating the feedback
with RN was the alternative (no ratio at all) but adds two devices and two more shared nets to the
slave part, whose Metal2 routing between parts has little room left (FINISHING.md).
Extracted netlist, bench msr.benches.retention (2 ns RESTORE pulse): all 24 (value, corner) cycles kept;
restore of a 1 takes 1.36 ns at ss -40 C and 25 C, 1.14 / 1.08 ns at ss 125 / 150 C, 0.78 ns at tt 25 C,
0.47 ns at ff 25 C.

## Reset against restore: RESET_B wins
The restore driver is enabled by RE = RESTORE & RESET_B. With RESET_B=0 the driver is off whatever
RESTORE does, S2 = 1 (the slave's reset NAND) and the slave feedback pulls S (= Q) to 0. RESET_B=0
and RESTORE=1 together give Q=0; releasing both together leaves Q=0. Restore writes S, the node
before the slave's reset gate, so reset keeps the last word also at the gate level. Checked in
ngspice (tt 25 C, ss 125/150 C, ff -40 C, schematic): Q=0 during and after the overlap.

## Use
Save: CLK low, SAVE high then low (the balloon follows S while SAVE=1). Power down VDD (inputs from
the VDD domain go low or float; SAVE stays low). Power up, keep CLK low, pulse RESTORE (with
RESET_B=1). The restore driver overpowers the slave's clocked feedback; do not restore with CLK high
(the slave's transmission gate is then open and fights it) and never SAVE and RESTORE together.

## Measured on the schematic (ngspice 45, cornerMOSlv; build/flops_sch/, not committed)
(Before MN12 went to 0.15u. In msr.benches.retention's bench (5 fF load, `--schematic`, MN12 still 0.42u) the schematic gave clock-to-Q 203 / 182 ps rise / fall at tt 25 C against sg13g2_dfrbp_1's CDL 194 / 177 ps.)
Retention sequence (capture 0 and 1, reset, D change while CLK high, save, VDD switched off through an
ideal switch to 0 V for 200 ns with CLK, D, RESET_B at 0, back on, restore; then clock the opposite
value and restore over it; reset and restore together): passes at tt 1.20 V 25 C, ss 1.08 V 125 C
and 150 C, ff 1.32 V -40 C, for both values.
Clock-to-Q against sg13g2_dfrbp_1's CDL in the same bench (100 ps clock edge, 23.4 fF load):
tt 25 C Q rise 280.2 ps (+3.1 %), fall 250.1 ps (+2.3 %); ss 125 C rise 422.2 ps (+3.8 %),
fall 382.2 ps (+2.9 %).
