* vint_reader: the monitor's track-and-hold alone: load on VINT, tracking, pedestal, kick
* VINT stands for the OTA's output and stays ideal (a source); VDDA comes from the board
* (spice/bench_sources.spice); HOLD stands for the monitor's strobe at VDDA level, 1 ns edges.
* Levels in mV: figure NAME_atLEV is taken with VINT at LEV mV.
.include $ROOT/spice/vint_reader.spice
.include $ROOT/spice/bench_sources.spice
.param lev = 1800   $ VINT's level, mV
xvdda vdda 0 board_supply vset={vdd}
xrd vint vh hold vdda 0 vint_reader
* tracking: a 9 uA ramp on 4 pF (2.25 V/us) through lev from 100 to 300 ns; hold at 400 ns
vin vint 0 pwl(0 {lev/1000 - 0.225} 100n {lev/1000 - 0.225} 300n {lev/1000 + 0.225} 301n {lev/1000})
vhold hold 0 pwl(0 0 400n 0 401n {vdd})
.control
set num_threads=1
* load and tracking time constant on the ramp, at the bottom, middle and top of VINT's span
foreach lv 1000 1800 2400
  alterparam lev = $lv
  reset
  tran 0.05n 600n
  meas tran iv avg i(vin) from=200n to=290n
  meas tran va find v(vint) at=250n
  meas tran vb find v(vh) at=250n
  let c = -iv / 2.25e6 * 1e15
  let tau = (va - vb) / 2.25e6 * 1e9
  echo "cload_ff_at$lv = $&c"
  echo "tau_ns_at$lv = $&tau"
end
* pedestal (held value over VINT) and the charge into VINT at the hold edge, VINT held still
foreach lv 600 1000 1600 1700 1800 1900 2000 2400 2750
  alterparam lev = $lv
  reset
  tran 0.05n 600n
  meas tran vs find v(vint) at=390n
  meas tran vh1 find v(vh) at=550n
  meas tran qk integ i(vin) from=395n to=550n
  let ped = (vh1 - vs) * 1e3
  let qf = -qk * 1e15
  echo "pedestal_mv_at$lv = $&ped"
  echo "kick_fc_at$lv = $&qf"
end
.endc
.end
