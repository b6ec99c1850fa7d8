* euplo_afe: the analog top of the Euplo channel

* The leaf cells come from their schematics (build/xschem); this level only wires them.
.subckt euplo_afe vdd vss iin iout ib50 ib3 ib4 d0 d1 d2 d3 d4 d5 cal cmp_en cmp

* bias mirrors from the bench's currents
xbias vdd vss ib50 ib4 r50 r5 cal50 dacref vn4 vn4c vp4 euplo_bias

* input switches: photodiode or cal source into the stage
xsw vdd vss cal iin cal50 stage replica outn iout cmpin euplo_calsw

* log stages, replica and dump
xcore vdd vss stage ib2 dump replica r50 r5 is1 is2 vn4 vp4 euplo_core

* trim DAC for the input stage's Ib2
xdac vdd vss dacref d0 d1 d2 d3 d4 d5 cal ib2 dump euplo_dac

* normalizing loop
xnorm vdd vss is1 is2 ib3 vn4 vn4c outn euplo_norm

* comparator against the Ib4 copy
xcmp vdd vss cmpin vn4 vn4c cmp_en cmp euplo_cmp
.ends
