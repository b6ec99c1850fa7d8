v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euplo_stage: input log stage, floating source n*UT*ln(Iin/Ib2) on R} -200 -890 0 0 0.5 0.5 {}
T {Floating source: each pfet of M1, M2 sits in its own n-well at its source, so Vsg1 = Vsg2 at I1 = I2
and VA - VB = Vg6 - Vg7. M5 sinks 2 IR at B and is the normalizing loop's diode (NC in the core shares g5).} -200 -850 0 0 0.25 0.25 {}
T {M6S: level shift, low Vt: Vds of M6
is Vgs6 + 0.3 V, in stays under
1.1 V at ss_cold} 340 -525 0 0 0.2 0.2 {}
T {M6A, M6B: log device,
halves of W/L 2400:
10 uA is 4 nA/sq, where
the local slope has
risen 5 %} 50 -215 0 0 0.2 0.2 {}
T {M6C: half of M6: its
current tracks Iin/2, so
the g6 pole stays above
the input pole} 330 -95 0 0 0.2 0.2 {}
T {M6F, M6FF: follower
floor, two vn units
in series: about 100 nA} 470 -95 0 0 0.2 0.2 {}
T {M7S: equal to M6S; keeps the
log devices' gates off the Ib2 node} 960 -525 0 0 0.2 0.2 {}
T {M7A, M7B: equal to
M6A, M6B: the ratio
sets the intercept
at Ib2} 670 -215 0 0 0.2 0.2 {}
T {M7C: equal to M6C} 950 -95 0 0 0.2 0.2 {}
T {M7F, M7FF: equal to
M6F, M6FF} 1090 -95 0 0 0.2 0.2 {}
T {MKD: feed diode,
one vn unit, 200 nA} 1100 -620 0 0 0.2 0.2 {}
T {MKN: 200 nA
into the feed
diode} 1160 -60 0 0 0.2 0.2 {}
T {MKA0 to MKA3: feed of A,
4 x 200 nA: above IR at
10 uA, ff_hot; 512 um2 a
side, their difference is
0.3 % of the feed} 1320 -600 0 0 0.2 0.2 {}
T {MKB0 to MKB3: feed of B,
equal to A's: their
difference adds to M5
as an offset} 2340 -710 0 0 0.2 0.2 {}
T {M1: own n-well at A;
low Vt leaves 0.2 V
under vdd at ss_cold,
10 uA; 128 um2 for
1 mV of offset} 1510 -432 0 0 0.2 0.2 {}
T {M2: equal to M1, own
n-well at B; W/L 2
keeps Vds above 0.1 V
at ff_hot} 2410 -425 0 0 0.2 0.2 {}
T {R1A to R1X: 600 k in 24 segments of 108 um, W 1.41:
IR = n UT ln(Iin/Ib2)/R, 0.5 uA at 10 uA and ff_hot} 1680 -345 0 0 0.2 0.2 {}
T {M3A to M3C: mirror diode, three M5 units:
a longer pair put d1 too near A at ff_hot} 1460 -210 0 0 0.2 0.2 {}
T {M4A to M4C: mirror output into g5,
three M5 units: I1 = I2} 1860 -210 0 0 0.2 0.2 {}
T {M5K: cascode: every loop
device at one drain voltage} 2540 -300 0 0 0.2 0.2 {}
T {M5A to M5C: loop diode, 3 x W/L 500:
0.4 nA/sq at 10 uA, 1500 um2
for 0.3 % of ratio} 2480 -220 0 0 0.2 0.2 {}
N -200 -560 40 -560 {}
N -200 -720 600 -720 {}
N 600 -720 600 -560 {}
N 600 -560 660 -560 {}
N 40 -300 40 -270 {}
N 40 -270 40 0 {}
N 200 -300 200 -270 {}
N 200 -270 200 0 {}
N 320 -140 320 -110 {}
N 320 -110 320 0 {}
N 460 -140 460 -110 {}
N 460 -110 460 0 {}
N 40 -560 200 -560 {}
N 200 -560 280 -560 {}
N 40 -560 40 -330 {}
N 200 -560 200 -330 {}
N 320 -760 320 -590 {}
N 320 -560 430 -560 {}
N 80 -300 120 -300 {}
N 120 -300 160 -300 {}
N 120 -300 120 -230 {}
N 120 -230 320 -230 {}
N 320 -530 320 -400 {}
N 320 -400 320 -230 {}
N 320 -230 320 -190 {}
N 320 -190 320 -170 {}
N 280 -190 280 -140 {}
N 280 -190 320 -190 {}
N 460 -400 460 -330 {}
N 320 -400 460 -400 {}
N 460 -270 460 -170 {}
N 460 -300 550 -300 {}
N 420 -340 420 -300 {}
N 420 -300 420 -140 {}
N 660 -300 660 -270 {}
N 660 -270 660 0 {}
N 820 -300 820 -270 {}
N 820 -270 820 0 {}
N 940 -140 940 -110 {}
N 940 -110 940 0 {}
N 1080 -140 1080 -110 {}
N 1080 -110 1080 0 {}
N 660 -560 820 -560 {}
N 820 -560 900 -560 {}
N 660 -560 660 -330 {}
N 820 -560 820 -330 {}
N 940 -760 940 -590 {}
N 940 -560 1050 -560 {}
N 700 -300 740 -300 {}
N 740 -300 780 -300 {}
N 740 -300 740 -230 {}
N 740 -230 940 -230 {}
N 940 -530 940 -400 {}
N 940 -400 940 -230 {}
N 940 -230 940 -190 {}
N 940 -190 940 -170 {}
N 900 -190 900 -140 {}
N 900 -190 940 -190 {}
N 1080 -400 1080 -330 {}
N 940 -400 1080 -400 {}
N 1080 -270 1080 -170 {}
N 1080 -300 1170 -300 {}
N 1040 -340 1040 -300 {}
N 1040 -300 1040 -140 {}
N 1300 -710 1300 -680 {}
N 1300 -760 1300 -710 {}
N 1340 -740 1340 -680 {}
N 1300 -100 1300 -70 {}
N 1300 -70 1300 0 {}
N 1340 -680 1360 -680 {}
N 1360 -680 1360 -630 {}
N 1300 -630 1360 -630 {}
N 1300 -650 1300 -630 {}
N 1300 -630 1300 -130 {}
N 1460 -710 1460 -680 {}
N 1460 -760 1460 -710 {}
N 1420 -740 1420 -680 {}
N 1460 -650 1460 -560 {}
N 1560 -710 1560 -680 {}
N 1560 -760 1560 -710 {}
N 1520 -740 1520 -680 {}
N 1560 -650 1560 -560 {}
N 1660 -710 1660 -680 {}
N 1660 -760 1660 -710 {}
N 1620 -740 1620 -680 {}
N 1660 -650 1660 -560 {}
N 1760 -710 1760 -680 {}
N 1760 -760 1760 -710 {}
N 1720 -740 1720 -680 {}
N 1760 -650 1760 -560 {}
N 1940 -710 1940 -680 {}
N 1940 -760 1940 -710 {}
N 1900 -740 1900 -680 {}
N 1940 -650 1940 -560 {}
N 2040 -710 2040 -680 {}
N 2040 -760 2040 -710 {}
N 2000 -740 2000 -680 {}
N 2040 -650 2040 -560 {}
N 2140 -710 2140 -680 {}
N 2140 -760 2140 -710 {}
N 2100 -740 2100 -680 {}
N 2140 -650 2140 -560 {}
N 2240 -710 2240 -680 {}
N 2240 -760 2240 -710 {}
N 2200 -740 2200 -680 {}
N 2240 -650 2240 -560 {}
N 1340 -740 1420 -740 {}
N 1420 -740 1520 -740 {}
N 1520 -740 1620 -740 {}
N 1620 -740 1720 -740 {}
N 1720 -740 1900 -740 {}
N 1900 -740 2000 -740 {}
N 2000 -740 2100 -740 {}
N 2100 -740 2200 -740 {}
N 1460 -560 1500 -560 {}
N 1460 -560 1560 -560 {}
N 1560 -560 1640 -560 {}
N 1640 -560 1660 -560 {}
N 1660 -560 1760 -560 {}
N 1640 -560 1640 -500 {}
N 1700 -500 1720 -500 {}
N 1780 -500 1800 -500 {}
N 1860 -500 1880 -500 {}
N 1940 -500 1960 -500 {}
N 2020 -500 2040 -500 {}
N 2100 -500 2120 -500 {}
N 2180 -500 2200 -500 {}
N 2260 -500 2260 -460 {}
N 2180 -460 2200 -460 {}
N 2100 -460 2120 -460 {}
N 2020 -460 2040 -460 {}
N 1940 -460 1960 -460 {}
N 1860 -460 1880 -460 {}
N 1780 -460 1800 -460 {}
N 1700 -460 1720 -460 {}
N 1640 -460 1640 -380 {}
N 1700 -380 1720 -380 {}
N 1780 -380 1800 -380 {}
N 1860 -380 1880 -380 {}
N 1940 -380 1960 -380 {}
N 2020 -380 2040 -380 {}
N 2100 -380 2120 -380 {}
N 2180 -380 2200 -380 {}
N 1620 -480 1670 -480 {}
N 1670 -480 1750 -480 {}
N 1750 -480 1830 -480 {}
N 1830 -480 1910 -480 {}
N 1910 -480 1990 -480 {}
N 1990 -480 2070 -480 {}
N 2070 -480 2150 -480 {}
N 2150 -480 2230 -480 {}
N 1620 -360 1670 -360 {}
N 1670 -360 1750 -360 {}
N 1750 -360 1830 -360 {}
N 1830 -360 1910 -360 {}
N 1910 -360 1990 -360 {}
N 1990 -360 2070 -360 {}
N 2070 -360 2150 -360 {}
N 2150 -360 2230 -360 {}
N 2260 -380 2280 -380 {}
N 2280 -560 2280 -380 {}
N 1940 -560 2040 -560 {}
N 2040 -560 2140 -560 {}
N 2140 -560 2240 -560 {}
N 2240 -560 2280 -560 {}
N 2280 -560 2400 -560 {}
N 2400 -560 2520 -560 {}
N 1500 -500 1500 -470 {}
N 1500 -560 1500 -500 {}
N 2400 -500 2400 -470 {}
N 2400 -560 2400 -500 {}
N 2520 -560 2520 -370 {}
N 2520 -340 2620 -340 {}
N 1500 -30 1500 0 {}
N 1600 -30 1600 0 {}
N 1700 -30 1700 0 {}
N 1900 -30 1900 0 {}
N 2000 -30 2000 0 {}
N 2100 -30 2100 0 {}
N 2520 -30 2520 0 {}
N 2620 -30 2620 0 {}
N 2720 -30 2720 0 {}
N 1500 -110 1500 -60 {}
N 1600 -110 1600 -60 {}
N 1700 -110 1700 -60 {}
N 1460 -110 1460 -30 {}
N 1560 -110 1560 -30 {}
N 1660 -110 1660 -30 {}
N 1860 -110 1860 -30 {}
N 1960 -110 1960 -30 {}
N 2060 -110 2060 -30 {}
N 1460 -110 1500 -110 {}
N 1500 -110 1560 -110 {}
N 1560 -110 1600 -110 {}
N 1600 -110 1660 -110 {}
N 1660 -110 1700 -110 {}
N 1700 -110 1860 -110 {}
N 1860 -110 1960 -110 {}
N 1960 -110 2060 -110 {}
N 1500 -440 1500 -110 {}
N 1900 -150 1900 -60 {}
N 2000 -150 2000 -60 {}
N 2100 -150 2100 -60 {}
N 2480 -150 2480 -30 {}
N 2580 -150 2580 -30 {}
N 2680 -150 2680 -30 {}
N 2400 -440 2400 -150 {}
N 1900 -150 2000 -150 {}
N 2000 -150 2100 -150 {}
N 2100 -150 2400 -150 {}
N 2400 -150 2480 -150 {}
N 2480 -150 2580 -150 {}
N 2580 -150 2680 -150 {}
N 2680 -150 2820 -150 {}
N 2520 -310 2520 -90 {}
N 2520 -90 2520 -60 {}
N 2520 -90 2620 -90 {}
N 2620 -90 2720 -90 {}
N 2620 -90 2620 -60 {}
N 2720 -90 2720 -60 {}
N -200 -760 2760 -760 {}
N -200 0 2760 0 {}
C {iopin.sym} -200 -760 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p_vss lab=vss}
C {iopin.sym} -200 -560 0 1 {name=p_in lab=in}
C {iopin.sym} -200 -720 0 1 {name=p_ib2 lab=ib2}
C {iopin.sym} 2820 -150 0 0 {name=p_g5 lab=g5}
C {ipin.sym} -200 -160 0 0 {name=p_vn lab=vn}
C {ipin.sym} -200 -120 0 0 {name=p_vnc lab=vnc}
C {sky130_fd_pr/nfet_01v8.sym} 60 -300 0 1 {name=M6A
W=300
L=0.25
nf=12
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=M6B
W=300
L=0.25
nf=12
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=M6C
W=300
L=0.25
nf=12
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -560 0 0 {name=M6S
W=40
L=0.5
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=M6F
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
C {sky130_fd_pr/nfet_01v8.sym} 440 -140 0 0 {name=M6FF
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
C {sky130_fd_pr/nfet_01v8.sym} 680 -300 0 1 {name=M7A
W=300
L=0.25
nf=12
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M7B
W=300
L=0.25
nf=12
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
C {sky130_fd_pr/nfet_01v8.sym} 920 -140 0 0 {name=M7C
W=300
L=0.25
nf=12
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -560 0 0 {name=M7S
W=40
L=0.5
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -300 0 0 {name=M7F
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -140 0 0 {name=M7FF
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -470 0 0 {name=M1
W=16
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -470 0 0 {name=M2
W=16
L=8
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1670 -500 3 0 {name=R1A L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 -500 3 0 {name=R1B L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1830 -500 3 0 {name=R1C L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1910 -500 3 0 {name=R1D L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1990 -500 3 0 {name=R1E L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2070 -500 3 0 {name=R1F L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2150 -500 3 0 {name=R1G L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2230 -500 3 0 {name=R1H L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2230 -460 1 0 {name=R1I L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2150 -460 1 0 {name=R1J L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2070 -460 1 0 {name=R1K L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1990 -460 1 0 {name=R1L L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1910 -460 1 0 {name=R1M L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1830 -460 1 0 {name=R1N L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 -460 1 0 {name=R1O L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1670 -460 1 0 {name=R1P L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1670 -380 3 0 {name=R1Q L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 -380 3 0 {name=R1R L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1830 -380 3 0 {name=R1S L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1910 -380 3 0 {name=R1T L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1990 -380 3 0 {name=R1U L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2070 -380 3 0 {name=R1V L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2150 -380 3 0 {name=R1W L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2230 -380 3 0 {name=R1X L=108 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -680 0 1 {name=MKD
W=16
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -100 0 1 {name=MKN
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
C {sky130_fd_pr/pfet_01v8.sym} 1440 -680 0 0 {name=MKA0
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -680 0 0 {name=MKA1
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 -680 0 0 {name=MKA2
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 1740 -680 0 0 {name=MKA3
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 1920 -680 0 0 {name=MKB0
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 2020 -680 0 0 {name=MKB1
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 2120 -680 0 0 {name=MKB2
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 2220 -680 0 0 {name=MKB3
W=16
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 -30 0 0 {name=M3A
W=500
L=1
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1580 -30 0 0 {name=M3B
W=500
L=1
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 -30 0 0 {name=M3C
W=500
L=1
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 -30 0 0 {name=M4A
W=500
L=1
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 -30 0 0 {name=M4B
W=500
L=1
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 -30 0 0 {name=M4C
W=500
L=1
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 -340 0 0 {name=M5K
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 -30 0 0 {name=M5A
W=500
L=1
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 2600 -30 0 0 {name=M5B
W=500
L=1
nf=10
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
C {sky130_fd_pr/nfet_01v8.sym} 2700 -30 0 0 {name=M5C
W=500
L=1
nf=10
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
C {lab_pin.sym} 430 -560 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 550 -300 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -340 1 0 {name=l3 sig_type=std_logic lab=vn}
C {lab_wire.sym} 320 -330 1 0 {name=l4 sig_type=std_logic lab=g6}
C {lab_wire.sym} 460 -200 3 0 {name=l5 sig_type=std_logic lab=m6f}
C {lab_pin.sym} 1050 -560 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -340 1 0 {name=l8 sig_type=std_logic lab=vn}
C {lab_wire.sym} 940 -330 1 0 {name=l9 sig_type=std_logic lab=g7}
C {lab_wire.sym} 1080 -200 3 0 {name=l10 sig_type=std_logic lab=m7f}
C {lab_pin.sym} 1340 -100 0 1 {name=l11 sig_type=std_logic lab=vn}
C {lab_wire.sym} 1300 -300 1 0 {name=l12 sig_type=std_logic lab=vpk}
C {lab_wire.sym} 1700 -500 0 1 {name=l13 sig_type=std_logic lab=r1}
C {lab_wire.sym} 1780 -500 0 1 {name=l14 sig_type=std_logic lab=r2}
C {lab_wire.sym} 1860 -500 0 1 {name=l15 sig_type=std_logic lab=r3}
C {lab_wire.sym} 1940 -500 0 1 {name=l16 sig_type=std_logic lab=r4}
C {lab_wire.sym} 2020 -500 0 1 {name=l17 sig_type=std_logic lab=r5}
C {lab_wire.sym} 2100 -500 0 1 {name=l18 sig_type=std_logic lab=r6}
C {lab_wire.sym} 2180 -500 0 1 {name=l19 sig_type=std_logic lab=r7}
C {lab_wire.sym} 2260 -500 0 1 {name=l20 sig_type=std_logic lab=r8}
C {lab_wire.sym} 2180 -460 2 0 {name=l21 sig_type=std_logic lab=r9}
C {lab_wire.sym} 2100 -460 2 0 {name=l22 sig_type=std_logic lab=r10}
C {lab_wire.sym} 2020 -460 2 0 {name=l23 sig_type=std_logic lab=r11}
C {lab_wire.sym} 1940 -460 2 0 {name=l24 sig_type=std_logic lab=r12}
C {lab_wire.sym} 1860 -460 2 0 {name=l25 sig_type=std_logic lab=r13}
C {lab_wire.sym} 1780 -460 2 0 {name=l26 sig_type=std_logic lab=r14}
C {lab_wire.sym} 1700 -460 2 0 {name=l27 sig_type=std_logic lab=r15}
C {lab_wire.sym} 1640 -460 0 1 {name=l28 sig_type=std_logic lab=r16}
C {lab_wire.sym} 1700 -380 0 1 {name=l29 sig_type=std_logic lab=r17}
C {lab_wire.sym} 1780 -380 0 1 {name=l30 sig_type=std_logic lab=r18}
C {lab_wire.sym} 1860 -380 0 1 {name=l31 sig_type=std_logic lab=r19}
C {lab_wire.sym} 1940 -380 0 1 {name=l32 sig_type=std_logic lab=r20}
C {lab_wire.sym} 2020 -380 0 1 {name=l33 sig_type=std_logic lab=r21}
C {lab_wire.sym} 2100 -380 0 1 {name=l34 sig_type=std_logic lab=r22}
C {lab_wire.sym} 2180 -380 0 1 {name=l35 sig_type=std_logic lab=r23}
C {lab_pin.sym} 1620 -480 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -360 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1520 -560 0 1 {name=l38 sig_type=std_logic lab=a}
C {lab_wire.sym} 2280 -460 1 0 {name=l39 sig_type=std_logic lab=b}
C {lab_pin.sym} 1460 -470 0 0 {name=l40 sig_type=std_logic lab=g6}
C {lab_pin.sym} 2360 -470 0 0 {name=l41 sig_type=std_logic lab=g7}
C {lab_pin.sym} 2480 -340 0 0 {name=l42 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2620 -340 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1720 -110 0 1 {name=l44 sig_type=std_logic lab=d1}
C {lab_wire.sym} 2520 -250 1 0 {name=l45 sig_type=std_logic lab=b5}
