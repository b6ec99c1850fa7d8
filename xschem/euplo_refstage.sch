v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euplo_refstage: reference log stage, floating source n*UT*ln(Iin/Ib2) on R} -200 -890 0 0 0.5 0.5 {}
T {Floating source: each pfet of M1, M2 sits in its own n-well at its source, so Vsg1 = Vsg2 at I1 = I2
and VA - VB = Vg6 - Vg7. M5 sinks 2 IR at B and is the normalizing loop's diode (NC in the core shares g5).} -200 -850 0 0 0.25 0.25 {}
T {M6S: level shift, as the
input stage's} 340 -525 0 0 0.2 0.2 {}
T {M6A, M6B: log device
for 500 nA, halves of
W/L 1800: the middle of
the input stage's current
densities; 450 um2 in all,
0.16 mV of sigma(VT)} 50 -215 0 0 0.2 0.2 {}
T {M6C: half of M6:
follower current
tracks the input's} 330 -95 0 0 0.2 0.2 {}
T {M6F, M6FF: follower
floor, two vn units
in series: about 100 nA} 470 -95 0 0 0.2 0.2 {}
T {M7S: equal to M6S} 960 -525 0 0 0.2 0.2 {}
T {M7A, M7B: equal to
M6A, M6B: 500 nA
against 50 nA sets
N = 10} 670 -215 0 0 0.2 0.2 {}
T {M7C: equal to M6C} 950 -95 0 0 0.2 0.2 {}
T {M7F, M7FF: equal to
M6F, M6FF} 1090 -95 0 0 0.2 0.2 {}
T {MKD, MKD2: feed
diode in two halves:
200 nA from one
vn unit} 1100 -540 0 0 0.2 0.2 {}
T {MKN: 200 nA
into the feed
diode} 1160 -60 0 0 0.2 0.2 {}
T {MKA, MKA2: feed of A, 300 nA:
above IS2 at ff_hot; 1350 um2
for 0.1 % against MKB} 1640 -700 0 0 0.2 0.2 {}
T {MKB, MKB2: feed of B,
equal to MKA: their
difference is a gain
error here, so they are
long and matched} 2080 -700 0 0 0.2 0.2 {}
T {M1: own n-well at A;
2000 um2 for 0.13 mV
of sigma(VT): the
stage's offset is a
gain error} 1510 -432 0 0 0.2 0.2 {}
T {M2: equal to M1,
own n-well at B} 2410 -425 0 0 0.2 0.2 {}
T {R1A to R1X: 24 segments of 107.02 um, W 1.41, 0.8 % shorter than the input stage's,
segment by segment: 0.8 % longer, the fitted slope read 202.3 to 204.2 nA/decade
over the corners; 107.02 um centres them on 200. Interleaved, R2/R1 holds to 0.05 %} 1680 -345 0 0 0.2 0.2 {}
T {M3A to M3C: mirror diode, three M5 units} 1460 -210 0 0 0.2 0.2 {}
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
N 1300 -720 1300 -690 {}
N 1300 -760 1300 -720 {}
N 1300 -660 1300 -630 {}
N 1200 -600 1300 -600 {}
N 1340 -690 1340 -600 {}
N 1340 -740 1340 -690 {}
N 1300 -100 1300 -70 {}
N 1300 -70 1300 0 {}
N 1340 -600 1360 -600 {}
N 1360 -600 1360 -550 {}
N 1300 -550 1360 -550 {}
N 1300 -570 1300 -550 {}
N 1300 -550 1300 -130 {}
N 1560 -720 1560 -690 {}
N 1560 -760 1560 -720 {}
N 1560 -660 1560 -630 {}
N 1560 -600 1660 -600 {}
N 1520 -690 1520 -600 {}
N 1520 -740 1520 -690 {}
N 1560 -570 1560 -560 {}
N 2000 -720 2000 -690 {}
N 2000 -760 2000 -720 {}
N 2000 -660 2000 -630 {}
N 2000 -600 2100 -600 {}
N 1960 -690 1960 -600 {}
N 1960 -740 1960 -690 {}
N 2000 -570 2000 -560 {}
N 1340 -740 1520 -740 {}
N 1520 -740 1960 -740 {}
N 1500 -560 1560 -560 {}
N 1560 -560 1640 -560 {}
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
N 2000 -560 2280 -560 {}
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
N 2680 -150 3320 -150 {}
N 2520 -310 2520 -90 {}
N 2520 -90 2520 -60 {}
N 2520 -90 2620 -90 {}
N 2620 -90 2720 -90 {}
N 2620 -90 2620 -60 {}
N 2720 -90 2720 -60 {}
N -200 -760 3260 -760 {}
N -200 0 3260 0 {}
C {iopin.sym} -200 -760 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p_vss lab=vss}
C {iopin.sym} -200 -560 0 1 {name=p_in lab=in}
C {iopin.sym} -200 -720 0 1 {name=p_ib2 lab=ib2}
C {iopin.sym} 3320 -150 0 0 {name=p_g5 lab=g5}
C {ipin.sym} -200 -160 0 0 {name=p_vn lab=vn}
C {ipin.sym} -200 -120 0 0 {name=p_vnc lab=vnc}
C {sky130_fd_pr/nfet_01v8.sym} 60 -300 0 1 {name=M6A
W=450
L=0.5
nf=18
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
W=450
L=0.5
nf=18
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
W=450
L=0.5
nf=18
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
W=450
L=0.5
nf=18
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
W=450
L=0.5
nf=18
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
W=450
L=0.5
nf=18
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
C {sky130_fd_pr/pfet_01v8.sym} 1480 -470 0 0 {name=M1
W=200
L=10
nf=10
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
C {sky130_fd_pr/pfet_01v8.sym} 2380 -470 0 0 {name=M2
W=200
L=10
nf=10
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1670 -500 3 0 {name=R1A L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 -500 3 0 {name=R1B L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1830 -500 3 0 {name=R1C L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1910 -500 3 0 {name=R1D L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1990 -500 3 0 {name=R1E L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2070 -500 3 0 {name=R1F L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2150 -500 3 0 {name=R1G L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2230 -500 3 0 {name=R1H L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2230 -460 1 0 {name=R1I L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2150 -460 1 0 {name=R1J L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2070 -460 1 0 {name=R1K L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1990 -460 1 0 {name=R1L L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1910 -460 1 0 {name=R1M L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1830 -460 1 0 {name=R1N L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 -460 1 0 {name=R1O L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1670 -460 1 0 {name=R1P L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1670 -380 3 0 {name=R1Q L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1750 -380 3 0 {name=R1R L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1830 -380 3 0 {name=R1S L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1910 -380 3 0 {name=R1T L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 1990 -380 3 0 {name=R1U L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2070 -380 3 0 {name=R1V L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2150 -380 3 0 {name=R1W L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/res_high_po_1p41.sym} 2230 -380 3 0 {name=R1X L=107.02 model=res_high_po_1p41 spiceprefix=X mult=1 hide_texts=true}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -600 0 1 {name=MKD
W=30
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1320 -690 0 1 {name=MKD2
W=30
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -600 0 0 {name=MKA
W=45
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -690 0 0 {name=MKA2
W=45
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1980 -600 0 0 {name=MKB
W=45
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1980 -690 0 0 {name=MKB2
W=45
L=15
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
C {lab_pin.sym} 1200 -600 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1300 -632 0 0 {name=l12 sig_type=std_logic lab=kd}
C {lab_pin.sym} 1340 -100 0 1 {name=l13 sig_type=std_logic lab=vn}
C {lab_wire.sym} 1300 -300 1 0 {name=l14 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1660 -600 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -600 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1560 -632 0 1 {name=l17 sig_type=std_logic lab=ka}
C {lab_wire.sym} 2000 -632 0 1 {name=l18 sig_type=std_logic lab=kb}
C {lab_wire.sym} 1700 -500 0 1 {name=l19 sig_type=std_logic lab=r1}
C {lab_wire.sym} 1780 -500 0 1 {name=l20 sig_type=std_logic lab=r2}
C {lab_wire.sym} 1860 -500 0 1 {name=l21 sig_type=std_logic lab=r3}
C {lab_wire.sym} 1940 -500 0 1 {name=l22 sig_type=std_logic lab=r4}
C {lab_wire.sym} 2020 -500 0 1 {name=l23 sig_type=std_logic lab=r5}
C {lab_wire.sym} 2100 -500 0 1 {name=l24 sig_type=std_logic lab=r6}
C {lab_wire.sym} 2180 -500 0 1 {name=l25 sig_type=std_logic lab=r7}
C {lab_wire.sym} 2260 -500 0 1 {name=l26 sig_type=std_logic lab=r8}
C {lab_wire.sym} 2180 -460 2 0 {name=l27 sig_type=std_logic lab=r9}
C {lab_wire.sym} 2100 -460 2 0 {name=l28 sig_type=std_logic lab=r10}
C {lab_wire.sym} 2020 -460 2 0 {name=l29 sig_type=std_logic lab=r11}
C {lab_wire.sym} 1940 -460 2 0 {name=l30 sig_type=std_logic lab=r12}
C {lab_wire.sym} 1860 -460 2 0 {name=l31 sig_type=std_logic lab=r13}
C {lab_wire.sym} 1780 -460 2 0 {name=l32 sig_type=std_logic lab=r14}
C {lab_wire.sym} 1700 -460 2 0 {name=l33 sig_type=std_logic lab=r15}
C {lab_wire.sym} 1640 -460 0 1 {name=l34 sig_type=std_logic lab=r16}
C {lab_wire.sym} 1700 -380 0 1 {name=l35 sig_type=std_logic lab=r17}
C {lab_wire.sym} 1780 -380 0 1 {name=l36 sig_type=std_logic lab=r18}
C {lab_wire.sym} 1860 -380 0 1 {name=l37 sig_type=std_logic lab=r19}
C {lab_wire.sym} 1940 -380 0 1 {name=l38 sig_type=std_logic lab=r20}
C {lab_wire.sym} 2020 -380 0 1 {name=l39 sig_type=std_logic lab=r21}
C {lab_wire.sym} 2100 -380 0 1 {name=l40 sig_type=std_logic lab=r22}
C {lab_wire.sym} 2180 -380 0 1 {name=l41 sig_type=std_logic lab=r23}
C {lab_pin.sym} 1620 -480 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -360 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1520 -560 0 1 {name=l44 sig_type=std_logic lab=a}
C {lab_wire.sym} 2280 -460 1 0 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 1460 -470 0 0 {name=l46 sig_type=std_logic lab=g6}
C {lab_pin.sym} 2360 -470 0 0 {name=l47 sig_type=std_logic lab=g7}
C {lab_pin.sym} 2480 -340 0 0 {name=l48 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2620 -340 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1720 -110 0 1 {name=l50 sig_type=std_logic lab=d1}
C {lab_wire.sym} 2520 -250 1 0 {name=l51 sig_type=std_logic lab=b5}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -680 0 0 {name=MPU4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 -680 0 0 {name=l_MPU4_g sig_type=std_logic lab=vss}
N 3020 -680 3060 -680 {}
C {lab_pin.sym} 3060 -680 0 1 {name=l_MPU4_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -580 0 0 {name=MPU3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 -580 0 0 {name=l_MPU3_g sig_type=std_logic lab=vss}
N 3020 -580 3060 -580 {}
C {lab_pin.sym} 3060 -580 0 1 {name=l_MPU3_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -480 0 0 {name=MPU2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 -480 0 0 {name=l_MPU2_g sig_type=std_logic lab=vss}
N 3020 -480 3060 -480 {}
C {lab_pin.sym} 3060 -480 0 1 {name=l_MPU2_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -380 0 0 {name=MPU1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 -380 0 0 {name=l_MPU1_g sig_type=std_logic lab=vss}
N 3020 -380 3060 -380 {}
C {lab_pin.sym} 3060 -380 0 1 {name=l_MPU1_b sig_type=std_logic lab=vdd}
N 3020 -760 3020 -710 {}
N 3020 -650 3020 -610 {lab=pu3}
N 3020 -550 3020 -510 {lab=pu2}
N 3020 -450 3020 -410 {lab=pu1}
C {lab_wire.sym} 3020 -630 0 0 {name=l_pu3 sig_type=std_logic lab=pu3}
C {lab_wire.sym} 3020 -530 0 0 {name=l_pu2 sig_type=std_logic lab=pu2}
C {lab_wire.sym} 3020 -430 0 0 {name=l_pu1 sig_type=std_logic lab=pu1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -250 0 0 {name=MDET
W=1
L=1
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
C {lab_pin.sym} 2980 -250 0 0 {name=l_MDET_g sig_type=std_logic lab=b}
N 3020 -250 3060 -250 {}
C {lab_pin.sym} 3060 -250 0 1 {name=l_MDET_b sig_type=std_logic lab=vss}
N 3020 -350 3020 -280 {lab=x}
N 3020 -220 3020 0 {}
C {lab_wire.sym} 3020 -320 0 0 {name=l_x sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -90 0 0 {name=MPD
W=1
L=1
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
N 3020 -320 3120 -320 {lab=x}
N 3120 -320 3120 -90 {lab=x}
N 3120 -90 3160 -90 {lab=x}
N 3200 -150 3200 -120 {}
N 3200 -60 3200 0 {}
N 3200 -90 3240 -90 {}
C {lab_pin.sym} 3240 -90 0 1 {name=l_MPD_b sig_type=std_logic lab=vss}
T {Start-up detector: x rises while B sits low
(the pair off), and MPD then pulls g5 down} 2860 -880 0 0 0.3 0.3 {}
T {MPU1 to MPU4: pull-up of x,
four W/L 1/16 in series, gates at vss:
about 0.3 uA at tt, so MDET trips
with B near 0.5 V} 3130 -640 0 0 0.2 0.2 {}
T {MDET: W/L 1/1 on B, which sits at
0.93 to 1.27 V when the stage runs
and under 0.2 V with the pair off} 3130 -300 0 0 0.2 0.2 {}
T {MPD: W/L 1/1, pulls g5 down
while x is high; under 1 pA
at the operating point} 3240 -240 0 0 0.2 0.2 {}
