* vrefb_iso: the VREF buffer's isolation resistor and the array's local decoupling on VREFB.
* The buffer's output (BUF) drives the injector's VREFB through RISO; CDEC holds VREFB at the
* array. Without it the two ranges saw different VREFB impedances at the instant their switches
* open: the idle high array (4 pF in phi1) decouples VREFB for the low range's transfers, the idle
* low unit (125 fF) does not for the high range's, and 32 switches kick VREFB together, so the
* high range lost 0.3 to 0.5% of charge against the low (charge ratio 31.74 to 31.86 at the three
* corners, extracted; design notes, "The charge ratio and VREFB").
.subckt vrefb_iso BUF VREFB VSSA
* RISO  500 Ohm (rppd 2 x 3.6 um): isolates the buffer's loop from CDEC, whose pole would
*       otherwise sit under its 20-30 MHz crossover (phase margin 67 to 77 deg with it, against
*       55 to 62 deg at 200 Ohm); 500 Ohm x 14.5 pF (CDEC and the idle array) is 7 ns, so VREFB
*       is back within microvolts long before each phase ends
xriso BUF VREFB VSSA rppd w=2e-6 l=3.6e-6 m=1 b=0
* CDEC  10 pF, four cap_cmim 40.8 um square (2.5 pF each; one 81.6 um plate stalled the time
*       step at reltol 1e-3 in the dynamic and demo benches): 2.5 times the high array, so a 4 pC
*       transfer dips VREFB 0.24 V instead of 0.6 V and the kick of 32 switches is a few mV at
*       most; 5 pF already gave a ratio of 32.02, 10 pF 32.03 (schematic, tt). Top plates on VREFB.
xcdec1 VREFB VSSA cap_cmim w=40.8e-6 l=40.8e-6 m=1
xcdec2 VREFB VSSA cap_cmim w=40.8e-6 l=40.8e-6 m=1
xcdec3 VREFB VSSA cap_cmim w=40.8e-6 l=40.8e-6 m=1
xcdec4 VREFB VSSA cap_cmim w=40.8e-6 l=40.8e-6 m=1
.ends vrefb_iso
