# Euplo datasheet

Euplo turns a photodiode's average current into an output current proportional to its logarithm,
200 nA per decade with its zero at 5 nA, and trims its own intercept each time it is enabled. All
figures on this page are from the sign-off run recorded in runs/signoff-euplo.txt
(`signoff run signoff/euplo.toml`, as `make test` runs it), with the core (both log stages, their
resistors and the normalizing loop's devices) drawn and simulated from its extraction, and the bias
cell, trim DAC, switches, comparator and output mirror from their schematics, unless a line names
another run.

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

Raise en at least 60 us after vdd and the bias currents are valid (the specification's timing).
In this cut that is not enough: with en 100 us after the supply ramp the calibration ends at code
0 at tt and ss_cold (calsim bench, runs/signoff-euplo.txt), because the reference stage has not
finished its start-up; how late en must come has not been measured, so enable after the output
has settled (over 300 us at ss_cold). One edge later the logic
switches the input stage to the 50 nA cal source (the photodiode then feeds a replica, so its node
keeps its voltage) and the output to the comparator. The logic then decides the six bits of the
DAC that sets Ib2, MSB first, one per 20 us clock period, with Ib2 lowered by half an LSB so that
the result is rounded. done rises within 9 clock edges of en, 170 us at 50 kHz, and the output
returns to the pin. Take en low to return the logic to idle (code 32).

## Figures

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fitted slope (nA/decade) | 200.46 | 199.07 | 200.95 |
| conformity after calibration, 10 nA to 10 uA (dB) | -0.05 to +0.38 | -0.10 to +0.37 | -0.04 to +0.48 |
| conformity, 30 mismatch draws (dB, runs/conformity-draws.txt) | -0.25 to +0.71 | -0.36 to +0.59 | -0.19 to +0.74 |
| intercept error after calibration, 30 mismatch draws (dB) | -0.28 to +0.11 | -0.34 to +0.08 | -0.21 to +0.13 |
| intercept error before calibration, 30 draws (dB) | -0.90 to +0.22 | -1.20 to +0.16 | -0.57 to +0.32 |
| final trim code, 30 draws | 27 to 51 | 28 to 56 | 25 to 43 |
| slope change 0 to 70 C (%) | -0.15 | -0.15 | -0.43 |
| calibration time from en (us) | 170 | 170 | 170 |
| output error through 10 nA, 100 nA, 1 uA, 10 uA after calibration (dB) | -0.03 to +0.38 | -0.09 to +0.37 | -0.03 to +0.48 |
| settling, 10 nA to 100 nA (us) | 11.2 | 11.1 | 11.9 |
| output back within 1 dB after done, 10 nA (us) | 14.5 | 15.6 | 13.4 |
| least phase margin of any loop (deg) | 52.5 | 57.3 | 49.8 |
| start-up at 10 nA from a supply ramp (us) | 235 (limit 200) | over 300 | 143 |
| supply current at 10 nA (uA) | 8.0 | | |

Not met: start-up at tt and ss_cold, and calibration from a supply ramp (the reference stage
recovers from its start-up too late; en must rise well after the supply has settled: with en 100 us
after the ramp the logic ends at code 0 at tt and ss_cold); signoff/pending lists each with its
cause. The intercept limit of +/-0.5 dB is met over the 90 draws, and every draw's code lies
inside the trim range.

The core alone (`signoff run signoff/euplo_core.toml`, runs/signoff-euplo_core.txt) passes DRC in
Magic and in the kit's KLayout deck, LVS against its schematic, and its law: IS1/IS2 against
log10(Iin/Ib2) within -0.15 to +0.38 dB of the fitted line over the three corners. It measures
234 x 468 um (0.11 mm2) with 6.6 pF of wiring capacitance.

![core layout](plots/core_layout.png)

![transfer](plots/transfer.png)

![conformity](plots/conformity.png)

![calibration](plots/calibration.png)

The plots are typed out by doc/plots/plots.py from the sign-off run's tables (`make plots`), and
the layout picture by layout/plot.py from the drawn core.
