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
save vout1#branch vout2#branch vout3#branch vout4#branch
alter @vstep1[pwl] = [ 0 0 40u 0 80u 0.3 160u -0.2 180u 0 ]
alter @vstep2[pwl] = [ 0 0 180u 0 220u 0.3 300u -0.2 320u 0 ]
alter @vstep3[pwl] = [ 0 0 320u 0 360u 0.3 440u -0.2 460u 0 ]
alter @vstep4[pwl] = [ 0 0 460u 0 500u 0.3 580u -0.2 600u 0 ]
* a 20 ns step limit through the calibration: with a longer one the transient stalled in a
* comparator decision at ss, 1.32 V, -40 C (doc/notes/crossing-calibration-step.md)
tran 10n 600u 0 20n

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
.endc
.end
