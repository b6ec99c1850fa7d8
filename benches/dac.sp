euplo_dac: transfer, DNL, half-LSB step, compliance and settling
* Bench sources: 5 nA reference sink through 1 T (a cascoded copy), logic levels through 1 k with 2 ns edges.
vdd vdd 0 {vdd}
iref iref 0 5n
rref iref 0 1t
xdac vdd 0 iref d0 d1 d2 d3 d4 d5 cal out dump euplo_dac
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
* Load: 0 V ammeters, then 0.9 V (static) or the core-like diode on 0.3 V with 0.3 pF (settling)
vout out lo 0
vdump dump ldump 0
vlo lo 0 0.9
vldump ldump 0 0.9
* Settling copy: the same DAC into core-like loads, diode-connected nfet on 0.3 V with 0.3 pF
iref2 iref2 0 5n
rref2 iref2 0 1t
xdac2 vdd 0 iref2 d0 d1 d2 d3 d4 d5 cal out2 dump2 euplo_dac
vout2 out2 lo2 0
vdump2 dump2 ldump2 0
xlo lo2 lo2 l03x 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
clo lo2 0 0.3p
xld ldump2 ldump2 l03 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
cld ldump2 0 0.3p
vl03 l03 0 0.3
vlx l03x l03 0
.options abstol=1e-15 reltol=1e-4 chgtol=1e-18 method=gear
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
let ia = 0
* half-LSB step of cal at code 32
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = hi
op
let const.ia = i(vout)
alter vcal dc = hi
op
let hl = (const.ia - i(vout))*1e12
echo "halflsb_pa = $&hl"
alter vcal dc = 0
* compliance of out from 0.5 to 1.2 V at codes 32 and 63
dc vlo 0.5 1.2 0.05
meas dc ca find i(vout) at=0.5
meas dc cb find i(vout) at=1.2
let sw32 = 100*(cb/ca - 1)
echo "out_swing_pct = $&sw32"
alter vd0 dc = hi
alter vd1 dc = hi
alter vd2 dc = hi
alter vd3 dc = hi
alter vd4 dc = hi
dc vlo 0.5 1.2 0.05
meas dc cc find i(vout) at=0.5
meas dc cd find i(vout) at=1.2
let sw63 = 100*(cd/cc - 1)
echo "out_swing_pct = $&sw63"
* leakage of the off branches into out: code 0, cal 1, out less the fixed part
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
alter vcal dc = hi
op
let leak = (i(vout) - @m.xdac.xm82.msky130_fd_pr__pfet_01v8_lvt[id])*1e12
echo "leak_pa = $&leak"
* 16-LSB step, code 32 to 48 at 20 us, into the core-like load
alter vd5 dc = hi
alter vcal dc = 0
tran 10n 40u 0 20n
let iq = i(vout2)
let il = i(vlx)
meas tran ifin avg iq from=36u to=40u
meas tran lfin avg il from=36u to=40u
let eo = abs(iq - ifin)
let el = abs(il - lfin)
let n = length(time)
let q = 0
let ts = 0
let tl = 0
while q < n
  if time[q] > 20u
    if eo[q] > 15.625p
      let ts = time[q] - 20u
    end
    if el[q] > 15.625p
      let tl = time[q] - 20u
    end
  end
  let q = q + 1
end
let tsu = ts*1e6
let tlu = tl*1e6
echo "settle_us = $&tsu"
echo "settle_load_us = $&tlu"
.endc
.end
