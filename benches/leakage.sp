leakage: output shift from gate leakage through the filter
.include $ROOT/cells/refloop.spice

* supply, enable and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 10p

* reference loop, dac, mirror array and filter
xref vdd 0 en vref pg pg pcas ncas mt ng idac pgood_a refloop
xdac vdd 0 idac mt b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 done doneb dg dcas dac7
xcore 0 ng ngf mt ncas ncas out1 out2 out3 out4 repl core
xfilter ng ngf 0 filter

* code 51 held after calibration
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

* replica on as the unfiltered reference, every drain at 0.6 v
* the replica shares the master gate line ahead of the filter, so the difference between
* it and an output is the filter drop alone
vrepl_drain repl 0 0.6
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
vout4 out4 0 0.6

.option method=gear reltol=1e-4
.control
set num_threads=1
* the operating point is the last point of a dc sweep of the supply from zero, each point
* starting from the one before it; a plain op needed the transient fallback at two crossing
* corners, the sweep at one, for its first point (doc/notes/trim-search-operating-point.md)
let supply_top = @vsupply[dc]
dc vsupply 0 $&supply_top 0.01
let last = length(v(vdd)) - 1
let reached = v(vdd)[last]
if abs(reached - supply_top) gt 0.01
  echo "error: supply sweep stopped at $&reached V"
  quit 1
end
let reference = -i(vrepl_drain)[last]
let shift = 0
let output = 1
while output <= 4
  if output = 1
    let current = -i(vout1)[last]
  end
  if output = 2
    let current = -i(vout2)[last]
  end
  if output = 3
    let current = -i(vout3)[last]
  end
  if output = 4
    let current = -i(vout4)[last]
  end
  let change = abs(100*(current - reference)/reference)
  if change > shift
    let shift = change
  end
  let output = output + 1
end
let drop_uv = 1e6*(v(ng)[last] - v(ngf)[last])
echo "shift_pct = $&shift"
echo "drop_uv = $&drop_uv"
.endc
.end
