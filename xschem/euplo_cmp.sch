v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euplo_cmp: push-pull current comparator with inverter gain} -300 -840 0 0 0.5 0.5 {}
T {in drives an inverter (g); g drives a complementary source-follower pair whose sources return to in, and three
more inverters: cmp = 1 when the current sourced into in exceeds the Ib4 copy sunk from it. The copy is the core's
NE, at the normalizing loop's ND gate and source; it enters at cpy. en = 0 cuts the copy and the n follower's drain,
pulls in to vss, and holds g at vdd and cmp at 0.} -300 -805 0 0 0.25 0.25 {}
T {MCC: cascode of the copy NE, equal
to the loop's NDC: NE and ND at one
drain voltage} -200 -420 0 0 0.2 0.2 {}
T {MSC: copy enable: under 1 mV at 200 nA,
shielded by the cascode} -100 -60 0 0 0.2 0.2 {}
T {MPD: holds in at vss
while off; L 0.5 leaks
pA into in while on} 80 -215 0 0 0.2 0.2 {}
T {CW1: estimated
wire load} 380 -255 0 0 0.2 0.2 {}
T {M1P: twice the n width; the
inverter runs in subthreshold,
tens of nA} 480 -640 0 0 0.2 0.2 {}
T {MSW: cuts the n follower's drain while off} 780 -690 0 0 0.2 0.2 {}
T {MFN: n follower: low Vt narrows
the dead zone that g must cross
(ss_cold); L 0.5 limits crossover
at ff_hot} 940 -620 0 0 0.2 0.2 {}
T {MFP: p follower: low Vt, as MFN;
minimum size (L 0.35 is the
lvt minimum)} 780 -395 0 0 0.2 0.2 {}
T {CW2: estimated
wire load} 900 -255 0 0 0.2 0.2 {}
T {M2P, M2N: inv1, L 0.15, to load g little;
M2N twice the p width: its trip sits inside
the followers' dead zone under mismatch} 1200 -650 0 0 0.2 0.2 {}
T {M2D: inv1 diode, as M2N} 1200 -350 0 0 0.2 0.2 {}
T {CW3: estimated
wire load} 1340 -425 0 0 0.2 0.2 {}
T {M3P, M3N: inv2, minimum;
M3P twice the n width} 1440 -650 0 0 0.2 0.2 {}
T {M4P, M4N: inv3, drives one logic
input; M4P twice the n width} 1680 -650 0 0 0.2 0.2 {}
T {CW4: estimated
wire load} 1800 -425 0 0 0.2 0.2 {}
T {MENP, MENN: en-bar:
minimum, drives three
small gates; MENP twice
the n width} 1980 -260 0 0 0.2 0.2 {}
T {M1N: small gate area
keeps in fast at 0.5 nA} 560 -480 0 0 0.2 0.2 {}
T {M1D: lifts the trip to ~1.0 V,
above the copy cascode's
~0.85 V edge} 480 -320 0 0 0.2 0.2 {}
N 40 -250 120 -250 {}
N 40 -150 120 -150 {}
N 260 -280 260 -250 {}
N -300 -250 0 -250 {}
N 40 -220 40 -180 {}
N 40 -120 40 -90 {}
N -300 -90 40 -90 {}
N -300 -330 40 -330 {}
N 40 -330 200 -330 {}
N 200 -330 260 -330 {}
N 260 -330 360 -330 {}
N 40 -330 40 -280 {}
N 260 -330 260 -310 {}
N 260 -250 260 0 {}
N 360 -270 360 0 {}
N 460 -590 460 -560 {}
N 460 -720 460 -590 {}
N 460 -530 460 -515 {}
N 460 -515 460 -500 {}
N 420 -560 420 -515 {}
N 420 -515 420 -470 {}
N 460 -380 460 -350 {}
N 460 -470 520 -470 {}
N 460 -440 460 -425 {}
N 460 -425 460 -410 {}
N 420 -425 420 -380 {}
N 420 -425 460 -425 {}
N 460 -350 460 0 {}
N 200 -515 200 -330 {}
N 200 -660 200 -515 {}
N 200 -515 420 -515 {}
N 760 -635 760 -605 {}
N 760 -720 760 -635 {}
N 760 -575 760 -545 {}
N 760 -515 860 -515 {}
N 760 -425 860 -425 {}
N 760 -485 760 -470 {}
N 760 -470 760 -455 {}
N 760 -470 920 -470 {}
N 920 -660 920 -470 {}
N 200 -660 920 -660 {}
N 760 -395 760 0 {}
N 460 -515 720 -515 {}
N 720 -515 720 -425 {}
N 720 -425 720 -340 {}
N 720 -340 880 -340 {}
N 880 -340 1140 -340 {}
N 1140 -515 1140 -340 {}
N 1140 -515 1160 -515 {}
N 880 -280 880 0 {}
N 1200 -590 1200 -560 {}
N 1200 -720 1200 -590 {}
N 1200 -530 1200 -515 {}
N 1200 -515 1200 -500 {}
N 1160 -560 1160 -515 {}
N 1160 -515 1160 -470 {}
N 1200 -380 1200 -350 {}
N 1200 -470 1260 -470 {}
N 1200 -440 1200 -425 {}
N 1200 -425 1200 -410 {}
N 1160 -425 1160 -380 {}
N 1160 -425 1200 -425 {}
N 1200 -350 1200 0 {}
N 1440 -590 1440 -560 {}
N 1440 -720 1440 -590 {}
N 1440 -530 1440 -515 {}
N 1440 -515 1440 -500 {}
N 1400 -560 1400 -515 {}
N 1400 -515 1400 -470 {}
N 1440 -470 1440 -440 {}
N 1440 -440 1440 0 {}
N 1680 -590 1680 -560 {}
N 1680 -720 1680 -590 {}
N 1680 -530 1680 -515 {}
N 1680 -515 1680 -500 {}
N 1640 -560 1640 -515 {}
N 1640 -515 1640 -470 {}
N 1680 -470 1680 -440 {}
N 1680 -440 1680 0 {}
N 1200 -515 1320 -515 {}
N 1320 -515 1400 -515 {}
N 1320 -455 1320 0 {}
N 1440 -515 1640 -515 {}
N 1680 -515 1780 -515 {}
N 1780 -515 2120 -515 {}
N 1780 -455 1780 0 {}
N 1960 -430 1960 -400 {}
N 1960 -310 1960 -280 {}
N 1960 -720 1960 -430 {}
N 1960 -280 1960 0 {}
N 1960 -370 1960 -355 {}
N 1960 -355 1960 -340 {}
N 1920 -400 1920 -355 {}
N 1920 -355 1920 -310 {}
N 1880 -355 1920 -355 {}
N 1960 -355 2020 -355 {}
N -300 -720 2060 -720 {}
N -300 0 2060 0 {}
C {iopin.sym} -300 -720 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 0 0 1 {name=p_vss lab=vss}
C {iopin.sym} -300 -330 0 1 {name=p_in lab=in}
C {iopin.sym} -300 -90 0 1 {name=p_cpy lab=cpy}
C {ipin.sym} -300 -250 0 0 {name=p_vn4c lab=vn4c}
C {ipin.sym} -300 -160 0 0 {name=p_en lab=en}
C {opin.sym} 2120 -515 0 0 {name=p_cmp lab=cmp}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -310 0 0 {name=MENN
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1940 -400 0 0 {name=MENP
W=0.84
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -470 0 0 {name=M1N
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -380 0 0 {name=M1D
W=0.42
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -560 0 0 {name=M1P
W=0.84
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -515 0 0 {name=MFN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 740 -605 0 0 {name=MSW
W=0.84
L=0.15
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -425 0 0 {name=MFP
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 20 -250 0 0 {name=MCC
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
C {sky130_fd_pr/nfet_01v8.sym} 20 -150 0 0 {name=MSC
W=4
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 240 -280 0 0 {name=MPD
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -470 0 0 {name=M2N
W=0.84
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -380 0 0 {name=M2D
W=0.84
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 -560 0 0 {name=M2P
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1420 -470 0 0 {name=M3N
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1420 -560 0 0 {name=M3P
W=0.84
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 1660 -470 0 0 {name=M4N
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 1660 -560 0 0 {name=M4P
W=0.84
L=0.15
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
C {capa.sym} 360 -300 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 880 -310 0 0 {name=CW2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1320 -485 0 0 {name=CW3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1780 -485 0 0 {name=CW4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 120 -250 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -150 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 40 -200 0 0 {name=l3 sig_type=std_logic lab=cx}
C {lab_pin.sym} 0 -150 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -280 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 460 -425 0 1 {name=l7 sig_type=std_logic lab=s1}
C {lab_wire.sym} 760 -560 0 1 {name=l8 sig_type=std_logic lab=dn}
C {lab_pin.sym} 720 -605 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 -515 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -425 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 600 -515 0 1 {name=l12 sig_type=std_logic lab=g}
C {lab_pin.sym} 1260 -470 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1200 -425 0 1 {name=l14 sig_type=std_logic lab=s2}
C {lab_wire.sym} 1220 -515 0 1 {name=l15 sig_type=std_logic lab=x}
C {lab_wire.sym} 1460 -515 0 1 {name=l16 sig_type=std_logic lab=y}
C {lab_pin.sym} 1880 -355 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 -355 0 1 {name=l18 sig_type=std_logic lab=enb}
