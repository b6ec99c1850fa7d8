Euplo start-up from a supply ramp at 10 nA, en low
* The supply's DC value gives the operating point that the output must reach; the transient
* ramps it from 0 to vdd in 10 us. With en low the logic idles at code 32, cal and cmp_en low.

.include ../netlist/euplo_afe.spice
.include fixture.inc
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ipd ph pd dc 10n

* idle logic outputs through 1 k, from the supply that feeds them
rd5 vdd d5 1k
rd4 0 d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k
rcal 0 cal 1k
rcen 0 cmp_en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
op
let final = i(vadc)
let final_na = final * 1e9
echo "final_na = $&final_na"
echo "$&final" > final.txt
option method=gear
option klu
tran 0.2u 300u
wrdata startup.dat i(vadc)
.endc
.end
