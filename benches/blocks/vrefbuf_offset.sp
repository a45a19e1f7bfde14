* vrefbuf_offset: input offset of vref_buf in unity gain, V(OUT) - V(IN)
*
* The follower with IN at 1.0 V and IB fed 10 uA from VDDA, no load. Taken from a transient
* (2 us, from the operating point), not from a bare operating point: a failed operating
* point would silently become a transient one. The bench checks that OUT has settled
* (drift under 1 uV over the last 0.5 us) and that the loop is in its linear range
* (|V(OUT) - V(IN)| < 50 mV) before it prints; otherwise it prints nothing and exits 1.
* Prints vos_mv = V(OUT) - V(IN) in mV (run with mismatch samples for its sigma).
* Sources: VDDA and VREF from the board (spice/bench_sources.spice); IN is the VREF pin.
* IB stands for the bias cell's output inside the channel (no board pin) and stays an ideal 10 uA.

.include $ROOT/spice/bench_sources.spice
xvdd vdda 0 board_supply vset={vdd}
VSS  vssa 0 0
xvref vref 0 board_vref
IB   vdda ib 10u
XDUT vref vrefb ib vdda vssa vref_buf

.control
set num_threads=1
save v(vrefb) v(vref)
tran 1n 2u 0 10n
linearize v(vrefb) v(vref)
if length(time) < 2001
  echo "vrefbuf_offset: transient did not reach its end"
  quit 1
end
let vd = (v(vrefb) - v(vref)) * 1e3
let vos_a = mean(vd[1500,1750])
let vos_b = mean(vd[1751,2000])
let drift = abs(vos_b - vos_a)
if drift > 1e-3
  echo "vrefbuf_offset: OUT still moving ($&drift mV between the last two 0.25 us)"
  quit 1
end
if abs(vos_b) > 50
  echo "vrefbuf_offset: loop not in its linear range (OUT - IN = $&vos_b mV)"
  quit 1
end
echo "vos_mv = $&vos_b"
.endc
.end
