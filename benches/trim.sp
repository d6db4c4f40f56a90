trim: output current at every code
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice

* supply, enable at 1 us, clock stopped
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ven ens 0 pulse(0 {vdd} 1u 2n 2n 1 2)
ren ens en 50
vclk clk 0 0

* code counter from pulse sources, a new code every 1 us from 8 us on; a transient
* from the enable-low state avoids the operating points that fail on this circuit
.param step=1u start=8u
vc0 c0s 0 pulse(0 {vdd} {start+step} 2n 2n {step-2n} {2*step})
vc1 c1s 0 pulse(0 {vdd} {start+2*step} 2n 2n {2*step-2n} {4*step})
vc2 c2s 0 pulse(0 {vdd} {start+4*step} 2n 2n {4*step-2n} {8*step})
vc3 c3s 0 pulse(0 {vdd} {start+8*step} 2n 2n {8*step-2n} {16*step})
vc4 c4s 0 pulse(0 {vdd} {start+16*step} 2n 2n {16*step-2n} {32*step})
vc5 c5s 0 pulse(0 {vdd} {start+32*step} 2n 2n {32*step-2n} {64*step})
vc6 c6s 0 pulse(0 {vdd} {start+64*step} 2n 2n {64*step-2n} {128*step})

.csparam start_time = {start}
rc0 c0s c0_l 100
rc1 c1s c1_l 100
rc2 c2s c2_l 100
rc3 c3s c3_l 100
rc4 c4s c4_l 100
rc5 c5s c5_l 100
rc6 c6s c6_l 100

* comparator and replica off, dump switches as during the search
vlow low 0 0
rrepl low repl_en_l 100
rcomp low comp_en_l 100
rdone low done_l 100

.include $ROOT/benches/pins.inc

xdut vdd 0 en clk vref rext iout1 iout2 iout3 iout4
+ clk_d en_d cmp_d pgood_d c0_l c1_l c2_l c3_l c4_l c5_l c6_l repl_en_l comp_en_l done_l
+ code0 code1 code2 code3 code4 code5 code6 done_pin startcal_analog

.option method=gear reltol=1e-4
.control
set num_threads=1
let stop = start_time + 129 * 1u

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
.endc
.end
