idle: supply current of the comparator and its interface cells with EN low

* supply for these two cells alone
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* reference, and the pad with the fold off
vrefsrc vref_source 0 {vref}
rvref vref_source vref 1k
cvref vref 0 10p
rprecision rext 0 {rext}
cpad rext 0 {cpin}

* clock stopped low, EN low, supply good
vclk clock_source 0 0
rclk clock_source clk 50
vtie tie_high 0 {vdd}

* logic outputs in reset: the fallback code (50), replica, comparator and dump switches off
vhigh high 0 {vdd}
rc0 vss c0_l 100
rc1 high c1_l 100
rc2 vss c2_l 100
rc3 vss c3_l 100
rc4 high c4_l 100
rc5 high c5_l 100
rc6 vss c6_l 100
rrepl vss repl_en_l 100
rcomp vss comp_en_l 100
rdone vss done_l 100

xiface vdd vss clk vss cmp vss tie_high clk_d en_d cmp_d pgood_d
+ c0_l c1_l c2_l c3_l c4_l c5_l c6_l repl_en_l comp_en_l done_l
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6
+ repl_en repl_enb done doneb cmpclk cmp_idle
+ code0 code1 code2 code3 code4 code5 code6 done_pin
+ iface
xcomp vdd vss rext vref cmpclk cmp_idle cmp strongarm

.option method=gear reltol=1e-4

.control
set num_threads=1
save vsupply#branch v(cmp) v(xcomp.hold_q) v(xcomp.hold_qb)
* the operating point can leave the latch anywhere, so the current is read from a transient
tran 10n 10u 0 50n

let stop_time = time[length(time) - 1]
if stop_time lt 9.99u
  echo "error: transient stopped at $&stop_time s"
  quit 1
end

* a failed meas keeps the value it had, so each reading starts where no real one can be
let supply = 0
let level = -1
meas tran supply avg i(vsupply) from=5u to=10u
meas tran level avg v(cmp) from=5u to=10u
if supply eq 0 or level lt 0
  echo "error: no supply or output reading"
  quit 1
end
let idd = abs(supply) * 1e9
echo "idd_na = $&idd"
echo "cmp_v = $&level"
.endc
.end
