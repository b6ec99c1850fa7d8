* Euplo bench fixture

* bias currents through 1 G of source impedance; each source runs from vdd and, as a transistor
* source would, gives out within about 100 mV of it, so no pin is pushed above the supply at power-up
bib50 vdd ib50 i = 50n * (1 - exp(-max(v(vdd) - v(ib50), 0) / 25m))
rb50 vdd ib50 1g
bib3 vdd ib3 i = 2u * (1 - exp(-max(v(vdd) - v(ib3), 0) / 25m))
rb3 vdd ib3 1g
bib4 vdd ib4 i = 200n * (1 - exp(-max(v(vdd) - v(ib4), 0) / 25m))
rb4 vdd ib4 1g

* photodiode: 2 pF, fed from its own bias so that vdd carries no signal current; the bench's
* own source drives node pd, and vpdm reads the photocurrent
vph ph 0 {vdd}
cpd iin 0 2p
vpdm pd iin 0

* ADC input: held at 0.9 V through 10 k, with 1 pF
vadc adc 0 0.9
radc iout adc 10k
cadc iout 0 1p

* comparator output load: one logic input
ccmp cmp 0 5f

* channel
xdut vdd 0 iin iout ib50 ib3 ib4 d0 d1 d2 d3 d4 d5 cal cmp_en cmp euplo_afe
