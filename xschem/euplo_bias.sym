v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -100 -20 100 440 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
L 4 -120 20 -100 20 {}
T {vdd} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
L 4 -120 60 -100 60 {}
T {vss} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ib50 dir=in}
L 4 -120 100 -100 100 {}
T {ib50} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=ib3 dir=in}
L 4 -120 140 -100 140 {}
T {ib3} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=r50 dir=out}
L 4 -120 180 -100 180 {}
T {r50} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=r5 dir=out}
L 4 -120 220 -100 220 {}
T {r5} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=cal50 dir=out}
L 4 -120 260 -100 260 {}
T {cal50} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=dacref dir=inout}
L 4 -120 300 -100 300 {}
T {dacref} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=vn4 dir=out}
L 4 -120 340 -100 340 {}
T {vn4} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=vn4c dir=out}
L 4 -120 380 -100 380 {}
T {vn4c} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=vp4 dir=out}
L 4 -120 420 -100 420 {}
T {vp4} -95 414 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
