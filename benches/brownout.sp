brownout: supply dips during the search, and after DONE with the clock stopped
.include $ROOT/cells/startcal.spice
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice

* With dip 1.0 the supply dips to 1.0 V over the search's last decisions, and the search must
* be abandoned to the fallback code with DONE low. With dip 0 the calibration ends and CLK
* stops, a dip to 1.0 V must leave the code and DONE in place, and a dip to 0 V must clear the
* logic to the fallback code. CLK then runs again, and the outputs must be within 3% 50 us later.
.param dip = 1.0
.param deep = {dip < 0.5 ? 1 : 0}

* times
* EN rises at 1 us, so clock 1 is at 1.5 us, the last decision at 26.5 us and DONE at 29.5 us
.param tsearch = 25u
.param tsearch_stop = 31u
.param thold = 33u
.param tdeep = {thold + 11u}
.param trestart = {tdeep + 5u}
.param tstop = {deep ? trestart + 50u : tsearch_stop}
.param tfirst = {deep ? thold : tsearch}
.param first_floor = {deep ? 1.0 : dip}

* supply with 1 us edges into each dip and 2 us at its floor
vsupply vsup 0 {vdd}
vsupply_dip vsup_dip vsup pwl(0 0 {tfirst} 0 {tfirst + 1u} {first_floor - vdd} {tfirst + 3u} {first_floor - vdd} {tfirst + 4u} 0
+ {tdeep} 0 {tdeep + 1u} {deep * (dip - vdd)} {tdeep + 3u} {deep * (dip - vdd)} {tdeep + 4u} 0)
rsupply vsup_dip vdd 1

* EN at 1 us; the clock runs through the search run, and in the deep run it stops after 32
* cycles, past DONE, and runs 32 cycles again from trestart
ven ens 0 pulse(0 {vdd} 1u 2n 2n 1 2)
ren ens en 50
* the two clocks are summed by a b source: as two pulse sources in series they took ngspice
* several times the newton iterations a step from the start of the run
vclk clka 0 pulse(0 {vdd} {0.5/fclk} 2n 2n {0.5/fclk-2n} {1/fclk} {deep ? 32 : 1000})
vclk_restart clkr 0 pulse(0 {deep*vdd} {trestart} 2n 2n {0.5/fclk-2n} {1/fclk} 32)
bclk clks 0 v = v(clka) + v(clkr)
rclk clks clk 50

.include $ROOT/benches/pins.inc

xdut vdd 0 en clk vref rext iout1 iout2 iout3 iout4 done code0 code1 code2 code3 code4 code5 code6 startcal

* times read back by the control block
vmark_deep mark_deep 0 {deep}
vmark_search mark_search 0 {tsearch}
vmark_hold mark_hold 0 {thold}
vmark_deep_dip mark_deep_dip 0 {tdeep}
vmark_restart mark_restart 0 {trestart}
vmark_stop mark_stop 0 {tstop}

.option method=gear reltol=1e-4
* the 20 ns step limit of cal, through the calibration and the dips
.tran 10n {tstop} 0 20n

.control
set num_threads=1
save vout1#branch vout2#branch vout3#branch vout4#branch v(vsup) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
save v(xdut.xana.pgood_a) v(xdut.xana.repl_en)
save v(mark_deep) v(mark_search) v(mark_hold) v(mark_deep_dip) v(mark_restart) v(mark_stop)
run

let deep = v(mark_deep)[0]
let planned_stop = v(mark_stop)[0]
let last = length(time) - 1
if time[last] lt planned_stop - 10n
  let stopped = time[last]
  echo "error: transient stopped at $&stopped s"
  quit 1
end

* levels against half the corner's supply
let half = v(vsup)[0] / 2
let done_high = v(done) gt half
let pgood_low = v(xdut.xana.pgood_a) lt half
let replica_on = v(xdut.xana.repl_en) gt half
let code_vector = 0 * time
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let code_vector = code_vector + weight * (v(code$bit) gt half)
  let weight = weight * 2
end

* every reading starts below its range, so that a failed meas, which keeps the old value,
* is caught
let failed = 0

* the fallback code, held while EN is low
let m_fallback = -1
meas tran m_fallback find code_vector at=0.9u
if m_fallback lt 0
  let failed = failed + 1
end

if deep lt 0.5
  * the search must be running at the dip, PGOOD must fall, and DONE must stay low to the end
  let dip_start = v(mark_search)[0]
  let dip_back = dip_start + 4u
  let m_running = -1
  let m_search_pgood = -1
  let m_search_done = -1
  let end_time = time[last]
  meas tran m_running find replica_on at=$&dip_start
  meas tran m_search_pgood max pgood_low from=$&dip_start to=$&dip_back
  meas tran m_search_done max done_high from=$&dip_start to=$&end_time
  let code_end = code_vector[last]
  if m_running lt 0 or m_search_pgood lt 0 or m_search_done lt 0
    let failed = failed + 1
  end
  if m_running lt 0.5
    echo "error: the search was not running when the supply fell"
    quit 1
  end
  if failed gt 0
    echo "error: $&failed readings failed"
    quit 1
  end
  let change = code_end - m_fallback
  echo "fallback_code = $&m_fallback"
  echo "pgood_fell = $&m_search_pgood"
  echo "done = $&m_search_done"
  echo "code = $&code_end"
  echo "code_change = $&change"
else
  * hold: DONE high before the dip, PGOOD down in it, then code, DONE and outputs back
  let dip_start = v(mark_hold)[0]
  let dip_back = dip_start + 4u
  let hold_read = dip_back + 6u
  let hold_end = hold_read + 1u
  let m_done_before = -1
  let m_code_before = -1
  let m_hold_pgood = -1
  let m_hold_done = -1
  let m_hold_code = -1
  meas tran m_done_before find done_high at=$&dip_start
  meas tran m_code_before find code_vector at=$&dip_start
  meas tran m_hold_pgood max pgood_low from=$&dip_start to=$&dip_back
  meas tran m_hold_done min done_high from=$&dip_start to=$&hold_end
  meas tran m_hold_code find code_vector at=$&hold_end
  if m_done_before lt 0 or m_code_before lt 0 or m_hold_pgood lt 0 or m_hold_done lt 0 or m_hold_code lt 0
    let failed = failed + 1
  end
  set hold_worst = 0
  foreach out 1 2 3 4
    let m_current = 1
    meas tran m_current avg i(vout$out) from=$&hold_read to=$&hold_end
    if m_current ge 0
      let failed = failed + 1
    end
    let error = abs(abs(m_current) - 100e-6) / 100e-6 * 100
    if error gt $hold_worst
      set hold_worst = "$&error"
    end
  end

  * reset: DONE low and the fallback code before the clock runs again
  let probe = v(mark_restart)[0] - 0.1u
  let m_reset_done = -1
  let m_reset_code = -1
  meas tran m_reset_done find done_high at=$&probe
  meas tran m_reset_code find code_vector at=$&probe
  if m_reset_done lt 0 or m_reset_code lt 0
    let failed = failed + 1
  end

  * restart: outputs over the last microsecond, 49 to 50 us after the clock runs again
  let end_time = time[last]
  let window = end_time - 1u
  let restart_done = done_high[last]
  set worst = 0
  foreach out 1 2 3 4
    let m_current = 1
    meas tran m_current avg i(vout$out) from=$&window to=$&end_time
    if m_current ge 0
      let failed = failed + 1
    end
    let error = abs(abs(m_current) - 100e-6) / 100e-6 * 100
    if error gt $worst
      set worst = "$&error"
    end
  end

  if m_done_before lt 0.5
    echo "error: DONE was not high before the first dip"
    quit 1
  end
  if failed gt 0
    echo "error: $&failed readings failed"
    quit 1
  end
  let hold_change = m_hold_code - m_code_before
  let change = m_reset_code - m_fallback
  echo "fallback_code = $&m_fallback"
  echo "hold_pgood_fell = $&m_hold_pgood"
  echo "hold_done = $&m_hold_done"
  echo "hold_code_change = $&hold_change"
  echo "hold_err_pct = $hold_worst"
  echo "done = $&m_reset_done"
  echo "code = $&m_reset_code"
  echo "code_change = $&change"
  echo "done_end = $&restart_done"
  echo "err_pct = $worst"
end
.endc
.end
