euplo_dac: code 32 after a supply ramp, 0 to vdd in 10 us
* The DAC at code 32 on its own supply, 0 to vdd in 10 us (its DC value is the settled supply),
* its bias lines built from it as the bias cell builds them: vn4 from an nfet diode on 200 nA, and the
* 5 nA sink a copy of a 5 nA nfet diode (2 x W=1 L=16) under a W=1 L=2 cascode on a vn4c-like diode stack
vdd3 vdd3 0 dc {vdd} pwl(0 0 10u {vdd})
ir3 vdd3 nd3 5n
xnd3a nd3 nd3 nd3a 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3b nd3a nd3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc3 iref3 vnc3 ndc3 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc3a ndc3 nd3 ndc3a 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc3b ndc3a nd3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
ic3 vdd3 vnc3 200n
xc3a vnc3 vnc3 vc3a 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc3b vc3a vnc3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
ib43 0 vn43 200n
xbn3 vn43 vn43 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac3 vdd3 0 iref3 0 0 0 0 0 vdd3 0 out3 dump3 vn43 euplo_dac
vout3 out3 0 0.9
vdump3 dump3 0 0.9
* gmin 1e-15: the default 1e-12 across every junction adds about 1 pA per junction node at 0.9 V,
* 3 pA per branch, which read as -0.2 LSB of DNL at 31 to 32 in the first cut
.options abstol=1e-15 reltol=1e-4 chgtol=1e-18 method=gear gmin=1e-15
.control
set num_threads=1
* settled output at code 32 on the settled supply (the DC value of vdd3), kept in the const plot
let ramp_ref = 0
op
let const.ramp_ref = i(vout3)
* supply ramp: last time the code-32 output is more than 1/4 LSB from its settled (DC)
* value, counted from vdd reaching 90 % (9 us); and its output 60 us after that (69 us). The
* figure is resolved to the time step: at 0.2 us it read 0.13 us either side of its value at 0.05 us
tran 0.02u 200u 0 0.05u
let io = i(vout3)
let er = abs(io - const.ramp_ref)
let n = length(time)
let q = 0
let tr = 0
while q < n
  if er[q] > 15.625p
    let tr = time[q]
  end
  let q = q + 1
end
let tru = (tr - 9u)*1e6
echo "ramp_settle_us = $&tru"
meas tran i69 find io at=69u
let i60 = i69*1e9
let e60 = (i69 - const.ramp_ref)/62.5e-12
echo "ramp_i60_na = $&i60"
echo "ramp_err60_lsb = $&e60"
.endc
.end
