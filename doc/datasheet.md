# Euplo datasheet

Euplo is a logarithmic photocurrent monitor for the power-monitor ADC of an optical-link receiver,
on SKY130 with 1.8 V devices. It takes the photodiode's average current, 10 nA to 10 uA, and gives
an output current of 200 nA per decade with its zero at 5 nA:

    Iout = 200 nA * log10(Iin / 5 nA)

so 10 nA gives 60 nA and 10 uA gives 660 nA. Each time you enable it, a successive-approximation
loop trims its intercept through a 6-bit current DAC. The log comes from the translinear Ohm's law
(C. Huang and S. Chakrabartty, "Current-input current-output CMOS logarithmic amplifier based on
translinear Ohm's law", Electronics Letters, 2011): a floating source of n*UT*ln(Iin/Ib2) across a
res_high_po resistor, divided by an identical reference stage at 50 nA and 5 nA, so that UT, n and
R cancel.

Each figure below names its run and says whether it comes from the drawn and extracted core (the
two log stages, their resistors, the normalizing loop's devices and the start-up detector, with the
bias cell, DAC, switches, comparator and output mirror from their schematics), from the schematic,
or from the Verilog-A model.

## Pins

| pin | kind | value | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | one supply |
| iin | analog in | 10 nA to 10 uA into the pin | photodiode anode, up to 2 pF of photodiode |
| iout | analog out | 0 to 660 nA out of the pin | into the ADC input, held near 0.9 V |
| ib50 | bias in | 50 nA into the pin | reference bias: Ib2, N*Ib2 and the cal source |
| ib3 | bias in | 2 uA into the pin | normalizing loop's bias |
| ib4 | bias in | 200 nA into the pin | output scale |
| d0..d5 | logic in | 0 / vdd | trim code from euplo_cal, d5 the MSB, 32 nominal |
| cal, cmp_en | logic in | 0 / vdd | calibration mode and comparator enable, from euplo_cal |
| cmp | logic out | 0 / vdd | 1 when the output is above the Ib4 copy |

The calibration logic euplo_cal (rtl/euplo_cal.sv) has these pins:

| pin | direction | function |
|---|---|---|
| clk | in | 50 kHz clock |
| rst_n | in | asynchronous reset, active low |
| en | in | enable: its rise starts a calibration, its fall clears the logic at once |
| cmp | in | from the channel's comparator |
| d[5:0], cal, cmp_en | out | to the channel |
| done | out | high once the code is frozen |

## Normal operation

Connect the photodiode's anode to iin, the ADC's input to iout, and the three bias currents. The
photocurrent flows into the input stage, and the output follows log10(Iin) at 200 nA per decade
with a settling time of 11.1 to 11.9 us for a step from 10 nA to 100 nA (sign-off run, core). With
en low the logic holds the trim code at 32, the nominal 5 nA of Ib2, until you calibrate.

## Calibration

Raise en to trim the intercept. One clock edge takes en into the logic's synchronising flop, and
at the next edge the logic switches the input stage to its 50 nA cal source (N*Ib2) and the output
to the comparator, with Ib2 lowered by half an LSB so that the search rounds. The photodiode meanwhile
feeds a replica of the log device, so its node keeps its voltage. The logic then decides the six
bits, MSB first, one per 20 us clock period: cmp high means the output is above the Ib4 copy, so
the bit under trial is kept. done rises at the ninth edge after en, 170 us at 50 kHz, the code is
frozen, and the output returns to the pin. The output is back within 1 dB of its value 13.4 to
15.6 us after done at 10 nA (transfer bench of the sign-off run, core).

Take en low to return to idle (code 32, cal low). en low clears the logic at once, without a clock
edge, so the input and output return to the pins even if the clock has stopped. A stopped clock
with en high leaves the channel in calibration, with the output routed to the comparator, until
the clock returns; the calibration then resumes and ends on the right code.

## Enable timing

Raise en at least 160 us after vdd reaches 90 % of its value, with the bias currents valid. With
en 160 us after a 10 us supply ramp, 0.9 us before a clock edge so that the first decision comes
as early after en as it can, the calibration ends on the settled trim search's code at the three
corners (calsim bench of the sign-off run, core) and on each of the intercept bench's 30 draws at
ff_hot (`make enable`, runs/enable-delay.txt, core). An earlier en ends on a wrong code, because
the first decision comes before the reference stage and the normalizing loop have settled (same
record): en 60 us after the supply gives codes 31, 31 and 15 at tt, ss_cold and ff_hot where the
search gives 36, 38 and 32, and leaves 29 of the 30 ff_hot draws more than 1 LSB off (up to
-23 LSB); en 100 us after it ends within 1 LSB at the three corners but leaves 10 of the 30 ff_hot
draws more than 1 LSB off (up to -18 LSB). Do not raise en with the supply: the first decision
then comes 70 us after the ramp, and the final code is off by 10 to 13 LSB at the corners (calsim
bench of the sign-off run, core; row calsim_ramp below) and by -41 to +24 LSB over the 30 draws at
ff_hot (runs/enable-delay.txt).

The input stage has no start-up aid: the detector that rules out the reference stage's pair-off
state has no counterpart there. Powered up in light, the input stage can stay stuck with its pair
off: at 10 uA and ss_cold, en low, the output reads 1.35 uA 299 us after the supply ramp where
671 nA is right (design review E1, a run of the specification's review on the extracted core).
The start-up row below covers power-up at 10 nA only; signoff/pending lists power-up in light
(e1_lit_powerup).

## Bad inputs

The output does not latch on overload: 100 uA gives about 890 nA, above the 660 nA of the range,
and the output returns when the light does. A dark input gives nearly zero output, and the pin's
node must then recharge from about 0.2 V when light returns. These figures are from the bad-input
run of the first cut at tt (doc/design_review.rst), before the gain path was redesigned; the
calibration's bad cases (en or rst_n lowered mid-calibration, the clock stopped) are checked by
the logic's bench on every run.

## Specification

The figures are from the sign-off run recorded in runs/signoff-euplo.txt (`signoff run
signoff/euplo.toml`, as `make test` runs it), worst over the corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C); the intercept rows add 30 fixed-seed mismatch draws at
each corner, whose nfets carry the kit's binned weak-inversion mismatch term (7.4 mV*um in place of
the 3.356 of sign-off's model set). "Core" means the channel with its core drawn and extracted and the other blocks from
their schematics, which the sign-off command labels "on the schematic".

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| intercept error after calibration, 30 draws a corner | +/-0.5 dB | -0.363 dB (-0.363 to +0.263) | ff_hot, draw 26 | core | met |
| intercept error before calibration, 30 draws a corner | printed | -1.55 to +0.34 dB | ss_cold | core | stretch |
| log conformity, 10 nA to 10 uA | +/-1 dB | 0.482 dB | ff_hot | core | met |
| slope change, 0 to 70 C | +/-4 % | -0.433 % | ff_hot | core | met |
| calibration done after enable | 200 us | 170.1 us | every corner | core, logic in d_cosim | met |
| settling, 10 nA to 100 nA | 50 us | 11.9 us | ff_hot | core | met |
| supply current at 10 nA | 12 uA | 8.36 uA | tt | core | met |
| model against transistors at 1 uA | +/-0.3 dB | 0.009 dB | ss_cold | model against core | met |
| whole channel with its logic, tt | +/-1 dB | 0.381 dB | tt | core, logic in d_cosim | met |
| whole channel with its logic, every corner | +/-1 dB | 0.482 dB | ff_hot | core, logic in d_cosim | met |
| phase margin of every loop | 45 deg | 50.5 deg | ff_hot | core | met |
| start-up from a supply ramp at 10 nA | 200 us | 107.6 us (86.0 ss_cold, 98.5 ff_hot) | tt | core | met |
| logic bench around the model | 0 failures | 0 | | RTL in Icarus, model | met |
| reset test, unknown outputs | 0 | 0 (RTL and gates) | | RTL and gate netlist in Icarus | met |
| flow: routing, antenna and DRC violations | 0 | 0 | | routed logic | met |
| flow: setup slack, 5 % derate | 0 ns | 7.64 ns | ss_100C_1v60 | routed logic | met |
| flow: hold slack, 5 % derate | 0 ns | 0.144 ns | ff_n40C_1v95 | routed logic | met |
| intercept error after calibration, stretch | +/-0.25 dB | -0.363 dB, 9 of 90 draws outside | ff_hot | core | stretch, missed |
| log conformity, stretch | +/-0.5 dB | 0.482 dB | ff_hot | core | stretch, met |

The project's own rows, from the same run:

| row | limit | worst | where | status |
|---|---|---|---|---|
| logic's code against the DC trim search, correct code moved by 0 and +/-15 LSB | 1 LSB | 1 LSB | ss_cold, +15 | met |
| calibration from a supply ramp, en 160 us late and en with the supply | 1 LSB | -13 LSB (en late: 0 LSB) | ff_hot, en with the supply | missed, out of reach |
| final trim code of each draw | 1 to 62 | 24 to 63 (one draw of 90 on 63, ss_cold draw 22) | ss_cold | missed, pending |
| log devices' Vds and floating pairs' Vsd less 4 UT | 0 V | 7.8 mV (input stage's M2, 10 uA, code 0) | ff_hot | met |
| recovery from the reference stage's pair-off state, 400 us | +/-1 dB | 7e-7 dB | ff_hot | met |
| reference ratio N, bias cell alone | 9.97 to 10.03 | 10.000 | | met |
| trim DAC DNL, 30 draws a corner | +/-0.5 LSB | 0.429 LSB | ss_cold | met |
| trim DAC after a supply ramp, to 1/4 LSB | 60 us | 49.5 us | ss_cold | met |
| trim DAC follower's phase margin | 45 deg | 62.8 deg | ff_hot | met |
| trim DAC's capacitance on the Ib2 node | 100 fF | 73.1 fF | ss_cold | met |
| trim DAC 16-LSB step into the core's load, to 1/4 LSB | 12 us | 10.8 us | ff_hot | met |
| trim DAC supply current | 0.3 uA | 0.229 uA | ff_hot | met |
| trim DAC off-branch leakage | 15 pA | 1.32 pA | ff_hot | met |

Not met: the calibration with en raised together with the supply (row calsim_ramp, out of reach
after four recorded attempts); the calibration with en 60 us after the supply, at every corner, or
100 us after it, on 10 of 30 draws at ff_hot (Enable timing above, runs/enable-delay.txt; en 160 us
after it calibrates right); and power-up in light, which can leave the input stage stuck (Enable timing above, design
review E1). signoff/pending lists each.
Of the project's own rows, the final trim code misses by one draw of 90 since the draws carry the
kit's binned weak-inversion nfet term: ss_cold draw 22 calibrates on code 63, the end of the range,
and its intercept after calibration still reads within the row. signoff/pending lists it with the
three recorded resizes of the gain path that did not keep every other row.

Records made outside CI with the model, each with its commands:

| record | result | run |
|---|---|---|
| calibration yield, 500 model draws a corner, each parameter's spread from 30 transistor draws with the binned nfet term | with the parameters' covariance 499, 497 and 499 of 500 within +/-0.5 dB at tt, ss_cold and ff_hot (error -0.703 to +0.503 dB, 5 ss_cold draws on code 63); with independent sigmas 498, 494 and 499 | runs/yield.txt (`make yield`) |
| full conformity sweep, 1 nA to 30 uA at 50 points a decade | worst over 10 nA to 10 uA: +0.387 / -0.048 dB (tt), +0.356 / -0.093 (ss_cold), +0.483 / -0.049 (ff_hot), +0.378 / -0.063 (tt, 35 C), +0.405 / -0.046 (tt, 50 C); below 10 nA the output floors at zero and the error rises to +7 dB at 1 nA | runs/conformity-sweep.txt (`make sweep`) |
| conformity over 30 transistor draws at tt, sign-off's nfet term, core extracted | -0.26 to +0.85 dB | runs/conformity-draws.txt |
| conformity over 30 transistor draws a corner, binned nfet term, core extracted | -0.46 to +1.20 dB (tt), -0.69 to +1.19 (ss_cold), -0.35 to +1.22 (ff_hot); 7 of 90 draws over +1 dB | runs/conformity-draws-binned.txt |

The yield takes each parameter's spread from all 30 transistor draws at each corner. The core alone (`signoff run
signoff/euplo_core.toml`, runs/signoff-euplo_core.txt) passes DRC in Magic and in the kit's
KLayout deck, LVS against its schematic, and its law: IS1/IS2 against log10(Iin/Ib2) within -0.15
to +0.38 dB of the fitted line over the three corners. It measures 235 x 484 um (0.114 mm2).

## Curves

![transfer over corners](plots/transfer.png)

![conformity over corners](plots/conformity.png)

![conformity over mismatch draws](plots/conformity_draws.png)

![calibration sequence and input steps](plots/calibration.png)

![settling step](plots/settling.png)

![drawn core](plots/core_layout.png)

![input stage schematic](plots/euplo_stage_schematic.png)

The curves are typed out by doc/plots/plots.py from the tables of the sign-off run in
runs/signoff-euplo.txt and of the 30 conformity draws at tt in runs/conformity-draws.txt
(`make plots DRAWS=build/draws/spec`), all with the core extracted, the layout picture by layout/plot.py from the drawn core, and the
schematic picture by doc/plots/euplo_stage_schematic.sh from xschem/euplo_stage.sch.

## Model

model/euplo.va is Verilog-A that ngspice runs through OpenVAF. It reads the code from d5..d0,
takes Ib2 = i0*(1 + span*(code - 32)/32) (half an LSB lower with cal high), gives
slope*log10(Iin/Ib2) with a shape near the intercept (lift) and a bend at the top, through one
loop pole, and a comparator against ith. The pin iin sinks 10 nA*exp((V - vin)/(n*UT)), so the
photodiode's 2 pF sets the input pole. The model bench fits every parameter at the corner from
the transistor channel in each run (`make model`); the table is from the sign-off run
(runs/signoff-euplo.txt, bench model, core extracted).

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| slope (nA/decade) | 200.56 | 199.19 | 200.93 |
| i0, intercept at code 32 (nA) | 4.730 | 4.551 | 4.959 |
| span | 0.3908 | 0.3915 | 0.3851 |
| lift, bend (nA) | 26.5, 3.92 | 23.2, 3.77 | 38.1, 3.75 |
| output floor width (nA) | 15.1 | 14.1 | 22.3 |
| ical, cal source as the line reads it (nA) | 50.13 | 49.91 | 50.17 |
| ith, comparator threshold (nA) | 201.42 | 201.08 | 201.94 |
| tau_cmp (us) | 1.48 | 6.86 | 0.32 |
| n, vin (V) | 1.872, 0.536 | 1.859, 0.676 | 1.962, 0.333 |
| tau_loop (us) | 3.97 | 4.26 | 5.00 |
| idd (uA) | 8.36 | 8.12 | 8.60 |
| model less transistors at 1 uA, code 32 and calibrated code (dB) | 0.003, 0.008 | 0.002, 0.009 | 0.005, 0.005 |
| worst model less transistors, 10 nA to 10 uA (dB) | 0.012 | 0.010 | 0.035 |

The model's idd is the 10 nA figure: at 10 uA the transistors draw about 4.6 uA more. Below 10 nA
the model's output floors at zero as the channel's does. The model starts settled and has no
start-up, so it does not show the enable timing or power-up in light.

## Calibration logic

euplo_cal goes through the kit's stock OpenROAD flow for sky130hd (`make flow`, flow/run.sh) with
a 50 kHz clock, slow and fast Liberty and a 5 % derate. The figures are from the sign-off run
(runs/signoff-euplo.txt, bench flow, routed layout with its extracted parasitics).

| figure | value |
|---|---|
| clock | 50 kHz (20 us period) |
| cells | 90 (58 after synthesis, 18 flip-flops), 966 um2 of cells |
| block | 60.3 x 60.3 um (3637 um2) |
| setup slack, ss_100C_1v60 / ff_n40C_1v95 | 7.64 ns / 9.21 ns |
| hold slack, ss_100C_1v60 / ff_n40C_1v95 | 0.472 ns / 0.144 ns |
| routing DRC, antenna and KLayout DRC violations | 0 |
| leakage, ss 100 C / ff -40 C / tt 27 C | 625 nW / 0.69 nW / 0.44 nW |

The outputs' delay budget leaves the logic 10 ns of the 20 us bit, which the channel's 16 us of
settling and the comparator's 4 us take; cmp is constrained to arrive 4 us before the edge. At
ss_cold the comparator's time constant is 6.9 us (model bench, sign-off run), so a 1 nA decision
takes about 4.7 us and eats into the settling; the calibration bench's codes still match the DC
search there (row cal_code, 1 LSB worst). The
Liberty corners at 100 C and -40 C lie outside the channel's 0 to 70 C, so the slow leakage
overstates it. The logic's bench (tb/logic.tcl) runs the RTL in d_cosim against the model with the
correct code placed at 0, 1, 16, 31, 32, 47, 62 and 63, en and rst_n lowered mid-calibration and
the clock stopped for 100 us; the reset test (tb/euplo_cal_reset_tb.sv) checks the RTL and the
gate netlist for unknown outputs at every edge after each reset.
