Euplo supply current at 10 nA, comparator off

.include ../netlist/euplo_afe.spice
.include fixture.inc
.include static.inc
vsup vdd 0 {vdd}
ipd ph pd dc 10n

* Code 32 stands for the calibrated code: the trim moves Ib2 by nanoamperes only.
.control
set num_threads=1
tran 0.5u 120u
meas tran isup avg i(vsup) from=100u to=120u
meas tran iout avg i(vadc) from=100u to=120u
let idd_ua = (-isup - iout) * 1e6
print idd_ua
.endc
.end
