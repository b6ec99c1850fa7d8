# Design notes

Each design failure met on the way, with its cause and its fix. Figures are from the schematic at
the corner named, run with `signoff sim signoff/euplo.toml BENCH --corner CORNER`, unless a note
says that a scratch bench of the block alone was used.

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
- The mos function of xschem/gen/lib.sh labelled the pfet's drain and source pins the other way round (the kit's
  pfet symbol has its source on top). Harmless in simulation, but the junction areas of even-nf
  devices were swapped and layout would not match. Fix: lib.sh places pfet labels by the
  symbol's own pin positions, and every generated schematic was typed out again.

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

## Open at the corners

- The fitted slope is 209 nA/decade at ss_cold, 202 at tt and 194 at ff_hot (conformity bench),
  and conformity reads up to 0.96 dB at ss_cold. Cause: the gain of the stage is n(gate of M6) over
  n(gate of M1), and the two gate levels differ by the PMOS shift; the reference stage samples
  that ratio only between 5 and 50 nA. A fix to try: M1 and M2 in an isolated p-well biased at the
  shift, so that they see the log devices' own gate-to-bulk voltages.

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
