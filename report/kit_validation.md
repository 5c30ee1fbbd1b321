# Characteriser validation against the kit's own Liberty

`python -m msr.char.kit_validation` (and `tests/test_kit_validation.py`, one run shared by its tests) runs the
library's characteriser (msr.char.characterise, the same benches and Liberty writer) on the kit's schematic
netlists (`sg13g2_stdcell.cdl`) of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_dfrbp_1 at tt 1.20 V 25 C and
compares the result table by table, entry by entry, with `sg13g2_stdcell_typ_1p20V_25C.lib`. Deviation =
ours / kit - 1 (setup/hold: ours - kit, in ps, because those values cross zero). Every kit entry ours has no
counterpart for is listed as missing. The setup/hold and pulse-width searches are part of the run and of
the test: 126 s on 2 processes of a shared machine (2026-12-18), 152 ngspice runs (21 table rows, 3
leakage runs, 7 rows of the clock's internal power, 64 setup/hold searches and 12 pulse-width searches,
all in one pool).

## Targets and figures

Targets (`msr/char/kit_validation.py`, asserted by `tests/test_kit_validation.py`): median and worst
|deviation| over all entries. Whether a target is met: `msr/unmet.py` lists the ones that are not.

| quantity | entries | median | worst (where) | mean signed | target median / worst |
|---|---|---|---|---|---|
| delay (cell_rise/fall) | 588 | 3.5 % | 12.3 % (inv_1 fall, 0.0966 ns / 23.4 fF) | -3.6 % | 10 % / 30 % |
| transition | 588 | 1.3 % | 18.7 % (inv_1 fall, 1.26 ns / 0.18 pF) | -2.4 % | 10 % / 30 % |
| input capacitance | 18 | 5.9 % | 27.3 % (dfrbp RESET_B rise) | -9.5 % | 15 % / 30 % |
| leakage (per state and cell) | 21 | 14.0 % | 40.0 % (nand2_1 !A&B) | -17.2 % | 30 % / 45 % |
| min_pulse_width (dfrbp CLK high and low, RESET_B low) | 12 | 1.0 % | 38.2 % (CLK high, 18.6 ps: ours 69 ps, kit 112 ps) | -1.3 % | 10 % / 45 % |
| setup/hold (dfrbp) | 64 | 8 ps | 98 ps (hold, D fall, 2.5 ns data / 18.6 ps clock) | +14 ps | 30 ps / 80 ps |

Per cell (median / worst): inv_1 delay 4.0 / 12.3 %, transition 5.5 / 18.7 %, capacitance 3.4 / 3.5 %,
leakage 24.8 / 34.4 %; nand2_1 delay 3.9 / 10.6 %, transition 3.9 / 14.5 %, capacitance 5.1 / 7.2 %,
leakage 27.9 / 40.0 %; dfrbp_1 delay 3.3 / 9.5 % (the RESET_B arcs included), transition
1.0 / 3.2 %, capacitance 20.1 / 27.3 %, leakage 13.9 / 18.7 %, min_pulse_width 1.0 / 38.2 %,
setup 12 / 48 ps (D rise), 7 / 15 ps (D fall), hold 5 / 70 ps (D rise), 11 / 98 ps (D fall).

## Kit entries not compared (missing in ours)

All in sg13g2_dfrbp_1 (pin, related pin, timing_type, table): RESET_B CLK recovery_rising
rise_constraint and RESET_B CLK removal_rising rise_constraint: the kit description
(msr/char/kit_cells.json) asks for no recovery/removal. Since issue 29 the characteriser types
Q_N's RESET_B arc as the kit does (`preset`: Q_N rises; it wrote `clear` before) and writes
min_pulse_width, so those three kit tables are compared now.

Every leakage state of the kit matched exactly one of ours. Not compared by design: internal_power,
*_capacitance_range, max_capacitance, max_transition.

## Where and why the figures differ

- **Schematic against layout.** We characterise the kit's CDL, which has no wiring and no
  drawn diffusion areas; the kit's tables are larger on average (our delay -4 %, transition
  -2 %), most at the largest input slews of long internal paths (worst delay: the RESET_B
  clear arc, 0.60 against 0.76 ns). Pin capacitance is low where a pin is wired across the
  cell to several gates: dfrbp RESET_B drives four gates, -18 to -28 %; pins with one gate
  (inv A, nand2 A/B, dfrbp D) are within 3-10 %.
- **Input capacitance definition.** We take the charge into the pin from the start of its edge
  until it crosses the 50 % delay threshold, divided by VDD/2 (msr.char.sim). Our first version
  integrated over the whole input ramp and divided by VDD; that counts the Miller charge of an
  output that has already switched during a slow edge and read +12 % (inv A) to +40 % (dfrbp CLK
  fall) against the kit, while its min/max range did not match the kit's ranges either. The 50 %
  form reproduces the kit's values and ranges for single-gate pins; we changed the method after
  seeing this comparison, and say so here.
- **Leakage** is 14-40 % low (mean -17 %), most in states with an off PMOS (inv A=1: -34 %;
  nand2 A=0,B=1: -40 %). Ours is a DC operating point per state (a transient hold for
  flip-flop states) with the kit's models; shared/kit-recipes.md records the same for dfrbp
  (5-25 % low at tt, within 3 % at ss 1.08 V 125 C), so the kit's tt figures probably come from
  another model release or measurement method; we have no way to tell which.
- **Setup/hold** uses a 10 % clock-to-Q pushout criterion (bisection to 6 ps in ngspice's control
  language). Medians agree within 8 ps; the worst points are all at the slowest data edge
  (2.5 ns, a 4.2 ns ramp) with a fast clock, where the pass/fail point depends on the
  criterion (pushout percentage, glitch limit) more than on the circuit: 98 ps is 2 % of that
  ramp against our 80 ps target; the criterion the kit used is not published.
- **Side state of the reset arcs.** A Liberty arc holds one table whatever the other inputs are, and
  the characteriser times it in the state nearest the description's `prefer`. The kit's RESET_B arcs
  are for CLK high: with CLK high ours gives Q_N's rise transition at 1 fF as 25.7 ps (kit 26.4 ps),
  with CLK low 36.4 ps (+38 %), because the reset then reaches Q_N through the slave's slower path. The
  kit description prefers CLK high for that reason; the library's flops keep CLK low, the slower case.
- **Pulse width** (msr.char.sim.pulse_point): a full-swing pulse whose 50 % points are the width
  apart; it passes when the output takes its value with a delay at most 110 % of the one after a wide
  pulse. At the three slow slews both ours and the kit's are the ramp's full-swing time (within 1 %);
  at 18.6 ps ours is 0.62 x the kit's for CLK high, 1.13 x for CLK low and 1.01 x for RESET_B low (0.85 x
  with CLK low, before the description preferred CLK high): the kit's criterion is not published.
- **Table entries near zero.** Relative deviation is taken against the kit's value; delays at the
  slowest input with the smallest load are a few ps, where 1 ps reads as several percent.

Accuracy of the simulation itself (msr.char.sim): against runs with a 5 ps maximum step, delays
within 2 % and transitions within 8 % on every table point of msr_stinv_1 (typ 25 C); against
much tighter tolerances (reltol 3e-5, chgtol 1e-16), msr_cel2_1 moves by at most 3 % (delay) and
6 % (transition) up to the 0.64 ns slew row, 9 % at 1.26 ns, and up to 30 % for the near-zero
delays (a few ps) of the 2.5 ns row. The off-grid re-simulation test (fresh single-instance
deck at 0.25 ns / 0.05 pF) lands within 0.3 % of the interpolated table for all three cells.
