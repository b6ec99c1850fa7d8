Euplo intercept: law at code 32, trim search, law at the trimmed code, gain-path groups
* DC throughout, as the intercept is defined. Each law sweep is read every STEP dB from 10 nA to
* 10 uA; measure/intercept.tcl fills the 1 dB grid by a cubic spline through those points before
* the fit (doc/design-notes.md, section CI time, has the points' agreement with the full sweep).

* Draw nfet mismatch with the kit's binned weak-inversion term: sign-off's model set gives
* nfet_01v8 one vth0 term of 3.356 mV*um, the binned cards about 7.4 in weak inversion (signoff/pending,
* nfet_weak_inversion_mismatch). No effect without mismatch.
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8=7.4e-3

.include ../netlist/euplo_afe.spice
.include fixture.inc
.include static.inc
vsup vdd 0 {vdd}

* photodiode: 10 nA * 10^(v(sw)/10)
vsw sw 0 0
bpd ph pd i = 1e-8 * pow(10, v(sw) / 10)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
set step = 5
let hi = @vsup[dc]
set hi = "$&hi"
* the gain-path readings at 50 nA, kept in the constant plot across the analyses
let iout50 = 0
let nc50 = 0
let nd50 = 0
let ne50 = 0
let r5 = 0
let r50 = 0
let cal50 = 0
let ib50 = 0

* law before calibration, code 32
dc vsw 0 30 $step
wrdata precal.dat i(vpdm) i(vadc)

* trim search, leaving the trimmed code on the sources
.include search.inc
echo "$code" > code.txt

* law at the trimmed code
dc vsw 0 30 $step
wrdata final.dat i(vpdm) i(vadc)

* gain path's groups at 50 nA and at 10 uA, comparator on so that its copy NE conducts; the
* currents are those of the devices that carry them: the bias cell's output cascodes MO50, MO5 and
* MOCAL, the loop's cascodes NCC and NDC in euplo_norm, the comparator's copy switch MSC
alter vcen dc = $hi
alter vsw dc = 6.9897
op
let const.iout50 = i(vadc)
let const.nc50 = @m.xdut.xnorm.xncc.msky130_fd_pr__nfet_01v8[id]
let const.nd50 = @m.xdut.xnorm.xndc.msky130_fd_pr__nfet_01v8[id]
let const.ne50 = @m.xdut.xcmp.xmsc.msky130_fd_pr__nfet_01v8[id]
let const.r5 = @m.xdut.xbias.xmo5.msky130_fd_pr__pfet_01v8[id]
let const.r50 = @m.xdut.xbias.xmo50.msky130_fd_pr__pfet_01v8[id]
let const.cal50 = @m.xdut.xbias.xmocal.msky130_fd_pr__pfet_01v8[id]
let const.ib50 = 50e-9 + (v(vdd) - v(ib50)) / 1e9
alter vsw dc = 30
op
let nc10u = @m.xdut.xnorm.xncc.msky130_fd_pr__nfet_01v8[id]
let out_ratio_pct = 100 * (const.iout50 / const.nc50 - 1)
let copy_ratio_pct = 100 * (const.ne50 / const.nd50 - 1)
let n_ratio_pct = 100 * (const.r50 / const.r5 / 10 - 1)
let cal_ratio_pct = 100 * (const.cal50 / const.ib50 - 1)
* the core's gain: NC from 50 nA to 10 uA against ND, over ln(200)/ln(10)
let core_gain_pct = 100 * ((nc10u - const.nc50) / const.nd50 / (ln(200) / ln(10)) - 1)
echo "out_ratio_pct = $&out_ratio_pct"
echo "copy_ratio_pct = $&copy_ratio_pct"
echo "n_ratio_pct = $&n_ratio_pct"
echo "cal_ratio_pct = $&cal_ratio_pct"
echo "core_gain_pct = $&core_gain_pct"
.endc
.end
