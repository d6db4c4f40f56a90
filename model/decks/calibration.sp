* the whole IP with its logic from the enable edge to just past DONE
vstop stop_level 0 {stop}
rstop stop_level 0 1meg

.control
set num_threads=1
option numdgt=10
save vout1#branch vout2#branch vout3#branch vout4#branch v(vsup) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
let stop = @vstop[dc]
* a 20 ns step limit, as in the cal bench (doc/notes/crossing-calibration-step.md)
tran 10n $&stop 0 20n

let last = length(time) - 1
let calibration_stop = time[last]
print calibration_stop
let supply_level = v(vsup)[last]
let half = supply_level / 2
meas tran done_time when v(done)=$&half rise=1
print done_time

* the code and the outputs over the last microsecond
let window = stop - 1u
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level find v(code$bit) at=$&window
  if level gt half
    let code = code + weight
  end
  let weight = weight * 2
end
print code
foreach out 1 2 3 4
  meas tran current avg i(vout$out) from=$&window to=$&stop
  let calibrated_$out = -current
  print calibrated_$out
end
.endc
