euplo_calsw: on drop at 10 uA and off leakage of the calibration transmission gates
* The sign-off tool supplies models, temperature, vdd and the cell. Figures:
*   drop_mv      on drop at 10 uA, node swept 0.5 to 1.5 V: pd -> stage (cal = 0), pd -> replica (cal = 1)
*   drop_out_mv  on drop at 660 nA, outn -> iout (cal = 0), outn -> cmpin (cal = 1)
*   leak_pa      current into stage with no signal, 1 V across the off gate, both polarities, cal = 0 and 1
*   leak_rep_pa  the same into replica
*   leak_out_pa  current into the output side (iout for cal = 0, cmpin for cal = 1) with no signal
* Timeline: A 0-100 us cal = 0 with signal; B 100-200 us cal = 0 without; C 200-300 us cal = 1 with
* signal; D 300-400 us cal = 1 without. Every edge takes 100 ns.

vdd vdd 0 {vdd}
* cal from the logic, through its output resistance
vcal cal_s 0 pwl(0 0 200u 0 200.1u {vdd})
rcal cal_s cal 1k

* photodiode: 10 uA with its 2 pF, off during B and D
ipd 0 pd pwl(0 10u 100u 10u 100.1u 0 200u 0 200.1u 10u 300u 10u 300.1u 0)
cpd pd 0 2p
* the 50 nA cal source (cascoded, so a current source), off during B and D
ic50 0 cal50 pwl(0 50n 100u 50n 100.1u 0 200u 0 200.1u 50n 300u 50n 300.1u 0)
* the normalizer's output: 660 nA, off during B and D; its cascoded drain about 10 fF
iout_n vdd outn pwl(0 660n 100u 660n 100.1u 0 200u 0 200.1u 660n 300u 660n 300.1u 0)
coutn outn 0 10f

* the log devices behind stage and replica, as held voltages
* A: stage swept 0.5 to 1.5 V; B: stage 0.5 V, replica 1.5 V, then the other way round
* C: replica swept 0.5 to 1.5 V; D: as B
vst stage 0 pwl(0 0.5 10u 0.5 90u 1.5 100u 1.0 105u 0.5 150u 0.5 155u 1.5 200u 1.5 205u 1.0
+ 300u 1.0 305u 0.5 350u 0.5 355u 1.5 400u 1.5)
vrp replica 0 pwl(0 1.0 100u 1.0 105u 1.5 150u 1.5 155u 0.5 200u 0.5 205u 0.5 210u 0.5 290u 1.5
+ 300u 1.0 305u 1.5 350u 1.5 355u 0.5 400u 0.5)
* the ADC holds iout at 0.9 V; the comparator's input sits at vss while it is off, near 1.05 V while on
viout iout 0 0.9
vcmpin cmpin 0 pwl(0 0 200u 0 200.1u 1.05)

xsw vdd 0 cal pd cal50 stage replica outn iout cmpin euplo_calsw

.option abstol=1e-15 reltol=1e-5
.tran 20n 400u

* A and C: drops
.meas tran drop_a max par('(v(pd)-v(stage))*1000') from=10u to=90u
.meas tran drop_c max par('(v(pd)-v(replica))*1000') from=210u to=290u
.meas tran drop_mv param='drop_a'
.meas tran drop_mv param='drop_c'
.meas tran dout_a max par('(v(outn)-v(iout))*1000') from=10u to=90u
.meas tran dout_c max par('(v(outn)-v(cmpin))*1000') from=210u to=290u
.meas tran drop_out_mv param='dout_a'
.meas tran drop_out_mv param='dout_c'
* B and D: leakage with no signal, 1 V across each off gate, both polarities
.meas tran lst_b1 avg i(vst) from=140u to=150u
.meas tran lst_b2 avg i(vst) from=190u to=200u
.meas tran lst_d1 avg i(vst) from=340u to=350u
.meas tran lst_d2 avg i(vst) from=390u to=400u
.meas tran leak_pa param='lst_b1*1e12'
.meas tran leak_pa param='lst_b2*1e12'
.meas tran leak_pa param='lst_d1*1e12'
.meas tran leak_pa param='lst_d2*1e12'
.meas tran lrp_b1 avg i(vrp) from=140u to=150u
.meas tran lrp_b2 avg i(vrp) from=190u to=200u
.meas tran lrp_d1 avg i(vrp) from=340u to=350u
.meas tran lrp_d2 avg i(vrp) from=390u to=400u
.meas tran leak_rep_pa param='lrp_b1*1e12'
.meas tran leak_rep_pa param='lrp_b2*1e12'
.meas tran leak_rep_pa param='lrp_d1*1e12'
.meas tran leak_rep_pa param='lrp_d2*1e12'
.meas tran lout_b avg i(viout) from=190u to=200u
.meas tran lout_d avg i(vcmpin) from=390u to=400u
.meas tran leak_out_pa param='lout_b*1e12'
.meas tran leak_out_pa param='lout_d*1e12'
.end
