pgood: supply trip levels of pgood and of the power-on reset, slow supply ramps
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/refloop_core.inc

* power-on reset as cells/startcal_analog.spice places it
xpor vdd 0 en supply_good por
cw_good supply_good 0 5f

* supply: up to 1.0 v, slowly through the pgood trip to the corner's supply (at least
* 1.09 v), down slowly through it again, and on to zero; en is tied to the pin as a host
* that ties it high would; 3 mv/us keeps the deglitch's 0.3 us under 1 mv of trip error
.param top = {max(vdd, 1.09)}
vsupply vdd_src 0 pwl(0 0 10u 1.0 40u 1.09 42u {top} 44u {top} 46u 1.09 76u 1.0 86u 0)
rsupply vdd_src vdd 1
ren vdd en 1k

* reference
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 10p

xref vdd 0 en vref pg pg pcas ncas mt ng idac pgood_a refloop

.option method=gear reltol=1e-4
* leakage alone holds some nodes at zero supply, as in bias_start
.option rshunt=1e11

.control
set num_threads=1
save v(vdd) v(pgood_a) v(supply_good)
tran 10n 86u 0 50n

let stop_time = time[length(time) - 1]
if stop_time lt 85.9u
  echo "error: transient stopped at $&stop_time s"
  quit 1
end

* each level is read where its output crosses half the supply on that ramp; below about
* 0.45 v neither output is defined, so the windows start above it
let half = v(vdd) / 2
let pgood_above = v(pgood_a) - half
let good_above = v(supply_good) - half
* a failed meas keeps the value it had, so each reading starts below zero and is checked
let pgood_rise = -1
let pgood_fall = -1
let por_release = -1
let por_assert = -1
meas tran pgood_rise find v(vdd) when pgood_above=0 rise=1 td=10u
meas tran pgood_fall find v(vdd) when pgood_above=0 fall=1 td=44u
meas tran por_release find v(vdd) when good_above=0 rise=1 td=5u
meas tran por_assert find v(vdd) when good_above=0 fall=1 td=76u
if pgood_rise lt 0 or pgood_fall lt 0 or por_release lt 0 or por_assert lt 0
  echo "error: a trip level was not crossed"
  quit 1
end
echo "rise_v = $&pgood_rise"
echo "fall_v = $&pgood_fall"
echo "por_release_v = $&por_release"
echo "por_assert_v = $&por_assert"
.endc
.end
