v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swdrv_phase: one phase of one range, VDDD logic level in, two 3.3 V gate drives out.
GB (B side, the plate that meets IN or VREFB) follows PHI; GA (A side) rises with it but falls
about 3.3 ns later, so at every falling phase the B switch opens first (bottom-plate order).
Rising edges of GA and GB coincide within 0.1 ns; the controller's one-tick gaps keep phases apart.} -500 -520 0 0 0.2 0.2 {}
C {devices/ipin.sym} -480 -380 0 0 {name=p_PHI lab=PHI}
C {devices/opin.sym} -480 -350 0 0 {name=p_GA lab=GA}
C {devices/opin.sym} -480 -320 0 0 {name=p_GB lab=GB}
C {devices/iopin.sym} -480 -280 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} -480 -250 0 0 {name=p_VSSA lab=VSSA}
C {devices/iopin.sym} -480 -220 0 0 {name=p_VDDD lab=VDDD}
C {devices/iopin.sym} -480 -190 0 0 {name=p_VSSD lab=VSSD}
C {devices/ipin.sym} -480 -160 0 0 {name=p_HOLD lab=HOLD}
T {MNI, MPI  VDDD inverter for the shifter's complement input.  Only one small gate to drive;
MPI is 3x MNI because an hv PMOS at 1.08 V (ss_cold) has little overdrive.  MNI's source
returns to VSSD, its body stays on VSSA (no substrate tie on VSSD).} -300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l_MNI_d lab=PHIB}
C {devices/lab_pin.sym} -320 0 0 0 {name=l_MNI_g lab=PHI}
C {devices/lab_pin.sym} -280 30 0 1 {name=l_MNI_s lab=VSSD}
C {devices/lab_pin.sym} -280 0 0 1 {name=l_MNI_b lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -90 0 0 {name=MPI l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -60 0 1 {name=l_MPI_d lab=PHIB}
C {devices/lab_pin.sym} -320 -90 0 0 {name=l_MPI_g lab=PHI}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l_MPI_s lab=VDDD}
C {devices/lab_pin.sym} -280 -90 0 1 {name=l_MPI_b lab=VDDD}
T {MN1, MN2  shifter pull-downs, driven at only 1.08 V at ss_cold: 8x wider than the
MP1/MP2 latch (W/L 4/0.45 against 0.5/1) so that they win; up-shift 1.9 ns at ss_cold, limit 10 ns.} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MN1_d lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MN1_g lab=PHI}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MN1_s lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MN1_b lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MN2_d lab=Y}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MN2_g lab=PHIB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MN2_s lab=VSSA}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MN2_b lab=VSSA}
T {MP1, MP2  cross-coupled latch: weak, long, so the NMOS overpower it; no static current.} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -90 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_MP1_d lab=X}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l_MP1_g lab=Y}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l_MP1_s lab=VDDA}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l_MP1_b lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -90 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l_MP2_d lab=Y}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l_MP2_g lab=X}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l_MP2_s lab=VDDA}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l_MP2_b lab=VDDA}
T {MN3, MP3  buffers the latch node Y (Y high with PHI high) into YB; minimum sizes.} 400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MN3_d lab=YB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MN3_g lab=Y}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MN3_s lab=VSSA}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MN3_b lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -90 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l_MP3_d lab=YB}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l_MP3_g lab=Y}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l_MP3_s lab=VDDA}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l_MP3_b lab=VDDA}
T {MN4, MP4  B drive: 32 switch gates plus wire, ~150 fF; 1.5/3 um gives ~1 ns edges.} 600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MN4_d lab=GB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MN4_g lab=YB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MN4_s lab=VSSA}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MN4_b lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -90 0 0 {name=MP4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l_MP4_d lab=GB}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l_MP4_g lab=YB}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l_MP4_s lab=VDDA}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l_MP4_b lab=VDDA}
T {MN5, RD, CD  the B-to-A delay: when YB rises MN5 discharges CD (7 um square, ~75 fF) through RD
(rppd 0.5 x 77 um, ~40 kOhm) to MN6's threshold; MP5 recharges it fast. An RC to a threshold near
VDDA/2 hardly moves with the supply, the process or the temperature (rppd and MIM +-10% each, rppd
170 ppm/K): 2.6 to 3.9 ns over the corners and crossings, budget 2-5 ns. The first cut's long
MN5 (L 6 um) alone into 30 fF gave 1.9 ns (ff, -40 C, 3.6 V) to 5.3 ns (ss, 85 C, 3.0 V).} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l_MN5_d lab=DR}
C {devices/lab_pin.sym} -20 380 0 0 {name=l_MN5_g lab=YB}
C {devices/lab_pin.sym} 20 410 0 1 {name=l_MN5_s lab=VSSA}
C {devices/lab_pin.sym} 20 380 0 1 {name=l_MN5_b lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 290 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l_MP5_d lab=D}
C {devices/lab_pin.sym} -20 290 0 0 {name=l_MP5_g lab=YB}
C {devices/lab_pin.sym} 20 260 0 1 {name=l_MP5_s lab=VDDA}
C {devices/lab_pin.sym} 20 290 0 1 {name=l_MP5_b lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 100 380 0 0 {name=CD model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 350 0 1 {name=l_CD_p lab=D}
C {devices/lab_pin.sym} 100 410 0 1 {name=l_CD_m lab=VSSA}
T {MN6, MP6  restores the slow node D into YBD, YB delayed on its rising edge.} 200 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 380 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 350 0 1 {name=l_MN6_d lab=YBD}
C {devices/lab_pin.sym} 220 380 0 0 {name=l_MN6_g lab=D}
C {devices/lab_pin.sym} 260 410 0 1 {name=l_MN6_s lab=VSSA}
C {devices/lab_pin.sym} 260 380 0 1 {name=l_MN6_b lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 290 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 320 0 1 {name=l_MP6_d lab=YBD}
C {devices/lab_pin.sym} 220 290 0 0 {name=l_MP6_g lab=D}
C {devices/lab_pin.sym} 260 260 0 1 {name=l_MP6_s lab=VDDA}
C {devices/lab_pin.sym} 260 290 0 1 {name=l_MP6_b lab=VDDA}
T {MP7, MP8, MN7, MN8  A drive = NAND(YB, YBD): rises with YB falling (PHI up), falls only
when YBD has risen too.  Same load as GB, so the series NMOS are twice MN4 (3 um).} 440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 290 0 0 {name=MP7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 320 0 1 {name=l_MP7_d lab=GA}
C {devices/lab_pin.sym} 420 290 0 0 {name=l_MP7_g lab=YB}
C {devices/lab_pin.sym} 460 260 0 1 {name=l_MP7_s lab=VDDA}
C {devices/lab_pin.sym} 460 290 0 1 {name=l_MP7_b lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 290 0 0 {name=MP8 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 320 0 1 {name=l_MP8_d lab=GA}
C {devices/lab_pin.sym} 620 290 0 0 {name=l_MP8_g lab=YBD}
C {devices/lab_pin.sym} 660 260 0 1 {name=l_MP8_s lab=VDDA}
C {devices/lab_pin.sym} 660 290 0 1 {name=l_MP8_b lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 380 0 0 {name=MN7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 350 0 1 {name=l_MN7_d lab=GA}
C {devices/lab_pin.sym} 420 380 0 0 {name=l_MN7_g lab=YB}
C {devices/lab_pin.sym} 460 410 0 1 {name=l_MN7_s lab=N1}
C {devices/lab_pin.sym} 460 380 0 1 {name=l_MN7_b lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 480 0 0 {name=MN8 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 450 0 1 {name=l_MN8_d lab=N1}
C {devices/lab_pin.sym} 420 480 0 0 {name=l_MN8_g lab=YBD}
C {devices/lab_pin.sym} 460 510 0 1 {name=l_MN8_s lab=VSSA}
C {devices/lab_pin.sym} 460 480 0 1 {name=l_MN8_b lab=VSSA}
C {sg13g2_pr/rppd.sym} -100 560 0 0 {name=RD w=0.5e-6 l=77e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 530 0 1 {name=l_RD_p lab=D}
C {devices/lab_pin.sym} -100 590 0 1 {name=l_RD_m lab=DR}
T {MF  holds Y low, and so both drives off, while HOLD is high (VDDD absent, swdrv_hold): the latch
floats when PHI and PHIB are both 0.  1/0.45 overpowers MP2 (0.5/1) at any VDDA; off in operation.} -560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=MF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 1 {name=l_MF_d lab=Y}
C {devices/lab_pin.sym} -320 200 0 0 {name=l_MF_g lab=HOLD}
C {devices/lab_pin.sym} -280 230 0 1 {name=l_MF_s lab=VSSA}
C {devices/lab_pin.sym} -280 200 0 1 {name=l_MF_b lab=VSSA}
