* injector_q: charge per transfer of the injector alone, ideal IN and VREFB at 1.0 V
* Phases as the controller makes them (one-tick gaps), with B opening 3 ns before A.
* No board source: the injector takes no supply, VREF or IBIAS pin. IN (the virtual ground),
* VREFB (the buffer's output) and the gate drives (swdrv's outputs) are nodes inside the channel
* and the measurement's stimulus, so they stay ideal; the charge is read through vin.
xinj in vrefb 0 g1a_l g1b_l g2a_l g2b_l g1a_h g1b_h g2a_h g2b_h injector
vin in 0 1.0
vrefb vrefb 0 1.0
* phi1 high until 50 ns, phi2 100-250 ns, phi1 again from 300 ns; B falls at t, A at t+3 ns
vg1b_l g1b_l 0 pwl(0 {vdd} 50n {vdd} 51n 0 300n 0 301n {vdd})
vg1a_l g1a_l 0 pwl(0 {vdd} 53n {vdd} 54n 0 300n 0 301n {vdd})
vg2a_l g2a_l 0 pwl(0 0 100n 0 101n {vdd} 253n {vdd} 254n 0)
vg2b_l g2b_l 0 pwl(0 0 100n 0 101n {vdd} 250n {vdd} 251n 0)
vg1b_h g1b_h 0 pwl(0 {vdd} 450n {vdd} 451n 0 700n 0 701n {vdd})
vg1a_h g1a_h 0 pwl(0 {vdd} 453n {vdd} 454n 0 700n 0 701n {vdd})
vg2a_h g2a_h 0 pwl(0 0 500n 0 501n {vdd} 653n {vdd} 654n 0)
vg2b_h g2b_h 0 pwl(0 0 500n 0 501n {vdd} 650n {vdd} 651n 0)
.control
tran 0.1n 800n
let iin = i(vin)
meas tran ql integ iin from=90n to=280n
meas tran qh integ iin from=490n to=680n
let qlf = ql*1e15
let qhp = qh*1e12
let r = qh/ql
echo "q_low_fc = $&qlf"
echo "q_high_pc = $&qhp"
echo "ratio = $&r"
.endc
.end
