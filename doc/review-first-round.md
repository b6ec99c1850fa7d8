# Design review table

Each finding of the design review of the plan, the test or run that covers it in this project, and
where it stands. Figures are from the schematic (no layout is drawn yet), from the sign-off run
that `make test` performs (`signoff run signoff/euplo.toml`) unless a line names another run.

| finding | test or run | where it stands |
|---|---|---|
| DR1 log devices leave saturation at hot, low current | `oppoint` bench: Vds - 4 UT of every log device (input stage, reference stage, replica, dump) at Iin = 10 nA, codes 0 and 32, every corner; row `log_vds` (at least 0). `slope_tc` at ff_hot | met at every corner: the least Vds - 4 UT is 0.32 V (ff_hot), 0.55 V (tt), 0.69 V (ss_cold) |
| DR2 moderate-inversion bend at 10 uA | `conformity` prints e(10 uA) (`e10u_db`) at every corner, with the whole channel; the core-alone sweep is not built | partly covered: the bend is inside the conformity row, which is met at every corner; a bench of the core alone is pending |
| DR3 slope line of the conformity budget | `conformity` prints the fitted slope (`slope_nA`); tcltest case `conformity-dr3` (2% slope reads +0.46 dB at 10 uA); `make corners` records conformity over 30 draws | tcltest case passes; slope spread over corners 194 to 209 nA/decade, an open item (docs/design-notes.md) |
| DR4 intercept blind to slope | `intercept.err_db` is the zero crossing of the least-squares fit; tcltest case `intercept-dr4` (1.05 S0 through 50 nA, 200 nA reads +0.48 dB, residual 0) | done |
| DR5 intercept budget | `intercept` prints the residual in LSB (`residual_lsb`); the `bias` bench prints the cal source against the delivered 50 nA (`cal50_err_pct`) and the Ib4 copy against the delivered 200 nA (`ib4_copy_err_pct`) | run at every corner: residual 0.29 LSB at tt, cal source -0.03 to +0.001 %, Ib4 copy +0.03 % (nominal); the intercept row over 30 draws is missed (2.25 dB) and pending |
| DR6 Ib2 node settling against matching | `cal` bench: the logic's final code against the DC search's (`code_err_lsb`, row `cal_code`, within 1 LSB), with the correct code moved to 18 and 47 by a known current into the Ib2 node (`at = {skew = [0, 15, -15]}`); `stability` prints every level-shift loop's margin at 10 nA and 10 uA | run at every corner; the per-decision settling print of the Ib2 node is not built |
| DR7 photodiode dump and output after done | `transfer` prints `recover_us` (done to within 1 dB at 10 nA) at every corner; `calsim` prints V(iin) before en and after done | run; V(iin) moves by less than 1 mV across calibration at tt and ss_cold |
| DR8 enable at power-up | `calsim`: the logic from a supply ramp, en raised with the supply and 100 us later; row `calsim_enable` (stretch, ss_cold) | listed miss: at tt the codes are 63 and 48 where the settled supply gives 32 (DAC reference start-up, docs/design-notes.md); at ss_cold and ff_hot ngspice stops on the ramp, so the row is pending |
| DR9 start-up from 10 nA on 2 pF | `startup` bench: supply ramp, en low, 10 nA, at every corner | met at tt (180 us) and ff_hot (133 us); at ss_cold ngspice stops on the supply ramp (an earlier run, before the port wire loads of the bias cell and DAC, read 216 us against 200 us), pending; the bench first found a zero-current state of the stage loop, fixed by the start-up sinks |
| Second review, case 1: no row checks the code that the logic reaches | row `cal_code` as for DR6 | fixed: the bench compares the logic's code with the DC search's at every corner, with correct codes 18 and 47 besides 32 |

## Bad input at the typical corner

Each was run once at tt on the schematic with `signoff sim signoff/euplo.toml badinput --corner tt`
(benches/channel.tcl, mode badinput).

| input | outcome |
|---|---|
| dark input, 0 A | output 0.015 nA; V(iin) falls to 0.19 V, so the node must recharge from there when light returns |
| 10 uA | output 668 nA (law 660 nA); V(iin) 1.18 V |
| 100 uA of overload | output 892 nA, above the 660 nA range, nothing latches; V(iin) 1.41 V |
| en falling mid-calibration (at 100 us) | the logic returns to idle: code 32, cal low, done low |
| clock stopped mid-calibration (after five edges) | done stays low; cal stays high with the code at 48 partly decided, so the output stays routed to the comparator until the clock returns or en falls. Listed miss: the channel gives no output while the clock is stopped |
