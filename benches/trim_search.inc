* dc trim search, rounded by the half-lsb source as in the product
* each trial is the last point of a dc sweep of the supply from zero, every point starting
* from the one before it (a slow power-up): plain source stepping failed at one trial code
* at ss, 1.32 V, -40 C (doc/notes/trim-search-operating-point.md)
.control
set num_threads=1
* where source stepping fails, the fallback is a 10 us transient at full supply from a cold
* start with a 10 ns step; the default (100 ns, 10 us) failed at slow_cold with rspread 1.25
optran 1 0 1 10n 10u 0
let supply_top = @vsupply[dc]
set code = 0
foreach bit 6 5 4 3 2 1 0
  alterparam b$bit=1
  reset
  dc vsupply 0 $&supply_top 0.02
  let last = length(v(rext)) - 1
  if v(rext)[last] ge v(vref)[last]
    alterparam b$bit=0
  else
    let code_now = $code + 2 ^ $bit
    set code = "$&code_now"
  end
end
echo "code = $code"

* frozen code, replica and fold off; the circuit is reloaded, since an analysis right after
* another fails to start at slow_cold. In this state the 10 us fallback failed at tt and at
* fast_hot, so the bench's own analyses get the 30 us one.
alterparam done=1
alterparam repl=0
reset
optran 1 0 1 10n 30u 0
.endc
