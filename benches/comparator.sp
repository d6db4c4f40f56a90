comparator trip point against vref, real source networks

.param delta=0
.param period={1/fclk}

* supply and ground
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* reference and pad as the comparator sees them
vrefsrc vref_source 0 {vref}
rvref vref_source vref 1k
cvref vref 0 10p
vtest test 0 {vref+delta}
rprecision test rext {rext}
cpad rext 0 {cpin}

* clock from 50 ohm with 2 ns edges, starting high (reset)
* the first falling edge comes early because the operating point leaves nothing to settle
vclk clock_source 0 pulse({vdd} 0 {period/10-1n} 2n 2n {period/2-2n} {period})
rclk clock_source clk 50

* static logic levels
vtie tie_high 0 {vdd}

xiface vdd vss clk tie_high cmp tie_high tie_high clk_d en_d cmp_d pgood_d
+ vss vss vss vss vss vss vss vss tie_high vss
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6
+ repl_en repl_enb done doneb cmpclk cmp_idle
+ code0 code1 code2 code3 code4 code5 code6 done_pin
+ iface
xcomp vdd vss rext vref cmpclk cmp_idle cmp strongarm

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(cmp_d)

* bisection on the rext side, two evaluations per step, result read in the reset phase
* a step limit of 1 ns is needed: with 5 ns or 10 ns some mismatch draws stall at a rising edge,
* and with 2 ns the nominal device stalls at a falling edge at ss, -40 C, 1.32 V
let below = -0.0256
let above = 0.0256
let count = 0
let complete = 1
while count < 11
  let middle = (below + above) / 2
  alterparam delta = $&middle
  reset
  tran 10n 1.8u 0 1n
  let last = length(time) - 1
  if time[last] < 1.79e-6
    let complete = 0
  end
  if v(cmp_d)[last] > 0.5 * v(vdd)[last]
    let below = middle
  else
    let above = middle
  end
  let count = count + 1
end

* no figure if a transient stopped short or the trip point lies outside the window
let offset = 500 * (below + above)
if complete = 0
  echo comparator bench: a transient stopped early
else
  if abs(offset) > 25
    echo comparator bench: trip point outside +-25 mV
  else
    echo offset_mv = $&offset
  end
end
.endc

.end
