v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 180 80 180 {}
L 4 -80 -100 -80 180 {}
L 4 80 -100 80 180 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PHI dir=in}
T {PHI} -75 -67 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDDA dir=inout}
T {VDDA} -75 -27 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSSA dir=inout}
T {VSSA} -75 13 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDDD dir=inout}
T {VDDD} -75 53 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSSD dir=inout}
T {VSSD} -75 93 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=HOLD dir=in}
T {HOLD} -75 133 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=GA dir=out}
T {GA} 75 -67 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=GB dir=out}
T {GB} 75 -27 0 1 0.15 0.15 {}
T {@symname} -30 -120 0 0 0.2 0.2 {}
T {@name} -30 185 0 0 0.2 0.2 {}
