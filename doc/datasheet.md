# Euplo datasheet

Euplo turns a photodiode's average current into an output current proportional to its logarithm,
200 nA per decade with its zero at 5 nA, and trims its own intercept each time it is enabled. All
figures on this page are from the schematic (no block is drawn yet), from the sign-off run of
`make test` unless a line names another run.

## Pins

| pin | kind | value | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | one supply |
| iin | analog in | 10 nA to 10 uA into the pin | photodiode anode; up to 2 pF of photodiode |
| iout | analog out | 0 to 660 nA out of the pin | into the ADC input, held near 0.9 V |
| ib50 | bias in | 50 nA into the pin | reference bias: Ib2, N*Ib2 and the cal source |
| ib3 | bias in | 2 uA into the pin | normalizing loop's bias |
| ib4 | bias in | 200 nA into the pin | output scale |
| d0..d5 | logic in | 0 / vdd | trim code from euplo_cal, d5 the MSB, 32 nominal |
| cal, cmp_en | logic in | 0 / vdd | calibration mode, comparator enable, from euplo_cal |
| cmp | logic out | 0 / vdd | 1 when the output is above the Ib4 copy |

euplo_cal takes clk (50 kHz), rst_n (asynchronous, low), en and cmp, and drives d[5:0], cal,
cmp_en and done.

## Operation

In normal operation the photocurrent flows into the input stage, whose floating source
UT*ln(Iin/Ib2) drives a current through a res_high_po resistor. The reference stage does the same
with 50 nA and 5 nA, and the normalizing loop divides the two, so the output is
Ib4*ln(Iin/Ib2)/ln(10) whatever UT, n and R are.

Raise en at least 60 us after vdd and the bias currents are valid. One edge later the logic
switches the input stage to the 50 nA cal source (the photodiode then feeds a replica, so its node
keeps its voltage) and the output to the comparator. The logic then decides the six bits of the
DAC that sets Ib2, MSB first, one per 20 us clock period, with Ib2 lowered by half an LSB so that
the result is rounded. done rises within 9 clock edges of en, 170 us at 50 kHz, and the output
returns to the pin. Take en low to return the logic to idle (code 32).

## Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fitted slope (nA/decade) | 202 | 209 | 194 |
| conformity, 10 nA to 10 uA (dB) | -0.03 to +0.38 | -0.49 to +0.96 | -0.59 to +0.32 |
| calibration time from en (us) | 170 | 170 | 170 |
| output error through 10 nA, 100 nA, 1 uA, 10 uA after calibration (dB) | -0.02 to +0.38 | -0.49 to +0.78 | -0.54 to +0.32 |
| settling, 10 nA to 100 nA (us) | 4.7 | 4.7 | 5.2 |
| least phase margin (deg) | 58 | 59 | 53 |
| start-up at 10 nA from a supply ramp (us) | 180 | ngspice stops on the ramp | 133 |
| supply current at 10 nA (uA) | 7.4 | | |

The intercept error over 30 mismatch draws reaches 2.25 dB at ss_cold: the blocks are not yet
sized for matching, and that row is pending.

![transfer](plots/transfer.png)

![conformity](plots/conformity.png)

![calibration](plots/calibration.png)

The plots are typed out by doc/plots/plots.py from the sign-off run's tables (`make plots`).
