supply: output change from 1.08 to 1.32 V at dc, code frozen
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/frozen.inc
.include $ROOT/benches/trim_search.inc

.control
* the supply swept from the corner's own level, where the search left the circuit solved, down
* to 1.08 V and up to 1.32 V with the outputs held at 0.6 V; the logic levels stay at the
* corner's supply, as the logic's bridges hold them in the calibration
let supply_now = @vsupply[dc]
set nominal_supply = "$&supply_now"
save vout1#branch vout2#branch vout3#branch vout4#branch v(vdd)
set sweep_plots = ( )
foreach end 1.08 1.32
  let span = $end - $nominal_supply
  if abs(span) gt 1e-6
    let step = 0.005 * span / abs(span)
    dc vsupply $nominal_supply $end $&step
    let last = length(v(vdd)) - 1
    let stopped = v(vdd)[last]
    if abs(stopped - $end) gt 0.002
      echo "error: supply sweep towards $end V stopped at $&stopped V"
      quit 1
    end
    set sweep_plots = ( $sweep_plots $curplot )
  end
end
if $#sweep_plots eq 0
  echo "error: no supply sweep ran"
  quit 1
end

* change over both sweeps against the corner's own supply
set worst = 0
foreach out 1 2 3 4
  set first = $sweep_plots[1]
  let nominal = abs({$first}.vout{$out}#branch[0])
  let high = nominal
  let low = nominal
  foreach plot $sweep_plots
    let current = abs({$plot}.vout{$out}#branch)
    if vecmax(current) gt high
      let high = vecmax(current)
    end
    if vecmin(current) lt low
      let low = vecmin(current)
    end
  end
  if low le 0
    echo "error: no current reading on output $out"
    quit 1
  end
  let change = (high - low) / nominal * 100
  set change$out = "$&change"
  if change gt $worst
    set worst = "$&change"
  end
end
echo "change1 = $change1"
echo "change2 = $change2"
echo "change3 = $change3"
echo "change4 = $change4"
echo "change_pct = $worst"
.endc
.end
