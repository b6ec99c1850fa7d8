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
as `make test` runs it). The core (both log stages, their resistors, the normalizing loop's devices
and the reference stage's start-up detector) is drawn (layout/euplo_core.tcl) and simulated from its
extraction, with parallel fingers merged (layout/reduce.py); the bias cell, DAC, switches,
comparator and output mirror are simulated from their schematics, so the sign-off command labels
these rows "on the schematic". Worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C)
and ff_hot (ff, 1.98 V, 70 C); the intercept rows add 30 fixed-seed mismatch draws at each corner,
whose nfets carry the kit's binned weak-inversion mismatch term (7.4 mV*um, raised in the decks over
the 3.356 of sign-off's model set; signoff/pending, nfet_weak_inversion_mismatch). doc/datasheet.md
has every row with its corner and source.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| intercept error after calibration, 30 draws | +/-0.5 dB | -0.363 dB | ff_hot, draw 26 | core | met |
| log conformity, 10 nA to 10 uA | +/-1 dB | 0.482 dB | ff_hot | core | met |
| slope change 0 to 70 C | +/-4 % | -0.433 % | ff_hot | core | met |
| calibration done after enable | 200 us | 170 us | every corner | core | met |
| settling, 10 nA to 100 nA | 50 us | 11.9 us | ff_hot | core | met |
| supply current at 10 nA | 12 uA | 8.36 uA | tt | core | met |
| model against transistors at 1 uA | +/-0.3 dB | 0.009 dB | ss_cold | model | met |
| whole channel with its logic, tt and every corner | +/-1 dB | 0.381 dB, 0.482 dB | tt, ff_hot | core | met |
| phase margin of every loop | 45 deg | 50.5 deg | ff_hot | core | met |
| start-up from a supply ramp at 10 nA | 200 us | 107.6 us | tt | core | met |
| logic bench, reset test | 0 | 0, 0 | | RTL, gates, model | met |
| flow: violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 7.64 ns, 0.144 ns | slow, fast | routed logic | met |
| calibration from a supply ramp (own row) | 1 LSB | -13 LSB with en raised with the supply | ff_hot | core | missed, out of reach |
| final trim code of each draw (own row) | 1 to 62 | 63, one draw of 90 | ss_cold, draw 22 | core | missed, pending |

Every other row of the project's own is met but the final trim code, which one draw of 90 (ss_cold
draw 22, intercept -0.20 dB after calibration) puts on code 63 with the binned nfet term
(signoff/pending, three recorded attempts). Met among them are the recovery from the reference
stage's pair-off state, the log devices' headroom (7.8 mV, the input stage's M2 at 10 uA, code 0,
ff_hot) and the trim DAC's rows. With the model, `make yield`, whose draws carry the binned nfet
term too, finds 497 to 499 of 500 draws a corner within +/-0.5 dB after calibration
(runs/yield.txt), and `make sweep` records the full conformity sweep (runs/conformity-sweep.txt).
Over the same 30 draws with the binned nfet term, conformity reads -0.69 to +1.22 dB, seven of 90
draws over +1 dB (`signoff sim ... conformity --samples 30` at each corner, core extracted,
runs/conformity-draws-binned.txt; signoff/pending).
The calibration needs en at least 160 us after vdd reaches 90 %: with en 160 us late it ends on the
settled trim search's code at the three corners and on each of 30 draws at ff_hot; en 60 us after
the supply ends 5 to 17 LSB off at the three corners, and en 100 us more than 1 LSB off on 10 of the
30 draws at ff_hot (`make enable`, runs/enable-delay.txt, core extracted; doc/datasheet.md, Enable
timing). The input stage has no start-up aid:
powered up in light it can stay stuck with its pair off (1.35 uA at 299 us where 671 nA is right,
10 uA at ss_cold, en low; design review E1, core extracted; signoff/pending).
Outside CI, `make crossings` (runs/crossings-20261225T0037Z.txt, core extracted, run before the
start-up detector was drawn) met every binding row it judges at the corners beyond sign-off's. The
core alone (signoff/euplo_core.toml, runs/signoff-euplo_core.txt) passes DRC, LVS and its law row,
and its planted layout slip is caught. doc/design_review.rst lists each design-review finding with
its run, and doc/design-notes.md each design failure met on the way. signoff/pending holds every row
and part not met.

## Use

On a fresh machine with the tools of the project (ngspice with d_cosim, xschem, Icarus, OpenVAF,
Yosys, OpenROAD and its flow scripts, Magic, Netgen, KLayout, Tcl with tcllib, the SKY130 kit
under $PDK_ROOT, and the sign-off command):

    make typ     # the whole channel at 27 C, typical: calibration, transfer and main figures
    make test    # what CI runs: build, the measurement tests, sign-off on every configuration

| target | what it does |
|---|---|
| make core-layout | draws the core (Magic Tcl), runs DRC in Magic and KLayout, LVS in Netgen and the extraction that the benches simulate |
| make corners | every channel bench at the three corners, then conformity and transfer over 30 fixed-seed draws, recorded in runs/ |
| make cal-sim CORNER=ss T=70 | the power-up sequence with the logic in d_cosim: final trim code and residual intercept error |
| make model | fits the Verilog-A model at tt, ss_cold and ff_hot and prints its parameters by corner |
| make sweep | the full conformity sweep on the model, 1 nA to 30 uA, recorded in runs/conformity-sweep.txt |
| make yield | calibration yield over 500 model draws a corner, recorded in runs/yield.txt |
| make flow | the calibration logic through the stock OpenROAD flow, timed at slow and fast |
| make reset | the logic's reset test in Icarus, RTL and gates |
| make crossings | the blocks' shortest benches at corners beyond sign-off's (benches/crossings.toml), recorded in runs/ |
| make enable | the calibration from a supply ramp with en 160, 100 and 60 us after vdd at 90 %, at the three corners and over the 30 draws at ff_hot, recorded in runs/enable-delay.txt |
| make points | the intercept bench read at every 1 dB over its 30 draws at each corner, against the same draws read every 5 dB as the bench reads them, recorded in runs/intercept-points.txt |
| make plots | the datasheet's curves from the last sign-off run |

The sign-off command, `signoff`, is a tool the project needs; it is not part of the project.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the project

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols, drawn in xschem; xschem/gen types out the trim DAC and the bias cell |
| netlist/ | euplo_core.spice and euplo_afe.spice, the SPICE levels above the leaves |
| rtl/ | euplo_cal.sv (the SAR) and its d_cosim wrapper |
| tb/ | the logic's bench around the model (d_cosim), its Icarus reset test |
| model/ | the Verilog-A model, its fit and model bench, the sweep and the yield |
| flow/ | the stock OpenROAD flow script of the logic, its constraints and timing |
| benches/ | ngspice decks, one a bench (the trim search in search.inc, shared by the channel's decks); benches/channel.tcl for the three channel benches that need more than one deck or a loop cut open, and benches/dac_loop.tcl for the DAC's loop; the configurations of the runs outside CI (crossings.toml, points.toml, enable.toml) |
| measure/ | Tcl measurements: law fit, conformity, intercept, settling, start-up, transfer, and the enable-delay table of make enable |
| tests/ | tcltest suites, their inputs (cases/) and the deliberate test bugs (faults/) |
| signoff/ | the locked limits, the configuration and the pending list |
| layout/ | the core's layout script (Magic Tcl), its checks, the finger merge of the extraction and the picture |
| runs/ | text records of sign-off and crossing runs |
| doc/ | datasheet, plots, design notes, review table |
