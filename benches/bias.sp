euplo_bias: mirror currents, ratio, compliance and supply current
* Bench sources: bias currents through 1 G, outputs into 0 V ammeters on one swept node.
vdd vdd 0 {vdd}
iib50 0 ib50 50n
rib50 ib50 0 1g
iib3 0 ib3 2u
rib3 ib3 0 1g
xbias vdd 0 ib50 ib3 r50 r5 cal50 dacref vn4 vn4c vp4 euplo_bias
* Load: every output on node lo (0.9 V, swept 0.5 to 1.4 V)
vlo lo 0 0.9
vr50 r50 lo 0
vr5 r5 lo 0
vcal cal50 lo 0
vdref lo dacref 0
* vn4 and vp4 units as the other cells draw them: nMOS unit under its cascode, pMOS unit
xcn1 ncp vn4c ncs 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2 ncs vn4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn4cp lo ncp 0
xcp1 pcp vp4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp4cp pcp lo 0
.control
set num_threads=1
op
let iin50 = 50e-9 - v(ib50)/1e9
let r50 = i(vr50)*1e9
let r5 = i(vr5)*1e9
let ratio = i(vr50)/i(vr5)
let cal = i(vcal)*1e9
let calerr = 100*(i(vcal)/iin50 - 1)
let dref = i(vdref)*1e9
let n4 = i(vn4cp)*1e9
let p4 = i(vp4cp)*1e9
let idd = -i(vdd)*1e6
echo "ib50_in_na = $&iin50"
echo "r50_na = $&r50"
echo "r5_na = $&r5"
echo "ratio = $&ratio"
echo "cal50_na = $&cal"
echo "cal50_err_pct = $&calerr"
echo "dacref_na = $&dref"
echo "vn4_unit_na = $&n4"
echo "vp4_copy_na = $&p4"
echo "idd_ua = $&idd"
echo "v_vn4c = $&v(vn4c)"
echo "v_vp50 = $&v(xbias.vp50)"
echo "v_vp4 = $&v(vp4)"
echo "v_dacref_node = $&v(xbias.nd5)"
* compliance: swing the common load node
dc vlo 0.5 1.4 0.05
let rat = i(vr50)/i(vr5)
meas dc rat05 find rat at=0.5
meas dc rat12 find rat at=1.2
meas dc r50a find i(vr50) at=0.5
meas dc r50b find i(vr50) at=1.2
meas dc cala find i(vcal) at=0.5
meas dc calb find i(vcal) at=1.4
meas dc n4a find i(vn4cp) at=0.5
meas dc n4b find i(vn4cp) at=1.4
let dratio = 100*(rat12/rat05 - 1)
let dr50 = 100*(r50b/r50a - 1)
let dcal = 100*(calb/cala - 1)
let dn4 = 100*(n4b/n4a - 1)
echo "ratio_swing_pct = $&dratio"
echo "r50_swing_pct = $&dr50"
echo "cal50_swing_pct = $&dcal"
echo "vn4_unit_swing_pct = $&dn4"
.endc
.end
