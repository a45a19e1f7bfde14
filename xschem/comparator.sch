v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: continuous time, hysteresis from a current steered by the output, output at VDDD level.
OUT = VDDD when INP > INN.  NMOS input pair: its common-mode range covers VTH (1.65-1.87 V) and
VOVR (2.36-2.77 V) at every supply, and any VINT from 0 to VDDA gives the right output.
Budget 30 uA incl. the 5 uA reference; delay 20 ns at 10 mV overdrive; hysteresis 3-8 mV.
The hysteresis is 2 I_H / g_m of the pair (I_H from MH, sunk from A or B by MSA/MSB as the
output stands), so the loads' mismatch moves only the trip points' middle (the offset), never the
window: sigma 0.15 mV over 30 mismatch samples at tt (benches/blocks/cmp_t.sp). The first cut's
window came from cross-coupled loads above unity and spread 0.3 to 14 mV over the same samples.} -560 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -540 -420 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -540 -390 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -540 -360 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -540 -330 0 0 {name=p_IB lab=IB}
C {devices/iopin.sym} -540 -300 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -540 -270 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -540 -240 0 0 {name=p_VDDD lab=VDDD}
T {MB  IB diode for the 5 uA reference; L 2 um for the mirror's output resistance; IB pin ~0.9 V.} -400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 300 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 1 {name=l_MB_d lab=IB}
C {devices/lab_pin.sym} -420 300 0 0 {name=l_MB_g lab=IB}
C {devices/lab_pin.sym} -380 330 0 1 {name=l_MB_s lab=VSSA}
C {devices/lab_pin.sym} -380 300 0 1 {name=l_MB_b lab=VSSA}
T {M5  tail, 2x MB: 10 uA, enough to meet 20 ns at 10 mV overdrive; L 2 um as MB.} -200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 300 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l_M5_d lab=T}
C {devices/lab_pin.sym} -220 300 0 0 {name=l_M5_g lab=IB}
C {devices/lab_pin.sym} -180 330 0 1 {name=l_M5_s lab=VSSA}
C {devices/lab_pin.sym} -180 300 0 1 {name=l_M5_b lab=VSSA}
T {M1, M2  input pair, near weak inversion at 5 uA each for gm; offset only moves VTH (R13 margin).} -40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l_M1_d lab=A}
C {devices/lab_pin.sym} -20 150 0 0 {name=l_M1_g lab=INP}
C {devices/lab_pin.sym} 20 180 0 1 {name=l_M1_s lab=T}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_M1_b lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 150 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 120 0 1 {name=l_M2_d lab=B}
C {devices/lab_pin.sym} 220 150 0 0 {name=l_M2_g lab=INN}
C {devices/lab_pin.sym} 260 180 0 1 {name=l_M2_s lab=T}
C {devices/lab_pin.sym} 260 150 0 1 {name=l_M2_b lab=VSSA}
T {M3, M4  diode loads; short (0.5 um) to keep nodes A and B light for speed.} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M3_d lab=A}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l_M3_g lab=A}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l_M3_s lab=VDDA}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_M3_b lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -60 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l_M4_d lab=B}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l_M4_g lab=B}
C {devices/lab_pin.sym} 260 -90 0 1 {name=l_M4_s lab=VDDA}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l_M4_b lab=VDDA}
T {M6, M7  cross-coupled loads at 0.7x the diodes: below unity they add gain (about 1/(1 - 0.7))
and no hysteresis of their own; 0.7 keeps the loop gain (0.7 x 0.7) far from 1 under mismatch.
At 1.1x (first cut) they made the window, and their mismatch spread it from 0.3 to 14 mV.} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -60 0 0 {name=M6 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l_M6_d lab=A}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l_M6_g lab=B}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l_M6_s lab=VDDA}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l_M6_b lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -60 0 0 {name=M7 l=0.5u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_M7_d lab=B}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l_M7_g lab=A}
C {devices/lab_pin.sym} 660 -90 0 1 {name=l_M7_s lab=VDDA}
C {devices/lab_pin.sym} 660 -60 0 1 {name=l_M7_b lab=VDDA}
T {M8, M9, M10, M11  second stage: A and B to a single end (O2 high when INP > INN);
unit sizes of the first stage, so ~5 uA each side.} 800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -60 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l_M8_d lab=C}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l_M8_g lab=B}
C {devices/lab_pin.sym} 860 -90 0 1 {name=l_M8_s lab=VDDA}
C {devices/lab_pin.sym} 860 -60 0 1 {name=l_M8_b lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l_M9_d lab=O2}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l_M9_g lab=A}
C {devices/lab_pin.sym} 1060 -90 0 1 {name=l_M9_s lab=VDDA}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l_M9_b lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 150 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 120 0 1 {name=l_M10_d lab=C}
C {devices/lab_pin.sym} 820 150 0 0 {name=l_M10_g lab=C}
C {devices/lab_pin.sym} 860 180 0 1 {name=l_M10_s lab=VSSA}
C {devices/lab_pin.sym} 860 150 0 1 {name=l_M10_b lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 150 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l_M11_d lab=O2}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l_M11_g lab=C}
C {devices/lab_pin.sym} 1060 180 0 1 {name=l_M11_s lab=VSSA}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l_M11_b lab=VSSA}
T {M12, M13  squares O2 at VDDA: minimum size, one gate load.} 1200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 150 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 120 0 1 {name=l_M12_d lab=O3}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l_M12_g lab=O2}
C {devices/lab_pin.sym} 1260 180 0 1 {name=l_M12_s lab=VSSA}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l_M12_b lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -60 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l_M13_d lab=O3}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l_M13_g lab=O2}
C {devices/lab_pin.sym} 1260 -90 0 1 {name=l_M13_s lab=VDDA}
C {devices/lab_pin.sym} 1260 -60 0 1 {name=l_M13_b lab=VDDA}
T {M14, M15  down-shift to VDDD: an inverter on VDDD with a 0/3.3 V gate; MP wide because an
hv PMOS at 1.08 V (ss_cold) is barely on; at 3.3 V on its gate it is off.  M14's source returns
to VSSD (OUT is referred to the logic's ground), its body stays on VSSA (no substrate tie on VSSD).} 1400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 150 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l_M14_d lab=OUT}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l_M14_g lab=O3}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l_M14_s lab=VSSD}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l_M14_b lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -60 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l_M15_d lab=OUT}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l_M15_g lab=O3}
C {devices/lab_pin.sym} 1460 -90 0 1 {name=l_M15_s lab=VDDD}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l_M15_b lab=VDDD}
T {MH  hysteresis sink, I_H ~0.2 uA from IB (W/L 1/26 of MB's): the window is 2 I_H / g_m of
the pair, 5.7 mV at tt. Long (13 um) for a small, well-matched current.} 1640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 300 0 0 {name=MH l=13u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 1 {name=l_MH_d lab=H}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l_MH_g lab=IB}
C {devices/lab_pin.sym} 1660 330 0 1 {name=l_MH_s lab=VSSA}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l_MH_b lab=VSSA}
T {MSA, MSB  steer I_H into A while O2 is high (OUT high), into B while it is low: the winning
side gets I_H more, so the input must come back by 2 I_H / g_m to flip the output. Minimum size.} 1640 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 150 0 0 {name=MSA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 120 0 1 {name=l_MSA_d lab=A}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l_MSA_g lab=O2}
C {devices/lab_pin.sym} 1860 180 0 1 {name=l_MSA_s lab=H}
C {devices/lab_pin.sym} 1860 150 0 1 {name=l_MSA_b lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 150 0 0 {name=MSB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 120 0 1 {name=l_MSB_d lab=B}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l_MSB_g lab=O3}
C {devices/lab_pin.sym} 2060 180 0 1 {name=l_MSB_s lab=H}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l_MSB_b lab=VSSA}
C {devices/iopin.sym} -540 -210 0 0 {name=p_VSSD lab=VSSD}
