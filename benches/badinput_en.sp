Euplo bad input: en falls at 100 us, mid-calibration; the logic must return to idle at code 32

.include ../netlist/euplo_afe.spice
.include fixture.inc
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 20u 0 20.1u {vdd} 100u {vdd} 100.1u 0)
.include cosim.inc
ipd ph pd dc 10n

.control
set num_threads=1
option noinit
tran 0.2u 300u
meas tran en_falls_done_v find v(done) at=295u
meas tran en_falls_cal_v find v(cal) at=295u
meas tran en_falls_d5_v find v(d5) at=295u
meas tran en_falls_d4_v find v(d4) at=295u
.endc
.end
