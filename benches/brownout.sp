brownout: calibration, clock stopped, supply dip to {dip} V for 2 us
.include $ROOT/cells/startcal.spice
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice

* dip 1.0: the code must survive the dip, read once the supply is back
* dip 0: the power-on reset must clear the logic to the fallback code, then the clock
* restarts and the outputs must be within 3% 50 us later
.param dip = 1.0
.param deep = {dip < 0.5 ? 1 : 0}
.param tdip = 29u
.param tback = {tdip + 4u}
.param trestart = {tback + 1u}
.param tstop = {deep ? trestart + 50u : tback + 7u}

* supply with 1 us edges into the dip
vsupply vsup 0 {vdd}
vsupply_dip vsup_dip vsup pwl(0 0 {tdip} 0 {tdip + 1u} {dip - vdd} {tdip + 3u} {dip - vdd} {tback} 0)
rsupply vsup_dip vdd 1

* EN at 1 us; the clock stops after 28 cycles, past DONE, and after a deep dip runs again
ven ens 0 pulse(0 {vdd} 1u 2n 2n 1 2)
ren ens en 50
* the two clocks are summed by a b source: as two pulse sources in series they took ngspice
* several times the newton iterations a step from the start of the run, about 1500 s a run
vclk clka 0 pulse(0 {vdd} {0.5/fclk} 2n 2n {0.5/fclk-2n} {1/fclk} 28)
vclk_restart clkr 0 pulse(0 {deep*vdd} {trestart} 2n 2n {0.5/fclk-2n} {1/fclk})
bclk clks 0 v = v(clka) + v(clkr)
rclk clks clk 50

.include $ROOT/benches/pins.inc

xdut vdd 0 en clk vref rext iout1 iout2 iout3 iout4 done code0 code1 code2 code3 code4 code5 code6 startcal

* times read back by the control block
vmark_deep mark_deep 0 {deep}
vmark_dip mark_dip 0 {tdip}
vmark_back mark_back 0 {tback}
vmark_restart mark_restart 0 {trestart}
vmark_stop mark_stop 0 {tstop}

.option method=gear reltol=1e-4
* the 20 ns step limit of cal, through the calibration and the dip
.tran 10n {tstop} 0 20n

.control
set num_threads=1
save vout1#branch vout2#branch vout3#branch vout4#branch v(vsup) v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xdut.xana.supply_good)
save v(mark_deep) v(mark_dip) v(mark_back) v(mark_restart) v(mark_stop) v(xdut.xana.pgood_a)
run

let deep = v(mark_deep)[0]
let restart = v(mark_restart)[0]
let planned_stop = v(mark_stop)[0]
let last = length(time) - 1
if time[last] lt planned_stop - 10n
  let stopped = time[last]
  echo "error: transient stopped at $&stopped s"
  quit 1
end

* code and done read against half the supply at one instant
let half = v(vdd) / 2
let done_high = v(done) gt half
let code_vector = 0 * time
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let code_vector = code_vector + weight * (v(code$bit) gt half)
  let weight = weight * 2
end

* pgood must fall in the dip, or the hold is not tested
let dip_start = v(mark_dip)[0]
let dip_end = v(mark_back)[0]
let pgood_low = v(xdut.xana.pgood_a) lt half
meas tran pgood_fell max pgood_low from=$&dip_start to=$&dip_end
echo "pgood_fell = $&pgood_fell"

* the fallback code, held while EN is low before the calibration
meas tran fallback find code_vector at=0.9u
echo "fallback_code = $&fallback"

* worst output over the last microsecond
let window_end = time[last]
let window = window_end - 1u
set worst_error = 0
foreach out 1 2 3 4
  meas tran current avg i(vout$out) from=$&window to=$&window_end
  let error = abs(abs(current) - 100e-6) / 100e-6 * 100
  if error gt $worst_error
    set worst_error = "$&error"
  end
end

if deep gt 0.5
  * after the deep dip, before the clock runs again
  let probe = restart - 0.1u
  meas tran done_dip find done_high at=$&probe
  meas tran code_dip find code_vector at=$&probe
  let change = code_dip - fallback
  echo "done = $&done_dip"
  echo "code = $&code_dip"
  echo "code_change = $&change"
  let done_end = done_high[last]
  echo "done_end = $&done_end"
else
  let done_end = done_high[last]
  let code_end = code_vector[last]
  echo "done = $&done_end"
  echo "code = $&code_end"
end
echo "err_pct = $worst_error"
.endc
.end
