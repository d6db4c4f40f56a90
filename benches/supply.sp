supply: output change from 1.08 to 1.32 V at dc, code frozen
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/frozen.inc
.include $ROOT/benches/trim_search.inc

.control
* the supply swept over its range with the outputs held at 0.6 V; the logic levels stay at
* the corner's supply, as the logic's bridges hold them in the calibration
let supply_now = @vsupply[dc]
set nominal_supply = "$&supply_now"
save vout1#branch vout2#branch vout3#branch vout4#branch
dc vsupply 1.08 1.32 0.005

* the corner's own supply is a point of the sweep, and at either end meas cannot reach it
let nominal_index = floor(($nominal_supply - 1.08) / 0.005 + 0.5)
set worst = 0
set measured = 0
foreach out 1 2 3 4
  let nominal = 0
  let high = 0
  let low = 0
  let nominal = vout{$out}#branch[nominal_index]
  meas dc high max vout{$out}#branch
  meas dc low min vout{$out}#branch
  if nominal eq 0 or high eq 0 or low eq 0
    echo "error: measurement failed on output $out"
    quit 1
  end
  let change = abs(high - low) / abs(nominal) * 100
  echo "change$out = $&change"
  if change gt $worst
    set worst = "$&change"
  end
  let measured = $measured + 1
  set measured = "$&measured"
end
if $measured eq 4
  echo "change_pct = $worst"
end
.endc
.end
