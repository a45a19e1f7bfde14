* bench_sources: what the board gives the channel. Every bench takes its supplies, VREF, IBIAS
* and logic drive from here instead of ideal sources. The values and their reasons are stated
* once in doc/interfaces.md ("Bench sources: what the board gives the channel"); the comments
* here only name them. A {vdd} or {vddd} parameter is the regulator's set value (its EMF): the
* pin sits below it by the rail's IR drop.
*
*   addcfc_board       the whole set for the channel (spice/addcfc.spice)
*   board_supply       a 3.3 V or 1.2 V rail: regulator, decoupling at the package pin, bond
*                      wire, pad, on-chip route to the IP's pin
*   board_supply_ramp  the same rail, its regulator ramped from 0 V (power-up benches)
*   board_ground       an IP ground pin (VSSA or VSSD) to the board's ground plane
*   board_vref         the 1.0 V reference IC behind the same kind of pin
*   board_ibias        the 10 uA bias current source, its output resistance and capacitance
*   board_drive        a logic driver's output resistance and the pin's load
*
* Node 0 is the board's ground plane: the regulators, the reference, the drivers and the chamber
* return to it, and the channel's VSSA and VSSD pins reach it each through its own bond wire and
* route (board_ground, in the channel's boards). Bond-wire and trace inductance is left out
* (doc/interfaces.md says why).

* ---- rails ---------------------------------------------------------------------------------
* board_rail: from the regulator's output node SRC to the IP's pin PIN
*   r_src    regulator's output resistance above its loop bandwidth
*   c_dec    decoupling capacitor at the package pin, with its ESR r_esr
*   r_bond   board trace, package lead and bond wire
*   c_pad    pad, ESD protection and on-chip rail capacitance at the pad
*   r_route  on-chip route from the pad to the IP's pin
.subckt board_rail SRC PIN VSS params: r_src=0.2 c_dec=100n r_esr=0.05 r_bond=0.3 c_pad=10p r_route=1
rsrc SRC BRD {r_src}
cdec BRD ESR {c_dec}
resr ESR VSS {r_esr}
rbond BRD PAD {r_bond}
cpad PAD VSS {c_pad}
rroute PAD PIN {r_route}
.ends board_rail

* board_supply: VDDA (vset = {vdd}) or VDDD (vset = {vddd}); its regulator is vsrc, so a bench reads
* the rail's current as i(v.XNAME.vsrc)
.subckt board_supply PIN VSS params: vset={vdd}
vsrc SRC VSS {vset}
* LDO 0.2 Ohm; 100 nF X7R at the pin; 0.3 Ohm bond; 10 pF pad and clamp; 1 Ohm top-metal route
xrail SRC PIN VSS board_rail r_src=0.2 c_dec=100n r_esr=0.05 r_bond=0.3 c_pad=10p r_route=1
.ends board_supply

* board_supply_ramp: the same rail, its regulator ramping from 0 V to vset in tr (power-up),
* held at 0 V for td first
.subckt board_supply_ramp PIN VSS params: vset={vdd} tr=5u td=0
vsrc SRC VSS pwl(0 0 {tr} {vset}) td={td}
xrail SRC PIN VSS board_rail r_src=0.2 c_dec=100n r_esr=0.05 r_bond=0.3 c_pad=10p r_route=1
.ends board_supply_ramp

* board_vref: the 1.0 V reference IC. vac = 1 makes its output the AC stimulus of a bench that
* measures through the VREF pin (vrefbuf_ac); the pin's voltage is then the measured input.
.subckt board_vref PIN VSS params: vset=1.0 vac=0
vsrc SRC VSS dc {vset} ac {vac}
* reference IC 10 Ohm; 100 nF at the pin; 0.3 Ohm bond; 2 pF pad (ESD diodes, no clamp);
* 5 Ohm signal route
xrail SRC PIN VSS board_rail r_src=10 c_dec=100n r_esr=0.05 r_bond=0.3 c_pad=2p r_route=5
.ends board_vref

* board_ground: an IP ground pin PIN to the board's ground plane VSS, through the pin's bond wire,
* package lead and trace (r_bond) and the on-chip route from the pad (r_route), the supplies'
* values. No capacitor of its own: the supplies' decoupling and pads return to the plane.
.subckt board_ground PIN VSS params: r_bond=0.3 r_route=1
rbond VSS PAD {r_bond}
rroute PAD PIN {r_route}
.ends board_ground

* ---- bias current ---------------------------------------------------------------------------
* board_ibias: 10 uA from SUP into PIN (the bias cell's diode), 50 Mohm of output resistance
* across the source and 5 pF at the pin (the source's output, the trace, the pad)
.subckt board_ibias SUP PIN VSS params: idc=10u
isrc SUP PIN {idc}
rout SUP PIN 50meg
cpin PIN VSS 5p
.ends board_ibias

* ---- logic drive --------------------------------------------------------------------------
* board_drive: a driver's output resistance r from the ideal 1 ns edge at IN to the pin, and
* the pin's load c (the route and the controller's input)
.subckt board_drive IN PIN VSS params: r=1k c=20f
rdrv IN PIN {r}
cpin PIN VSS {c}
.ends board_drive

* ---- the channel's whole board ---------------------------------------------------------------
* addcfc_board: supplies, reference, bias and the logic inputs of the channel.
*   va, vd   VDDA and VDDD regulators' values ({vdd}, {vddd} of the corner)
*   rng      RANGE: 1 = high range, 0 = low range (held for the whole run)
*   trst     RST_N released (1 ns edge) at this time
*   tclk     the 10 MHz clock's first rising edge
*   trng1    RANGE goes to the other range (1 ns edge) at this time, and back at trng2 (a range
*            change; both lie beyond any run unless a bench sets them)
*   VSSA, VSSD  the channel's ground pins, each to the plane VSS through its own board_ground
* Supply currents: i(v.XNAME.xva.vsrc) (VDDA, the bias source included), i(v.XNAME.xvd.vsrc).
.subckt addcfc_board VDDA VSSA VDDD VSSD VREF IBIAS CLK RST_N RANGE VSS
+ params: va={vdd} vd={vddd} rng=1 trst=290n tclk=25n trng1=1 trng2=2
xva VDDA VSS board_supply vset={va}
xvd VDDD VSS board_supply vset={vd}
xga VSSA VSS board_ground
xgd VSSD VSS board_ground
xvr VREF VSS board_vref vset=1.0
xib VDDA IBIAS VSS board_ibias idc=10u
* CLK: 10 MHz, 1 ns edges, from a clock buffer (300 Ohm) into 50 fF. The pin drives only the
* controller, whose input here is d_cosim's bridge (an ideal threshold), so the driver and its load
* act on the channel as one thing: the edge arrives 300 Ohm x 50 fF = 15 ps late. The source carries
* that delay in place of the RC, whose 15 ps node cost each clock edge about 13 more time steps
* (doc/design-notes.md, "Simulation cost").
vclk CLK VSS pulse(0 {vd} {tclk + 300*50f} 1n 1n 49n 100n)
* RST_N and RANGE: 1 ns edges from small drivers (1 kOhm) into 20 fF
vrst RST0 VSS pwl(0 0 {trst} 0 {trst + 1n} {vd})
xrst RST0 RST_N VSS board_drive r=1k c=20f
vrng RNG0 VSS pwl(0 {rng * vd} {trng1} {rng * vd} {trng1 + 1n} {(1 - rng) * vd}
+ {trng2} {(1 - rng) * vd} {trng2 + 1n} {rng * vd})
xrng RNG0 RANGE VSS board_drive r=1k c=20f
.ends addcfc_board

* addcfc_board_pu: the same board powered up from nothing. The two regulators and the reference
* IC ramp from 0 V over tr; the bias source's current ramps with them (its output follows the
* VDDA rail it hangs from). The clock runs from the start (a crystal oscillator on its own
* supply); RST_N is held low until trst, as a supervisor holds it until the rails are good.
* tdd holds VDDD's regulator at 0 V that long before its ramp (a logic supply that comes late).
.subckt addcfc_board_pu VDDA VSSA VDDD VSSD VREF IBIAS CLK RST_N RANGE VSS
+ params: va={vdd} vd={vddd} rng=1 trst=10.29u tclk=25n tr=5u tdd=0
xva VDDA VSS board_supply_ramp vset={va} tr={tr}
xvd VDDD VSS board_supply_ramp vset={vd} tr={tr} td={tdd}
xga VSSA VSS board_ground
xgd VSSD VSS board_ground
vvr SRCR VSS pwl(0 0 {tr} 1.0)
xvr SRCR VREF VSS board_rail r_src=10 c_dec=100n r_esr=0.05 r_bond=0.3 c_pad=2p r_route=5
isrc VDDA IBIAS pwl(0 0 {tr} 10u)
rout VDDA IBIAS 50meg
cpin IBIAS VSS 5p
vclk CLK VSS pulse(0 {vd} {tclk + 300*50f} 1n 1n 49n 100n)
vrst RST0 VSS pwl(0 0 {trst} 0 {trst + 1n} {vd})
xrst RST0 RST_N VSS board_drive r=1k c=20f
vrng RNG0 VSS {rng * vd}
xrng RNG0 RANGE VSS board_drive r=1k c=20f
.ends addcfc_board_pu
