* addcfc_wires: estimated wire capacitance of the channel, to ground, before layout. It stays a
* subcircuit of its own so that a net's estimate is dropped when that part is drawn and its
* extracted netlist brings the real one. Estimates at ~0.1 fF/um (Metal2-4 over field).
* The injector is drawn (layout/injector.tcl): its extracted netlist now carries the array's share
* of IN and VREFB (tracks along five rows and a spine: 79 and 83 fF) and the gate drives' runs
* along the array (about 205 fF on each high-range drive, 34 to 48 fF on the low range's, which
* runs along one row). What stays here is the wiring between the blocks, up to the array's spines.
.subckt addcfc_wires IN VINT VREFB VTH CMP OVR G1A_L G1B_L G2A_L G2B_L G1A_H G1B_H G2A_H G2B_H VSSA
* IN: the OTA's input, C_f and the array's IN spine, ~0.3 mm (was 150 fF with the array's ~1.5 mm)
cin IN VSSA 30f
* VINT: OTA output to C_f, both comparators and the pin, ~1 mm
cvint VINT VSSA 100f
* VREFB: the buffer to the array's VREFB spine, ~0.3 mm (was 300 fF with the ~3 mm along the array)
cvrefb VREFB VSSA 30f
* VTH: divider tap to the comparator, ~0.5 mm (it also has its 3 pF filter)
cvth VTH VSSA 50f
* comparator outputs to the logic's bridge, ~0.2 mm each
ccmp CMP VSSA 20f
covr OVR VSSA 20f
* gate drives: swdrv's outputs to the array's gate spines, ~0.2 mm each (were 100 fF for the high
* range's run along 32 units and 10 fF for the low range's reach to one)
cg1al G1A_L VSSA 20f
cg1bl G1B_L VSSA 20f
cg2al G2A_L VSSA 20f
cg2bl G2B_L VSSA 20f
cg1ah G1A_H VSSA 20f
cg1bh G1B_H VSSA 20f
cg2ah G2A_H VSSA 20f
cg2bh G2B_H VSSA 20f
.ends addcfc_wires
