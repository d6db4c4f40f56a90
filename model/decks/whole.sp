* the whole analog part at dc with the logic lines held by sources: the trim search decides each
* bit at the comparator's own mean offset, then the outputs are read at the code found and at
* fixed codes, none of which the model is built from
.include $ROOT/benches/frozen.inc
.csparam threshold = {offset}

.control
set num_threads=1
* where source stepping fails, a 10 us power-up transient at full supply gives the point
optran 0 0 1 10n 10u 0
option numdgt=10
save v(rext) v(vref) v(vdd) vout1#branch vout2#branch vout3#branch vout4#branch

* vectors made before the first analysis live in the constant plot and survive the destroy
* before each analysis, which keeps a failed analysis from reading the last one's values
let supply = @vsupply[dc]
let code_now = 0
let rest = 0

* search, the code lines set by alter, so the circuit is parsed once
foreach bit 6 5 4 3 2 1 0
  alter vc$bit dc = $&supply
  destroy all
  op
  set name = "margin_$bit"
  let {$name} = v(rext) - v(vref)
  print {$name}
  if v(rext) - v(vref) ge threshold
    alter vc$bit dc = 0
  else
    let code_now = code_now + 2 ^ $bit
  end
end
echo "code = $&code_now"

* frozen code, replica and fold off, as after DONE
alter vdone dc = $&supply
alter vrepl dc = 0
optran 0 0 1 10n 30u 0
set fixed = "$&code_now"
foreach code $fixed 0 64 127
  let rest = $code
  foreach bit 6 5 4 3 2 1 0
    if rest ge 2 ^ $bit
      alter vc$bit dc = $&supply
      let rest = rest - 2 ^ $bit
    else
      alter vc$bit dc = 0
    end
  end
  destroy all
  op
  set name = "frozen_{$code}_vdd"
  let {$name} = v(vdd)
  print {$name}
  foreach out 1 2 3 4
    set name = "frozen_{$code}_i$out"
    let {$name} = -i(vout$out)
    print {$name}
  end
end
.endc
