core alone: output change over 0.4 to 0.9 V
.include $ROOT/cells/refloop.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/pmirror.spice
.include $ROOT/cells/mreg.spice
.include $ROOT/cells/cbias.spice
.include $ROOT/cells/startup.spice
.include $ROOT/cells/pgood.spice
.include $ROOT/cells/dac7.spice
.include $ROOT/cells/filter.spice

* supply, enable and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 10p

* the pmirror copy and the dac feed the master's top mt, which mreg holds at vref through ng;
* ncas comes from cbias, and the outputs take ngf through the filter
xref vdd 0 en vref pg pg pcas ncas mt ng idac pgood_a refloop
xdac vdd 0 idac mt b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 done doneb dg dcas dac7
xfilter ng ngf 0 filter
xcore 0 ng ngf mt ncas rgate out1 out2 out3 out4 repl core

* code 51 to start, then the code that calibration would hold at this corner
vb0 b0_src 0 {vdd}
vb1 b1_src 0 {vdd}
vb2 b2_src 0 0
vb3 b3_src 0 0
vb4 b4_src 0 {vdd}
vb5 b5_src 0 {vdd}
vb6 b6_src 0 0
vbb0 bb0_src 0 0
vbb1 bb1_src 0 0
vbb2 bb2_src 0 {vdd}
vbb3 bb3_src 0 {vdd}
vbb4 bb4_src 0 0
vbb5 bb5_src 0 0
vbb6 bb6_src 0 {vdd}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
rb6 b6_src b6 1k
rbb0 bb0_src bb0 1k
rbb1 bb1_src bb1 1k
rbb2 bb2_src bb2 1k
rbb3 bb3_src bb3 1k
rbb4 bb4_src bb4 1k
rbb5 bb5_src bb5 1k
rbb6 bb6_src bb6 1k
vdone done_src 0 {vdd}
rdone done_src done 1k
vdoneb doneb_src 0 0
rdoneb doneb_src doneb 1k

* replica off as after done: the fold's switch holds its cascode gate at vss
rrgate rgate 0 1k
vrepl repl 0 0.6

* outputs held at 0.6 v by the next stage, one at a time swept
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
vout4 out4 0 0.6

.csparam target = {vref/rext}
* straight to source stepping, which powers the loop up as its start-up circuit expects
.option gminsteps=0
.control
set num_threads=1

* the master current is i_r (1 + code/182), so one operating point gives the code for vref/rext
op
let step_current = -i(vout1) / (1 + 51/182)
let code = floor(182 * (target / step_current - 1) + 0.5)
let high = v(vdd_src)
echo "code = $&code"
* the analyses after an op start from a clean circuit, or they fail at slow_cold
reset
foreach bit 0 1 2 3 4 5 6
  let value = floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))
  let on = value * high
  let off = (1 - value) * high
  alter vb$bit = $&on
  alter vbb$bit = $&off
end

set worst = 0
set currents = ( )
set changes = ( )
foreach out 1 2 3 4
  dc vout$out 0.4 0.9 0.01
  let sweep = v(out$out)
  if length(sweep) ne 51
    echo "error: sweep of output $out stopped short"
    quit 1
  end
  let current = -i(vout$out)
  let nominal = current[20]
  let change = 100 * (vecmax(current) - vecmin(current)) / abs(nominal)
  let loop_error = abs(v(xref.x)[20] - v(vref)[20])
  let microamps = 1e6 * nominal
  * a figure counts only with the reference loop settled and the output trimmed
  if abs(sweep[20] - 0.6) gt 1e-6 or loop_error gt 2e-3 or abs(nominal - target) gt 2u
    echo "error: output $out read at $&microamps uA with the loop $&loop_error V off"
    quit 1
  end
  set currents = ( $currents $&microamps )
  set changes = ( $changes $&change )
  if change gt $worst
    set worst = "$&change"
  end
end
let index = 0
foreach microamps $currents
  let index = index + 1
  echo "iout$&index = $microamps"
  echo "change$&index = $changes[$&index]"
end
echo "change_pct = $worst"
.endc
.end
