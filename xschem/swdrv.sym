v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 -80 280 80 280 {}
L 4 -80 -240 -80 280 {}
L 4 80 -240 80 280 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=PHI1_L dir=in}
T {PHI1_L} -75 -207 0 0 0.15 0.15 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=PHI2_L dir=in}
T {PHI2_L} -75 -167 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=PHI1_H dir=in}
T {PHI1_H} -75 -127 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PHI2_H dir=in}
T {PHI2_H} -75 -87 0 0 0.15 0.15 {}
L 4 80 -200 100 -200 {}
B 5 97.5 -202.5 102.5 -197.5 {name=G1A_L dir=out}
T {G1A_L} 75 -207 0 1 0.15 0.15 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=G1B_L dir=out}
T {G1B_L} 75 -167 0 1 0.15 0.15 {}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=G2A_L dir=out}
T {G2A_L} 75 -127 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=G2B_L dir=out}
T {G2B_L} 75 -87 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=G1A_H dir=out}
T {G1A_H} 75 -47 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=G1B_H dir=out}
T {G1B_H} 75 -7 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=G2A_H dir=out}
T {G2A_H} 75 33 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=G2B_H dir=out}
T {G2B_H} 75 73 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=VDDA dir=inout}
T {VDDA} 75 113 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=VSSA dir=inout}
T {VSSA} 75 153 0 1 0.15 0.15 {}
L 4 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=VDDD dir=inout}
T {VDDD} 75 193 0 1 0.15 0.15 {}
L 4 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=VSSD dir=inout}
T {VSSD} 75 233 0 1 0.15 0.15 {}
T {@symname} -30 -260 0 0 0.2 0.2 {}
T {@name} -30 285 0 0 0.2 0.2 {}
