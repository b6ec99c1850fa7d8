euplo_dac: transfer and DNL, cell alone (the sampled part of the DAC bench)
* Bench sources: 5 nA reference sink through 1 T (a cascoded copy), logic levels through 1 k with 2 ns edges,
* vn4 from a W=1 L=16 nfet diode on 200 nA as the bias cell makes it. The DAC under test has its own supply
* vdda, so that -i(vdda) is the cell's own current (follower included).
* The draws keep sign-off's nfet mismatch term: the matched units are pfets, and the cell's nfets
* (follower MN, sink MB) set the shared gate line, which moves every unit alike.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
iref iref 0 5n
rref iref 0 1t
ib4 0 vn4 200n
xbn vn4 vn4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac vdda 0 iref d0 d1 d2 d3 d4 d5 cal out dump vn4 euplo_dac
* Logic: code 32, cal 0; d4 steps at 20 us for the settling run
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 pwl(0 0 20u 0 20.002u {vdd})
vd5 d5s 0 {vdd}
vcal cals 0 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rcal cals cal 1k
* Load: 0 V ammeters, then 0.9 V (static, and the AC drive of the output-capacitance run)
vout out lo 0
vdump dump ldump 0
vlo lo 0 dc 0.9 ac 0
vldump ldump 0 0.9
* gmin 1e-15: the default 1e-12 across every junction adds about 1 pA per junction node at 0.9 V,
* 3 pA per branch, which read as -0.2 LSB of DNL at 31 to 32 in the first cut
.options abstol=1e-15 reltol=1e-4 chgtol=1e-18 method=gear gmin=1e-15
.control
set num_threads=1
let hi = @vdd[dc]
let codes = vector(64)
let ib2 = vector(64)
let k = 0
while k < 64
  let c = k
  let b0 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b1 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b2 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b3 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b4 = c - 2*floor(c/2)
  let c = floor(c/2)
  let b5 = c - 2*floor(c/2)
  alter vd0 dc = hi*b0
  alter vd1 dc = hi*b1
  alter vd2 dc = hi*b2
  alter vd3 dc = hi*b3
  alter vd4 dc = hi*b4
  alter vd5 dc = hi*b5
  op
  let const.ib2[k] = i(vout)
  let k = k + 1
end
setplot const
let lsb = (ib2[63] - ib2[0])/63
let dnl = vector(63)
let j = 0
while j < 63
  let dnl[j] = (ib2[j+1] - ib2[j])/lsb - 1
  let j = j + 1
end
let i32 = ib2[32]*1e9
let i0 = ib2[0]*1e9
let i63 = ib2[63]*1e9
let dmax = maximum(dnl)
let dmin = minimum(dnl)
let gainerr = 100*(lsb/62.5e-12 - 1)
let fixerr = 100*(ib2[0]/3e-9 - 1)
echo "ib2_32_na = $&i32"
echo "ib2_0_na = $&i0"
echo "ib2_63_na = $&i63"
echo "dnl_lsb = $&dmax"
echo "dnl_lsb = $&dmin"
echo "gain_err_pct = $&gainerr"
echo "fixed_err_pct = $&fixerr"
.endc
.end
