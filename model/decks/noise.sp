.csparam code_top = {code_top}

* the pad as the board loads it
rpad rext 0 {rext}
cpad rext 0 {cpin}

.control
set num_threads=1
* where source stepping fails, a power-up transient of 10 us at a 50 ns step gives the starting
* point; the trim search's 30 us at 10 ns took about 25 s a point at slow_cold
optran 1 0 1 50n 10u 0
option numdgt=10

* at the trip code during the search: the noise of the comparator's input difference
* up to the clock frequency, where the decisions are taken
op
print all > search_nodes.txt
let search_points = length(v(vdd))
print search_points
* an analysis right after an op fails to start at slow_cold unless the circuit is reloaded
reset
let clock = @vfclk[dc]
noise v(rext, vref) vrefsrc dec 20 1k $&clock
let decision_noise_v = onoise_total
print decision_noise_v
destroy all

* after DONE, output 1 at 100 kHz, every device listed
alterparam done_on=1
alterparam replica_on=0
reset
noise v(n1) vrefsrc lin 1 100k 100k 1
print all > output_noise.txt

* still after DONE, the lowest and the highest code over the temperature range, from which the
* drift of the reference part and of the dac part of the output follows at any code
set wr_singlescale
set wr_vecnames
destroy all
alter vcode dc = 0
dc temp 85 -40 -1
wrdata hold_code0.txt i(vout1) i(vout2) i(vout3) i(vout4) v(vdd)
destroy all
alter vcode dc = $&code_top
dc temp 85 -40 -1
wrdata hold_code127.txt i(vout1) i(vout2) i(vout3) i(vout4) v(vdd)
.endc
