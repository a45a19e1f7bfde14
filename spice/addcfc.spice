* addcfc: the whole channel, written by hand. Leaf cells (xschem netlists, or the injector's
* extracted netlist once drawn), the integrating capacitor C_f, the wire-load estimates in their
* own subcircuit, and the controller (SystemVerilog, run by d_cosim) with its bridges.
*
* Ports: the chamber's node IN, the 1.0 V reference VREF (gate loads and the VTH divider only),
* the 10 uA bias current IBIAS (flows into the pin), the residue pin VINT (at most 0.3 pF of
* reader), the 10 MHz clock CLK, RST_N and RANGE (1 = high range) at VDDD level, and the
* controller's outputs at VDDD level: COUNT[23:0], TICKS[25:0], RANGE_Q, WIN, OVF.
* VSSA is the analog ground: every body and every substrate tie. VSSD returns only the VDDD-level
* stages (the comparators' output inverters, swdrv's input inverters). The controller's bridges
* are referred to node 0, the board's ground (doc/interfaces.md).

.subckt addcfc IN VREF IBIAS VINT CLK RST_N RANGE
+ COUNT23 COUNT22 COUNT21 COUNT20 COUNT19 COUNT18 COUNT17 COUNT16 COUNT15 COUNT14 COUNT13 COUNT12
+ COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ TICKS25 TICKS24 TICKS23 TICKS22 TICKS21 TICKS20 TICKS19 TICKS18 TICKS17 TICKS16 TICKS15 TICKS14 TICKS13
+ TICKS12 TICKS11 TICKS10 TICKS9 TICKS8 TICKS7 TICKS6 TICKS5 TICKS4 TICKS3 TICKS2 TICKS1 TICKS0
+ RANGE_Q WIN OVF VDDA VSSA VDDD VSSD

* bias currents into each block, and the two thresholds from VDDA and the VREF pin
xbias IBIAS VREF IB_OTA IB_BUF IB_CMP IB_OVR VTH VOVR VDDA VSSA bias

* the integrator: the OTA with C_f = 4 pF from VINT to IN. 51.59 um square: 1.5 fF/um2 x
* 2661.5 um2 + 40 aF/um x 206.4 um = 4.00 pF. Top plate on IN, so the bottom plate's substrate
* capacitance hangs on the driven node VINT.
xota VREF IN VINT IB_OTA VDDA VSSA ota
xcf IN VINT cap_cmim w=51.59e-6 l=51.59e-6 m=1

* the loop comparator (VINT against VTH) and the overload detector (VINT against VOVR)
xcmp VINT VTH CMP IB_CMP VDDA VSSA VDDD VSSD comparator
xovr VINT VOVR OVR IB_OVR VDDA VSSA VDDD VSSD comparator

* the reference buffer: VREFB feeds only the injector, through the buffer's isolation resistor,
* with the array's local decoupling (spice/vrefb_iso.spice)
xbuf VREF VREFBO IB_BUF VDDA VSSA vref_buf
xiso VREFBO VREFB VSSA vrefb_iso

* the charge injector and its gate drives
xinj IN VREFB VSSA G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H injector
xdrv PHI1_L PHI2_L PHI1_H PHI2_H G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H VDDA VSSA VDDD VSSD swdrv

* wire-load estimates (dropped for the parts that are drawn and extracted)
xwires IN VINT VREFB VTH CMP OVR G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H VSSA addcfc_wires

* ---- the controller -----------------------------------------------------------------------
* d_cosim maps a node list onto a vector MSB first: vin = {clk, rst_n, range, cmp, ovr},
* vout = {phi1_l, phi2_l, phi1_h, phi2_h, win, ovf, range_q, count[23:0], ticks[25:0]}.
* Explicit delays: the bridges would otherwise add 1 ns each; 0.1 ns here, and the dac edges
* are 1 ns, like a standard cell's output into a short wire.
aadc [CLK RST_N RANGE CMP OVR] [dclk drstn drange dcmp dovr] addcfc_adc
actrl [dclk drstn drange dcmp dovr]
+ [dphi1_l dphi2_l dphi1_h dphi2_h dwin dovf drangeq
+  dc23 dc22 dc21 dc20 dc19 dc18 dc17 dc16 dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ addcfc_ctrl
adac [dphi1_l dphi2_l dphi1_h dphi2_h dwin dovf drangeq
+  dc23 dc22 dc21 dc20 dc19 dc18 dc17 dc16 dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ [PHI1_L PHI2_L PHI1_H PHI2_H WIN OVF RANGE_Q
+  COUNT23 COUNT22 COUNT21 COUNT20 COUNT19 COUNT18 COUNT17 COUNT16 COUNT15 COUNT14 COUNT13 COUNT12
+  COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+  TICKS25 TICKS24 TICKS23 TICKS22 TICKS21 TICKS20 TICKS19 TICKS18 TICKS17 TICKS16 TICKS15 TICKS14 TICKS13
+  TICKS12 TICKS11 TICKS10 TICKS9 TICKS8 TICKS7 TICKS6 TICKS5 TICKS4 TICKS3 TICKS2 TICKS1 TICKS0]
+ addcfc_dac
.model addcfc_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10)
.model addcfc_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/addcfc_cosim.vvp"] delay=1e-10)
.model addcfc_dac dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=1e-9 t_fall=1e-9)
.ends addcfc

.include addcfc_wires.spice
.include vrefb_iso.spice
