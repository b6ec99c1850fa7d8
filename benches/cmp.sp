euplo_cmp: decision times, offset and supply current of the current comparator, fed through calsw
* The sign-off tool supplies models, temperature, vdd and the cells. Figures:
*   t_fall_us   from the step 200+20 nA -> 200-0.5 nA to cmp falling through vdd/2
*   t_rise_us   from the step 200-20 nA -> 200+0.5 nA to cmp rising through vdd/2
*   offset_na   mean of the trip points of a slow ramp up and down (+/-5 nA in 230 us); hyst_na beside it
*   vtrip_v, vin_dev_mv  input node at the trip, and its largest distance from it at +/-0.5 and +/-20 nA
*   idd_on_ua   comparator supply while deciding; ioff_ua with en = 0; cmp_off_v its output then
* "200 nA" is the reference diode's own current: the bench's 200 nA plus what its 100 Meg carries.
* Timeline: 0-20 us off; 20 us en = cal = 1 at +20 nA; 40 us -0.5 nA; 60 us -20 nA; 80 us +0.5 nA;
* 100 us +20 nA; 120-580 us ramp -5 -> +5 -> -5 nA; 600 us en = cal = 0. Edges take 100 ns.

vdd vdd 0 {vdd}
* the comparator's own supply current
vmeas vdd vddc 0

* Ib4 reference as the bias cell holds it: 200 nA through 100 Meg into a diode W=1 L=16 under a
* cascode diode W=1 L=2
iref vdd vn4c 200n
rref vdd vn4c 100Meg
xrc vn4c vn4c vn4 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xrm vn4 vn4 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.0181 nrs=0.0181

* en (cmp_en) and cal from the logic, through its output resistance
ven en_s 0 pwl(0 0 20u 0 20.1u {vdd} 600u {vdd} 600.1u 0)
ren en_s en 1k
vcal cal_s 0 pwl(0 0 20u 0 20.1u {vdd} 600u {vdd} 600.1u 0)
rcal cal_s cal 1k

* the difference from the reference, in nA (as a voltage)
vdel del 0 pwl(0 20 40u 20 40.1u -0.5 60u -0.5 60.1u -20 80u -20 80.1u 0.5 100u 0.5 100.1u 20
+ 120u 20 120.1u -5 350u 5 580u -5)
* the normalizer's output: the reference diode's current plus the difference; on outn about 100 fF,
* the drain and overlap of its W=200 output device with its wire
bout vdd outn i=200n+(v(vdd)-v(vn4c))/100Meg+v(del)*1n
coutn outn 0 100f
* cal = 1 takes outn to the comparator; cal = 0 to iout, which the ADC holds at 0.9 V
viout iout 0 0.9
vst stage 0 0.8
vrp replica 0 0.8
ipd 0 pd 0
cpd pd 0 2p
ic50 0 cal50 0
xsw vdd 0 cal pd cal50 stage replica outn iout cmpin euplo_calsw

xcmp vddc 0 cmpin vn4 vn4c en cmp euplo_cmp
* the logic's input
ccmp cmp 0 5f

.option abstol=1e-15
.tran 20n 700u

.meas tran t_fall trig v(del) val=9.75 fall=1 targ v(cmp) val={vdd/2} fall=1 td=30u
.meas tran t_rise trig v(del) val=-9.75 rise=1 targ v(cmp) val={vdd/2} rise=1 td=70u
.meas tran t_fall_us param='t_fall*1e6'
.meas tran t_rise_us param='t_rise*1e6'
.meas tran trip_up find v(del) when v(cmp)={vdd/2} rise=1 td=200u
.meas tran trip_dn find v(del) when v(cmp)={vdd/2} fall=1 td=360u
.meas tran offset_na param='(trip_up+trip_dn)/2'
.meas tran hyst_na param='trip_up-trip_dn'
.meas tran vtrip_v find v(cmpin) when v(cmp)={vdd/2} rise=1 td=200u
.meas tran vin_hi max v(cmpin) from=42u to=120u
.meas tran vin_lo min v(cmpin) from=42u to=120u
.meas tran vin_dev_mv param='max(vin_hi-vtrip_v, vtrip_v-vin_lo)*1000'
.meas tran idd_on avg i(vmeas) from=40u to=120u
.meas tran idd_on_ua param='idd_on*1e6'
.meas tran ioff avg i(vmeas) from=650u to=700u
.meas tran ioff_ua param='ioff*1e6'
.meas tran cmp_off_v find v(cmp) at=690u
.end
