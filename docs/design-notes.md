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
  ss_cold, below the 0.85 V that the Ib4 copy's cascode needs with the bias cell's stacked diodes
  (vn4c 1.45 V at tt, 1.53 V at ss_cold): the copy read 0.5% low at ss_cold. Fix: a diode under the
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
