output change from 1.08 to 1.32 V, code frozen
.include $ROOT/cells/startcal.spice
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/powerup.inc

* the code is frozen by the calibration itself; after DONE the supply is ramped slowly to
* both ends of its range, because operating points of this circuit do not converge reliably
.control
set num_threads=1
save vout1#branch vout2#branch vout3#branch vout4#branch v(vsup) v(vdd)
let high_step = 1.32 - @vsupply[dc]
let low_step = 1.08 - @vsupply[dc]
alter @vsupply_step[pwl] = [ 0 0 40u 0 80u $&high_step 160u $&low_step ]
* a 20 ns step limit through the calibration: with a longer one the transient stalled in a
* comparator decision at ss, 1.32 V, -40 C (doc/notes/crossing-calibration-step.md)
tran 10n 160u 0 20n

set worst = 0
foreach out 1 2 3 4
  meas tran nominal avg i(vout$out) from=35u to=40u
  meas tran high max i(vout$out) from=40u to=160u
  meas tran low min i(vout$out) from=40u to=160u
  let change = abs(high - low) / abs(nominal) * 100
  echo "change$out = $&change"
  if change gt $worst
    set worst = "$&change"
  end
end
meas tran supply_high max v(vdd) from=40u to=160u
meas tran supply_low min v(vdd) from=40u to=160u
echo "change_pct = $worst"
.endc
.end
