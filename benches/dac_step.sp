euplo_dac: 16-LSB step, code 32 to 48, into a core-like load
* Bench sources: 5 nA reference sink through 1 T (a cascoded copy), logic levels through 1 k with 2 ns edges,
* vn4 from a W=1 L=16 nfet diode on 200 nA as the bias cell makes it.
vdd vdd 0 {vdd}
ib4 0 vn4 200n
xbn vn4 vn4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Logic: code 32, cal 0; d4 steps at 20 us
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
* Load: core-like, a diode-connected nfet on 0.3 V with 0.3 pF on out and on dump, each behind a 0 V ammeter
iref2 iref2 0 5n
rref2 iref2 0 1t
xdac2 vdd 0 iref2 d0 d1 d2 d3 d4 d5 cal out2 dump2 vn4 euplo_dac
vout2 out2 lo2 0
vdump2 dump2 ldump2 0
xlo lo2 lo2 l03x 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
clo lo2 0 0.3p
xld ldump2 ldump2 l03 0 sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
cld ldump2 0 0.3p
vl03 l03 0 0.3
vlx l03x l03 0
* gmin 1e-15: the default 1e-12 across every junction adds about 1 pA per junction node at 0.9 V,
* 3 pA per branch, which read as -0.2 LSB of DNL at 31 to 32 in the first cut
.options abstol=1e-15 reltol=1e-4 chgtol=1e-18 method=gear gmin=1e-15
.control
set num_threads=1
* 16-LSB step, code 32 to 48 at 20 us, into the core-like load
tran 10n 40u 0 50n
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
