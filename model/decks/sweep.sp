* the pad held at the reference, where the comparator decides, so the fold is read at its trip point
vpad rext 0 {vref}

.control
set num_threads=1
* where source stepping fails, a power-up transient of 10 us at a 50 ns step gives the starting
* point; the trim search's 30 us at 10 ns took about 25 s a point at slow_cold
optran 1 0 1 50n 10u 0
set wr_singlescale
set wr_vecnames
option numdgt=10

* during the search: replica, fold and half-lsb source on, unselected dac units dumped
* eight points a code, so that newton follows the switching bit from one whole code to the next
dc vcode 0 127 0.125
wrdata search.txt v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) i(vitop) i(vidac) i(vdout) i(vrepl) i(vset_sense) v(xref.x) i(vpad) v(vdd)
* every node at every point, from which the noise deck takes nodesets at the model's code: from
* scratch, source stepping took 6,600 iterations (57 s) for that point at slow_cold
set filetype=binary
write search_sweep.raw

* with the replica and fold off, as after DONE; the unselected dac units stay steered to their
* dump, because with every switch of a unit open its nodes float and no code point converges
* a parameter and a reload, since the operating point after an alter started from the first
* sweep's last point and failed at slow_cold
alterparam replica_on=0
reset
dc vcode 0 127 0.125
wrdata hold.txt i(vdout) i(vout1) i(vout2) i(vout3) i(vout4) v(vdd)
.endc
