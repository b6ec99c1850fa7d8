* euplo_afe: the analog top of the Euplo channel

* The leaf cells come from their schematics (build/xschem); this level only wires them.
.subckt euplo_afe vdd vss iin iout ib50 ib3 ib4 d0 d1 d2 d3 d4 d5 cal cmp_en cmp

* bias mirrors from the bench's 50 nA and 2 uA
xbias vdd vss ib50 ib3 r50 r5 cal50 dacref vn4 vn4c vp4 euplo_bias

* input switches: photodiode or cal source into the stage
xsw vdd vss cal iin cal50 stage replica outn iout cmpin euplo_calsw

* log stages, the normalizing loop's devices, replica and dump; the loop's cascodes take vn4, about 0.7 V,
* so that NC, ND, NE and both M5s sit near 0.3 V of drain and the output mirror keeps its room at ss_cold
xcore vdd vss stage ib2 dump replica r50 r5 nc nd ne s vn4 vn4 euplo_core

* trim DAC for the input stage's Ib2
xdac vdd vss dacref d0 d1 d2 d3 d4 d5 cal ib2 dump vn4 euplo_dac

* normalizing loop's feedback and output mirror; the bench's Ib4 flows into ND
xnorm vdd vss nc nd s ib4 vn4 outn euplo_norm

* comparator against NE, the core's copy of Ib4
xcmp vdd vss cmpin ne vn4 cmp_en cmp euplo_cmp
.ends
