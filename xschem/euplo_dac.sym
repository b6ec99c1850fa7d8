v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -100 -20 100 520 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vdd dir=inout}
L 4 -120 20 -100 20 {}
T {vdd} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
L 4 -120 60 -100 60 {}
T {vss} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=iref dir=inout}
L 4 -120 100 -100 100 {}
T {iref} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=d0 dir=in}
L 4 -120 140 -100 140 {}
T {d0} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=d1 dir=in}
L 4 -120 180 -100 180 {}
T {d1} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=d2 dir=in}
L 4 -120 220 -100 220 {}
T {d2} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=d3 dir=in}
L 4 -120 260 -100 260 {}
T {d3} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=d4 dir=in}
L 4 -120 300 -100 300 {}
T {d4} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=d5 dir=in}
L 4 -120 340 -100 340 {}
T {d5} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=cal dir=in}
L 4 -120 380 -100 380 {}
T {cal} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=out dir=out}
L 4 -120 420 -100 420 {}
T {out} -95 414 0 0 0.15 0.15 {}
B 5 -122.5 457.5 -117.5 462.5 {name=dump dir=inout}
L 4 -120 460 -100 460 {}
T {dump} -95 454 0 0 0.15 0.15 {}
B 5 -122.5 497.5 -117.5 502.5 {name=vn4 dir=in}
L 4 -120 500 -100 500 {}
T {vn4} -95 494 0 0 0.15 0.15 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
