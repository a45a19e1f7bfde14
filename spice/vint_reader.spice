* vint_reader: the monitor's track-and-hold on the VINT pin
.subckt vint_reader VINT VH HOLD VDDA VSSA
* gate drives from HOLD (VDDA level, high = hold)
* MN1, MP1  inv1  0.5/0.45, 1/0.45 um   drives the NMOS switch and the PMOS dummy (about 4 fF):
*                                       ~1 ns edges, so the hold instant is the strobe's
* MN2, MP2  inv2  0.5/0.45, 1/0.45 um   the complement, one gate later: the PMOS opens last
xmn1 TRK HOLD VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmp1 TRK HOLD VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xmn2 TRKN TRK VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmp2 TRKN TRK VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* switch, a transmission gate: on-resistance x CH under 1.2 ns at every corner
* MNS  1/0.45 um   carries the bottom of VINT's span (0.55 V), where the PMOS is off
* MPS  2/0.45 um   carries the top (VDDA - 0.55 V), where the NMOS is off at 3.0 V
xmns VINT TRK VH VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xmps VINT TRKN VH VDDA sg13_hv_pmos w=2u l=0.45u ng=1 m=1
* charge-injection dummies, half the switches, source and drain on VH, on while holding: they
* take back the switches' channel charge. Without them the held value moved 16 mV per volt of
* VINT (a 1.6% gain and 2 mV of bow over the high range's span); with them 0.3 mV per volt
* across the low range's span (ideal VINT, tt)
* MDN  0.5/0.45 um  NMOS, gate TRKN
* MDP  1/0.45 um    PMOS, gate TRK
xmdn VH TRKN VH VSSA sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xmdp VH TRK VH VDDA sg13_hv_pmos w=1u l=0.45u ng=1 m=1
* hold capacitor
* CH  0.2 pF, cap_cmim 11.5 um square (1.5 fF/um2 x 132 um2 + 40 aF/um x 46 um): VINT sees
*     0.19 to 0.23 pF with the switches (cap corners), under the pin's 0.3 pF with room for the
*     route; kT/C 0.14 mV rms. Top plate on VH.
xch VH VSSA cap_cmim w=11.5e-6 l=11.5e-6 m=1
.ends vint_reader
