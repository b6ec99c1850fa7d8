euplo_bias: mirror currents, ratio, compliance, supply current, loop response and power-up settling
* Bench sources: bias currents through 1 G, outputs into 0 V ammeters on one swept node.
vdd vdd 0 {vdd}
iib50 0 ib50 dc 50n ac 1
rib50 ib50 0 1g
iib3 0 ib3 2u
rib3 ib3 0 1g
xbias vdd 0 ib50 ib3 r50 r5 cal50 dacref vn4 vn4c vp4 euplo_bias
* Load: every output on node lo (0.9 V, swept 0.3 to 1.2 V)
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

* Power-up: cell xr on a supply that ramps 0 to vdd in 10 us, cell xf on the settled supply gives the
* final values. Bias currents come as in the channel's fixture: from the supply through 1 G, giving out
* within about 100 mV of it; the outputs sit at 0.9 V scaled with the supply.
vddr vddr 0 pwl(0 0 10u {vdd})
vddf vddf 0 {vdd}
bib50r vddr ib50r i = 50n * (1 - exp(-max(v(vddr) - v(ib50r), 0) / 25m))
rb50r vddr ib50r 1g
bib3r vddr ib3r i = 2u * (1 - exp(-max(v(vddr) - v(ib3r), 0) / 25m))
rb3r vddr ib3r 1g
bib50f vddf ib50f i = 50n * (1 - exp(-max(v(vddf) - v(ib50f), 0) / 25m))
rb50f vddf ib50f 1g
bib3f vddf ib3f i = 2u * (1 - exp(-max(v(vddf) - v(ib3f), 0) / 25m))
rb3f vddf ib3f 1g
xr vddr 0 ib50r ib3r r50r r5r cal50r dacrefr vn4r vn4cr vp4r euplo_bias
xf vddf 0 ib50f ib3f r50f r5f cal50f dacreff vn4f vn4cf vp4f euplo_bias
blor lor 0 v = 0.9 * v(vddr) / {vdd}
vlof lof 0 0.9
vr50r r50r lor 0
vr5r r5r lor 0
vcalr cal50r lor 0
vdrefr lor dacrefr 0
vr50f r50f lof 0
vr5f r5f lof 0
vcalf cal50f lof 0
vdreff lof dacreff 0
xcn1r ncpr vn4cr ncsr 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2r ncsr vn4r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn4cpr lor ncpr 0
xcp1r pcpr vp4r vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp4cpr pcpr lor 0
xcn1f ncpf vn4cf ncsf 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2f ncsf vn4f 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn4cpf lof ncpf 0
xcp1f pcpf vp4f vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp4cpf pcpf lof 0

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
echo "v_ib50 = $&v(ib50)"
echo "v_g50 = $&v(xbias.g50)"
echo "v_vn4c = $&v(vn4c)"
echo "v_vp50 = $&v(xbias.vp50)"
echo "v_vp4 = $&v(vp4)"
echo "v_dacref_node = $&v(xbias.nd5)"
* start-up paths once off: the kick switches' drain currents and the kick nodes
let leak_vp50 = @m.xbias.xmk1.msky130_fd_pr__nfet_01v8[id]*1e12
let leak_nd5 = -@m.xbias.xmk3.msky130_fd_pr__nfet_01v8[id]*1e12
echo "kick_vp50_leak_pa = $&leak_vp50"
echo "kick_nd5_leak_pa = $&leak_nd5"
echo "v_kick_vp50_gate = $&v(xbias.kp)"
echo "v_kick_nd5_gate = $&v(xbias.kn)"
* settled cell of the power-up pair against the cell above
let calerr_f = 100*(i(vcalf)/(50e-9 + (v(vddf) - v(ib50f))/1e9) - 1)
echo "cal50_err_fixture_pct = $&calerr_f"

* ib50 loop: pin current to r50, peaking and bandwidth of the buffered reference
ac dec 40 100 100meg
let h = mag(i(vr50))/10
let hdc = h[0]
meas ac hpk max h
let peak_db = 20*log10(hpk/hdc)
meas ac f3 when h=0.7071
let bw_khz = f3/1e3
echo "ib50_peak_db = $&peak_db"
echo "ib50_bw_khz = $&bw_khz"

* compliance: swing the common load node over the outputs' range, 0.3 to 1.2 V
dc vlo 0.3 1.2 0.05
let rat = i(vr50)/i(vr5)
meas dc rat03 find rat at=0.3
meas dc rat12 find rat at=1.2
meas dc r50a find i(vr50) at=0.3
meas dc r50b find i(vr50) at=1.2
meas dc r5a find i(vr5) at=0.3
meas dc r5b find i(vr5) at=1.2
meas dc cala find i(vcal) at=0.3
meas dc calb find i(vcal) at=1.2
meas dc n4a find i(vn4cp) at=0.3
meas dc n4b find i(vn4cp) at=1.2
let dratio = 100*(rat12/rat03 - 1)
let dr50 = 100*(r50b/r50a - 1)
let dr5 = 100*(r5b/r5a - 1)
let dcal = 100*(calb/cala - 1)
let dn4 = 100*(n4b/n4a - 1)
echo "ratio_swing_pct = $&dratio"
echo "r50_swing_pct = $&dr50"
echo "r5_swing_pct = $&dr5"
echo "cal50_swing_pct = $&dcal"
echo "vn4_unit_swing_pct = $&dn4"

* power-up: time from vddr reaching 90 % to the last entry into 0.1 % of the settled cell's value
option method=gear
tran 0.1u 200u
let v90 = 0.9*v(vddf)
meas tran t90 when v(vddr)=v90 rise=1
let e_r50 = abs(i(vr50r)/i(vr50f) - 1)
let e_r5 = abs(i(vr5r)/i(vr5f) - 1)
let e_cal50 = abs(i(vcalr)/i(vcalf) - 1)
let e_dacref = abs(i(vdrefr)/i(vdreff) - 1)
let e_vn4 = abs(i(vn4cpr)/i(vn4cpf) - 1)
let e_vp4 = abs(i(vp4cpr)/i(vp4cpf) - 1)
meas tran t_r50 when e_r50=1e-3 fall=last
meas tran t_r5 when e_r5=1e-3 fall=last
meas tran t_cal50 when e_cal50=1e-3 fall=last
meas tran t_dacref when e_dacref=1e-3 fall=last
meas tran t_vn4 when e_vn4=1e-3 fall=last
meas tran t_vp4 when e_vp4=1e-3 fall=last
let s_r50 = (t_r50 - t90)*1e6
let s_r5 = (t_r5 - t90)*1e6
let s_cal50 = (t_cal50 - t90)*1e6
let s_dacref = (t_dacref - t90)*1e6
let s_vn4 = (t_vn4 - t90)*1e6
let s_vp4 = (t_vp4 - t90)*1e6
echo "settle_r50_us = $&s_r50"
echo "settle_r5_us = $&s_r5"
echo "settle_cal50_us = $&s_cal50"
echo "settle_dacref_us = $&s_dacref"
echo "settle_vn4_us = $&s_vn4"
echo "settle_vp4_us = $&s_vp4"
* the ramped cell at the end against the settled one
let end_err = 100*(i(vcalr)[length(time)-1]/i(vcalf)[length(time)-1] - 1)
echo "ramp_end_cal50_err_pct = $&end_err"
.endc
.end
