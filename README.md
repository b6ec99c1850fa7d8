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

The table is the sign-off run recorded in runs/signoff-euplo.txt (`signoff run signoff/euplo.toml`,
as `make test` runs it). The core (both log stages, their resistors and the normalizing loop's
devices) is drawn (layout/euplo_core.tcl) and simulated from its extraction, with parallel fingers
merged (layout/reduce.py); the bias cell, DAC, switches, comparator and output mirror are simulated
from their schematics, so the sign-off command labels these rows "on the schematic". Worst over the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C); the intercept
rows add 30 fixed-seed mismatch draws at each corner.

| row | limit | worst (core extracted) | where | status |
|---|---|---|---|---|
| intercept error after calibration, 30 draws | +/-0.5 dB | -0.34 dB | ss_cold, draw 18 | met |
| intercept error before calibration, 30 draws | printed | -1.20 to +0.32 dB | | stretch |
| log conformity, 10 nA to 10 uA | +/-1 dB | 0.48 dB | ff_hot | met |
| slope change 0 to 70 C | +/-4 % | -0.43 % | ff_hot | met |
| calibration done after enable | 200 us | 170 us | every corner | met |
| settling, 10 nA to 100 nA | 50 us | 11.9 us | ff_hot | met |
| supply current at 10 nA | 12 uA | 8.0 uA | tt | met |
| whole channel with its logic, tt (function_typ) | +/-1 dB | 0.38 dB | tt | met |
| whole channel with its logic, every corner | +/-1 dB | 0.48 dB | ff_hot | met |
| phase margin of every loop | 45 deg | 49.8 deg | ff_hot | met |
| start-up from a supply ramp at 10 nA | 200 us | 235 us (tt), over 300 us (ss_cold) | tt, ss_cold | missed, pending |
| model against transistors | +/-0.3 dB | | | not built, pending |
| logic bench, reset test, flow | | | | not built, pending |

The project's own rows: the logic's code against the DC search (within 1 LSB, every corner and skew), every
log device's and floating pair's headroom (0.115 V least, ff_hot), the reference ratio N (10.000),
the DAC's DNL over 30 draws (0.35 LSB), the final code of each draw (25 to 56 over the 90 draws) and
the DAC's start-up, loop, load, step, current and leakage rows are met; the calibration from a
supply ramp (-38 LSB, ss_cold) is missed and pending. The fitted slope reads 199.07 to 200.95
nA/decade over the corners (within +/-0.5 % of 200), and conformity over 30 mismatch draws at each
corner -0.36 to +0.74 dB (runs/conformity-draws.txt). Outside CI, `make crossings` (runs/crossings-20261225T0037Z.txt, core
extracted) meets every binding row it judges at slow and cold, fast and hot at 1.62 V, and both with
the resistors and capacitors at the other extreme: conformity 0.57 dB worst (ff, high R and C; the
0.5 dB stretch row is missed there), least
phase margin 48.4 deg (ss, low R and C), log devices' headroom 0.115 V, N 10.000. The core alone (signoff/euplo_core.toml,
runs/signoff-euplo_core.txt) passes DRC, LVS and its law row, and its planted layout slip is caught.
doc/design_review.rst lists each design-review finding with its run, and doc/design-notes.md each
design failure met on the way. signoff/pending holds every row and part not met or not built.

## Use

On a fresh machine with the tools of the project (ngspice with d_cosim, xschem, Icarus, Tcl with
tcllib, the SKY130 kit under $PDK_ROOT, and the sign-off command):

    make typ     # the whole channel at 27 C, typical: calibration, transfer and main figures
    make test    # what CI runs: build, the measurement tests, sign-off on every configuration

`make core-layout` draws the core and runs DRC (Magic and KLayout), LVS (Netgen) and the
extraction. `make crossings` runs the blocks' shortest benches at the corners beyond sign-off's
(benches/crossings.toml) and records them in runs/. `make corners` runs every bench at the three corners and conformity and transfer over 30 draws,
and records the output in runs/. `make cal-sim CORNER=ss T=70` runs the power-up sequence with the
logic in d_cosim and prints the final trim code and the residual intercept error.

The sign-off command, `signoff`, is a tool the project needs; it is not part of the project.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the project

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols, drawn in xschem; xschem/gen types out the trim DAC and the bias cell |
| netlist/ | euplo_core.spice and euplo_afe.spice, the SPICE levels above the leaves |
| rtl/ | euplo_cal.sv (the SAR) and its d_cosim wrapper |
| benches/ | ngspice decks and benches/channel.tcl, which writes the decks of the channel benches |
| measure/ | Tcl measurements: law fit, conformity, intercept, settling, start-up, transfer |
| tests/ | tcltest suites, their inputs (cases/) and the deliberate test bugs (faults/) |
| signoff/ | the locked limits, the configuration and the pending list |
| layout/ | the core's layout script (Magic Tcl), its checks, the finger merge of the extraction and the picture |
| runs/ | text records of sign-off and crossing runs |
| doc/ | datasheet, plots, design notes, review table |
