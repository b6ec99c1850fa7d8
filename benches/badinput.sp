Euplo bad input, DC at code 32: dark input, 10 uA and 100 uA of overload

.include ../netlist/euplo_afe.spice
.include fixture.inc
.include static.inc
vsup vdd 0 {vdd}
ipd ph pd dc 0

.control
set num_threads=1
option noinit
op
let iout_na = i(vadc) * 1e9
echo "iout_dark_na = $&iout_na"
echo "viin_dark_v = $&v(iin)"
alter ipd dc = 10u
op
let iout_na = i(vadc) * 1e9
echo "iout_over10u_na = $&iout_na"
echo "viin_over10u_v = $&v(iin)"
alter ipd dc = 100u
op
let iout_na = i(vadc) * 1e9
echo "iout_over100u_na = $&iout_na"
echo "viin_over100u_v = $&v(iin)"
.endc
.end
