Euplo transfer: the logic calibrates at 10 nA, then the input steps through the range
* en rises at 20 us; each level is read just before the next step (measure/transfer.tcl)

* Draw nfet mismatch with the kit's binned weak-inversion term (signoff/pending,
* nfet_weak_inversion_mismatch), for the draws that make corners runs. No effect without mismatch.
.param sw_mm_vth0_sky130_fd_pr__nfet_01v8=7.4e-3

.include ../netlist/euplo_afe.spice
.include fixture.inc
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 20u 0 20.1u {vdd})
.include cosim.inc
ipd ph pd pwl(0 10n 300u 10n 300.1u 100n 400u 100n 400.1u 1u 500u 1u 500.1u 10u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 0.2u 600u
let done_level = v(done) / v(vdd)
meas tran tdone when done_level=0.5 rise=1
let done_us = (tdone - 20e-6) * 1e6
echo "done_us = $&done_us"
echo "$&tdone" > tdone.txt
wrdata transfer.dat i(vadc)
.endc
.end
