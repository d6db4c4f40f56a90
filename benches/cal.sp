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
tran 10n 80u 0 20n

* final value and settling of each output
set worst_error = 0
set worst_settle = 0
foreach out 1 2 3 4
  meas tran final avg i(vout$out) from=75u to=80u
  meas tran high max i(vout$out) from=52u to=80u
  meas tran low min i(vout$out) from=52u to=80u
  let current = abs(final)
  let error = abs(current - 100e-6) / 100e-6 * 100
  let settle = abs(high - final) / current * 100
  let settle_low = abs(low - final) / current * 100
  if settle_low gt settle
    let settle = settle_low
  end
  let microamps = current * 1e6
  echo "i$out = $&microamps"
  if error gt $worst_error
    set worst_error = "$&error"
  end
  if settle gt $worst_settle
    set worst_settle = "$&settle"
  end
end
echo "err_pct = $worst_error"
echo "settle_pct = $worst_settle"

* supply current after calibration, outputs excluded
meas tran supply avg i(vsupply) from=75u to=80u
let idd = abs(supply) * 1e6
echo "idd_ua = $&idd"

* supply current with EN low, before the enable edge at 2 us
meas tran supply_off avg i(vsupply) from=1u to=1.9u
let idd_off = abs(supply_off) * 1e6
echo "idd_off_ua = $&idd_off"

* code, and the replica drain at the last decision
meas tran supply_level find v(vsup) at=79u
let half = supply_level / 2
let code = 0
let weight = 1
let last_bit = 0
foreach bit 0 1 2 3 4 5 6
  meas tran level find v(code$bit) at=79u
  if level gt half
    let code = code + weight
    if weight eq 1
      let last_bit = 1
    end
  end
  let weight = weight * 2
end
echo "code = $&code"
meas tran done_time when v(done)=$&half rise=1
let done_us = done_time * 1e6
echo "done_us = $&done_us"
let before_start = done_time - 0.3e-6
let before_stop = done_time - 0.02e-6
meas tran replica avg v(xdut.xana.repl) from=$&before_start to=$&before_stop
echo "v_replica = $&replica"

* each output's change across DONE, where the replica and fold switch off; bit 0 is set
* until the last decision, so one dac unit, a ratio of (182 + code + 1) / (182 + code),
* is taken out where that decision cleared it
let code_before = code + 1 - last_bit
let unit_ratio = (182 + code_before) / (182 + code)
set worst_shift = 0
foreach out 1 2 3 4
  meas tran before avg i(vout$out) from=$&before_start to=$&before_stop
  meas tran after avg i(vout$out) from=75u to=80u
  let shift = (after / before * unit_ratio - 1) * 100
  echo "done_shift$out = $&shift"
  let shift_size = abs(shift)
  if shift_size gt $worst_shift
    set worst_shift = "$&shift_size"
  end
end
echo "done_shift_pct = $worst_shift"
.endc
.end
