Euplo settling: 10 nA to 100 nA step

.include ../netlist/euplo_afe.spice
.include fixture.inc
.include static.inc
vsup vdd 0 {vdd}

* photocurrent step with a 100 ns edge
ipd ph pd pwl(0 10n 20u 10n 20.1u 100n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 220.1u
wrdata settling.dat i(vadc)
.endc
.end
