* delays and edges of one standard cell over its loads and input edges; the cell stage comes before this
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 0.1n 0.1n 5n 12n)
cload y 0 5f

.control
set num_threads=1
let half = supply / 2
let high = 0.8 * supply
let low = 0.2 * supply
foreach load 5 20 50
  foreach edge 0.1 1
    alter cload c = {$load}f
    alter @vin[pulse] = [ 0 $&supply 1n {$edge}n {$edge}n 5n 12n ]
    tran 5p 14n
    meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
    meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
    meas tran tfall trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
    meas tran trise trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
    echo point load=$load edge=$edge tphl=$&tphl tplh=$&tplh tfall=$&tfall trise=$&trise
    destroy all
  end
end
.endc
