# The hot point (issue 7 item 5)

**Decision: the hot point stays at 150 C** (`HOT_C` in msr/corners.py, the one place every Liberty file,
bench and test reads it from). The reasoning: the client's case (below) needs junction temperatures
up to about 125 C with margin; the kit's own data stop at 125 C; the measured curve shows that every rival
keeps its state well past 150 C, so nothing in the measurements argues for a lower point, and 150 C
is the highest point at which the models are still only a modest extrapolation.

## 1. The client's case: instrument logic on a spacecraft

- **Ambient is the box, not the air.** In vacuum there is no convection: the die's heat leaves by
  conduction through the package, the board and the unit's baseplate to the spacecraft's thermal
  control. The "ambient" that matters is the baseplate / board temperature of the instrument's
  electronics unit. Assumption to be confirmed by the client's thermal analysis: hot operating
  qualification limit of the unit +85 C (predicted hot case plus the acceptance and qualification
  margins of the project's thermal control).
- **Junction above ambient (self-heating).** A small instrument ASIC dissipates little (assumed
  <= 0.5 W), but without convection the junction-to-board resistance dominates: with an assumed
  40 to 60 K/W (ceramic package, conduction only) that is +20 to +30 K, so a hot-case junction of
  about **105 to 115 C**. Local hot spots (the header switches of a power-gated region in wake-up,
  output drivers) add a few K.
- **Derating.** Space derating rules (ECSS-Q-ST-30-11 for EEE parts, as we read it) keep the junction
  well below the part's rated maximum in operation. Designing and characterising the cells up to
  125 C (the kit's own slow corner) with a further margin to the hot point is what lets the block
  designer meet such a rule with the kit's 125 C data and ours alike.
- **What the hot point is for.** Retention is a leakage question: the balloon latch or live slave must
  hold while VDD is off, against leakage that grows about fivefold per 50 K (curve below). A hot
  point above the worst junction temperature shows the retention margin rather than sitting on its edge.
  150 C is 35 to 45 K above the expected worst junction and 25 K above the kit's characterised range.

## 2. What the models say about temperature

- The lv MOS models (`libs.tech/ngspice/models/sg13g2_moslv_mod.lib`, `sg13g2_moslv_parm.lib`,
  `cornerMOSlv.lib`: PSP 103.6) state a nominal and a measurement temperature of 27 C (`TNOM`, `TEMP`)
  and a valid range in L and W only; no temperature range is stated. The PSP temperature laws are
  physical, so the models run at any temperature (ngspice gives no warning at 150, 175 or 200 C), but
  their temperature behaviour was not fitted against measurements in this kit's data.
- The kit's standard-cell Liberty (`libs.ref/sg13g2_stdcell/lib/`) covers -40 C (fast) to 125 C (slow)
  only, and its process specification (`libs.doc/doc/SG13G2_os_process_spec.pdf`) is not machine readable
  here (its text is in embedded CID fonts), so no further figure could be taken from it.
- Check of our bench against the kit's data: sg13g2_dfrbp_1's whole leakage from the retention bench at
  slow 1.08 V 125 C is 2618 pW against the kit's Liberty `cell_leakage_power` 2633.71 pW (0.6 % apart),
  so the bench measures the leakage the kit's own characterisation measured at its hottest corner.
- So: up to 125 C our figures stand on the same ground as the kit's; 150 C is a 25 K extrapolation
  of a physical model; 175 and 200 C (the end of the curve) are shown only to find where retention
  would first fail, not as design corners.

## 3. The measured curve

`make comparison` runs the power-down cycle (msr/benches/retention.py, benches/retention_cycle.sp)
at typ 1.20 V and fast 1.32 V (the leakiest process) at -40, 0, 25, 50, 75, 100, 125, 150, 175
and 200 C (`CURVE_TEMPS`), both stored values, and plots the cell's VDDAO leakage with the rail off
for each rival, beside the whole leakage of the kit's cell powered:
`build/comparison/retention_leakage.png`; the numbers are the table "Retention leakage against
temperature" of report/comparison.md (one place for the figures; this note quotes them).

Reading of the curve (figures of report/comparison.md, every rival on its extracted netlist; the netlist
list at the top of the report says which):

- Every rival (msr_bdfrbp_1, msr_ldfrbp_1, msr_cedlhq_1, msr_dicedlhq_1) keeps both values at every
  point of the curve up to 200 C, at typ and at fast (report/comparison.md would mark a lost point
  LOST; none is marked). Retention does not fail at the hot end: leakage grows, but every shadow latch
  is a static (restoring) latch on VDDAO, so leakage costs power, not state. The first failure of
  retention therefore lies above 200 C, beyond anything the models can be trusted for: the hot point is
  not limited by retention.
- No rival loses its state at any bench corner (report/comparison.md's every-corner table: kept/kept in
  every row). The cold, slow end is where the margins are drive ratios, not leakage: msr_bdfrbp_1's restore
  of a 1 is slowest at slow 1.08 V -40 C and 25 C (1360 ps, the "restore ps" column), and an earlier layout
  of it did not restore a 1 there at all (the restore driver lost against the slave's feedback; the sizing
  was changed, cells/msr_bdfrbp_1/CIRCUIT.md). Neither is an argument about the hot point.
- The cost of retention rises with temperature at about the same slope for every rival and for the
  kit's cells: about fivefold to sixfold per 50 K, two and a half decades from -40 C to 150 C (typ:
  msr_bdfrbp_1 36 pW to 8.5 nW, msr_ldfrbp_1 87 pW to 24.5 nW, msr_cedlhq_1 191 pW to 39.2 nW,
  msr_dicedlhq_1 55 pW to 22.9 nW; sg13g2_dfrbp_1 whole leakage 133 pW to 47.8 nW). The ratio in which the issue's leakage target is written (VDDAO leakage against the kit
  flop's whole leakage) therefore changes little with temperature (msr_ldfrbp_1 at typ: 0.65 at -40 C,
  0.51 at 150 C): report/comparison.md's Targets table gives it at slow 125 C.
- The power-down itself degrades with temperature: the virtual rail's leakage floor (header leakage
  against the rail's load, column "rail floor" of report/comparison.md) is 0 to 2 mV at -40 C, 7 to
  49 mV at 125 C (slow, typ) and 0.1 to 0.47 V at fast 150 C. A rival keeps its state whatever the floor
  (its shadow latch is on VDDAO), but at fast above 125 C the gated region is no longer really off: the
  header's off-leakage, not the cells', sets what the gated region draws there.

## 4. Consequences

- `HOT_C = 150` stays; msr/corners.py is unchanged.
- Retention at the hot point is asserted by tests/test_retention.py at slow 1.08 V (every bench
  temperature, both values, each flop); the full (value, corner) matrix is in `make all`.
