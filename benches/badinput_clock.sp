Euplo bad input: the clock stops after five edges, mid-calibration

.include ../netlist/euplo_afe.spice
.include fixture.inc
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 20u 0 20.1u {vdd})
.include cosim.inc
ipd ph pd dc 10n

.control
set num_threads=1
option noinit
let hi = @vsup[dc]
alter @vclk[pulse] = [ 0 $&hi 10u 100n 100n 9.9u 20u 5 ]
tran 0.2u 300u
meas tran clock_stops_done_v find v(done) at=295u
meas tran clock_stops_cal_v find v(cal) at=295u
meas tran clock_stops_d5_v find v(d5) at=295u
meas tran clock_stops_d4_v find v(d4) at=295u
.endc
.end
