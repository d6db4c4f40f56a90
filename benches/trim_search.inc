* dc trim search, rounded by the half-lsb source as in the product
* each trial is the last point of a dc sweep of the supply from zero, every point starting
* from the one before it (a slow power-up): plain source stepping failed at one trial code
* at ss, 1.32 V, -40 C (doc/notes/trim-search-operating-point.md)
.control
set num_threads=1
* where source stepping fails, the fallback is a 10 us transient at full supply from a cold
* start with a 20 ns step; the default (100 ns, 10 us) failed at slow_cold with rspread 1.25,
* and 10 ns over 30 us made most of the bench's time there
optran 1 0 1 20n 10u 0
let supply_top = @vsupply[dc]
foreach bit 6 5 4 3 2 1 0
  alterparam b$bit=1
  reset
  dc vsupply 0 $&supply_top 0.02
  let last = length(v(rext)) - 1
  if v(rext)[last] ge v(vref)[last]
    alterparam b$bit=0
  end
end

* frozen code, replica and fold off
alterparam done=1
alterparam repl=0
reset
op
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  if v(b$bit) gt v(vdd)/2
    let code = code + weight
  end
  let weight = weight * 2
end
echo "code = $&code"

* an analysis right after an op fails to start at slow_cold unless the circuit is reloaded
reset
.endc
