Euplo slope drift: trim at 27 C, then the law at 27, 0 and 70 C with the code held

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
option temp = 27
.include search.inc
dc vsw 0 30 1
wrdata t27.dat i(vpdm) i(vadc)
option temp = 0
dc vsw 0 30 1
wrdata t0.dat i(vpdm) i(vadc)
option temp = 70
dc vsw 0 30 1
wrdata t70.dat i(vpdm) i(vadc)
.endc
.end
