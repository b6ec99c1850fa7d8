v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {euplo_calsw: calibration transmission gates} -300 -1270 0 0 0.5 0.5 {}
T {cal = 0: pd to stage, cal50 to replica, outn to iout
cal = 1: cal50 to stage, pd to replica, outn to cmpin} -300 -1235 0 0 0.25 0.25 {}
T {MNPDST: 10 uA path: under 50 mV at ss, 1.62 V, 0 C near 0.8 V, where
both devices are weak; off leak a few pA. MPPDST: twice the n width;
with the n device, the gate's on resistance at ss mid-rail} 640 -875 0 0 0.2 0.2 {}
T {MNC50ST: at most 660 nA (or the 50 nA cal source): small, for little
leakage and charge. MPC50ST: twice the n width} 640 -735 0 0 0.2 0.2 {}
T {MNPDRP, MPPDRP: as MNPDST, MPPDST} 640 -595 0 0 0.2 0.2 {}
T {MNC50RP, MPC50RP: as MNC50ST, MPC50ST} 640 -455 0 0 0.2 0.2 {}
T {MNOUTIO, MPOUTIO: as MNC50ST, MPC50ST} 640 -295 0 0 0.2 0.2 {}
T {MNOUTCMP, MPOUTCMP: as MNC50ST, MPC50ST} 640 -155 0 0 0.2 0.2 {}
T {MNINV: cal-bar: drives about 250 fF of
switch gates in a few ns. MPINV: twice
the n width} 160 -1090 0 0 0.2 0.2 {}
T {estimated
wire load} -140 -870 0 0 0.2 0.2 {}
T {estimated
wire load} 1160 -750 0 0 0.2 0.2 {}
T {estimated
wire load} 1160 -470 0 0 0.2 0.2 {}
T {estimated
wire load} -140 -450 0 0 0.2 0.2 {}
T {estimated
wire load} 1160 -50 0 0 0.2 0.2 {}
N -80 -1090 -80 -1060 {}
N -80 -960 -80 -930 {}
N -80 -1160 -80 -1090 {}
N -80 -1030 -80 -1010 {}
N -80 -1010 -80 -990 {}
N -120 -1060 -120 -1010 {}
N -120 -1010 -120 -960 {}
N -300 -1010 -120 -1010 {}
N -80 -930 -80 0 {}
N -80 -1010 60 -1010 {}
N 60 -1010 120 -1010 {}
N 280 -910 280 -890 {}
N 280 -910 480 -910 {}
N 480 -910 480 -890 {}
N 280 -830 280 -810 {}
N 280 -810 480 -810 {}
N 480 -830 480 -810 {}
N 220 -860 280 -860 {}
N 480 -860 580 -860 {}
N 280 -770 280 -750 {}
N 280 -770 480 -770 {}
N 480 -770 480 -750 {}
N 280 -690 280 -670 {}
N 280 -670 480 -670 {}
N 480 -690 480 -670 {}
N 220 -720 280 -720 {}
N 480 -720 580 -720 {}
N 280 -630 280 -610 {}
N 280 -630 480 -630 {}
N 480 -630 480 -610 {}
N 280 -550 280 -530 {}
N 280 -530 480 -530 {}
N 480 -550 480 -530 {}
N 220 -580 280 -580 {}
N 480 -580 580 -580 {}
N 280 -490 280 -470 {}
N 280 -490 480 -490 {}
N 480 -490 480 -470 {}
N 280 -410 280 -390 {}
N 280 -390 480 -390 {}
N 480 -410 480 -390 {}
N 220 -440 280 -440 {}
N 480 -440 580 -440 {}
N 280 -330 280 -310 {}
N 280 -330 480 -330 {}
N 480 -330 480 -310 {}
N 280 -250 280 -230 {}
N 280 -230 480 -230 {}
N 480 -250 480 -230 {}
N 220 -280 280 -280 {}
N 480 -280 580 -280 {}
N 280 -190 280 -170 {}
N 280 -190 480 -190 {}
N 480 -190 480 -170 {}
N 280 -110 280 -90 {}
N 280 -90 480 -90 {}
N 480 -110 480 -90 {}
N 220 -140 280 -140 {}
N 480 -140 580 -140 {}
N -300 -910 0 -910 {}
N 0 -910 280 -910 {}
N 0 -910 0 -630 {}
N 0 -630 280 -630 {}
N -300 -490 60 -490 {}
N 60 -770 60 -490 {}
N 60 -770 280 -770 {}
N 60 -490 280 -490 {}
N -300 -330 0 -330 {}
N 0 -330 280 -330 {}
N 0 -330 0 -190 {}
N 0 -190 280 -190 {}
N 480 -810 1000 -810 {}
N 1000 -810 1000 -790 {}
N 1000 -790 1000 -670 {}
N 480 -670 1000 -670 {}
N 1000 -790 1100 -790 {}
N 1100 -790 1220 -790 {}
N 480 -530 1000 -530 {}
N 1000 -530 1000 -510 {}
N 1000 -510 1000 -390 {}
N 480 -390 1000 -390 {}
N 1000 -510 1100 -510 {}
N 1100 -510 1220 -510 {}
N 480 -230 1220 -230 {}
N 480 -90 1100 -90 {}
N 1100 -90 1220 -90 {}
N -300 -1160 1160 -1160 {}
N -300 0 1160 0 {}
C {iopin.sym} -300 -1160 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 0 0 1 {name=p_vss lab=vss}
C {ipin.sym} -300 -1010 0 0 {name=p_cal lab=cal}
C {iopin.sym} -300 -910 0 1 {name=p_pd lab=pd}
C {iopin.sym} -300 -490 0 1 {name=p_cal50 lab=cal50}
C {iopin.sym} 1220 -790 0 0 {name=p_stage lab=stage}
C {iopin.sym} 1220 -510 0 0 {name=p_replica lab=replica}
C {iopin.sym} -300 -330 0 1 {name=p_outn lab=outn}
C {iopin.sym} 1220 -230 0 0 {name=p_iout lab=iout}
C {iopin.sym} 1220 -90 0 0 {name=p_cmpin lab=cmpin}
C {sky130_fd_pr/nfet_01v8.sym} -100 -960 0 0 {name=MNINV
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} -100 -1060 0 0 {name=MPINV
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -860 0 1 {name=MNPDST
W=40
L=0.15
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -860 2 1 {name=MPPDST
W=80
L=0.15
nf=8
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 1 {name=MNC50RP
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -440 2 1 {name=MPC50RP
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 1 {name=MNOUTIO
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -280 2 1 {name=MPOUTIO
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -720 0 1 {name=MNC50ST
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -720 2 1 {name=MPC50ST
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -580 0 1 {name=MNPDRP
W=40
L=0.15
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -580 2 1 {name=MPPDRP
W=80
L=0.15
nf=8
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 1 {name=MNOUTCMP
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -140 2 1 {name=MPOUTCMP
W=2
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
C {capa.sym} 60 -980 0 0 {name=CW1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -200 -880 0 0 {name=CW2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1100 -760 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1100 -480 0 0 {name=CW4
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} -200 -460 0 0 {name=CW5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1100 -60 0 0 {name=CW6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 120 -1010 0 1 {name=l1 sig_type=std_logic lab=calb}
C {lab_pin.sym} 60 -950 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -860 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -860 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -860 0 1 {name=l5 sig_type=std_logic lab=calb}
C {lab_pin.sym} 440 -860 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 220 -720 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -720 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -720 0 1 {name=l9 sig_type=std_logic lab=cal}
C {lab_pin.sym} 440 -720 0 0 {name=l10 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -580 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -580 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -580 0 1 {name=l13 sig_type=std_logic lab=cal}
C {lab_pin.sym} 440 -580 0 0 {name=l14 sig_type=std_logic lab=calb}
C {lab_pin.sym} 220 -440 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -440 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -440 0 1 {name=l17 sig_type=std_logic lab=calb}
C {lab_pin.sym} 440 -440 0 0 {name=l18 sig_type=std_logic lab=cal}
C {lab_pin.sym} 220 -280 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -280 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -280 0 1 {name=l21 sig_type=std_logic lab=calb}
C {lab_pin.sym} 440 -280 0 0 {name=l22 sig_type=std_logic lab=cal}
C {lab_pin.sym} 220 -140 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -140 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -140 0 1 {name=l25 sig_type=std_logic lab=cal}
C {lab_pin.sym} 440 -140 0 0 {name=l26 sig_type=std_logic lab=calb}
C {lab_pin.sym} -200 -850 3 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -730 3 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -450 3 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -430 3 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -30 3 0 {name=l31 sig_type=std_logic lab=vss}
