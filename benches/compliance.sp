output change over 0.4 to 0.9 V, code frozen
.include $ROOT/cells/startcal.spice
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/powerup.inc

* the code is frozen by the calibration itself; after DONE each output in turn is ramped
* slowly over its range, because operating points of this circuit do not converge reliably;
* the 1 pF loads add under 0.01% to the readings
.control
set num_threads=1
save vout1#branch vout2#branch vout3#branch vout4#branch v(iout1)
* after the four sweeps output 1 goes on down to 50 mV and up to 50 mV below the supply,
* outside the range that the row judges, for the datasheet's curve
let headroom = @vsupply[dc] - 0.65
alter @vstep1[pwl] = [ 0 0 40u 0 80u 0.3 160u -0.2 180u 0 600u 0 655u -0.55 710u 0 770u $&headroom 830u 0 ]
alter @vstep2[pwl] = [ 0 0 180u 0 220u 0.3 300u -0.2 320u 0 ]
alter @vstep3[pwl] = [ 0 0 320u 0 360u 0.3 440u -0.2 460u 0 ]
alter @vstep4[pwl] = [ 0 0 460u 0 500u 0.3 580u -0.2 600u 0 ]
* a 20 ns step limit through the calibration: with a longer one the transient stalled in a
* comparator decision at ss, 1.32 V, -40 C (doc/notes/crossing-calibration-step.md)
tran 10n 830u 0 20n

set worst = 0
set start = ( 40u 180u 320u 460u )
set stop = ( 160u 300u 440u 580u )
foreach out 1 2 3 4
  meas tran nominal avg i(vout$out) from=35u to=40u
  meas tran high max i(vout$out) from=$start[$out] to=$stop[$out]
  meas tran low min i(vout$out) from=$start[$out] to=$stop[$out]
  let change = abs(high - low) / abs(nominal) * 100
  echo "change$out = $&change"
  if change gt $worst
    set worst = "$&change"
  end
end
echo "change_pct = $worst"

* output 1 outside the range, in % of its value at 0.6 V, names in mV
meas tran nominal avg i(vout1) from=595u to=600u
foreach level 100 150 200 250 300 350 400
  let volts = $level / 1000
  meas tran reading find i(vout1) when v(iout1)=$&volts from=600u to=655u
  let shift = 100 * (reading - nominal) / nominal
  echo "low_$level = $&shift"
end
foreach level 900 950 1000
  let volts = $level / 1000
  meas tran reading find i(vout1) when v(iout1)=$&volts from=710u to=770u
  let shift = 100 * (reading - nominal) / nominal
  echo "high_$level = $&shift"
end
let knee_level = 0.98 * nominal
meas tran knee find v(iout1) when i(vout1)=$&knee_level from=600u to=655u
echo "knee_v = $&knee"
.endc
.end
