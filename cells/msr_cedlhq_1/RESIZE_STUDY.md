# msr_cedlhq_1: why I2/I6 and I4/I8 do not recover, and a sizing that makes them (schematic study, 2026-12-16)

Status: a study on the schematic. The library cell is unchanged: the layout, extraction, Liberty and strike
figures in report/strikes.md are still those of the sizing in msr_cedlhq_1.spice. Adopting the sizing below
means re-running lclayout on the narrower devices, then sign-off, extraction, Liberty and strikes.

## Mechanism (schematic, tt 25 C, hold, D = 0, I2 and I6 struck with 75 fC each; times after the strike)
- 0-1 ps: I2 and I6 jump from 0 to 2.3 V. The junctions hold them about 1 V above the rail.
- Stage 1 of the wave, 20-40 ps: CE3 and CE7 see both inputs high. These are plain CEs, NMOS 0.42 um. They pull I3 and I7 to 0 V.
- Restoring I2 is slow: its only restorer is CE2's 3-stack clock-gated NMOS (0.30 um), and it drives the TG
  drain and two CE gates. I2 is still at 1.29 V at 100 ps and reaches 0.5 V only at about 200 ps.
- Stage 2, from about 150 ps: CE4 and CE8 lift I4 and I8. Stage 3: CE1 and CE5 pull I1 and I5 low, which
  turns off CE2/CE6's restorer. By 500 ps the whole ring has flipped.

The cause is in the feedback rule (RECONSTRUCTION.md): I(k) and I(k+4) are the only inputs of CE(k+1) and
CE(k+5), so a pair of nodes four apart is a race, not a logical recovery.
- With D = 0 the wave runs through the plain CEs' NMOS and the clock-gated CEs' PMOS. The even nodes are
  restored by the clock-gated NMOS.
- With D = 1 every device swaps role. A device that restores for one value of D carries the wave for the
  other, so a sizing passes both values only near a balance point.
- The paper's own ratio (clock-gated NMOS twice the plain NMOS) fixes D = 0 and breaks D = 1 (variant B below).

## Variants (strike bench msr.benches.strike on the schematic; 75 / 150 / 300 fC per node)
- Screening: pairs I1/I5, I2/I6, I3/I7, I4/I8 at ss 150 C and tt 25 C, both D. The first variants were run in
  hold and retention mode (always the same verdict), the grid in hold only.
- Unlisted sizes are the cell's: plain CEs 0.58/0.42 um, clock-gated 0.58/0.30 um, Schmitt input 0.58/0.42 um.

| variant | change | result |
|---|---|---|
| base | - | I2/I6 and I4/I8 fail at 75 fC with D = 0 (the extracted netlist also fails with D = 1) |
| B | clock-gated NMOS 2 x 0.30 (+12 devices) | D = 0 passes; with D = 1, I2/I6 and I4/I8 fail at 75 fC |
| C | B + plain NMOS 0.30 (the paper's ratio) | all four pairs fail at 75 fC with D = 1 |
| E | clock-gated NMOS and PMOS doubled (+24 devices) | I3/I7 fails at 75 fC with D = 0 |
| G1 | plain NMOS 0.20, PMOS 0.39 | I3/I7 fails at 75 fC with D = 0 |
| G5 | plain NMOS 0.20, PMOS 0.48 | only I3/I7 fails, at 150/300 fC |
| grid (hold only) | plain NMOS 0.15-0.25 x PMOS 0.42-0.52 | best 0.25/0.52: 1 failure |
| **S** | **plain NMOS 0.20, plain PMOS 0.48, Schmitt input PMOS 0.42 / NMOS 0.30** | **0 screening failures** |

## Variant S over the whole matrix
Full matrix: 36 pairs x (75, 300 fC) x (hold, retention) x (D = 0, 1) x the five strike corners.
- **75 fC: every pair recovers in every case** (the issue's target).
- **300 fC: 5 of 20 (corner, mode, D) cases fail**, at tt -40 C and in one tt 25 C retention case:
  - tt -40 C, D = 0 (hold and retention): I2/I6 and I3/I7.
  - tt -40 C, D = 1 (hold and retention): I2/I6 and I4/I8.
  - tt 25 C, D = 1, retention: I2/I6 and I4/I8.
- 150 fC (the aim) was screened at ss 150 C and tt 25 C only, in hold: it passed there.
- tests/test_latch_schematic.py's checks on the variant: 10 of 10 pass (transparent/hold, and retention through
  power-down with driven and floating inputs).
- Pulse filter at tt 25 C: 257 / 224 ps filtered, D-to-Q 332 ps, SPFA 67.5 % (base: 64.0 %). D-to-Q is 14 % slower.

Device changes: 60 devices as before, 5.68 um less gate width in total.
- MP1A/B, MP3A/B, MP5A/B, MP7A/B: 0.58 -> 0.48 um.
- MN1A/B, MN3A/B, MN5A/B, MN7A/B: 0.42 -> 0.20 um.
- MPS1, MPS2: 0.58 -> 0.42 um.
- MNS1, MNS2: 0.42 -> 0.30 um.

The margin is thin: the schematic passes cases that the extracted netlist failed with the present sizing. The
variant has to be checked on its extracted netlist. A finer grid (plain NMOS 0.20-0.25 um, PMOS 0.48-0.52 um,
Schmitt input) screened at tt -40 C in both modes is the next step.
