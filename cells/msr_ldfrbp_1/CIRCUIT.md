# msr_ldfrbp_1: live-slave retention flip-flop (circuit)

`.SUBCKT msr_ldfrbp_1 Q Q_N CLK D RESET_B RETN VDD VDDAO VSS` (msr_ldfrbp_1.spice, 51 devices, 26 on VDD,
25 on VDDAO). Positive-edge D flip-flop with asynchronous active-low RESET_B; the master is on VDD as in
sg13g2_dfrbp_1 (our own netlist and sizing), the slave latch lives on VDDAO and keeps the state while
VDD is off. RETN is active-low retain.

## Parts
| part | devices | supply | what it does |
|---|---|---|---|
| master clock inverters | MN0/MP0, MN1/MP1 | VDD | CN = !CLK, CP = CLK for the master only (smaller than the kit's: the slave has its own clock) |
| input NAND | MN2-3, MP2-3 | VDD | DB = !(D & RESET_B) |
| master | MN4/MP4 (transmission gate, CLK=0), MP5-7/MN5-7 (clocked NAND feedback), MN8/MP8 (MA = !M) | VDD | M = !D while CLK=0, held while CLK=1 |
| outputs | MN14/MP14A-B (Q_N = !S), MN15/MP15 (QB = !S), MN16/MP16A-B (Q = !QB) | VDD | the kit's output strength on Q and Q_N |
| slave clock | MPA0-1/MNA0-1 (GN = !(CLK & RETN)), MPA2A-B/MNA2 (G = !GN) | VDDAO | the slave's clock is CLK gated by RETN |
| RETN inverter | MPA3/MNA3 (RETB = !RETN, minimum size) | VDDAO | for the reset gate |
| slave input | MPA4A-B, MPA5A-B, MNA4-5 (clocked inverter M -> S, enabled by G/GN) | VDDAO | S = !M = D while G=1 |
| slave reset gate | MPA6-8, MNA6-8 (S2 = !(S & (RESET_B \| RETB))) | VDDAO | resets only while RETN=1 |
| slave feedback | MPA9-10, MNA9-10 (clocked inverter S2 -> S, enabled while G=0) | VDDAO | holds S |

Devices on VDDAO: MNA0-MNA10, MPA0-MPA10 (14 PMOS fingers of at most 0.58u, body VDDAO, for the template
island). Nets crossing between the domains: M and S (gates only: the master's storage node into the slave
input, the slave node into the output drivers) and the pins CLK and RESET_B (used on both sides).

## What RETN freezes
With RETN=0: GN=1, G=0, so the slave input is off and the feedback on whatever CLK does; RETB=1 makes
S2 = !S whatever RESET_B does. The slave therefore holds through any CLK, D or RESET_B activity, and
through VDD ramping down and up with CLK, D, RESET_B and M floating or at 0.
No crowbar from floating inputs: every VDDAO gate driven from the VDD domain sits in a stack that RETN=0
cuts: CLK in GN's NMOS stack (cut by RETN), M in the clocked input inverter (cut by G=0/GN=1), RESET_B
in S2's PMOS branch (cut by RETB=1; its NMOS is in parallel with the on RETB NMOS). Assumption: the
inputs from the VDD domain go low or float when VDD collapses; either way no VDDAO current path opens
(checked with them at 0 V and held at 0.6 V during power-down).
Exit: with VDD back and CLK low, raise RESET_B (if it fell) and then RETN; the next CLK edge works
normally. RETN may also rise with CLK high: the slave then takes the master's value (as a clock edge).

## Why these choices
- A clocked inverter (not a transmission gate) from the master into the slave: the domains meet at gates
  only, so no channel-connected group mixes the two supplies, and nothing conducts from the slave to the
  unpowered master.
- Slave clock with its own NAND on VDDAO instead of the kit's CP/CN: the gating by RETN must work with
  VDD off. The input clocked inverter has two fingers per PMOS and 0.74u NMOS (0.8u before FINISHING.md's
  blocker 1), and QB's PMOS is 0.84u: with single 0.58u fingers clock-to-Q was 27.6 % (tt) and 30.8 % (ss)
  slower than sg13g2_dfrbp_1.

## Measured on the schematic (ngspice 45, cornerMOSlv; build/flops_sch/, not committed)
Retention sequence (capture 0 and 1, reset, D change while CLK high, RETN low, CLK/D/RESET_B toggled
while retaining, VDD switched off through an ideal switch for 200 ns with CLK, D, RESET_B at 0 V or held
at 0.6 V, back on, RETN high, then normal clocking): passes at tt 1.20 V 25 C, ss 1.08 V 125 C and 150 C,
ff 1.32 V -40 C, for both values.
Clock-to-Q against sg13g2_dfrbp_1's CDL in the same bench (100 ps clock edge, 23.4 fF load):
tt 25 C Q rise 289.9 ps (+6.7 %), fall 258.8 ps (+5.8 %); ss 125 C rise 441.1 ps (+8.5 %),
fall 397.7 ps (+7.0 %): within the 10 % target on the schematic, with little margin at ss for the
extracted netlist.
