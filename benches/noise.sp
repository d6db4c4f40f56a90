output current noise at 100 kHz, code frozen
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/frozen.inc

* output currents as voltages for .noise
hn1 n1 0 vout1 1
hn2 n2 0 vout2 1
hn3 n3 0 vout3 1
hn4 n4 0 vout4 1

.include $ROOT/benches/trim_search.inc

* each noise run solves its own operating point from the frozen state's seed levels, so the
* circuit is not reloaded between them
.control
set densities = ( )
set transfers = ( )
foreach out 1 2 3 4
  noise v(n$out) vrefsrc lin 1 100k 100k
  * a noise run that fails leaves no new plot, so the reading starts below zero in the
  * current one and counts only once replaced
  let density = -1
  let referred = -1
  let density = onoise_spectrum * 1e12
  let referred = inoise_spectrum * 1e9
  if density le 0 or referred le 0
    echo "error: no noise reading at output $out"
    quit 1
  end
  * the input-referred noise is the output noise over the transfer from vrefsrc, the board's
  * reference, so their ratio is the output's pA/rtHz per nV/rtHz of reference noise
  let transfer = density / referred
  set densities = ( $densities $&density )
  set transfers = ( $transfers $&transfer )
  destroy
end

set worst = 0
set worst_transfer = 0
let index = 0
foreach density $densities
  let index = index + 1
  echo "in$&index = $density"
  if $density gt $worst
    set worst = "$density"
  end
end
foreach transfer $transfers
  if $transfer gt $worst_transfer
    set worst_transfer = "$transfer"
  end
end
echo "in_pa = $worst"
echo "vref_pa_per_nv = $worst_transfer"
.endc
.end
