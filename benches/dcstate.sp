Euplo DC state at 10 nA, code 32: default operating point, source stepping, and from pair-off
* The reference stage has a second DC state with its pair off (design review G9): the transient
* starts there, with B and A held low and g5ref high, and must return to the default operating point.

.include ../netlist/euplo_afe.spice
.include fixture.inc
.include static.inc
vsup vdd 0 {vdd}
ipd ph pd dc 10n
.ic v(xdut.xcore.xref.b)=0.02 v(xdut.xcore.xref.a)=0.25 v(xdut.xcore.g5ref)=0.41

.control
set num_threads=1
option noinit
let out_default = 0

* ngspice's default operating point: gmin stepping
op
let const.out_default = i(vadc)
let out_na = out_default * 1e9
let vb = v(xdut.xcore.xref.b)
echo "out_default_na = $&out_na"
echo "b_default_v = $&vb"

* from the pair-off state
option method=gear
option klu
tran 0.2u 400u
meas tran out find i(vadc) at=400u
meas tran vb find v(xdut.xcore.xref.b) at=400u
meas tran b50 find v(xdut.xcore.xref.b) at=50u
let out_na = out * 1e9
let err = (out - out_default) / 20e-9
echo "out_from_off_na = $&out_na"
echo "off_err_db = $&err"
echo "b_from_off_v = $&vb"
echo "b_from_off_50us_v = $&b50"

* source stepping alone
option gminsteps=0
option noopiter
option method=trap
op
let out_na = i(vadc) * 1e9
let vb = v(xdut.xcore.xref.b)
echo "out_source_na = $&out_na"
echo "b_source_v = $&vb"
.endc
.end
