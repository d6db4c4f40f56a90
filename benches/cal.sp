power-up calibration of the whole IP
.include $ROOT/cells/startcal.spice
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice

.include $ROOT/benches/powerup.inc

.control
set num_threads=1
save vsupply#branch vout1#branch vout2#branch vout3#branch vout4#branch v(vsup) v(done) v(xdut.xana.repl) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(rext) v(vref)
* a 20 ns step limit through the calibration: with a longer one the transient stalled in a
* comparator decision at ss, 1.32 V, -40 C (doc/notes/crossing-calibration-step.md)
let run_end = 80u
tran 10n $&run_end 0 20n

* a transient that stopped short, or a reading that failed, gives no figure: ngspice takes the
* part of a window that there is, and a failed meas keeps the value it had
let last = length(time) - 1
let stopped = time[last]
if stopped lt run_end - 1n
  echo "error: transient stopped at $&stopped s"
  quit 1
end

* final value and settling of each output
set currents = ( )
set worst_error = 0
set worst_settle = 0
foreach out 1 2 3 4
  let final = 0
  let high = 0
  let low = 0
  meas tran final avg i(vout$out) from=75u to=80u
  meas tran high max i(vout$out) from=52u to=80u
  meas tran low min i(vout$out) from=52u to=80u
  if final eq 0 or high eq 0 or low eq 0
    echo "error: no current reading on output $out"
    quit 1
  end
  let current = abs(final)
  let error = abs(current - 100e-6) / 100e-6 * 100
  let settle = abs(high - final) / current * 100
  let settle_low = abs(low - final) / current * 100
  if settle_low gt settle
    let settle = settle_low
  end
  let microamps = current * 1e6
  set currents = ( $currents $&microamps )
  if error gt $worst_error
    set worst_error = "$&error"
  end
  if settle gt $worst_settle
    set worst_settle = "$&settle"
  end
end

* supply current after calibration, outputs excluded, and with EN low before the edge at 2 us
let supply = 0
let supply_off = 0
meas tran supply avg i(vsupply) from=75u to=80u
meas tran supply_off avg i(vsupply) from=1u to=1.9u
if supply eq 0 or supply_off eq 0
  echo "error: no supply current reading"
  quit 1
end
let idd = abs(supply) * 1e6
let idd_off = abs(supply_off) * 1e6

* code, and the replica drain at the last decision
let supply_level = 0
meas tran supply_level find v(vsup) at=79u
if supply_level le 0
  echo "error: no supply level reading"
  quit 1
end
let half = supply_level / 2
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let level = -1
  meas tran level find v(code$bit) at=79u
  if level lt 0
    echo "error: no reading of code bit $bit"
    quit 1
  end
  if level gt half
    let code = code + weight
  end
  let weight = weight * 2
end
let done_time = -1
meas tran done_time when v(done)=$&half rise=1
if done_time le 0
  echo "error: DONE never rose"
  quit 1
end
let done_us = done_time * 1e6
let before_start = done_time - 0.3e-6
let before_stop = done_time - 0.02e-6
let replica = 0
meas tran replica avg v(xdut.xana.repl) from=$&before_start to=$&before_stop
if replica eq 0
  echo "error: no replica drain reading"
  quit 1
end

* each output's change across DONE, where the replica and fold switch off; the window before
* it lies in the guard clocks, where the code is already final
set shifts = ( )
set worst_shift = 0
foreach out 1 2 3 4
  let before = 0
  let after = 0
  meas tran before avg i(vout$out) from=$&before_start to=$&before_stop
  meas tran after avg i(vout$out) from=75u to=80u
  if before eq 0 or after eq 0
    echo "error: no reading across DONE on output $out"
    quit 1
  end
  let shift = (after / before - 1) * 100
  set shifts = ( $shifts $&shift )
  let shift_size = abs(shift)
  if shift_size gt $worst_shift
    set worst_shift = "$&shift_size"
  end
end

* figures, once every reading is in
let index = 0
foreach microamps $currents
  let index = index + 1
  echo "i$&index = $microamps"
end
echo "err_pct = $worst_error"
echo "settle_pct = $worst_settle"
echo "idd_ua = $&idd"
echo "idd_off_ua = $&idd_off"
echo "code = $&code"
echo "done_us = $&done_us"
echo "v_replica = $&replica"
let index = 0
foreach shift $shifts
  let index = index + 1
  echo "done_shift$&index = $shift"
end
echo "done_shift_pct = $worst_shift"
.endc
.end
