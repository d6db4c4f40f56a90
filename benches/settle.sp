settle: replica after the search's largest code steps
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice

* supply ramped up from zero in 0.5 us, enable at 1 us, clock stopped
vsupply vsup 0 pwl(0 0 0.5u {vdd})
rsupply vsup vdd 1
ven ens 0 pulse(0 {vdd} 1u 2n 2n 1 2)
ren ens en 50
vclk clk 0 0

* the search's largest steps: from code 64, its first trial, down to 32 at 5 us, back at 64
* from 8 us and up to 96 at 11 us
.param down=5u up=11u
.csparam down_time = {down}
.csparam up_time = {up}
vlow low 0 0
vc5 c5s 0 pwl(0 0 {down} 0 {down+2n} {vdd} {up-3u} {vdd} {up-3u+2n} 0 {up} 0 {up+2n} {vdd})
vc6 c6s 0 pwl(0 {vdd} {down} {vdd} {down+2n} 0 {up-3u} 0 {up-3u+2n} {vdd})
rc0 low c0_l 100
rc1 low c1_l 100
rc2 low c2_l 100
rc3 low c3_l 100
rc4 low c4_l 100
rc5 c5s c5_l 100
rc6 c6s c6_l 100

* replica and fold on once EN is high, comparator off, dump switches as during the search;
* with the replica on while EN was low, the first operating point failed at slow_cold
vrepl repls 0 pwl(0 0 1.5u 0 {1.5u+2n} {vdd})
rrepl repls repl_en_l 100
rcomp low comp_en_l 100
rdone low done_l 100

.include $ROOT/benches/pins.inc

xdut vdd 0 en clk vref rext iout1 iout2 iout3 iout4
+ clk_d en_d cmp_d pgood_d c0_l c1_l c2_l c3_l c4_l c5_l c6_l repl_en_l comp_en_l done_l
+ code0 code1 code2 code3 code4 code5 code6 done_pin startcal_analog

.option method=gear reltol=1e-4
.control
set num_threads=1
* the replica's current reaches the fold through its input cascode, a net of its own in the
* extracted core as in the schematic
save @n.xdut.xfold.xinc.nsg13_lv_pmos[ids]
let steps_stop = up_time + 3u

* a step limit of 5 ns: at the trim sweep's 50 ns the error read 450 ns after
* a step at fast_hot came out 0.083% against 0.012% at 5 ns
* from zero node voltages with the supply ramped: from the enable-low operating point the run at
* slow_cold with rspread 0.8 was still in its first 2 us after 30 minutes (doc/notes/trim-enable-low-operating-point.md)
tran 1n $&steps_stop 0 5n uic
let last_time = time[length(time) - 1]
if last_time lt steps_stop - 1n
  echo "error: step transient stopped at $&last_time s"
  quit 1
end

* worst replica error from 450 ns to 1 us after each step, against its value 2.9 us after it; a
* single reading can fall where the settling crosses zero; the value 0.5 us earlier shows whether
* it has settled
let settle_pct = 0
foreach jump $&down_time $&up_time
  let early = $jump + 450n
  let late = $jump + 1u
  let settled_time = $jump + 2.9u
  let before_time = $jump + 2.4u
  let replica_high = 0
  let replica_low = 0
  let replica_settled = 0
  let replica_before = 0
  meas tran replica_high max @n.xdut.xfold.xinc.nsg13_lv_pmos[ids] from=$&early to=$&late
  meas tran replica_low min @n.xdut.xfold.xinc.nsg13_lv_pmos[ids] from=$&early to=$&late
  meas tran replica_settled find @n.xdut.xfold.xinc.nsg13_lv_pmos[ids] at=$&settled_time
  meas tran replica_before find @n.xdut.xfold.xinc.nsg13_lv_pmos[ids] at=$&before_time
  if replica_high = 0 or replica_low = 0 or replica_settled = 0 or replica_before = 0
    echo "error: replica reading failed"
    quit 1
  end
  let error_high = abs((replica_high - replica_settled) / replica_settled)
  let error_low = abs((replica_low - replica_settled) / replica_settled)
  let error_pct = 100 * error_high
  if error_low gt error_high
    let error_pct = 100 * error_low
  end
  let drift_pct = 100 * abs((replica_before - replica_settled) / replica_settled)
  let replica_ua = 1e6 * abs(replica_settled)
  echo "step at $jump s: replica_ua = $&replica_ua, error_pct = $&error_pct, drift_pct = $&drift_pct"
  if drift_pct gt 0.005
    echo "error: replica still moving 2.4 us after the step"
    quit 1
  end
  if error_pct gt settle_pct
    let settle_pct = error_pct
  end
end
echo "settle_pct = $&settle_pct"
.endc
.end
