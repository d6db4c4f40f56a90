* the pad as the board loads it
rpad rext 0 {rext}
cpad rext 0 {cpin}

.control
set num_threads=1
* where source stepping fails, a 30 us power-up transient at a 10 ns step, as in the trim search
optran 1 0 1 10n 30u 0
option numdgt=10

* at the trip code during the search: the noise of the comparator's input difference
* up to the clock frequency, where the decisions are taken
op
let search_points = length(v(vdd))
print search_points
let clock = @vfclk[dc]
noise v(rext, vref) vrefsrc dec 20 1k $&clock
let decision_noise_v = onoise_total
print decision_noise_v
destroy all

* after DONE, output 1 at 100 kHz, every device listed
let supply = @vsupply[dc]
alter vdone dc = $&supply
alter vdoneb dc = 0
alter vreplen dc = 0
alter vreplenb dc = $&supply
noise v(n1) vrefsrc lin 1 100k 100k 1
print all > output_noise.txt
.endc
