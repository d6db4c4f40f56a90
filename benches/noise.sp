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

* the first noise analysis takes the operating point from scratch; the later ones start from it,
* so the circuit is not reloaded between them (a reload costs a 30 us power-up transient where
* source stepping fails, as at the top of the trim range)
.control
set worst = 0
set measured = 0
foreach out 1 2 3 4
  noise v(n$out) vrefsrc lin 1 100k 100k
  let density = onoise_spectrum * 1e12
  echo "in$out = $&density"
  if density gt $worst
    set worst = "$&density"
  end
  let measured = $measured + 1
  set measured = "$&measured"
  destroy
end
if $measured eq 4
  echo "in_pa = $worst"
end
.endc
.end
