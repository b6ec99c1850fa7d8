# Euplo

Euplo is a self-calibrating logarithmic photocurrent monitor for an optical-link receiver on
SKY130 (sky130A, 1.8 V devices). It takes the photodiode's average current, 10 nA to 10 uA, and
gives an output current of 200 nA per decade for the link's power-monitor ADC:

    Iout = 200 nA * log10(Iin / 5 nA)

The log comes from the translinear Ohm's law (C. Huang and S. Chakrabartty, "Current-input
current-output CMOS logarithmic amplifier based on translinear Ohm's law", Electronics Letters,
2011): a floating source of UT*ln(Iin/Ib2) across a res_high_po resistor inside a subthreshold
translinear loop, divided by an identical reference stage biased at 50 nA and 5 nA, so that UT, n
and R cancel. At every enable a successive-approximation loop trims Ib2, and with it the intercept,
through a 6-bit current DAC.

## Block diagram

```
                ib50 (50 nA)                               ib3 (2 uA)   ib4 (200 nA)
                    |                                          |            |
              +-----v------+  cal50 (50 nA)                    |            |
              | euplo_bias |--------------+                    |            |
              +--+------+--+              |                    |            |
   r50, r5 (ref) |      | dacref          |                    |            |
                 |   +--v--------+  ib2   |                    |            |
                 |   | euplo_dac |----+   |                    |            |
                 |   +--^--------+    |   |                    |            |
  iin (2 pF)     |      | d[5:0], cal |   |                    |            |
  ------------+--|------|-------------|---v----------+         |            |
              |  euplo_calsw: stage <- pd or cal50; replica <- the other    |
              +--|------|----------stage-------------+         |            |
                 v      |             v                        v            v
              +-------------------------------+  is1, is2  +----------------------+  outn
              | euplo_core: input stage,      |----------->| euplo_norm           |------> euplo_calsw --> iout
              | reference stage, replica, dump|            | Iout = Ib4*IS1/IS2   |            |
              +-------------------------------+            +----------------------+            | cal = 1
                                                                                               v
              +------------------------+        cmp                                   +-----------+
              | euplo_cal (SAR, SV)    |<---------------------------------------------| euplo_cmp |
              | clk rst_n en -> done   |--> d[5:0], cal, cmp_en                       +-----------+
              +------------------------+
```

## Results

The table is the sign-off run's (`signoff run signoff/euplo.toml`, as `make test` runs it), on the
schematic: no block is drawn yet, so no figure comes from an extracted layout. Worst over the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C); the intercept
row adds 30 fixed-seed mismatch draws at each corner.

| row | limit | worst (schematic) | where | status |
|---|---|---|---|---|
| intercept error after calibration, 30 draws | +/-0.5 dB | 2.25 dB | ss_cold, draw 14 | missed, pending |
| intercept error before calibration, 30 draws | printed | -1.25 to +1.83 dB | | stretch |
| log conformity, 10 nA to 10 uA | +/-1 dB | 0.96 dB | ss_cold | met |
| slope change 0 to 70 C | +/-4 % | -2.6 % | ss_cold | met |
| calibration done after enable | 200 us | 170 us | every corner | met |
| settling, 10 nA to 100 nA | 50 us | 5.2 us | ff_hot | met |
| supply current at 10 nA | 12 uA | 7.4 uA | tt | met |
| whole channel with its logic, tt (function_typ) | +/-1 dB | 0.38 dB | tt | met |
| whole channel with its logic, every corner | +/-1 dB | 0.78 dB | ss_cold | met |
| phase margin of every loop | 45 deg | 53 deg | ff_hot | met |
| start-up from a supply ramp at 10 nA | 200 us | 180 us (tt), 133 us (ff_hot) | ss_cold does not simulate | pending |
| model against transistors | +/-0.3 dB | | | not built, pending |
| logic bench, reset test, flow | | | | not built, pending |

The project's own rows (the logic's code against the DC search within 1 LSB at three trim points,
every log device's Vds above 4 UT, the reference ratio N, the DAC's DNL) are met at every corner.
docs/review.md lists each design-review finding with its run, and docs/design-notes.md each design
failure met on the way. signoff/pending holds every row and part not met or not built.

## Use

On a fresh machine with the tools of the project (ngspice with d_cosim, xschem, Icarus, Tcl with
tcllib, the SKY130 kit under $PDK_ROOT, and the sign-off command):

    make typ     # the whole channel at 27 C, typical: calibration, transfer and main figures
    make test    # what CI runs: build, the measurement tests, sign-off on every configuration

`make corners` runs every bench at the three corners and conformity and transfer over 30 draws,
and records the output in runs/. `make cal-sim CORNER=ss T=70` runs the power-up sequence with the
logic in d_cosim and prints the final trim code and the residual intercept error.

The sign-off command, `signoff`, is a tool the project needs; it is not part of the project.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the project

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols; xschem/gen types them out |
| netlist/ | euplo_core.spice and euplo_afe.spice, the SPICE levels above the leaves |
| rtl/ | euplo_cal.sv (the SAR) and its d_cosim wrapper |
| benches/ | ngspice decks and benches/channel.tcl, which writes the decks of the channel benches |
| measure/ | Tcl measurements: law fit, conformity, intercept, settling, start-up, transfer |
| tests/ | tcltest suites, their inputs (cases/) and the deliberate test bugs (faults/) |
| signoff/ | the locked limits, the configuration and the pending list |
| docs/, doc/ | datasheet, plots, design notes, review tables |
