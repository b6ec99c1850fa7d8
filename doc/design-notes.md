# Design notes

Each design failure met on the way, with its cause and its fix. Figures are from the schematic at
the corner named, run with `signoff sim signoff/euplo.toml BENCH --corner CORNER`, unless a note
says that a scratch bench of the block alone was used, or that the core was extracted. The notes
of the first cut come first; the redesign of the gain path and the drawn core follow.

## Log stage (euplo_stage)

- The first stage lifted the sources of M6 and M7 onto a diode-loaded node, so that M1 and M2
  could share the log devices' gates. At 10 uA that node rose to 0.55 V, the body effect raised
  VGS of M6 to 0.62 V and the input node sat at 1.7 V at tt (scratch bench of the stage alone).
  Fix: M6 and M7 sit on vss, and PMOS followers with their bulk at their source lift the gates of
  M1 and M2 by about 0.65 V. The cost is a gain that drifts with the gate level (M1 sees n at the
  shifted gate, M6 at its own), which is what the slope spread over corners below comes from.
- M2 sat in triode (Vds 53 mV at 5 nA, tt): D2 was one VGS of M5 above ground and B only 50 mV
  below it, so IS read 14% of IS2 at Iin = Ib2 and the slope compressed. Fix: a follower (M5F)
  between D2 and the gates of M5 and M5C holds D2 one more VGS up. With M5 made narrow instead,
  M5 left saturation at 10 uA and 70 C while M5C did not, and the output rose 4 dB.
- The follower put a third pole into the M5 loop: 4 to 9 degrees of phase margin (stability
  bench, tt). Fix: 1 pF (MIM) at D2 makes it the dominant pole: 51 degrees at ff_hot, 58 at tt.
- The loop has a second operating point with I1 = I2 = IR = 0: from a supply ramp at 10 nA the
  output stayed at zero (startup bench, tt). Fix: equal 200 nA sinks at A and B (MKA, MKB). They
  keep M1 on and cancel in M5, which still carries 2 IR. Built first as two units in series at
  100 nA, their middle nodes stopped ngspice on the supply ramp, so each is one unit.
- The reference stage's level-shift loop had 43 degrees: its input node r50 has no photodiode
  capacitance. Fix: 1 pF (MIM) on r50 in euplo_core (85 degrees).
- The script that then typed out the stages' schematics labelled the pfet's drain and source pins the other way
  round (the kit's pfet symbol has its source on top). Harmless in simulation, but the junction areas of even-nf
  devices were swapped and layout would not match. Fix: pfet labels placed by the symbol's own pin positions,
  and every generated schematic typed out again; the stages are now drawn in xschem with the same pins.

## Normalizing loop (euplo_norm)

- The first loop used PMOS devices, fed directly by the stages' sinks. The output followed
  (IS1/IS2)^1.11 (scratch bench of the loop alone, tt), and slope read 216 nA/decade once the
  stages were right. Cause: a pfet_01v8 of W/L 200 leaves weak inversion above about 20 nA (slope
  33 mV/e-fold at 1 nA, 47 mV at 500 nA), and the diodes and the pair run at different currents.
  Cascoding the diodes changed nothing. Fix: 1:1 cascoded PMOS mirrors turn the stage currents
  around into an NMOS loop of W/L 400 (37 to 40 mV/e-fold over the range): within 1.5% from 50 nA
  to 1.5 uA at tt, ss and ff.
- With the NMOS pair's drains at different voltages (Iout at the output mirror, Ib4 at the
  feedback gate) the gain read 6% high. Fix: cascodes on vn4c for both pair devices.
- Adding the output cascodes took the feedback node's capacitance away: -9.5 degrees (stability
  bench, tt). Fix: 1 pF (MIM) at dd.

## Benches

- A development bench fed the Ib4 copy from a diode and a cascode bias of the wrong stack: the
  copy carried 171 nA and the slope read 171 nA/decade. Cause: the bench, not the cell. Fix: the
  benches use the bias cell, whose copy reads 199.4 nA.
- The supply-ramp benches stop in ngspice with "timestep too small" on internal body and stack
  nodes near 1.2 V of supply, at ss_cold and ff_hot. gear integration, gmin 1e-15, abstol 1e-15
  and KLU let the start-up bench through at every corner until 5 fF port wire loads were added to
  the bias cell and the DAC; since then it stops again at ss_cold (reference stage's g7, 1.24 V of
  supply), and no option tried gets it through. The row is pending with that reason. The calibration from a supply ramp still
  stops at ss_cold and ff_hot; that case is reported as not simulated and its row is pending.

## Power-up calibration

- Calibrating from a supply ramp at tt, the logic ends at code 48 with en raised 100 us after the
  supply and at 63 with en raised with it, where the settled supply gives 32 (calsim bench, tt).
  Cause, by reading the DAC: its reference node carries about 190 gates (5 pF) and is charged by
  5 nA, so after a supply ramp it needs close to 1 ms to reach its operating voltage, and the DAC
  reads high meanwhile. Not fixed yet: the reference needs a start-up path or a larger current.
  The row stays pending.

## Output at the calibration edges

- When cal switches, the output pin sees a glitch of about -2.3 uA (transfer bench, tt, through the
  bench's 10 k and 1 pF ADC load). Cause, by reading the switch cell: the 10 uA transmission gates
  of euplo_calsw are large and inject their channel charge. Not fixed yet; it does not move the
  settled figures, and the ADC samples after done.

## Slope over the corners (first cut)

- The fitted slope was 209 nA/decade at ss_cold, 202 at tt and 194 at ff_hot (conformity bench),
  and conformity read up to 0.96 dB at ss_cold. Cause: the gain of the stage was n(gate of M6) over
  n(gate of M1), and the two gate levels differed by the PMOS shift; the reference stage sampled
  that ratio only between 5 and 50 nA. Fixed by the redesign below: M1 and M2 are pfets in their
  own wells tied to their sources, so the floating source is the log devices' gate difference.

## Measurement scripts

- slope_tc wrote each temperature's fitted slope to stderr as soon as it had it, so a bad third file
  left three lines on stderr instead of one error line. Cause: progress notes written before every
  input had been read. Fix: every measure script computes all its figures first, then writes its
  notes and figures; a failure leaves stdout empty and one line on stderr, and the tests check both.
- The first test of the band entries compared times in seconds, where the tests' default tolerance
  of 1e-3 would pass any value; it failed only because a nested list was compared as text. Fix: the
  tests compare flat lists in nA, us, dB and %, where 1e-3 is tight.

## Calibration switches (euplo_calsw)

- The first gates (n 2 um, p 8 um, L 0.15) dropped 240 mV at 10 uA at ss_cold (1.62 V, 0 C) with
  the node near 0.8 V. Cause: there both devices are barely on: the n device loses its gate drive to
  the node's voltage and its body effect, and the p device's |Vt| at ss and 0 C is about 0.75 V.
  Fix: n 40 um (nf 4), p 80 um (nf 8) on the two 10 uA paths: 40 mV at ss_cold. The off leakage
  stays a few pA at ff_hot, since an off gate's devices see at least 0.48 V of reverse gate drive
  over the 0.5 to 1.5 V range; the other four gates carry at most 660 nA and stay small.

## Comparator (euplo_cmp)

- With a plain inverter the input node settled at the inverter's trip, 0.69 V at tt and 0.6 V at
  ss_cold, below the 0.85 V that the Ib4 copy's cascode needed with the stacked-diode cascode bias of the
  comparator bench at the time (1.45 V at tt, 1.53 V at ss_cold; the bias cell now gives 0.94 V): the copy read 0.5% low at ss_cold. Fix: a diode under the
  inverter's n device lifts the trip to 1.07 V (tt), 0.97 V (ss_cold), 1.19 V (ff_hot).
- The lifted inverter runs on a few nA at ss_cold, and with the normalizer's output device (about
  100 fF) on the input node, a 0.5 nA decision after a 20 nA one took 10 us there. Cause: g has to
  cross the followers' dead zone, about |Vgs| of the follower that carried the 20 nA. Fix: low-Vt
  followers (nfet_01v8_lvt, pfet_01v8_lvt): 3.9 us and 2.9 us at ss_cold. An nfet_01v8_lvt of
  minimum length conducted together with the p follower at ff_hot (9 uA through both, offset
  -0.7 nA), so it has L = 0.5.

## Calibration logic in d_cosim

- A deck with d_cosim must run its analysis once. Under ngspice -b, a deck with both .tran and a
  .control block that says run simulates twice; the second d_cosim instance finds no Icarus ports
  ("mismatched XSPICE/co-simulator input counts: 4/0") and its outputs never move.
- With the clock stopped mid-calibration, lowering en left cal high and the output routed to the
  comparator until the clock returned: en reached the machine only through its synchronising flop.
  Fix: en low clears every register at once (clear_n = rst_n & en), and only en's rise goes through
  the flop. The logic bench (tb/logic.tcl) checks it in scenario clock_stop_en: cal, cmp_en and done
  low and the code at 32 within 1.5 us of en falling, with no clock edge; the earlier logic failed
  there and in en_low (cal still high 1.5 us after en fell).
- The logic bench first printed logic.failures, and sign-off, which adds the bench's name itself,
  read no figure. Fix: it prints failures = N.

## Bias mirrors (euplo_bias)

- The first PMOS units (pfet W=0.42 L=20) stopped every ss run with "Pclm is not positive": the
  combined kit's ss parameters are invalid for that bin (W 0.42 to 0.55, L 8 to 20.2). The kit's
  combined models also end at L = 20.2. Fix: no device longer than L = 16 at W = 0.42; longer
  channels are series stacks of L = 16 devices.
- With a 50 nA diode of W=4.2 devices and the 5 nA units of W=0.42 devices at the same W/L, r5 read
  14.5 nA instead of 5 nA and r50/r5 read 9.86. Cause: the narrow pfet conducts about three times
  more at the same gate voltage, and the wide and narrow cascodes set different unit drain voltages.
  Fix: one unit everywhere (4 x W=0.42 L=16 under its own W=0.5 L=0.5 cascode); the diode, cal50 and
  r50 repeat it ten times. r50/r5 is then 10.000 at tt, ss_cold and ff_hot.

## Trim DAC (euplo_dac)

- Bits made of series stacks of one unit (2, 4, 8 and 16 in series for 8u, 4u, 2u and 1u) carried
  far more than 1/s: 8 in series gave 3.1u instead of 2u, and the 31 to 32 step read -2.2 LSB.
  Cause: in weak inversion at these lengths a stack of pfets does not act as one device of the
  summed length. Fix: every bit is a parallel count of one LSB device D (W=0.42 L=8, 62.5 pA); only
  the half-LSB branches use one device of twice the length, where an error of a few pA does no harm.
- With standard-Vt cascodes gated on the reference node, the units sat at Vsd of 16 mV (triode):
  the gain read 10% high and the DNL -4.6 LSB. Cause: a wide, short pfet at these currents has about
  the same Vsg as the long unit. Fix: low-Vt cascodes (pfet_01v8_lvt W=1 L=1 per D), which leave
  each D at about 0.4 V of Vsd at tt, on and off.
- The settling figure first read the full window (20 us) at ff_hot. Cause: trapezoidal ringing in
  the ammeter current at one time point, taken as the final value. Fix: the bench integrates with
  gear and takes the final value as the mean over 36 to 40 us.

## Gain path, redesigned (second cut)

The first cut's intercept spread to the trim's rails after calibration (2.25 dB worst of 90 runs):
calibration pins the output at 50 nA to the comparator's copy of Ib4, a decade above the 5 nA
intercept, so a gain error d of the path from the stages to the pin moves the fitted zero crossing
by 10 dB * d, and the first cut's path had a random sigma of about 14 %. The second cut takes
devices out of the path instead of only enlarging them:

- The stages' own M5 units are the normalizing loop's diodes: NC (gate on the input stage's g5) and
  ND (gate on the reference stage's g5) share a source S, held near 10 mV by a triode sink NF under
  the loop's feedback, which forces the bench's Ib4 straight into ND. The comparator's copy NE sits
  beside ND in the core (same gate, same source). The turnaround mirrors, the M5C copies and the
  Ib4 copies of the first cut are gone.
- M1 and M2 are pfets, each in its own n-well tied to its own source, so that with I1 = I2 their
  Vsg are equal whatever their law, and the floating source is the log devices' gate difference
  alone. This also fixed the slope spread over corners of the first cut.
- The reference stage runs at 500 nA and 50 nA with W/L half the input stage's, so that its log
  devices sit near the middle of the input stage's current density range.
- Cascodes on vn4 (about 0.7 V) put NC, ND, NE and both M5 units at one drain voltage near 0.3 V,
  which leaves the output mirror its room at ss_cold.

Gain-path budget on the binned cards' terms. Sizes as drawn; sigma of each group's ratio at 0 C
(n*UT = 31 mV), computed by hand from the kit's binned weak-inversion terms (nfet 7.8, pfet 6.5
mV*um/sqrt(WL), res_high_po 3.55 %*um/sqrt(WL)), beside the standard deviation of the ratio that the
intercept bench prints for each group over its 30 draws. The draws carry the binned nfet term (7.4e-3
in the benches, signoff/pending, nfet_weak_inversion_mismatch); sign-off run in
runs/signoff-euplo.txt, core extracted.

| group | sizes | sigma, binned terms | sigma seen over 30 draws (tt / ss_cold / ff_hot) |
|---|---|---|---|
| loop diodes: M5in, M5ref, NC, ND | 3 units of nfet W=500 L=1 nf=10 each (1500 um2) | 1.30 % | core_gain_pct 1.40 / 1.58 / 1.18 % (mean +1.4 / +0.8 / +1.6 %), with the two groups below |
| reference stage's offset against its 78 mV swing | M6r/M7r nfet 2 x W=450 L=0.5; M1r/M2r pfet W=200 L=10; M3r/M4r 3 units each | 0.80 % (0.63 mV) | inside core_gain_pct |
| R1 against R2 | 24 segments of res_high_po_1p41, L=108 and L=107.02, interleaved | 0.08 % | inside core_gain_pct |
| output mirror PO/PO2 | pfet 2 x (W=16 L=16) a side, cascoded | 1.2 % (weak-inversion bound) | out_ratio_pct 0.61 / 0.65 / 0.55 % |
| comparator's copy NE against ND | 3 units each | 0.92 % | copy_ratio_pct 0.64 / 0.70 / 0.56 % |
| N: r50 against r5 (bias cell, 10 units against 1) | pfet unit 3 x (W=1.6 L=19) under a W=2 L=0.5 cascode | | n_ratio_pct 0.53 / 0.56 / 0.50 % |
| cal source against the bench's 50 nA | nfet reference stack 4 x (W=1 L=16), ten copies, one pfet unit | | cal_ratio_pct 1.69 / 1.76 / 1.58 % |
| slope, all of the above | | | 3.0 / 3.4 / 2.6 nA/decade (1.5 / 1.7 / 1.3 %) |
| intercept after calibration | | | 0.154 / 0.176 / 0.137 dB (mean -0.01 / -0.09 / -0.03 dB) |

The intercept moves by 10 dB per unit of the path's gain (core gain, copy, output mirror) and by
4.34 dB per unit of the cal source, so at ss_cold the draws' 0.176 dB splits into about 0.16 dB of
core gain, 0.076 dB of cal source, 0.070 dB of copy and 0.065 dB of output mirror (root sum of
squares 0.20 dB). The slope's own spread, 1.7 % at ss_cold, is mostly the core gain's and counts
10 dB per unit at the intercept (0.17 dB), since calibration pins the output a decade above it. On
the binned terms the path is about 2.2 %, three times the architecture's 0.75 %: the loop and the
copy are the groups to enlarge, and enlarging them slowed the calibration (below). The cal source,
a bias-cell nfet stack in moderate inversion (IC about 7, where the raised term overstates it),
comes next.

Recorded attempts on the intercept rows (intercept bench, 30 draws):

1. Gain path redesigned, feeds 4 x 200 nA of W=4 L=8, pair pfet W=4 L=8 (schematic, tt): intercept
   -0.25 to +0.14 dB (met), pre-calibration sigma 0.55 dB, codes 13 to 63: one draw on the rail.
2. Feeds W=16 L=8 and a low-Vt pair W=16 L=8 against the pair's offset (schematic, tt): intercept
   -0.14 to +0.25 dB, codes 25 to 51. Extracted core, every corner (sign-off run of 2026-12-24, runs/signoff-euplo-20261224T2234Z.txt, core extracted): intercept -0.03 to +0.30 dB at tt, -0.15 to +0.26 dB at ss_cold, 0.00 to +0.33 dB at ff_hot (met);
   codes 30 to 60, 31 to 63 and 28 to 51: one draw (ss_cold sample 1, precalibration -1.50 dB) on the rail, so row intercept_code is missed.
3. Slope centred, reference segments 107.02 um (below), extracted core, every corner (sign-off run
   of 2026-12-24 22:34 UTC, runs/signoff-euplo-20261224T2234Z.txt): intercept -0.28 to +0.11 dB at tt, -0.34 to
   +0.08 dB at ss_cold, -0.21 to +0.13 dB at ff_hot (met); codes 27 to 51, 28 to 56 and 25 to 43,
   so row intercept_code is met, with ss_cold sample 1 at 56 where it read 63.

Before the slope was centred the codes centred near 40 rather than 32 at tt and ss_cold, by the
same amount on the schematic; a slope 1.7 % high accounts for about four LSB of that (calibration
fixes the output at 50 nA, a decade above the intercept), and with the slope centred they centre
at 36, 38 and 32 over the draws. The precalibration intercept reads -0.25 dB at tt, -0.42 dB at
ss_cold and -0.05 dB at ff_hot on average. The DAC gives 5.13 nA at code 32 (tt,
scratch operating point), so the rest of the offset is the input stage's. Its likely cause, read from the
operating point: M4 of the stage mirror sits at M5's gate voltage while M3 sits at its diode's, and
at low input current M5 carries only 2 IR, so M4's drain sits 74 mV below M3's at 10 nA and 30 mV
below at the 50 nA calibration point (g5in 0.256 and 0.295 V against d1 0.330 and 0.325 V, scratch
operating point of the schematic channel, tt, code 32); the mirror then delivers I2 a little under
I1. The fix is M3 and M4 at one drain voltage. Cascodes gated on vn4 (0.71 V) would put both drains
near 0.2 V and leave M4's cascode in triode at 10 nA, where g5in is 0.26 V, so it needs a lower
cascode bias of its own; not made, as the codes now lie inside the trim range with 6 LSB to spare.

The fitted slope was 203.7 nA/decade at tt, 202.3 at ss_cold and 204.2 at ff_hot (conformity,
sign-off run of 19:13 UTC, core extracted), 1.1 to 2.1 % high against the +/-0.5 % aimed at, and the
core alone read the same. The reference resistor had been drawn 0.8 % longer than the input stage's
when the slope read 0.8 % low; the larger feeds and the low-Vt pair since moved it up. Fix: the
reference segments shorter. The kit's res_high_po_1p41 reads 230 ohm per um of segment and 25.36
kohm at 108.9 um (scratch operating point at tt), so the slope was taken as linear in the segment's
resistance. Recorded figures (`signoff sim signoff/euplo.toml conformity --corner C --samples 0`,
core redrawn and extracted each time):

| reference segment | tt | ss_cold | ff_hot | codes (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| 108.9 um (before) | 203.7 (+1.9 %) | 202.3 (+1.2 %) | 204.2 (+2.1 %) | |
| 107.15 um | 200.69 (+0.35 %) | 199.29 (-0.36 %) | 201.18 (+0.59 %) | 36 / 38 / 32 |
| 107.02 um (kept) | 200.46 (+0.23 %) | 199.07 (-0.47 %) | 200.95 (+0.48 %) | 36 / 38 / 32 |

The three corners without mismatch now sit within +/-0.5 %, with 0.03 % to spare at ss_cold and
ff_hot (over 30 draws at each corner the slope's sigma is 1.3 to 1.8 nA/decade,
runs/conformity-draws.txt): the
spread between the corners (0.95 %) is the stage's, not the resistor's, and the resistor only
centres it. Conformity's e(10 uA) fell with it to 0.38, 0.20 and 0.48 dB (from 0.78, 0.60 and
0.88), and the codes at the corners without mismatch moved down by about four LSB, which is the
third recorded attempt on intercept_code (see the sign-off run in runs/signoff-euplo-20261224T2234Z.txt).

## Settling print of the cal bench

- After the slope was centred, the cal bench printed the Ib2 node 8.0, 4.0 and 1.9 LSB from its
  settled value at decisions 4 to 6 at ss_cold, skew +15 (sign-off run of 22:34 UTC). Cause: the
  bench, not the node. The logic kept trial 24 at decision 3 where the DC search dropped it (final
  codes 24 and 23, within the row's 1 LSB), and the bench compared each decision with the search's
  trial at the same step, so from there on with other codes. Fix: the bench reads the logic's own
  trial code from the d lines before each decision and takes the settled voltage at that code, with
  an added operating point where the search never set it. The same case then reads within 0.004 LSB
  at every decision (runs/cal-settle.txt). A first try of the fix stopped at ngspice's
  "find(AT): out of interval": the final code's measures are named d0 to d5, and a measure of v(d0)
  after them read the scalar d0. Fix: the decisions' measures come first.

## Extracted core in the DC benches

- With the core drawn, the intercept bench took about 5 minutes a draw on Magic's extraction
  against 2 minutes on the schematic, and CI ran for close to two hours. Cause: the extraction
  lists every finger as a device (633 transistor lines, 605 fingers and 28 dummies, where the
  schematic core has 86 devices), and each DC
  point of this circuit needs hundreds of Newton iterations (below), so the model evaluations
  dominate. Fix: layout/reduce.py merges each set of parallel fingers of the extraction (same
  model, gate, bulk, length, finger width and the same two nets) into one device of nf fingers,
  keeps every capacitance, and drops the dummies whose four terminals share a net; signoff/euplo.toml
  simulates that netlist (`extracted`). Two operating points of the channel at tt took 14.7 s of
  analysis on the full extraction, 3.8 s on the merged one and 3.5 s on the schematic, with the
  outputs within 0.05 % (scratch decks). The kit's model cards refuse an nfet of 1500 um total
  width (no bin), so a merged group stays at most 600 um wide.
- The first build of the merged netlist stopped: `make core-layout` asked signoff/euplo.toml for
  the named extraction, and that configuration already named the merged file that was still to be
  written. Fix: the extraction is taken through signoff/euplo_core.toml, which simulates Magic's
  own netlist.
- A try to make the trim search continuous failed: the six operating points of the search were
  replaced by one DC sweep of the code through its 64 values, each point starting from the last.
  A draw took 4 minutes instead of 2: each code step flips DAC switches, which moves internal
  nodes too far for the last solution to serve, and nearly every point fell back to gmin stepping.
  Reverted; only the two operating points of the gain-path print became one two-point sweep.
- Every cold operating point of the channel needs gmin stepping (about 700 to 1100 Newton
  iterations at tt). Taken apart in scratch decks, the core alone with its loop node fixed converges
  directly in 28 iterations; adding the bias cell, the normalizing loop or the switch cell each
  makes it fail. With ngspice's source stepping instead (`option gminsteps=0`) the channel at
  10 nA, code 32, tt lands on a second DC solution: the reference stage's pair off (its M1 drain at
  8 mV), its M5 carrying both feeds, output 171 nA where 72 nA is right. Not fixed: the
  reference stage needs a path that rules out that state in DC; listed on signoff/pending
  (second_dc_state). The benches' operating points take ngspice's default order, whose gmin
  stepping finds the intended state in the cases run.

## Power-up of the reference stage

- Start-up reads 235 us at tt against 200 us (230 us before the slope was centred), 143 us at
  ff_hot, and at ss_cold the output is not within 1 dB by
  300 us (startup bench, extracted core, runs/signoff-euplo-20261224T2234Z.txt; 242 us at tt on the schematic,
  from `signoff sim signoff/euplo.toml startup --corner tt --schematic`, so the drawn wiring is
  not the cause). Calibration from a supply ramp ends at code 0 with en 100 us late at tt and ss_cold
  (settled search 36 and 38), and at 9 at ff_hot with en raised with the supply (search 32). Cause, from probes of the ramp at tt and ss_cold: the reference
  stage's feed gate line vpk carries about 30 pF (3600 um2 of feed gates) on 200 nA and needs about
  50 us at ss_cold; as B rises it drags g7 up through M2r's 2000 um2 gate, M7r pulls r5 to 0 V and
  50 nA needs some 28 us to lift it back; g5ref (about 40 pF of M5 and loop gates) overshoots, the
  M5 units then empty A and B, and the stage sits with its pair off and M5 carrying both feeds
  (the second DC state below) until the feeds recharge A and B through the pair's gate
  capacitance in accumulation (about 17 pF each): 200 us at tt, 300 to 500 us at ss_cold. One LSB
  is about 0.17 mV on g5ref, so the first decision, some 80 us after the ramp, needs that node
  settled to a few tens of uV.
- The bias lines themselves settle by 20 to 30 us at ss_cold (vn4 in 1 us, vp50, r50, r5, cal50
  and dacref by 30 us); the DAC's gate line leaves Ib2 0.8 LSB low at 60 us and 0.02 LSB at 70 us.
- Tried on a working copy and not kept: a start-up kick in the bias cell that pulls r5 up from vdd
  while it is under about 0.4 V (low-Vt detector W=4 L=1, kick W=2 L=0.5). It removed the stuck
  state in a probe at tt and lifted the ss_cold start-up to 201 us, but calibration from the ramp
  at ss_cold still ended at 3 (search 41). Cause: the reference stage's own overshoot, which no
  bias line reaches. Fix to build, in the reference stage: a detector on B that pulls g5 down while
  B sits low (off at the operating point), and a kick that brings vpk up within 10 us, or smaller
  feed devices; in a probe with both and the r5 kick, g5ref settled to 0.1 mV by about 80 us at
  ss_cold. Not built: it changes the drawn core, and the rows stay pending (startup, calsim_ramp).
  Figures of the kick are from `signoff sim` of calsim and startup at ss_cold on the working copy,
  core extracted; those of the probes from scratch ramp decks of the whole channel at code 32.
- Failures met while trying those start-up aids (working copy, not in the product):
  - The first r5 detector, a standard nfet of W/L 1, tripped at 0.59 V at ss_cold and 0.48 V at
    ff_hot, where the kick then held r5 at 0.48 V with 222 nA instead of 50 nA. Cause: its
    threshold sat above r5's settled level at ff_hot. Fix: a low-Vt detector of W/L 4 (trip
    0.32 V at ff_hot, 0.42 V at ss_cold).
  - The bias bench then read r50/r5 swinging by 486650 % and found no r5 floor at ff_hot. Cause:
    the sweep started under the kick's floor. Fix: r5 judged from 0.5 V up.
  - An ideal 3 uA pulse on vpk avoided the stuck state at ss_cold by its timing alone; the same kick
    of transistors, settling vpk by 10 us, still left the stage stuck to 300 us. Cause: B's rise
    still drags g7 and r5 down. The detector on B alone let the stage cycle twice (it fired at 50
    and 90 us) and settle at 120 to 150 us. Both together settled g5ref by about 80 us in a probe.
- The ramp benches ran with gmin and abstol at 1e-15, kept from a time when ngspice stopped on the
  ramp: with the extracted core the calibration ramp at tt and ff_hot did not finish in 30 minutes
  (39 Newton iterations a time point). With the default tolerances (gear and KLU kept) the same
  decks finish in 20 to 30 s at every corner, with no time step too small.

Recorded attempts on startup (limit 200 us): 1. first cut, start-up sinks MKA/MKB against the
stage's zero-current state: 180 us at tt, 133 us at ff_hot, ngspice stopped at ss_cold. 2. second
cut, redesigned gain path (extracted core): 230 us at tt, 139 us at ff_hot, not settled by 300 us at
ss_cold. 3. the r5 kick above (working copy): 201 us at ss_cold. On calsim_ramp (within 1 LSB):
1. first cut: codes 63 and 48 at tt (DAC reference on 5 nA); 2. follower on the DAC's gate line:
the DAC line settles by 70 us, but the reference stage (above) leaves code 0 at tt and ss_cold with
en late; 3. the r5 kick: code 3 at ss_cold. A fourth on both, the start-up detector below, meets
startup and the late-enable half of calsim_ramp.

## Start-up detector of the reference stage

- Built in the reference stage once the rest of the specification stood: MDET (nfet W=1 L=1,
  gate on B) holds node x low while B sits at its operating level (0.93 V at ff_hot to 1.27 V at
  ss_cold), and a pull-up of four pfets W=1 L=16 in series, gates at vss, lifts x once B falls
  under about half a volt. x then drives MPD (nfet W=1 L=1), which pulls g5 down, so the M5 units
  can no longer hold A and B empty and the feeds lift them. At the operating point x sits under
  10 mV, MPD leaks under 1 pA into g5, and the pull-up draws its current through MDET (about
  0.3 uA at tt). The pair-off condition that source stepping once found (design review G9) needs
  B low with M5 conducting, which the detector rules out.
- Probed first as netlist edits on a working copy, the channel on the schematic, supply ramp at
  10 nA (scratch ramp decks, then `signoff sim ... startup` and `calsim` with --schematic):
  - detector with a pull-up of three units: settled by 140 us at ss_cold and tt; 0.25 to 0.67 uA
    in the pull-up.
  - with a kick that also pulls the feed line vpk down while x is high (W=1 L=4): tt and ff_hot
    settled by 60 to 80 us, but at ss_cold the stage went into a relaxation cycle of about 60 us
    between the kick and the M5 loop. A wider detector (W=4) and a weaker kick (L=8, L=16) left
    g5ref near 0 V with A and B equal for over 100 us at tt and ss_cold. Not kept.
  - a pull-up from the feed line vpk (one pfet W=1 L=16, about 12 nA): start-up 145 to 165 us,
    too near the limit. Six units in series: 83 to 131 us, but calibration with en late read
    code 31 where 36 is right at tt (the stage not settled to 1 LSB by the first decision). Four
    units: 83 to 120 us, and every late-enable calibration within 1 LSB. Kept.
- With the core drawn and extracted (working copy, `signoff sim signoff/euplo.toml startup` and
  `calsim` at the three corners, and the same figures in the sign-off runs up to commit e7353cd,
  whose calsim bench raised en 100 us after the ramp):
  start-up 108 us (tt), 86 us (ss_cold), 99 us (ff_hot); with en
  100 us after the ramp the codes are 36, 38 and 31 where the settled search gives 36, 38 and 32.
  With en raised with the supply they are 48, 48 and 19 (search 36, 38, 32): the first decision
  comes at 70 us, before the reference stage has settled to 1 LSB (about 0.17 mV on g5ref) at
  any corner. That case stays unmet (fourth attempt on calsim_ramp); en must wait for the
  channel to settle (doc/datasheet.md, Enable timing).
- The datasheet's enable rule, en 60 us after vdd at 90 %, calibrated wrong. The calsim bench had
  run its 60 us case from the settled operating point and its ramp cases without mismatch, so no
  run tried the rule on a ramp. Cause: the logic decides its first bit 61 us after en, before the
  reference stage and the normalizing loop have settled. With en 60 us late the codes are 31, 31
  and 15 (search 36, 38, 32); with 100 us the corners hold but 10 of 30 ff_hot draws end more
  than 1 LSB off, up to -18 LSB. Fix: the datasheet asks 160 us, which ends on the search's code at
  the three corners and on all 30 draws (`make enable`, runs/enable-delay.txt, core extracted).

## Leaf schematics drawn by topology

The five irregular leaves (euplo_stage, euplo_refstage, euplo_norm, euplo_cmp, euplo_calsw) were
typed out by scripts as grids of devices joined by labels, and are now drawn in xschem. Each
slip below was caught by comparing every cell's devices, sorted, against the netlists of the
scripts' schematics (runs/schematics-netlists.txt, no difference in the end):
- euplo_norm: the cascode-bias wire ran through MB's bulk pin, and xschem joins every pin that
  lies on a wire, so vcp became vdd. Fix: vcp leaves MB's diode loop below the device.
- euplo_calsw: the small pfets were drawn with nf=2 where they have nf=1. Fixed.
- euplo_stage: the vss rail stopped short of M5C's source (netlisted as net1), and cmp's s1 and
  s2 came out as net1 and net2. Fix: a longer rail and name labels.
- The first drawings listed the devices in drawing order. The sorted comparison matched, but the
  oppoint figures moved in the tenth digit and two equal values split. Fix: the devices are kept
  in the scripts' order, and the oppoint bench's values.csv is byte-identical before and after.

## Calibration logic through the stock flow

- With rst_n and en timed from the clock edge, 16 removal checks of the asynchronous clear missed
  at the fast corner: the clear's path (input buffer and AND) is shorter than the clock tree plus
  the removal time. The flow's hold repair added a delay cell on rst_n and one on clear_n, and
  the removal slack is 0.28 ns at the fast corner.
- The flow bench first printed its figures with the bench's name in front (flow.violations), and
  sign-off, which adds the name itself, found none. Fix: bare names (violations = 0).
- The check that every connected net has parasitics flagged the two unconnected outputs (the
  clock tree's dummy load and the tie cell's LO): OpenSTA gives the string NULL for a pin without a
  net. The check skips those pins.
- The reset testbench drives rst_n and en from X to 0 at 100 ns, because a 0 at time zero can hide
  the clear from the negedge clear_n process.

## Verilog-A model and its fit

- The model bench first took 5.5 minutes a corner. The sign-off command's own ngspice init sets
  ngbehavior=hsa, in which every DC sweep point and every operating point starts afresh with gmin
  stepping: a 46-point sweep took 101 s against 10 s without it. Dropping the mode is no fix,
  because mismatch draws then read differently (59.2 nA against 83.9 nA at 10 nA in one draw).
  Fix: the law at 5 points a decade (fitted through the model's own shapes on the 10-a-decade
  grid, 0.002 dB from the full grid) and the comparator's threshold by a 7-step bisection instead
  of a 300-point sweep: 1.5 minutes at tt.
- The first trim search of the fit lost its state after its first op ("&trial: no such variable"):
  ngspice's control vectors live in the plot of the last analysis. Fix: the search keeps its state
  in set variables, as benches/channel.tcl does.
- The fit's elimination and its crossing interpolation divided integers as integers: a singular
  system read as a division by zero and a crossing at 1.5 read 1. The tcltest cases caught both.
  Fix: double().
- A single loop pole fitted at the 63 % point (7.8 us at tt) left a 16-LSB step 1.2 LSB off at the
  20 us decision, so the model's search would have parted from the logic's. Fix: tau_loop from the
  transistors' 1/64 settling of a small Ib2 step, divided by ln 64 (about 4 us).
- The comparator's transition is too sharp to fit: a sweep in 1 pA steps found no point between
  the rails, so its width is fixed at 1 pA.
- A free fit of the law with its shapes read 195.5 nA/decade where the transistors' line is 200.6.
  Fix: the shape near the intercept (lift) and the bend at the top each have their own
  least-squares line over the grid subtracted, so slope and i0 stay the fitted line's.
- In the yield run the model bench failed on 1 of 90 mismatch draws (ss_cold, draw 30): its
  comparator deck's operating point fell back to a transient op, which the bench refuses rather
  than read. Cause: an operating point of the comparator with its probe a few pA from the trip,
  where its three inverters sit at full gain together: dynamic gmin, true gmin and source stepping
  all fail. Any op of the threshold's bisection or of the trim search can land there. After the
  DAC's units were merged (above) the same bench, run again on ss_cold's 30 draws, passed draw 30
  and failed draw 6 instead: the bisection's sixth op, at -81.5 pA of probe, about 6 pA under the
  trip that the fixed bench finds there.
- Fix: the trim search and the bisection each run in one transient (model/decks.tcl, sar_lines)
  from an operating point where the comparator is far from its trip (code 0; probe 2 nA under the
  span): each trial is held (100 us, 150 us) and decided by the comparator's output sampled at its
  end, as the logic does; the fit replays both from the samples (fit::code_search, fit::bisect)
  and stops unless the codes and probe levels that ran are the replay's. The law from 10 nA to
  10 uA is held in one transient too (its levels each read at the end of their hold), below 10 nA
  it stays a DC sweep. Old bench against new on the same draws and circuit, at ss_cold and ff_hot
  (`signoff sim signoff/euplo.toml model --corner C --samples 30`, the new bench's runs those of
  make yield): the new one converges on all 60, the old one on 59; on those the search's codes are
  the same, err_db moves by at most 5e-5 dB, fit_db by 2e-6 dB, slope by 0.001 nA/decade, ith by
  12 pA, cmp_swing by 0.0015 and tau_cmp by at most 0.034 us (0.7 %, ss_cold draw 24, a trial
  near the trip decided the other way); at ss_cold every held law level reads within 0.71 pA of
  its DC point (a first cut of the holds, 60 us and up). At tt without mismatch the bench takes
  28.4 s of user time against 42.5 s. make yield, run again with it, has all 90 draws
  (runs/yield.txt).
- The first holds of the law, 150 us at 10 nA scaled with 1/I down to 60 us, passed tt and ss_cold
  but stopped the bench at ff_hot on every draw: the level at 15.8 nA still moved 14 pA over its
  last fifth, the bench's own limit being 10 pA. Cause: the loop rings at ff_hot, a period near
  20 us falling by about 3 each half period, and the held levels were read within 2.6 pA of the
  DC points all the same. Fix: holds of 200 us at 10 nA scaled down to 80 us.
- The first transient bisection read the last interval's low end at the instant of its last
  decision, before the bit had moved, so the delay's step started one bisection step high wherever
  the last trial was decided high, and tau_cmp read 0.9 % short (ss_cold draw 2, before the merge).
  Found by comparing with the operating-point bisection draw by draw. Fix: read 0.5 us after the
  decision.
- Over 2 us steps the trapezoidal rule rang on the channel's stiff nodes after the comparator
  flipped (0.5 nA from point to point), and a held code read 142 pA off its operating point. Fix:
  Gear's method in the held transients.
- Folding the loop's step and the comparator's delay into the law's and the bisection's transients,
  with flat PWL sources whose corners held the time step to 0.1 us and 10 ns there, cost more
  Newton iterations than the two operating points it saved (13.5k against 11.7k for the law deck):
  each corner is a breakpoint, after which ngspice restarts with a short first-order step. Kept
  apart.

## Sign-off configuration

- The calsim_ramp row's out_of_reach first listed its attempts as sentences, and sign-off, which
  wants the files that record them, reported an error on that item (CI on 9aec9bb, where the item
  was pending, so CI stayed green). Fix: the key names doc/design-notes.md and the second's and
  fourth's sign-off records.

## Parallel units as one device (euplo_dac, euplo_bias)

Every set of identical parallel units of the two typed-out cells is now one device, and every set
of identical parallel stacks one stack: the DAC went from 288 transistors to 110 and the bias cell
from 202 to 58 (plus its two capacitors and resistor), for the channel's cold operating points.
- Written first as devices of W = count x unit W and nf = count, the bias cell's r50 / r5 read
  9.9997 at tt but 10.091 at ss_cold and 9.917 at ff_hot (row 9.97 to 10.03), cal50 2.7 % off at
  ss_cold, and dacref 4.60 nA against 4.82. Cause: the kit's combined models shift Vth at a corner
  by a term scaled with the instance's W, (0.028*7/w + 0.972) for pfet_01v8 and (0.035*7/w + 0.965)
  for nfet_01v8 (whose mismatch term sits inside it too), and that w is the total width: ten units
  of W=1.6 in one device got the shift of a W=16 device, the single unit that of a narrow one.
  The model bins were not the cause: under ngbehavior=hsa ngspice picks them by W/nf. Fix: each
  group keeps the unit's W and L and takes the kit symbol's multiplier, mult = count (netlisted
  mult=N m=N), so the corner shift and the junctions are the units', and the kit's mismatch of
  slope/sqrt(W*L*mult) is the sigma of the mean of N separate units (80 separate W=4 L=6 units
  against one device of mult=80 over 30 seeds: 0.401 % and 0.399 %). Every DC figure of the bias,
  dac and dac_loop benches then agrees with the separate units at tt, ss_cold and ff_hot (r50 / r5
  10.000 at all three, cal50 and dacref to the printed digit).
- The DAC's 30 fixed-seed draws read worse after the merge: worst DNL 0.420, 0.429 and 0.385 LSB at
  tt, ss_cold and ff_hot against 0.341, 0.348 and 0.312 (row 0.5). Cause: a merged group draws one
  number where its units drew N, so the same seeds give other draws; the spread is the same within
  what 30 draws resolve (sigma of the extremes 0.168 against 0.161 LSB at tt). Not changed; the row
  is met with less margin than before.
- The DAC's 0 V reference probe Vref (an ideal source in a leaf, which LVS of a drawn cell refuses)
  is gone, X and the pin iref are one net, and the loop's phase margin comes from a command bench
  (benches/dac_loop.tcl) that puts the probe back in a copy of the cell and repeats the double
  injection: 63.5, 64.8 and 62.8 deg at tt, ss_cold and ff_hot, as before. The same bench also cuts
  the gates on X, as the channel's stability bench does, which reads about 2 deg less (61.5, 62.7,
  60.8). Cause: the dummy of the follower MN loads X with MN's whole gate capacitance, which the
  follower bootstraps in the closed loop (without that dummy the cut reads 63.0 deg at tt).
- After the merge the DAC bench still took 75 s at tt, 60 s of it in its two transients. Cause: the
  deck held three copies of the cell (the one under test, the settling copy and the supply-ramp
  copy), and every analysis simulated all three. Fix: the settling and the supply ramp are their
  own decks (benches/dac_step.sp, benches/dac_ramp.sp), each with the one copy it measures, and
  the compliance runs solve only the two ends of their range; the three decks take 4 s each. The
  settling figures first moved with the smaller circuit's time steps (dac_ramp_settle 49.20 us
  against 49.33 at ss_cold, dac_step 10.83 us against 10.86 at ff_hot). Cause: the ramp's figure
  is the last time point outside 1/4 LSB, resolved to the 0.2 us largest step, and both readings
  lie 0.13 us from the value at 0.05 us. Fix: the ramp deck takes 0.05 us steps; at that step the
  separate deck reads 49.46 us and the former combined deck 49.44 us at ss_cold (the latter a
  scratch run of the former deck without its probe section), 6.6 s of CPU a corner.

## CI time

CI took 14,883 s of user and 169 s of system time on a clean clone (38 minutes on 8 cores), which
on 2 cores is past CI's two hours. About 11,600 s of it was the intercept bench: 90 draws at about
130 s, each draw 70 operating points (two sweeps of 31 points, six trials, two more).

- Cause, from `rusage` in scratch copies of the intercept deck at tt: under sign-off's ngspice init
  (ngbehavior=hsa) every DC point and every `op` starts cold; ngspice's direct Newton fails from the
  cold start at every code and current, and dynamic gmin stepping then takes 1,100 to 1,800
  iterations (one op: 1,171 iterations, 1.3 s, 0.83 s of it loading 3,483 equations). Each
  `alterparam` with `reset` of the search parsed the deck again (0.75 to 1.4 s). No option tried
  brought the iterations down for good: itl1, gminfactor, gminsteps, noopiter, rshunt, gshunt,
  abstol, reltol and vntol moved them by -20 to +40 %; itl2 = 10 saved a quarter on one draw, but
  itl2 = 5 took 500,000 iterations, so none is kept. With the exact solution as .nodeset the same
  op converges in 7 iterations, but a nodeset from 10 nA does not help at 100 nA, so a sweep cannot
  carry one point to the next.
- Fix, in three parts. The DAC and the bias cell have their parallel units as devices of mult = N
  (above): 1,774 equations instead of 3,483. The decks set the trim code with `alter` of the code
  sources, with no `reset`. The two law sweeps of the intercept bench are read every 5 dB (7
  points from 10 nA to 10 uA) and measure/intercept.tcl fills the 1 dB grid from them by a
  not-a-knot cubic spline in log10(Iin) (law::fill) before the least-squares fit: 22 operating
  points a draw. The fit stays the specification's, least squares over the 10-a-decade grid.
- The spline first: fitting the coarser points as they are, without the fill, moved the intercept
  by -0.013 dB at 16 points and -0.054 dB at 7 (two draws at tt, 1 dB sweeps subsampled), because
  the bend at 10 uA then weighs more in the fit; a natural spline left -0.006 dB at 7 points, the
  not-a-knot spline -0.0026 dB.
- Checked on the same draws: `make points` runs the intercept bench with 1 dB sweeps on the 30
  draws of each corner and reads each draw both ways, the 1 dB points as they are and every 5th
  of them filled by the spline (runs/intercept-points.txt, schematic cells with the extracted
  core). The two differ by at most 0.0028 dB at tt, 0.0026 dB at ss_cold and 0.0040 dB at ff_hot,
  before and after calibration, within the 0.01 dB allowed; the 5 dB reading is 0.0023 to 0.0040 dB
  lower throughout, the spline's error on the bend at 10 uA.
- The channel's benches as plain decks (benches/intercept.sp, conformity.sp, slope_tc.sp,
  startup.sp, transfer.sp, oppoint.sp, dcstate.sp and the bad-input decks), each run once at tt
  against the decks that benches/channel.tcl wrote before, same circuit (`signoff sim` at tt, core
  extracted): every figure the same
  (conformity 0.380821 dB, code 36, slope 200.46 nA/decade; slope_tc -0.0654 and -0.1484 %;
  start-up 107.632 against 107.619 us; intercept within 4e-7 dB on two draws) but the floating
  pairs' headroom at 10 uA (below). Three slips on the
  way: a vector of the const plot that the search sets must be made before the first analysis,
  or `let` puts it into the analysis' plot, where the next analysis loses it; the decks read the
  gain path's currents from @m device currents, whose signs run drain to source, where the
  written decks had read ammeters; and the bias cell's cascodes lost their generated names when
  its units were merged, so they are named in xschem/gen/euplo_bias.py (MOCAL, MO5, MO50).
- The stability bench ran one deck per loop and current; it runs one per loop with both currents
  (the loop cut open the same way), 10 decks instead of 20, same phase margins (53.43 deg at tt).
- The written oppoint deck set 10 uA with `alter` and then the code with `alterparam` and `reset`,
  which restores every source to its netlist value: its floating-pair checks, meant for 10 uA,
  ran at 10 nA (a scratch copy printing @ipd[dc] read 1e-8 there). The plain deck sets the code by
  its sources and runs them at 10 uA: the input stage's M2 at code 0 has 7.8 mV over 4 UT at ff_hot
  where the written deck printed 0.190 V (both `signoff sim ... oppoint --corner ff_hot`, core
  extracted), so row log_vds is met with 7.8 mV where the record said 0.115 V.
- The plain start-up and pair-off decks first left out the `option klu` of the written decks; at
  ff_hot the start-up then read 128.73 us against 128.07 with it (same circuit). Fix: the option
  back in those two decks. The calibration-ramp deck stays without it: with KLU each of its six
  runs took over 6 minutes against about 15 s, and its codes read the same without it (-13 to
  +12 LSB, ff_hot worst, as the sign-off record before).
- After the DAC's units were merged the start-up at ff_hot read 128.1 us where it read 98.9 us
  (row 200 us, met; CI run of 79041b4, core extracted; 98.5 us since the comparator's resize in the
  next section). The DAC alone is the same cell: on its supply-ramp bench at ff_hot the old and
  merged netlists read 32.03 and 32.01 us, 5.1014 nA at 69 us both (scratch runs of the DAC's
  ramp deck, schematic). The channel's start-up at
  ff_hot passes through the reference stage's detector kicks between 70 and 130 us, and which kick
  ends it turns on small differences: the old DAC in the plain deck read 128.6 us, the merged one
  with the cells in another order 129.2 us, and only the old DAC in the written deck 98.9 us
  (scratch runs of the start-up deck at ff_hot, core extracted).
  Left as it is; the start-up is redesigned with design review E1.
- The merged devices draw one number where their units drew N, so the same seeds give other
  draws of those cells, and of the unchanged core too, whose group ratios no longer repeat (the
  spread of core_gain_pct moved). The spreads over 30 draws agree (sign-off runs before and after,
  core extracted: runs/signoff-euplo-20261224T2234Z.txt against the CI run of 79041b4, recorded in
  runs/signoff-euplo.txt as of commit 12a9b2c): intercept sigma 0.093 / 0.098 / 0.080 dB at tt / ss_cold /
  ff_hot against 0.078 to 0.105, core_gain_pct sigma 0.71 / 0.82 / 0.60 % against 0.62 / 0.75 /
  0.51, out_ratio_pct 0.61 / 0.65 / 0.55 against 0.56 / 0.59 / 0.51, cal_ratio_pct 0.85 / 0.89 /
  0.80 against 0.85 / 0.89 / 0.79. The worst draw moved with them: intercept -0.247 dB (ss_cold
  draw 3) against -0.348 dB (ss_cold draw 20), codes 26 to 53 against 25 to 49, DAC DNL 0.429 LSB
  against 0.348.
- CI on a clean clone with an empty HOME (`/usr/bin/time -v bash .ci/run`, 8 cores), on commit
  79041b4: 3,420 s of user and 82 s of system time, 3,502 s against 15,052 s before, in 10 min
  32 s. The most expensive benches, each run timed by its run folder's files: intercept 1,990 s
  (90 draws at about 22 s), slope_tc 295 s, dac_dnl 237 s, cal 208 s and stability 127 s.
- Recorded attempts on CI's time: (1) ngspice's options alone, above: none kept, the best a
  quarter off one draw; (2) the three parts above, first clean-clone run on 2508f2b: 3,297 s of
  user and system time (make yield's last step ran beside it); (3) with KLU back in the start-up
  and pair-off decks and the calibration-ramp deck without it, on 79041b4: 3,502 s, the figure
  that stands (KLU in the calibration-ramp deck as well was stopped, its decks running over 6
  minutes each).


## Weak-inversion mismatch of the kit's binned cards

Sign-off's model set draws an nfet's mismatch as one vth0 term of 3.356 mV*um; the kit's binned
cards add a voff term that rules weak inversion, about 7.4 in all. Every deck that draws mismatch
now raises the term after the header (`.param sw_mm_vth0_sky130_fd_pr__nfet_01v8=7.4e-3`): the
intercept deck, the conformity and transfer decks (whose draws make corners runs) and the model
bench's decks. The DAC's draws keep sign-off's term:
its matched units are pfets. signoff/pending keeps the reason (nfet_weak_inversion_mismatch).

- The term takes effect, on the same seeds (`signoff sim signoff/euplo.toml intercept --samples
  30`, core extracted, against the CI run of 79041b4): core_gain_pct sigma 1.40 / 1.58 / 1.18 % at tt /
  ss_cold / ff_hot against 0.71 / 0.82 / 0.60, copy_ratio_pct 0.64 / 0.70 / 0.56 against 0.29 /
  0.32 / 0.26, cal_ratio_pct 1.69 / 1.76 / 1.58 against 0.85 / 0.89 / 0.80, the intercept 0.154 /
  0.176 / 0.150 dB against 0.093 / 0.098 / 0.080; out_ratio_pct and n_ratio_pct, both pfet groups,
  do not move. The model bench at tt over 30 draws (`signoff sim ... model --corner tt --samples
  30`, core extracted): sigma of ical 0.83 nA against 0.42 (make yield of 2508f2b, runs/yield.txt
  as of commit 12a9b2c), ith 1.30 against 0.59, slope 3.06 against 1.71 nA/decade.
- With the term the intercept read -0.420 to +0.263 dB after calibration (met) and -1.55 to +0.34 dB
  before (the same scratch run, core extracted, before the comparator's resize below), and ss_cold
  draw 22 ends on code 63: row intercept_code is missed by one draw of 90.
- The comparator decided wrongly on some draws with the term: schematic draw 6 at ff_hot calibrated
  25 LSB off (+1.18 dB), and the extracted core's conformity draw 28 at ff_hot ended on code 63
  (-1.76 dB at 10 uA, with attempt 1's units below). Cause: the second inverter (M2N over its diode M2D, and M2P, all L=0.15)
  tripped with g at 1.49 V at ff_hot, 85 mV under where the n follower conducts 1 nA, and the raised
  term spreads g at the trip by about 62 mV (sigma); those draws decided only once the follower
  sourced 5 to 19 nA. Fix: the inverter's n side twice as wide as its p side (M2N and M2D W=0.84,
  M2P W=0.42, the gate area on g unchanged), which brings the trip into the followers' dead zone:
  those two draws calibrate with 2.7 LSB of residual and on code 30, row cal_code holds at every
  corner (0, 1 and 0 LSB at tt, ss_cold and ff_hot), and the worst intercept at ff_hot goes from
  -0.420 to -0.363 dB. The weaker p side slows x's rise: the model bench's tau_cmp reads 1.48, 6.86
  and 0.32 us at tt, ss_cold and ff_hot against 1.09, 5.18 and 0.20, and the start-up at ff_hot
  moved back to 98.5 us (128.1 before, tt 107.6). Tried first: M2 at L=0.5 as a copy of M1 (trip
  moved to +10.6 nA; ff_hot draws 1 to 6 ended 3 to 19 LSB low), M2 at L=1 and twice the width (11
  to 24 LSB low), and M2 three times as wide with the n side doubled (row cal_code missed by 5 LSB
  at ss_cold: the wider gates slow g).

Recorded attempts on intercept_code with the raised term, each a resize of the gain path's nfet
units (W=500 nf=10, three a group):

1. Every unit (M3, M4, M5 of both stages, NC, ND, NE) at L=3, three times the area and under the
   kit's 4 to 8 um bins, the reference segments at 106.4 um to re-centre the slope (extracted
   core, 30 draws a corner): intercept -0.442 to +0.265 dB, codes 20 to 48 (met), core_gain sigma
   1.04 / 1.19 / 0.86 %, copy 0.37 / 0.41 / 0.33 %. But row cal_code missed by 3 LSB at tt: the
   logic's code 31 where the DC search gives 34, as the mirror node d1 (26.9 pF at ff_hot, 1.9 us)
   and g5in (25.5 pF, 2.5 us, past the 2 us that the architecture gives each pole) no longer
   settle within a bit period. The normalizing loop's margin also fell to 30.2 deg at ff_hot,
   10 nA (the common source s carries about 15 pF of L=3 units against about 18 uS); a 700 um
   0.35 um high-po resistor in series with its 2 pF gave a zero under that pole and 57.1 deg (87.5
   um 35.2, 175 um 39.8, 350 um 47.7, 1400 um unstable at 10 uA). On the schematic a first run
   left NC, ND and NE at L=1, because the core's netlist had been built before they changed: a
   loop of unequal units read a mean of +0.14 dB. The loop units' 3 um fingers also broke LU.2
   (116 Magic errors, taps more than 15 um away) until a tap strip split every run of fifteen,
   and the core grew from 235 x 484 um to 519 x 484 um.
2. The mirrors M3 and M4 back at L=1, the rest at L=3 (schematic): cal_code met at every corner,
   but the intercept read -0.55 dB at ss_cold (sigma 0.186 dB): core_gain sigma 1.56 % against
   1.13 with the mirrors at L=3.
3. The mirrors at L=2 and the reference segments at 106.6 um (extracted): cal_code missed by
   2 LSB at ss_cold with the code moved to 21 (it was met with 1 LSB there before), after the
   schematic read -0.49 dB at ss_cold. The reference log devices at L=1 on top of attempt 1 read no
   better (0.153 dB against 0.155 at ss_cold, schematic) and moved the slope up 0.9 %.

Conformity over the same draws with the term (`signoff sim signoff/euplo.toml conformity --corner C
--samples 30`, runs/conformity-draws-binned.txt): -0.46 to +1.20 dB at tt, -0.69 to +1.19 at ss_cold,
-0.35 to +1.22 at ff_hot, seven draws of 90 over +1 dB (signoff/pending, conformity_draws_binned).
The slope's spread (sigma 3.0 to 3.4 nA/decade) reaches 10 uA 23 dB above the calibration point.
With attempt 1's units at L=3 the same draws (core extracted) read -0.41 to +0.78 dB at tt and -0.58 to +0.62 at
ss_cold, and -1.76 dB at ff_hot on draw 28, the comparator's wrong decision (above), fixed since.

Not kept: attempts 1 and 3 met intercept_code (3 on the schematic's draws at ss_cold) but lost row
cal_code, and attempt 2 kept cal_code and lost intercept_err. The logic's code error reaches the
intercept of a real calibration one for one (an LSB is 0.04 to 0.09 dB). The gain path stays at
L=1, the core as drawn, and intercept_code stands on signoff/pending with its best figure: one of
90 draws on code 63. Meeting it needs the loop and copy enlarged without slowing the trim path,
which means more current in the stages (their poles scale with C/I) or a longer bit period.
- The first CI run after the layout script's tables were folded into procedures (log_device,
  stage_units, floating_pair) failed: the planted layout slip's patch no longer applied, its
  context being the old table. Fix: the patch made again against the new table (the same 99.02 um
  segments); the drawn core is the same as before the fold (Magic's file and the extraction equal).
- CI on a clean clone with an empty HOME after these changes (commit 603a6fa, `/usr/bin/time -v
  bash .ci/run`, 8 cores): 3,268 s of user and 79 s of system time, 9 min 58 s; the raised term
  costs no time.
- make yield with the binned term in the model bench's draws (runs/yield.txt): with the parameters'
  covariance 499, 497 and 499 of 500 draws within +/-0.5 dB at tt, ss_cold and ff_hot, error
  -0.703 to +0.503 dB, five ss_cold draws on code 63; with sign-off's term it found 500 of 500 at
  every corner. The model's draws spread the slope (sigma 3.06 nA/decade at tt against 1.71), so
  the yield drops where the transistor draws put intercept_code on its rail.
- With the slower comparator make yield stopped on 14 of 30 ss_cold draws: the model bench watched
  the comparator's 1 nA step for 5 us, and those draws decided later. Fix: it watches one bit
  period (20 us); over the 30 ss_cold draws tau_cmp then reads 4.7 to 11.3 us (sigma 1.7).
