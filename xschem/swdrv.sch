v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swdrv: 1.2 V to 3.3 V gate drives for the injector, one swdrv_phase per phase and range.
Each phase's B-side drive turns off 2-5 ns before its A-side drive (swdrv_phase).
XH (swdrv_hold) holds every drive off while VDDD is absent, so VDDA may come first (design review R22).
VSSD returns only the phase cells' VDDD inverters.  Budget 15 uA average at 2.86 MHz (swdrv_t).} -500 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -480 -400 0 0 {name=p_PHI1_L lab=PHI1_L}
C {devices/ipin.sym} -480 -370 0 0 {name=p_PHI2_L lab=PHI2_L}
C {devices/ipin.sym} -480 -340 0 0 {name=p_PHI1_H lab=PHI1_H}
C {devices/ipin.sym} -480 -310 0 0 {name=p_PHI2_H lab=PHI2_H}
C {devices/opin.sym} -480 -270 0 0 {name=p_G1A_L lab=G1A_L}
C {devices/opin.sym} -480 -240 0 0 {name=p_G1B_L lab=G1B_L}
C {devices/opin.sym} -480 -210 0 0 {name=p_G2A_L lab=G2A_L}
C {devices/opin.sym} -480 -180 0 0 {name=p_G2B_L lab=G2B_L}
C {devices/opin.sym} -480 -150 0 0 {name=p_G1A_H lab=G1A_H}
C {devices/opin.sym} -480 -120 0 0 {name=p_G1B_H lab=G1B_H}
C {devices/opin.sym} -480 -90 0 0 {name=p_G2A_H lab=G2A_H}
C {devices/opin.sym} -480 -60 0 0 {name=p_G2B_H lab=G2B_H}
C {devices/iopin.sym} -480 -20 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -480 10 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -480 40 0 0 {name=p_VDDD lab=VDDD}
C {devices/iopin.sym} -480 70 0 0 {name=p_VSSD lab=VSSD}
C {swdrv_phase.sym} 0 200 0 0 {name=XP1_L}
C {devices/lab_pin.sym} -100 140 0 0 {name=l_1_L_a lab=PHI1_L}
C {devices/lab_pin.sym} -100 180 0 0 {name=l_1_L_b lab=VDDA}
C {devices/lab_pin.sym} -100 220 0 0 {name=l_1_L_c lab=VSSA}
C {devices/lab_pin.sym} -100 260 0 0 {name=l_1_L_d lab=VDDD}
C {devices/lab_pin.sym} -100 300 0 0 {name=l_1_L_g lab=VSSD}
C {devices/lab_pin.sym} -100 340 0 0 {name=l_1_L_h lab=HOLD}
C {devices/lab_pin.sym} 100 140 0 1 {name=l_1_L_e lab=G1B_L}
C {devices/lab_pin.sym} 100 180 0 1 {name=l_1_L_f lab=G1A_L}
C {swdrv_phase.sym} 300 200 0 0 {name=XP2_L}
C {devices/lab_pin.sym} 200 140 0 0 {name=l_2_L_a lab=PHI2_L}
C {devices/lab_pin.sym} 200 180 0 0 {name=l_2_L_b lab=VDDA}
C {devices/lab_pin.sym} 200 220 0 0 {name=l_2_L_c lab=VSSA}
C {devices/lab_pin.sym} 200 260 0 0 {name=l_2_L_d lab=VDDD}
C {devices/lab_pin.sym} 200 300 0 0 {name=l_2_L_g lab=VSSD}
C {devices/lab_pin.sym} 200 340 0 0 {name=l_2_L_h lab=HOLD}
C {devices/lab_pin.sym} 400 140 0 1 {name=l_2_L_e lab=G2A_L}
C {devices/lab_pin.sym} 400 180 0 1 {name=l_2_L_f lab=G2B_L}
C {swdrv_phase.sym} 600 200 0 0 {name=XP1_H}
C {devices/lab_pin.sym} 500 140 0 0 {name=l_1_H_a lab=PHI1_H}
C {devices/lab_pin.sym} 500 180 0 0 {name=l_1_H_b lab=VDDA}
C {devices/lab_pin.sym} 500 220 0 0 {name=l_1_H_c lab=VSSA}
C {devices/lab_pin.sym} 500 260 0 0 {name=l_1_H_d lab=VDDD}
C {devices/lab_pin.sym} 500 300 0 0 {name=l_1_H_g lab=VSSD}
C {devices/lab_pin.sym} 500 340 0 0 {name=l_1_H_h lab=HOLD}
C {devices/lab_pin.sym} 700 140 0 1 {name=l_1_H_e lab=G1B_H}
C {devices/lab_pin.sym} 700 180 0 1 {name=l_1_H_f lab=G1A_H}
C {swdrv_phase.sym} 900 200 0 0 {name=XP2_H}
C {devices/lab_pin.sym} 800 140 0 0 {name=l_2_H_a lab=PHI2_H}
C {devices/lab_pin.sym} 800 180 0 0 {name=l_2_H_b lab=VDDA}
C {devices/lab_pin.sym} 800 220 0 0 {name=l_2_H_c lab=VSSA}
C {devices/lab_pin.sym} 800 260 0 0 {name=l_2_H_d lab=VDDD}
C {devices/lab_pin.sym} 800 300 0 0 {name=l_2_H_g lab=VSSD}
C {devices/lab_pin.sym} 800 340 0 0 {name=l_2_H_h lab=HOLD}
C {devices/lab_pin.sym} 1000 140 0 1 {name=l_2_H_e lab=G2A_H}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l_2_H_f lab=G2B_H}
C {swdrv_hold.sym} 1300 200 0 0 {name=XH}
C {devices/lab_pin.sym} 1200 160 0 0 {name=l_H_a lab=VDDA}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l_H_b lab=VSSA}
C {devices/lab_pin.sym} 1200 240 0 0 {name=l_H_c lab=VDDD}
C {devices/lab_pin.sym} 1400 160 0 1 {name=l_H_d lab=HOLD}
T {Same cell for both ranges: the low range's light load only makes its edges faster.
Order at each falling phase: the cell's early output (GB) opens the switch on the stiff node first.
phi2: B to IN first (IN is the virtual ground on 100 pF), then A to VREFB: what the unit gave IN
is frozen before the A switch's charge can reach it.  phi1: A to VSSA first, then B to VREFB: the
unit's charge is frozen on VSSA before 32 B switches kick VREFB together (about 2 mV), which had
taken 0.3 to 0.5% off the high range's charge and none off the low range's (design notes).} -100 420 0 0 0.2 0.2 {}
