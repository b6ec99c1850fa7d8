v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euplo_norm: holds ND at Ib4, mirrors NC out, Iout = Ib4 * IS1 / IS2} -260 -810 0 0 0.5 0.5 {}
T {The bench's Ib4 flows into ND through NDC; NF sinks the common source s of the core's NC and ND,
so the loop holds ND at Ib4 and NC carries Ib4 * IS1 / IS2, mirrored 1:1 out of the cell at outn.} -260 -775 0 0 0.25 0.25 {}
T {PO: output mirror diode, upper of two L 16:
W/L 0.5 leaves no above 0.5 V at ss_cold, 660 nA} -240 -665 0 0 0.2 0.2 {}
T {POM: lower half of the diode: 512 um2 each
side, 0.5 % of ratio, 1.8 us at 200 nA} -240 -590 0 0 0.2 0.2 {}
T {POC: cascode: diode and copy at the same Vsd} -240 -510 0 0 0.2 0.2 {}
T {NCC: cascode of NC, as each
stage's M5K} -240 -440 0 0 0.2 0.2 {}
T {PO2, PO2M: output copy,
equal to PO, POM} 920 -660 0 0 0.2 0.2 {}
T {PO2C: equal to POC; outn
may sit from 0.6 to 1.2 V} 920 -520 0 0 0.2 0.2 {}
T {MB: narrow diode:
cascode gates about
1.1 V below vdd} 372 -468 0 0 0.2 0.2 {}
T {MBN: one vn4 unit:
200 nA through MB} 560 -330 0 0 0.2 0.2 {}
T {CW1: estimated
wire load} 440 -545 0 0 0.2 0.2 {}
T {CW2: estimated wire load} 900 -230 0 0 0.2 0.2 {}
T {NDC: cascode of ND, equal to NCC:
the bench's Ib4 flows straight in} 230 -160 0 0 0.2 0.2 {}
T {NF: triode sink of s: s sits
5 to 20 mV above vss over corners} 120 -60 0 0 0.2 0.2 {}
T {CC: 2 pF, the loop's dominant pole at
the Ib4 node: 45 deg at ff_hot and
10 nA with 1 pF} 560 -250 0 0 0.2 0.2 {}
N 280 -670 280 -640 {}
N 780 -670 780 -640 {}
N 540 -510 540 -480 {}
N 540 -370 540 -340 {}
N 280 -700 280 -670 {}
N 780 -700 780 -670 {}
N 280 -610 280 -590 {}
N 280 -530 280 -510 {}
N 280 -450 280 -400 {}
N 780 -610 780 -590 {}
N 780 -530 780 -510 {}
N 180 -560 280 -560 {}
N 180 -480 280 -480 {}
N 780 -560 880 -560 {}
N 780 -480 880 -480 {}
N 180 -370 280 -370 {}
N 320 -640 320 -600 {}
N 320 -600 320 -560 {}
N 740 -640 740 -600 {}
N 740 -600 740 -560 {}
N 320 -600 360 -600 {}
N 360 -600 420 -600 {}
N 420 -600 740 -600 {}
N 280 -430 360 -430 {}
N 360 -600 360 -430 {}
N 320 -480 500 -480 {}
N 540 -450 540 -430 {}
N 500 -430 540 -430 {}
N 500 -480 500 -430 {}
N 540 -430 700 -430 {}
N 700 -480 700 -430 {}
N 700 -480 740 -480 {}
N 540 -430 540 -400 {}
N 540 -700 540 -510 {}
N 540 -340 540 0 {}
N 320 -370 420 -370 {}
N 420 -370 500 -370 {}
N 420 -370 420 -340 {}
N -260 -340 280 -340 {}
N 300 -100 300 -70 {}
N 220 -200 280 -200 {}
N -260 -260 220 -260 {}
N 220 -260 340 -260 {}
N 340 -260 440 -260 {}
N 220 -260 220 -230 {}
N 440 -260 440 -230 {}
N 340 -260 340 -100 {}
N 440 -170 440 0 {}
N 300 -70 300 0 {}
N -260 -170 220 -170 {}
N -260 -130 300 -130 {}
N 780 -450 780 -300 {}
N 780 -300 880 -300 {}
N 880 -300 1160 -300 {}
N 880 -240 880 0 {}
N -260 -700 1100 -700 {}
N -260 0 1100 0 {}
C {iopin.sym} -260 -700 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -260 0 0 1 {name=p_vss lab=vss}
C {iopin.sym} -260 -340 0 1 {name=p_nc lab=nc}
C {iopin.sym} -260 -170 0 1 {name=p_nd lab=nd}
C {iopin.sym} -260 -130 0 1 {name=p_s lab=s}
C {iopin.sym} -260 -260 0 1 {name=p_ib4 lab=ib4}
C {ipin.sym} -260 -400 0 0 {name=p_vn4 lab=vn4}
C {iopin.sym} 1160 -300 0 0 {name=p_outn lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 520 -370 0 0 {name=MBN
W=1
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 520 -480 0 0 {name=MB
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -370 0 1 {name=NCC
W=20
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=NDC
W=20
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 1 {name=NF
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -200 0 0 {name=CC model=cap_mim_m3_1 W=30 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 1 {name=PO
W=16
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 1 {name=POM
W=16
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 1 {name=POC
W=20
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -640 0 0 {name=PO2
W=16
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -560 0 0 {name=PO2M
W=16
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -480 0 0 {name=PO2C
W=20
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {capa.sym} 420 -570 0 0 {name=CW1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 880 -270 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 180 -560 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -480 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -560 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -480 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -370 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 280 -600 0 0 {name=l6 sig_type=std_logic lab=pom}
C {lab_wire.sym} 280 -520 0 0 {name=l7 sig_type=std_logic lab=pos}
C {lab_wire.sym} 780 -600 0 1 {name=l8 sig_type=std_logic lab=po2m}
C {lab_wire.sym} 780 -520 0 1 {name=l9 sig_type=std_logic lab=po2s}
C {lab_wire.sym} 280 -415 0 0 {name=l10 sig_type=std_logic lab=no}
C {lab_pin.sym} 420 -540 3 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 -430 0 1 {name=l12 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 -340 3 0 {name=l13 sig_type=std_logic lab=vn4}
C {lab_pin.sym} 280 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l15 sig_type=std_logic lab=vn4}
