v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 200 80 200 {}
L 4 -80 -160 -80 200 {}
L 4 80 -160 80 200 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INP dir=in}
T {INP} -75 -127 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=in}
T {INN} -75 -87 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUT dir=out}
T {OUT} -75 -47 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IB dir=inout}
T {IB} -75 -7 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDDA dir=inout}
T {VDDA} -75 33 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSSA dir=inout}
T {VSSA} -75 73 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VDDD dir=inout}
T {VDDD} -75 113 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VSSD dir=inout}
T {VSSD} -75 153 0 0 0.15 0.15 {}
T {@symname} -30 -180 0 0 0.2 0.2 {}
T {@name} -30 205 0 0 0.2 0.2 {}
