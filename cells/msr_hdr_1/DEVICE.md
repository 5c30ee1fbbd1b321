# Header switch: device, sizes, rated current (msr_hdr_1, msr_hdr_2, msr_hdr_4)

Measured with `python -m msr.benches.device` (benches/header_device.sp, ngspice 45, the kit's .spiceinit;
table in report/header_device.md, rerun by `make power-benches`). One finger W = 0.58 um, the widest the
always-on NWell island holds (PMOS Activ y 0.70 .. 1.28, docs/template.md section 5). R_on: gate 0 V,
|Vds| = 50 mV, source and body on VDDAO. I_off: gate on VDDAO, drain at 0 V (the gated rail discharged).

| corner | sg13_lv_pmos L 0.13: R_on ohm*um | I_off pA/um | sg13_hv_pmos L 0.40 at core voltage: R_on ohm*um | I_off pA/um |
|---|---|---|---|---|
| typ 1.20 V 25 C | 1914 | 46.5 | 13291 | 0.088 |
| slow 1.08 V 125 C | 2846 | 384 | 22124 | 16.5 |
| slow 1.08 V 150 C (hot point) | 2873 | 1220 | 22204 | 66.1 |
| typ 1.20 V 150 C (hot point) | 2112 | 6420 | 15243 | 201 |

## Trade-off

- **On-resistance.** Driven with only 1.08 .. 1.32 V of gate swing, the thick-oxide sg13_hv_pmos needs
  6.4 .. 8.8 x the width of sg13_lv_pmos for the same R_on, and its minimum L of 0.40 um makes a contacted
  finger pitch of 0.40 + 2 x 0.11 (Cnt.f) + 0.16 (Cnt.a) = 0.78 um against 0.51 um: about 11 .. 13 x the island
  length per ohm. The island is only 1.20 um high, so switch width can only grow along x: an hv msr_hdr_4
  (same R_on) would need about 120 fingers. hv also brings the ThickGateOx layer and its rules into the
  island, and the cornerMOShv models into every bench and into the Liberty run.
- **Leakage of a gated row.** sg13_lv_pmos leaks 18 x (slow 150 C) to 530 x (typ 25 C) more per um. What
  counts is the row the switch cuts off. The share of logic each header serves in the benches is 12.5
  NAND2-equivalents per finger (msr/benches/power.py), 50 gates for msr_hdr_1: the kit's Liberty gives
  sg13g2_nand2_1 81 pW at typ 1.20 V 25 C (68 pA) and 316 pW at slow 1.08 V 125 C (293 pA), so 3.4 nA and
  14.6 nA for 50 gates. msr_hdr_1 with SLEEP = 1 draws 0.12 nA and 0.96 nA from VDDAO (switch and buffer, extracted
  netlist, report/power_benches.md): the lv switch already cuts the row's leakage by 27 x and 15 x. With hv fingers
  the switch part would fall further, but the most it can save is the 4 .. 7 % that is left, at 11 x the
  island length.
- **IR drop.** At the rated current (below) the drop stays within 5 % of VDDAO at every corner.

**Choice: sg13_lv_pmos, L 0.13 um, fingers of W 0.58 um**, source and body on VDDAO, drain on VDD.

## Sizes: a 1 : 2 : 4 series

| cell | switch fingers | switch width | rated current | current at a 5 % drop, slow 1.08 V 150 C (measured, extracted) | R_on typ 25 C / slow 150 C (extracted) |
|---|---|---|---|---|---|
| msr_hdr_1 | 4 x 0.58 um | 2.32 um | 40 uA | 43 uA | 838 / 1262 ohm |
| msr_hdr_2 | 8 x 0.58 um | 4.64 um | 80 uA | 85 uA | 423 / 634 ohm |
| msr_hdr_4 | 16 x 0.58 um | 9.28 um | 160 uA | 168 uA | 214 / 320 ohm |

**Rated current** (the DC current the wiring is sized for): VDDAO - VDD stays <= 5 % of VDDAO up to it at the
worst corner, slow 1.08 V at the hot point; the table `I_RATED_UA` in msr/benches/power.py holds it and the
on-resistance test asserts it at typ 25 C, slow 125 C and slow 150 C. For the layout: source and drain wiring
(Metal1 fingers, Via1 to the VDDAO track, Metal2 track) carries the rated current continuously. During a
wake-up a header carries more for a few ns: at most VDDAO / R_on with the rail at 0 V, 2.4 / 4.7 / 9.1 mA
(fast 1.32 V -40 C); in a daisy chain the headers take their turns 1.8 .. 5.7 ns apart (report/power_benches.md).

## SLEEP path

SLEEP -> inverter (MPB0, MNB0) -> SLEEPB -> inverter (MPB1, MNB1) -> SLEEP_OUT, both on VDDAO; the switch
gates hang on **SLEEP_OUT**, not on SLEEP:
- the daisy chain then sees one small inverter input on every SLEEP pin, the same in all three widths (a
  switch gate on SLEEP would load the previous stage with up to 16 fingers of gate);
- the buffer sets the slope at which the switch turns on, and its delay spaces the switches of a chain.

The delay is the point of a chain, and it has to be long against the time one switch needs to charge the
rail (R_on x rail, about 2 ns in the bench). MPB0 is therefore weak, **W 0.15 um, L 4 um**: on the extracted
netlists (report/power_benches.md) waking (SLEEP falling) takes 2.9 .. 3.1 ns per stage at typ 25 C (5.4 .. 5.7 ns
slow 150 C), and 8 chained headers keep their peak inrush at 0.19 .. 0.24 of all eight at once at every bench
corner (target <= 0.25; the highest, 0.243, is msr_hdr_4 at slow 1.08 V -40 C), with the rail at 90 % 8.3 .. 8.7 ns
after the first SLEEP edge at typ 25 C (5.2 .. 15.0 ns over all corners; the limit at typ 25 C is 15 ns, under twice
the figure: power.WAKE). MNB1
and MPB1 are normal, so each switch gate itself still moves fast; going to sleep (SLEEP rising, through MNB0
and MPB1) takes 95 .. 320 ps.

Why L 4 um and not 6 um: MPB0 was sized L 6 um on the schematic, where L 4 um gave a ratio of 0.24 (msr_hdr_1)
and 0.25 (msr_hdr_4) and L 2 um 0.31. The schematic has no drain junctions: on the extracted netlist the
buffer's drain areas on SLEEPB, which MPB0 charges with a few uA, made L 6 um wake in 5.1 .. 5.3 ns at typ 25 C
(over the 5 ns limit of msr/benches/power.py on SLEEP_OUT's fall, now power.DELAY_FALL) and 9.3 .. 9.7 ns at slow 125 C, with the ratio at 0.12 .. 0.23.
L 4 um on the extracted netlist keeps the ratio within 0.25 at all 12 bench corners and saves 2 um of island
(4 sites in every header, FINISHING.md). A weak MNB1 instead (a slow switch gate, L 4 um, schematic) gave 0.41,
because a slow gate slows the all-at-once case just as much.

Cost: MPB0's 4 um gate sits in the island, 4.82 um of island length with its pads. The alternative is a 4-inverter
SLEEP path whose second stage carries the long device as an NMOS in the PMOS-free PWell columns (edge
bands, NW.b1 gap) at no island cost; the shared decisions of issue 6 fix a two-inverter buffer, so it is
recorded here, not used.

## Switch width per cell area (issue 6 target >= 0.30 um/um^2 for msr_hdr_4)

In the template's island a finger of 0.58 um needs at least the contacted pitch Gat.a 0.13 + 2 x Cnt.f 0.11 +
Cnt.a 0.16 = 0.51 um of x: at most 0.58 / 0.51 = 1.14 um of switch per um of cell width, 1.14 / 3.78 =
**0.30 um/um^2 before** the 2 x 2.10 um edge bands, the island tie, the buffer and MPB0. The target is thus
an upper bound of the template that no finger array can reach; the layout's figure is in report/signoff.md.
