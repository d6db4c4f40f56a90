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

* the circuit is not reloaded between the noise runs, since a reload costs a 30 us power-up
* transient where source stepping fails (as at the top of the trim range); each run still solves
* its own operating point, which at slow_cold can take the transient fallback
.control
set worst = 0
set measured = 0
foreach out 1 2 3 4
  noise v(n$out) vrefsrc lin 1 100k 100k
  * a noise run that fails leaves no new plot, so the reading starts below zero in the
  * current one and counts only once replaced
  let density = -1
  let density = onoise_spectrum * 1e12
  if density gt 0
    echo "in$out = $&density"
    if density gt $worst
      set worst = "$&density"
    end
    let measured = $measured + 1
    set measured = "$&measured"
  else
    echo "error: no noise reading at output $out"
  end
  destroy
end
if $measured eq 4
  echo "in_pa = $worst"
end
.endc
.end
