compliance: output change over 0.4 to 0.9 V at dc, code frozen
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/frozen.inc
.include $ROOT/benches/trim_search.inc

.control
* each output in turn from 50 mV to 50 mV below the supply, the others held at 0.6 V
* the row's range is read on the source voltage and the datasheet levels on the pin, which
* lies 1 mV lower across the 10 ohm load resistor
let top = @vsupply[dc] - 0.05
set worst = 0
set measured = 0
foreach out 1 2 3 4
  save vout{$out}#branch v(iout{$out})
  dc vout$out 0.05 $&top 0.005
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
  echo "change$out = $&change"
  if change gt $worst
    set worst = "$&change"
  end
  let measured = $measured + 1
  set measured = "$&measured"

  * output 1 outside the range, in % of its value at 0.6 V, names in mV
  if $out eq 1
    foreach level 100 150 200 250 300 350 400
      let volts = $level / 1000
      let reading = 0
      meas dc reading find vout1#branch when v(iout1)=$&volts
      if reading eq 0
        echo "error: no reading at $level mV"
        quit 1
      end
      let shift = 100 * (reading - nominal) / nominal
      echo "low_$level = $&shift"
    end
    foreach level 900 950 1000
      let volts = $level / 1000
      let reading = 0
      meas dc reading find vout1#branch when v(iout1)=$&volts
      if reading eq 0
        echo "error: no reading at $level mV"
        quit 1
      end
      let shift = 100 * (reading - nominal) / nominal
      echo "high_$level = $&shift"
    end
    let knee_level = 0.98 * nominal
    let knee = 0
    meas dc knee find v(iout1) when vout1#branch=$&knee_level cross=1
    if knee eq 0
      echo "error: no knee"
      quit 1
    end
    echo "knee_v = $&knee"
  end
  destroy
  reset
end
if $measured eq 4
  echo "change_pct = $worst"
end
.endc
.end
