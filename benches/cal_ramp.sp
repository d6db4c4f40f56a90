calibration with EN tied high through a supply ramp
.include $ROOT/cells/startcal.spice
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice

* supply ramps from zero, EN follows it, the clock runs from the start
vsupply vsup 0 pwl(0 0 {tramp} {vdd})
rsupply vsup vdd 1
ren vdd en 50
vclk clks 0 pulse(0 {vdd} {0.5/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
rclk clks clk 50

.include $ROOT/benches/pins.inc

xdut vdd 0 en clk vref rext iout1 iout2 iout3 iout4 done code0 code1 code2 code3 code4 code5 code6 startcal

.option method=gear reltol=1e-4
* a 15 ns step limit through the calibration: with 50 ns the transient stalled in a comparator
* decision at ss, 1.32 V, -40 C (doc/notes/crossing-calibration-step.md), and with 20 ns at tt
* once the power-on reset and the comparator's idle hold were added (doc/notes/ramp-step-limit.md)
.tran 10n {tramp+50u} 0 15n
.control
set num_threads=1
save vout1#branch vout2#branch vout3#branch vout4#branch v(vsup) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
run

let stop = time[length(time) - 1]
let window = stop - 5u
let probe = stop - 1u
set worst_error = 0
foreach out 1 2 3 4
  meas tran final avg i(vout$out) from=$&window to=$&stop
  let error = abs(abs(final) - 100e-6) / 100e-6 * 100
  echo "ramp_error$out = $&error"
  if error gt $worst_error
    set worst_error = "$&error"
  end
end
echo "err_pct = $worst_error"

meas tran supply_level find v(vsup) at=$&probe
let half = supply_level / 2
meas tran done_time when v(done)=$&half rise=1
let done_us = done_time * 1e6
meas tran supply_at_done find v(vsup) when v(done)=$&half rise=1
echo "done_us = $&done_us"
echo "vdd_at_done = $&supply_at_done"
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level find v(code$bit) at=$&probe
  if level gt half
    let code = code + weight
  end
  let weight = weight * 2
end
echo "code = $&code"
.endc
.end
