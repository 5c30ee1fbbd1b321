# msr_cedlhq_1: the reference paper's latch, reconstructed from its text

Source: A. Yan, Y. Hu, J. Song, X. Wen, "Single-Event Double-Upset Self-Recoverable and Single-Event
Transient Pulse Filterable Latch Design for Low Power Applications" (shared/refs/000_b81ef8c09c2c5f2f.txt),
the DURTPF latch. Its Fig. 3 (the schematic) is not in the text we have; every connection below is fixed
by a sentence of Section III, quoted. The paper's CLK / NCK are our G / GN (GATE gated by RETN, below).

## The feedback rule (fixes every C-element's inputs)

> "the output of any CE in the ordered and circulated CE list <CE1, CE2, CE3, CE4, CE5, CE6, CE7, CE8> is
> fed back to both one input of the next CE and one input of the triply prior CE."

CEk drives Ik ("I1 to I8 are the internal nodes"). Ik feeds CE(k+1) and CE(k-3), so CEk's two inputs are
I(k-1) (from the previous CE) and I(k+3) (CE(k+3)'s triply prior CE is CEk), indices modulo 8.

| CE | kind | inputs | output | sentence that fixes it (besides the rule above) |
|---|---|---|---|---|
| CE1 | plain | I8, I4 | I1 | "since the output of CE8 and the output of CE4 are correct, I1 can restore back to the correct value through CE1" |
| CE2 | clock-gated | I1, I5 | I2 | "the inputs of CE2 are driven by both the output of CE1 and the output of CE5, respectively, but the output of CE2 is blocked using CG technology" |
| CE3 | plain | I2, I6 | I3 | "since I6 is fed back to one input of CE3, the output (I3) of CE3 is correct as well" |
| CE4 | clock-gated | I3, I7 | I4 | "the glitch at I3 can propagate to one input of CE4 and one input of CE8" |
| CE5 | plain | I4, I8 | I5 | rule: I4 feeds CE5 (next), I8 feeds CE5 (triply prior of CE8) |
| CE6 | clock-gated | I5, I1 | I6 | "the glitch at I1 can propagate to one input of CE2 and one input of CE6" |
| CE7 | plain | I6, I2 | I7 | "the glitch at I2 can propagate to one input of CE3 and one input of CE7" |
| CE8 | clock-gated | I7, I3 | I8 | "the glitch at I3 can propagate to one input of CE4 and one input of CE8" |

Which CEs are clock-gated: "Note that among the CEs, CE2, CE4, CE6 and CE8 are CG based ones."
Every CE inverts: "it behaves as an inverter if all inputs are identical and it retains its previous value
if all inputs become different" (Section II). With the rule, a consistent held state has the even nodes at
one value and the odd nodes at the other (CE1: I1 = !I8 = !I4; CE2: I2 = !I1 ...).

Stack order (not fixed by the paper, no change of function): CE1..CE4 have I(k-1) on the supply-side device
of each stack, CE5..CE8 I(k+3); each pair CEk, CE(k+4) reads the same two nodes, and mirrored stacks let the
pair share its supply contact in lclayout's short always-on row (FINISHING.md).

## Transmission gates (what D drives)

| TG | from | to | gate (conducts when) | sentence |
|---|---|---|---|---|
| TG1 | D | I2 (input of CE3 and CE7) | G=1, GN=0 | "the inputs of both CE3 and CE7 are driven by D through TG1 and TG3, respectively" |
| TG2 | D | I4 (input of CE1 and CE5) | G=1, GN=0 | "the inputs of both CE1 and CE5 are driven by D through TG2 and TG4, respectively" |
| TG3 | D | I6 (input of CE7 and CE3) | G=1, GN=0 | as TG1 |
| TG4 | D | I8 (input of CE5 and CE1) | G=1, GN=0 | as TG2 |

The gate sentence: "When CLK is high and NCK is low, the transmission gates are ON and the latch works in
transparent mode of operation. In this mode, all the system clock and negative system clock related
transistors in the CG based CEs are OFF." The nodes the TGs drive are therefore the outputs of the
clock-gated CEs (even nodes), which are high-Z while the TGs conduct: "the output of CE2 is blocked using CG
technology. In this way, we can avoid current competition at the output of CE2". CE1 and CE5 share both
inputs (I4, I8), as do CE3 and CE7 (I2, I6): both TGs that feed a pair drive its two shared inputs.
Not fixed by the text: which TG of a pair drives which of the two nodes ("respectively" pairs TG2 with CE1 and
TG4 with CE5, but both CEs read both nodes). We take TGk -> I(2k); the other choice only swaps two TG
devices and changes no node's function.

Hold mode: "When CLK is low and NCK is high, the transmission gates are OFF ... all the system clock and
negative system clock related transistors in the CG based CEs are ON ... all the interlocked feedback loops
in the latch are constructed".

## Output

| stage | input | output | sentence |
|---|---|---|---|
| Schmitt-trigger inverter (Fig. 1(d), msr_stinv_1's circuit) | I7 | Q | "since the output of CE7 is feeding back to the Schmitt trigger at output stage, we can get output of the latch"; "Q is robustly driven by the output of CE7 through the Schmitt trigger" |

Polarity check: in transparent mode the even nodes are D, CE7 gives I7 = !D ("the pulse would be firstly
reversed by CE7 and then can be filtered by the Schmitt trigger"), the inverting Schmitt trigger gives Q = D:
a D-latch as sg13g2_dlhq_1 (Q = D while GATE=1).

## Sizing for 1.2 V

The paper (22 nm, 0.8 V): CE PMOS 130/22 nm, NMOS 40/22 nm; clock-gated CE NMOS 80/22 nm; Schmitt trigger
120/44 nm. Ours (130 nm lv devices, 1.2 V): every PMOS 0.58 um (the single-finger limit of the VDDAO island,
docs/template.md section 5), CE NMOS 0.42 um, clock-gated CE NMOS and TG NMOS 0.30 um (a column whose PMOS and
NMOS gates differ, G / GN, has room for two gate contacts in the short always-on row only over an NMOS of at
most 0.35 um), Schmitt trigger as msr_stinv_1 with stacks 0.58/0.42 um and feedback 0.30 um, all L = 0.13 um.

## What we add for retention (not in the paper)

- Every device sits on VDDAO (the whole latch is an always-on cell, composed like msr_isolo_1 into the
  template's VDDAO island, docs/template.md section 5); D and GATE come from the switched VDD domain.
- RETN (active-low retain, shared/design.md style): G = GATE & RETN and GN = !G are made on VDDAO by a NAND2
  (GATE, RETN) -> GN and an inverter GN -> G. With RETN=0, GN=1 and G=0 whatever GATE is (0, x, floating),
  so the TGs are off and the clock-gated CEs drive: the latch is in hold mode while VDD is off. D reaches only
  TG terminals, so a floating D draws no current from VDDAO. The NAND's GATE input may float while VDD is
  off: its NMOS stack is cut by RETN=0 (MNR0), so no VDDAO-to-VSS path conducts.

## Checked by simulation on the schematic

tests/test_latch_schematic.py (ngspice 45, cornerMOSlv):
- transparent and hold: Q follows D while GATE=1, keeps its value while GATE=0 and D toggles, 12 steps of 4 ns,
  at tt 1.20 V 25 C and ss 1.08 V 125 C;
- hold forced by RETN through a power-down: a bit stored, RETN=0, VDD ramped to 0 by an ideal source, D and
  GATE either driven to 0 and then through a hostile phase (GATE=1 while D toggles, RETN still 0) or let float
  (1 TOhm), VDD back, RETN=1 with GATE=0: Q and all eight ring nodes keep the bit (within 10 % of the rail) at
  slow 1.08 V -40 C and fast 1.32 V 150 C (at every bench corner until 2026-12-16), both values of the bit.
