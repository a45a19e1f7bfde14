v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swdrv_hold: HOLD high (VDDA level) while VDDD is absent, which holds every gate drive of swdrv off.
Without VDDD both inputs of each phase cell's shifter are 0 and its latch floats up: every switch of
both phases would close.  Lets go at VDDD 0.64 / 0.72 / 0.81 V (ff_hot / tt / ss_cold; the controller
is then in reset, its phases 0) and holds again as VDDD falls.  2 to 29 nA from VDDA with VDDD up.} -500 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -400 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -480 -370 0 0 {name=p_VSSA lab=VSSA}
C {devices/ipin.sym} -480 -340 0 0 {name=p_VDDD lab=VDDD}
C {devices/opin.sym} -480 -310 0 0 {name=p_HOLD lab=HOLD}
T {MW1, MW3  pull N1 up while VDDD is low.  MW3's gate is VDDD and its source one PMOS diode (MW1)
below VDDA, so with VDDD up it sits near its threshold (L 16 and 40 um: 2 to 29 nA; L 4 and 20 um
drew 5 to 78 nA); with VDDD at 0 V it has 1.5 to 2.2 V of drive.  Two diodes in the stack starved
it at ss_cold: the hold was not back 13 us after VDDD had fallen.} -300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MW1 l=16u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_MW1_d lab=T}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l_MW1_g lab=T}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_MW1_s lab=VDDA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_MW1_b lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -90 0 0 {name=MW3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_MW3_d lab=N1}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l_MW3_g lab=VDDD}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l_MW3_s lab=T}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l_MW3_b lab=VDDA}
T {MD1  VDDD's sense: pulls N1 low once VDDD is above its threshold, against MD2.} -300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MD1_d lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MD1_g lab=VDDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MD1_s lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MD1_b lab=VSSA}
T {MD2  holds N1 high while HOLD is high (OK low) and sets the release point: MD1 must sink
MD2's ~1 uA, so HOLD falls at VDDD about 0.1 V above MD1's threshold and rises again far lower
(hysteresis).  Off (gate at VDDA) in operation.} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -90 0 0 {name=MD2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l_MD2_d lab=N1}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l_MD2_g lab=OK}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l_MD2_s lab=VDDA}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l_MD2_b lab=VDDA}
T {MP9, MN9, MP10, MN10  N1 to OK to HOLD; HOLD drives the four phase cells' MF gates.  Minimum sizes.} 340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -90 0 0 {name=MP9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l_MP9_d lab=OK}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l_MP9_g lab=N1}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l_MP9_s lab=VDDA}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l_MP9_b lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MN9_d lab=OK}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MN9_g lab=N1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MN9_s lab=VSSA}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MN9_b lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -90 0 0 {name=MP10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l_MP10_d lab=HOLD}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l_MP10_g lab=OK}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l_MP10_s lab=VDDA}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l_MP10_b lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MN10_d lab=HOLD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MN10_g lab=OK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MN10_s lab=VSSA}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MN10_b lab=VSSA}
T {C1  3 um square MIM (~15 fF) from N1 to VDDA, bottom plate on VDDA: N1 rises with VDDA at power-up,
before MW1 and MW3 conduct (VDDA above ~1.2 V).  Without it the drives reached 1.25 / 1.42 V (tt /
ss_cold) during a 5 us VDDA ramp with VDDD at 0 V, with it 0.41 / 0.53 V in the same trial deck.} 100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 70 0 1 {name=l_C1_p lab=N1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l_C1_m lab=VDDA}
