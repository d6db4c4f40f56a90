trim: output current at every code
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice

* supply, enable at 1 us, clock stopped
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ven ens 0 pulse(0 {vdd} 1u 2n 2n 1 2)
ren ens en 50
vclk clk 0 0

* code counter from pulse sources, a new code every 1 us from 10 us on; a transient
* from the enable-low state avoids the operating points that fail on this circuit
.param step=1u start=16u
vc0 c0s 0 pulse(0 {vdd} {start+step} 2n 2n {step-2n} {2*step})
vc1 c1s 0 pulse(0 {vdd} {start+2*step} 2n 2n {2*step-2n} {4*step})
vc2 c2s 0 pulse(0 {vdd} {start+4*step} 2n 2n {4*step-2n} {8*step})
vc3 c3s 0 pulse(0 {vdd} {start+8*step} 2n 2n {8*step-2n} {16*step})
vc4 c4s 0 pulse(0 {vdd} {start+16*step} 2n 2n {16*step-2n} {32*step})
vc5 c5p 0 pulse(0 {vdd} {start+32*step} 2n 2n {32*step-2n} {64*step})
vc6 c6p 0 pulse(0 {vdd} {start+64*step} 2n 2n {64*step-2n} {128*step})

* before the sweep, the search's largest steps with the replica and fold on: from code 64, its
* first trial, down to 32 at 5 us and up to 96 at 11 us (back at 64 from 8 us); the replica turns
* off at 14 us
.param down=5u up=11u
vjump5 c5s c5p pwl(0 0 {down} 0 {down+2n} {vdd} {up-3u} {vdd} {up-3u+2n} 0 {up} 0 {up+2n} {vdd} {start-2n} {vdd} {start} 0)
vjump6 c6s c6p pwl(0 {vdd} {down} {vdd} {down+2n} 0 {up-3u} 0 {up-3u+2n} {vdd} {start-2n} {vdd} {start} 0)
.csparam down_time = {down}
.csparam up_time = {up}
.csparam start_time = {start}
rc0 c0s c0_l 100
rc1 c1s c1_l 100
rc2 c2s c2_l 100
rc3 c3s c3_l 100
rc4 c4s c4_l 100
rc5 c5s c5_l 100
rc6 c6s c6_l 100

* comparator off and dump switches as during the search; the replica is on for the step alone
vlow low 0 0
vrepl repls 0 pwl(0 {vdd} {up+3u} {vdd} {up+3u+2n} 0)
rrepl repls repl_en_l 100
rcomp low comp_en_l 100
rdone low done_l 100

.include $ROOT/benches/pins.inc

xdut vdd 0 en clk vref rext iout1 iout2 iout3 iout4
+ clk_d en_d cmp_d pgood_d c0_l c1_l c2_l c3_l c4_l c5_l c6_l repl_en_l comp_en_l done_l
+ b0 b1 b2 b3 b4 b5 b6 done_pin startcal_analog

.option method=gear reltol=1e-4
.control
set num_threads=1
* the replica's current reaches the fold through its input cascode, a net of its own in the
* extracted core as in the schematic
save @n.xdut.xfold.xinc.nsg13_lv_pmos[ids]
* stop times before the first analysis, so that both transients see them
let steps_stop = up_time + 3u
let stop = start_time + 129 * 1u

* the steps alone, at a step limit of 5 ns: at the sweep's 50 ns the error read 450 ns after
* a step at fast_hot came out 0.083% against 0.012% at 5 ns
tran 1n $&steps_stop 0 5n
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
* a variable, because the next transient's plot hides this one's vectors
set settle_figure = "$&settle_pct"

* the sweep; steps over 50 ns stall at a code edge in some slow_cold runs
save vout1#branch vout2#branch vout3#branch vout4#branch
tran 10n $&stop 0 50n
let last_time = time[length(time) - 1]
if last_time lt stop - 1n
  echo "error: transient stopped at $&last_time s"
  quit 1
end

* output at the end of every code window
let codes = 128
let i1 = vector(codes)
let i2 = vector(codes)
let i3 = vector(codes)
let i4 = vector(codes)
let code = 0
while code < codes
  let sample = start_time + (code + 1) * 1u - 0.1u
  let reading1 = 0
  let reading2 = 0
  let reading3 = 0
  let reading4 = 0
  meas tran reading1 find i(vout1) at=$&sample
  meas tran reading2 find i(vout2) at=$&sample
  meas tran reading3 find i(vout3) at=$&sample
  meas tran reading4 find i(vout4) at=$&sample
  if reading1 = 0 or reading2 = 0 or reading3 = 0 or reading4 = 0
    echo "error: output reading failed at code $&code"
    quit 1
  end
  let i1[code] = abs(reading1)
  let i2[code] = abs(reading2)
  let i3[code] = abs(reading3)
  let i4[code] = abs(reading4)
  let code = code + 1
end

* figures, worst of the four outputs
let target = @vrefsrc[dc] / @rpad[resistance]
let step_worst = 0
let step_least = 1e3
let margin_least = 1e3
foreach out 1 2 3 4
  let current = i$out
  let step = 100 * (current[1,127] - current[0,126]) / current[0,126]
  let lsb = (current[127] - current[0]) / 127
  let margin_top = (current[127] - target) / lsb
  let margin_bottom = (target - current[0]) / lsb
  if vecmax(abs(step)) > step_worst
    let step_worst = vecmax(abs(step))
  end
  if vecmin(step) < step_least
    let step_least = vecmin(step)
  end
  if margin_top < margin_least
    let margin_least = margin_top
  end
  if margin_bottom < margin_least
    let margin_least = margin_bottom
  end
end
let bottom_ua = 1e6 * i1[0]
let top_ua = 1e6 * i1[127]
echo "step_pct = $&step_worst"
echo "min_step_pct = $&step_least"
echo "margin_lsb = $&margin_least"
echo "bottom_ua = $&bottom_ua"
echo "top_ua = $&top_ua"
echo "settle_pct = $settle_figure"
.endc
.end
