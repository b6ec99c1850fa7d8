Euplo core alone: IS1/IS2 against ln(Iin/Ib2)/ln(10), DC
* The loop's devices are held as mirrors: s at vss and their drains at 0.3 V, so NC carries 2*IS1 and
* ND 2*IS2 (three units each, like each stage's M5). The bench's currents feed the stages' inputs.
vdd vdd 0 {vdd}
xcore vdd 0 in ib2 dump replica r50 r5 nc nd ne s vn vn euplo_core
* photocurrent 10 nA * 10^(v(sw)/10), Ib2 = 5 nA, the reference stage's 500 nA and 50 nA
vsw sw 0 0
bin 0 in i = 1e-8 * pow(10, v(sw) / 10)
cin in 0 2p
iib2 0 ib2 5n
ir50 0 r50 500n
ir5 0 r5 50n
* the replica takes the idle cal source, the dump nothing
irep 0 replica 50n
idump 0 dump 1n
* vn: one W=1 L=16 diode at 200 nA, as the bias cell's units
ivn 0 vn 200n
xvn vn vn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the loop's drains at 0.3 V, its common source at vss
vnc nc 0 0.3
vnd nd 0 0.3
vne ne 0 0.3
vs s 0 0
.control
set num_threads=1
dc vsw 0 30 1
let iin = 1e-8 * exp(ln(10) * v(sw) / 10)
let x = log10(iin / 5e-9)
let y = i(vnc) / i(vnd)
let n = length(x)
let mx = mean(x)
let my = mean(y)
let sxy = mean((x - mx) * (y - my))
let sxx = mean((x - mx) * (x - mx))
let slope = sxy / sxx
let e = 10 * (y - my - slope * (x - mx))
let slope_pct = 100 * (slope - 1)
let emax = maximum(e)
let emin = minimum(e)
let e10u = e[n - 1]
let offset_db = 10 * (my - slope * mx) / slope
echo "slope_pct = $&slope_pct"
echo "law_err_db = $&emax"
echo "law_err_db = $&emin"
echo "e10u_db = $&e10u"
echo "offset_db = $&offset_db"
.endc
.end
