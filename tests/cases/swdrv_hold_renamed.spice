* swdrv whose hold's loop node is no longer N1 (as an extracted netlist may name it by place).
* Input of tests/tcl/bench.test (bench-36).
.subckt swdrv_hold VDDA VSSA VDDD HOLD
XMD1 a_12_40# VDDD VSSA VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMD2 a_12_40# OK VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1 m=1
.ends swdrv_hold

.subckt swdrv PHI1_L PHI2_L PHI1_H PHI2_H G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H VDDA VSSA VDDD VSSD
XH VDDA VSSA VDDD HOLD swdrv_hold
.ends swdrv
