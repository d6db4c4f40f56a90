* trim search at -40, 27 and 85 C, each code then read over the range
.include $ROOT/benches/frozen.inc

* temperature of each analysis, sensed by a plain resistor of 1000 ppm/K
itemp 0 tsense 1m
rtemp tsense 0 1k tc1=1m

.control
set num_threads=1
* where source stepping fails, a 10 us power-up transient at full supply gives the point
optran 0 0 1 10n 10u 0

save v(rext) v(vref) v(tsense) v(vdd) vout1#branch vout2#branch vout3#branch vout4#branch

* vectors made before the first analysis live in the constant plot and survive the destroy
* before each analysis, which keeps a failed analysis from reading the last one's values
let supply = @vsupply[dc]
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
* their points in one sweep from 85 to -40 C at 1 C
let points = vector(3)
let points[0] = 125
let points[1] = 58
let points[2] = 0
let codes = vector(3) * 0
let decided = vector(3) * 0
let group = 0
let members = 0
let trial = 0
let rest = 0
let point = 0
let margin = 0
set names = ( cold room hot )

* search: the temperatures whose codes agree so far share a trial, one sweep over the range
* that continues from point to point, so a trial costs one operating point from scratch
* whatever the number of temperatures. A temperature on its own takes an operating point.
* The code lines are set by alter, since a reset would restore the deck's own temperature.
foreach bit 6 5 4 3 2 1 0
  let decided = vector(3) * 0
  foreach case 1 2 3
    if decided[$case - 1] eq 0
      let group = codes[$case - 1]
      let trial = group + 2 ^ $bit
      let rest = trial
      foreach line 6 5 4 3 2 1 0
        if rest ge 2 ^ $line
          alter vc$line dc = $&supply
          let rest = rest - 2 ^ $line
        else
          alter vc$line dc = 0
        end
      end
      let members = 0
      foreach other 1 2 3
        if decided[$other - 1] eq 0
          if codes[$other - 1] eq group
            let members = members + 1
          end
        end
      end
      destroy all
      if members gt 1
        dc temp 85 -40 -1
      else
        let point = temps[$case - 1]
        option temp = $&point
        op
      end
      foreach other 1 2 3
        if decided[$other - 1] eq 0
          if codes[$other - 1] eq group
            set name = "temp_$names[$other]_$bit"
            if members gt 1
              let point = points[$other - 1]
              let margin = v(rext)[point] - v(vref)[point]
              let {$name} = 27 + (v(tsense)[point] - 1) / 1m
            else
              let margin = v(rext) - v(vref)
              let {$name} = 27 + (v(tsense) - 1) / 1m
            end
            print {$name}
            set name = "margin_$names[$other]_$bit"
            let {$name} = margin
            print {$name}
            if margin lt 0
              let codes[$other - 1] = trial
            end
            let decided[$other - 1] = 1
          end
        end
      end
    end
  end
end
foreach case 1 2 3
  let point = codes[$case - 1]
  echo "code_$names[$case] = $&point"
end

* frozen code, replica and fold off, one sweep over the range for each code found
alter vdone dc = $&supply
alter vrepl dc = 0
optran 0 0 1 10n 30u 0
let decided = vector(3) * 0
foreach case 1 2 3
  if decided[$case - 1] eq 0
    let group = codes[$case - 1]
    foreach other 1 2 3
      if codes[$other - 1] eq group
        let decided[$other - 1] = 1
      end
    end
    let rest = group
    foreach line 6 5 4 3 2 1 0
      if rest ge 2 ^ $line
        alter vc$line dc = $&supply
        let rest = rest - 2 ^ $line
      else
        alter vc$line dc = 0
      end
    end
    destroy all
    dc temp 85 -40 -1
    set code = "$&group"
    set name = "read_{$code}_points"
    let {$name} = length(v(tsense))
    print {$name}
    foreach end 1 2 3
      let point = points[$end - 1]
      set name = "read_{$code}_$names[$end]_temp"
      let {$name} = 27 + (v(tsense)[point] - 1) / 1m
      print {$name}
      set name = "read_{$code}_$names[$end]_vdd"
      let {$name} = v(vdd)[point]
      print {$name}
      foreach out 1 2 3 4
        set name = "read_{$code}_$names[$end]_i$out"
        let {$name} = abs(i(vout$out)[point])
        print {$name}
      end
    end
  end
end
.endc
