replica: replica current against an output at the outputs' operating point, over the supply
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/replica_core.inc

* supply levels: the corner's own, 1.08 V, 1.32 V and 1.02 V, just below the pgood trip
* operating points of this circuit fail at slow_cold, so one transient from the enable-low
* state visits every level, each held for 30 us after a 10 us ramp
vsupply vdd_dc 0 {vdd}
vsupply_step vdd_step vdd_dc pwl(0 0 40u 0 50u {1.08-vdd} 80u {1.08-vdd} 90u {1.32-vdd} 120u {1.32-vdd} 130u {1.02-vdd})
rsupply vdd_step vdd 1
ven en_src 0 pulse(0 {vdd} 1u 2n 2n 1 2)
ren en_src en 1k

* reference
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 10p

* fold, its sense gate on the core's replica drain
xfold vdd 0 fold_in rext repl_en repl_enb dg dcas ncas rgate vref repl fold

.option method=gear reltol=1e-4

.control
set num_threads=1
save vrepl#branch vout1#branch vout2#branch vout3#branch vout4#branch v(vdd) v(repl) v(rext) v(pgood_a)
save v(xfold.in_src) v(xfold.gate) v(xfold.tail)
* a 20 ns step limit: with 100 ns the transient stalled at ss, 1.08 V, -40 C with bcs passives
* as the supply fell through 1.04 V towards the pgood trip (doc/notes/crossing-calibration-step.md)
tran 10n 160u 0 20n

let stop_time = time[length(time) - 1]
if stop_time lt 159.9u
  echo "error: transient stopped at $&stop_time s"
  quit 1
end

* last 2 us of each level, checked against the 4 us before it
* a failed meas keeps its old value, so every result starts from zero and is checked
set names = ( corner min max trip )
set ends = ( 40u 80u 120u 160u )
let worst = 0
let fold_worst = 0
set report_names = ( )
set report_values = ( )
let index = 0
foreach name $names
  let index = index + 1
  set stop = $ends[$&index]
  let early = $stop - 6u
  let late = $stop - 2u
  let repl_now = 0
  let repl_before = 0
  let drain = 0
  let supply_level = 0
  let pad = 0
  meas tran repl_now avg i(vrepl) from=$&late to=$stop
  meas tran repl_before avg i(vrepl) from=$&early to=$&late
  meas tran drain avg v(repl) from=$&late to=$stop
  meas tran supply_level avg v(vdd) from=$&late to=$stop
  meas tran pad avg v(rext) from=$&late to=$stop
  if repl_now eq 0 or repl_before eq 0 or drain eq 0 or supply_level eq 0 or pad eq 0
    echo "error: measurement failed at $name"
    quit 1
  end
  if abs(repl_now - repl_before) gt 2e-5 * abs(repl_now)
    echo "error: replica current still moving at $name"
    quit 1
  end

  * replica against each output
  foreach out 1 2 3 4
    let out_now = 0
    meas tran out_now avg i(vout$out) from=$&late to=$stop
    if out_now eq 0
      echo "error: measurement failed at $name, output $out"
      quit 1
    end
    let diff = abs(100 * (repl_now + out_now) / out_now)
    if diff gt worst
      let worst = diff
    end
  end
  set report_names = ( $report_names v_repl_$name )
  set report_values = ( $report_values $&drain )

  * fold transfer, rext current over replica current, against the corner's own supply
  let transfer = pad / @rpad[resistance] / repl_now
  if index eq 1
    let transfer_corner = transfer
  end
  let shift = abs(100 * (transfer - transfer_corner) / transfer_corner)
  if shift gt fold_worst
    let fold_worst = shift
  end

  * headroom of the fold's input stack and amplifier tail at the two low supplies
  if index eq 2 or index eq 4
    let unit_source = 0
    let gate = 0
    let tail = 0
    meas tran unit_source avg v(xfold.in_src) from=$&late to=$stop
    meas tran gate avg v(xfold.gate) from=$&late to=$stop
    meas tran tail avg v(xfold.tail) from=$&late to=$stop
    if unit_source eq 0 or gate eq 0 or tail eq 0
      echo "error: headroom measurement failed at $name"
      quit 1
    end
    let vsg = supply_level - gate
    let unit_vsd = supply_level - unit_source
    let cascode_vsd = unit_source - drain
    set report_names = ( $report_names vsg_$name unit_vsd_$name cascode_vsd_$name tail_vds_$name )
    set report_values = ( $report_values $&vsg $&unit_vsd $&cascode_vsd $&tail )
  end
end

* supply at which pgood falls on the last ramp: the trip level above must lie below it
let trip_supply = -1
meas tran trip_supply find v(vdd) when v(pgood_a)=0.5 fall=1 td=121u
if trip_supply lt 0
  echo "error: pgood did not fall on the last ramp"
  quit 1
end

* figures once every reading is in
let index = 0
foreach value $report_values
  let index = index + 1
  echo "$report_names[$&index] = $value"
end
echo "fold_shift_pct = $&fold_worst"
echo "diff_pct = $&worst"
echo "pgood_fall_v = $&trip_supply"
.endc
.end
