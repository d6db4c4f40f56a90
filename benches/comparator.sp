comparator trip point against vref, real source networks

.param period={1/fclk}
* the clock is high for the half period of the product, during which the comparator resets and
* the input settles; the evaluation phase is cut to a tenth of a period, because the decision is
* latched within a few ns and nothing moves for the rest of it
.param evaluate={0.1*period}
.param reset={0.5*period}
.param first={0.1*period}
.csparam cycle = {evaluate + reset}
.csparam first_edge = {first}
.csparam reset_time = {reset}

* supply and ground
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* reference and pad as the comparator sees them
vrefsrc vref_source 0 {vref}
rvref vref_source vref 1k
cvref vref 0 10p
vtest test 0 {vref}
rprecision test rext {rext}
cpad rext 0 {cpin}

* clock from 50 ohm with 2 ns edges, starting high (reset)
vclk clock_source 0 pulse({vdd} 0 {first-1n} 2n 2n {evaluate-2n} {evaluate+reset})
rclk clock_source clk 50

* static logic levels
vtie tie_high 0 {vdd}

* the comparator's path through iface, from the same kit cells: clock receiver, clock gate with
* COMP_EN high, clock driver, idle hold and the buffer that reads the decision
xclk clk_d clk vdd vss sg13g2_buf_2
xgate cmpclk_pre clk_d tie_high vdd vss sg13g2_nor2b_1
xcmpclk cmpclk cmpclk_pre vdd vss sg13g2_buf_2
xcmpidle cmp_idle tie_high vdd vss sg13g2_inv_1
xcmp cmp_d cmp vdd vss sg13g2_buf_1
xcomp vdd vss rext vref cmpclk cmp_idle cmp strongarm

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(cmp_d)

* bisection on the rext side in one transient, one decision per clock cycle. The run pauses
* in the reset phase after each evaluation, reads the latched decision and sets the next
* input, which then has the rest of the reset phase to settle.
* a step limit of 1 ns is needed: with 5 ns or 10 ns some mismatch draws stall at a rising edge,
* and with 2 ns the nominal device stalls at a falling edge at ss, -40 C, 1.32 V
let reference = @vtest[dc]
let narrow = 9
let wide = 11
let stop_time = first_edge + (narrow + wide + 1) * cycle
let below = -0.0064
let above = 0.0064
let middle = 0
let decisions = 0
let count = 0
let complete = 1
let started = 0
while count < narrow + wide
  let level = reference + middle
  alter vtest dc = $&level
  let read_time = first_edge + decisions * cycle + reset_time + 20n
  delete all
  stop when time > $&read_time
  if started = 0
    tran 10n $&stop_time 0 1n
    let started = 1
  else
    resume
  end
  let last = length(time) - 1
  if time[last] < read_time
    let complete = 0
    break
  end
  if v(cmp_d)[last] > 0.5 * v(vdd)[last]
    let below = middle
  else
    let above = middle
  end
  let decisions = decisions + 1
  let count = count + 1

  * the narrow window covers six sigma of offset; a trip point at its edge gets the old
  * window of 25.6 mV each way
  if count = narrow
    if below > -0.0064 and above < 0.0064
      break
    end
    let below = -0.0256
    let above = 0.0256
  end
  let middle = (below + above) / 2
end

* no figure if a decision was not reached or the trip point lies outside the window
let offset = 500 * (below + above)
if complete = 0
  echo comparator bench: the transient stopped before decision $&decisions
else
  if abs(offset) > 25
    echo comparator bench: trip point outside +-25 mV
  else
    echo decisions = $&decisions
    echo offset_mv = $&offset
  end
end
.endc

.end
