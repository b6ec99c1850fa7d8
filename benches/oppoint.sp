Euplo log devices' drain voltage: Vds - 4 UT at 10 nA, Vsd of the floating pairs - 4 UT at 10 uA
* Every log device's drain is the node it carries (its source on vss): the stage input, the Ib2
* node, the reference stage's r50 and r5, the replica and the dump, at 10 nA and codes 0 and 32
* (design review DR1). The floating pairs M1 and M2 of both stages at 10 uA, codes 0 and 63.

.include ../netlist/euplo_afe.spice
.include fixture.inc
.include static.inc
vsup vdd 0 {vdd}
ipd ph pd dc 10n

* the circuit's temperature as a voltage, for UT
btemp temp 0 v = temper

.control
set num_threads=1
option noinit
let hi = @vsup[dc]
set hi = "$&hi"
let four_ut = 0

* 10 nA, code 0
alter vd5 dc = 0
op
let const.four_ut = 4 * 1.380649e-23 * (v(temp) + 273.15) / 1.602176634e-19
echo "code 0, 10 nA: stage, ib2, r50, r5, replica, dump"
let m = v(xdut.stage) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.ib2) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.r50) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.r5) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.replica) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.dump) - four_ut
echo "vds_margin_v = $&m"

* 10 nA, code 32
alter vd5 dc = $hi
op
echo "code 32, 10 nA: stage, ib2, r50, r5, replica, dump"
let m = v(xdut.stage) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.ib2) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.r50) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.r5) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.replica) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.dump) - four_ut
echo "vds_margin_v = $&m"

* 10 uA, code 0
alter ipd dc = 10u
alter vd5 dc = 0
op
echo "code 0, 10 uA: input stage M1, M2, reference stage M1, M2"
let m = v(xdut.xcore.xin.a) - v(xdut.xcore.xin.d1) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.xcore.xin.b) - v(xdut.xcore.g5in) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.xcore.xref.a) - v(xdut.xcore.xref.d1) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.xcore.xref.b) - v(xdut.xcore.g5ref) - four_ut
echo "vds_margin_v = $&m"

* 10 uA, code 63
alter vd0 dc = $hi
alter vd1 dc = $hi
alter vd2 dc = $hi
alter vd3 dc = $hi
alter vd4 dc = $hi
alter vd5 dc = $hi
op
echo "code 63, 10 uA: input stage M1, M2, reference stage M1, M2"
let m = v(xdut.xcore.xin.a) - v(xdut.xcore.xin.d1) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.xcore.xin.b) - v(xdut.xcore.g5in) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.xcore.xref.a) - v(xdut.xcore.xref.d1) - four_ut
echo "vds_margin_v = $&m"
let m = v(xdut.xcore.xref.b) - v(xdut.xcore.g5ref) - four_ut
echo "vds_margin_v = $&m"
.endc
.end
