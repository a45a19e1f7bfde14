* A drawn injector's extracted netlist, cut short, whose unit XH[5] has lost its plate labels: Magic
* names its plates by place. Input of tests/tcl/bench.test (bench-6).
.subckt injector IN VREFB VSSA G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H
X0 xl_b xl_a cap_cmim l=9.08u w=9.08u
X1 xh[1]_b xh[1]_a cap_cmim l=9.08u w=9.08u
X2 xh[2]_b xh[2]_a cap_cmim l=9.08u w=9.08u
X3 xh[3]_b xh[3]_a cap_cmim l=9.08u w=9.08u
X4 xh[4]_b xh[4]_a cap_cmim l=9.08u w=9.08u
X5 net_64_275_50_595 net_61_075_50_595 cap_cmim l=9.08u w=9.08u
X6 IN G2B_H net_64_275_50_595 VSSA sg13_hv_nmos w=0.5u l=0.45u
.ends injector
