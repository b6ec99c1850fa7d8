Euplo conformity: trim search, then the law at the trimmed code, 10 nA to 10 uA at 1 dB

* Draw nfet mismatch with the kit's binned weak-inversion term (signoff/pending,
* nfet_weak_inversion_mismatch), for the draws that make corners records. No effect without mismatch.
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
let hi = @vsup[dc]
set hi = "$&hi"
.include search.inc
dc vsw 0 30 1
wrdata final.dat i(vpdm) i(vadc)
.endc
.end
