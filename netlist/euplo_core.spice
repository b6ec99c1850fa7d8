* euplo_core: input and reference log stages, replica and dump log devices

* The input stage turns the photocurrent and the DAC's Ib2 into 2*IS1 = 2*UT*ln(Iin/Ib2)/R,
* the reference stage turns 50 nA and 5 nA into 2*IS2 = 2*UT*ln(10)/R. Both are the same cell,
* so UT, n and R cancel in the normalizing loop. The replica takes the photocurrent during
* calibration and the idle cal source otherwise; the dump takes the DAC's off branches.
.subckt euplo_core vdd vss in ib2 dump replica r50 r5 is1 is2 vn vp

* input and reference stages
xin vdd vss in ib2 is1 vn vp euplo_stage
xref vdd vss r50 r5 is2 vn vp euplo_stage

* replica of M6 with its level shift: holds the photodiode node at its operating voltage
* same as M6, so V(pd) does not move when calsw swaps the stage and the replica
XMR replica gr vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.25 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* same as M6C
XMRC gr gr vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.25 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* same as M6S
XMRS vdd replica gr vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* follower floor, two vn4 units in series
XMRB gr vn mrb vss sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRBB mrb vn vss vss sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* dump of the DAC's off branches: a copy of M7 with its level shift, so the dump sits near V(ib2)
* same as M7: the dump carries 0 to 4 nA, so it sits within tens of mV of the Ib2 node
XMD dump gd vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.25 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* same as M7C
XMDC gd gd vss vss sky130_fd_pr__nfet_01v8 W=100 L=0.25 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* same as M7S
XMDS vdd dump gd vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* follower floor
XMDB gd vn mdb vss sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDBB mdb vn vss vss sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* compensation of the reference stage's level shift: r50 has no photodiode capacitance of its own
XCR r50 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=25 MF=1 m=1

* estimated wire loads
CWR replica vss 5f
CWD dump vss 5f
.ends
