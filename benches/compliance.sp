compliance: output change over 0.4 to 0.9 V at dc, code frozen
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/frozen.inc
.include $ROOT/benches/trim_search.inc

.control
* each output in turn from 50 mV to 50 mV below the supply, the others held at 0.6 V; each
* sweep's first point starts from the frozen state's seed levels, so the circuit is not reloaded
* the row's range is read on the source voltage and the datasheet levels on the pin, which
* lies 1 mV lower across the 10 ohm load resistor
let top_level = @vsupply[dc] - 0.05
set top = "$&top_level"
set changes = ( )
set shape = ( )
foreach out 1 2 3 4
  save vout{$out}#branch v(iout{$out})
  dc vout$out 0.05 $top 0.005
  let last = length(v(iout{$out})) - 1
  let reached = v(iout{$out})[last]
  if reached lt $top - 0.01
    echo "error: sweep of output $out stopped at $&reached V"
    quit 1
  end
  let nominal = 0
  let high = 0
  let low = 0
  meas dc nominal find vout{$out}#branch at=0.6
  meas dc high max vout{$out}#branch from=0.4 to=0.9
  meas dc low min vout{$out}#branch from=0.4 to=0.9
  if nominal eq 0 or high eq 0 or low eq 0
    echo "error: measurement failed on output $out"
    quit 1
  end
  let change = abs(high - low) / abs(nominal) * 100
  set changes = ( $changes $&change )

  * output 1 outside the range, in % of its value at 0.6 V, names in mV
  if $out eq 1
    foreach level 100 150 200 250 300 350 400 900 950 1000
      let volts = $level / 1000
      let reading = 0
      meas dc reading find vout1#branch when v(iout1)=$&volts
      if reading eq 0
        echo "error: no reading at $level mV"
        quit 1
      end
      let shift = 100 * (reading - nominal) / nominal
      set shape = ( $shape $&shift )
    end
    let knee_level = 0.98 * nominal
    let knee = 0
    meas dc knee find v(iout1) when vout1#branch=$&knee_level cross=1
    if knee eq 0
      echo "error: no knee"
      quit 1
    end
    set knee_v = "$&knee"
  end
  destroy
end

* figures once every sweep and reading is in
set worst = 0
let index = 0
foreach change $changes
  let index = index + 1
  echo "change$&index = $change"
  if $change gt $worst
    set worst = "$change"
  end
end
set names = ( low_100 low_150 low_200 low_250 low_300 low_350 low_400 high_900 high_950 high_1000 )
let index = 0
foreach shift $shape
  let index = index + 1
  echo "$names[$&index] = $shift"
end
echo "knee_v = $knee_v"
echo "change_pct = $worst"
.endc
.end
