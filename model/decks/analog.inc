* the analog path of startcal_analog with ammeters between its blocks, the pad is the body's
* the logic lines are held by sources: the code is one swept voltage, decoded into bits

.option gminsteps=0

vsupply vsup 0 {vdd}
rsupply vsup vdd 1
ven en 0 {vdd}
* the reference and the logic levels follow the supply, as on one rail; at the analysed supply
* the reference is vref exactly. Source stepping scales independent sources only, so with a fixed
* reference and logic levels from the parameter vdd it started from gates and a reference above a
* supply near zero, and failed at slow_cold (doc/notes/model-slow-cold-operating-point.md)
bvref vrc 0 v = min({vref}, v(vsup))
vrefsrc vrs vrc 0 ac 1
rref vrs vref 1k
cref vref 0 10p

* code and control lines
* the swept value is taken as a gray code, so one bit changes between whole codes, and that bit's
* level moves linearly between them: with mt held by mreg, a bit switched in one step of the sweep
* failed newton and fell back to source stepping or a power-up transient, 2 to 20 s a code
.func codebit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.func grayat(code, weight) {abs(codebit(code, weight) - codebit(code, 2 * weight))}
.func graybit(code, weight) {grayat(floor(code), weight) + (code - floor(code)) * (grayat(floor(code) + 1, weight) - grayat(floor(code), weight))}
vcode code 0 {code}
bvb0 b0 0 v = v(vsup) * graybit(v(code), 1)
bvb1 b1 0 v = v(vsup) * graybit(v(code), 2)
bvb2 b2 0 v = v(vsup) * graybit(v(code), 4)
bvb3 b3 0 v = v(vsup) * graybit(v(code), 8)
bvb4 b4 0 v = v(vsup) * graybit(v(code), 16)
bvb5 b5 0 v = v(vsup) * graybit(v(code), 32)
bvb6 b6 0 v = v(vsup) * graybit(v(code), 64)
bvbb0 bb0 0 v = v(vsup) - v(b0)
bvbb1 bb1 0 v = v(vsup) - v(b1)
bvbb2 bb2 0 v = v(vsup) - v(b2)
bvbb3 bb3 0 v = v(vsup) - v(b3)
bvbb4 bb4 0 v = v(vsup) - v(b4)
bvbb5 bb5 0 v = v(vsup) - v(b5)
bvbb6 bb6 0 v = v(vsup) - v(b6)
.param done_on=0
vdone done 0 {vdd * done_on}
vdoneb doneb 0 {vdd * (1 - done_on)}
.param replica_on=1
vreplen repl_en 0 {vdd * replica_on}
vreplenb repl_enb 0 {vdd * (1 - replica_on)}

* blocks
xref vdd 0 en vref pg pg pcas ncas itop ng idac pgood_a refloop
vitop itop mt 0
vidac idac dac_in 0
xdac vdd 0 dac_in dout b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 done doneb dg dcas dac7
vdout dout mt 0
xcore 0 ng ngf mt ncas rgate out1 out2 out3 out4 repl_core core
xfilter ng ngf 0 filter
vrepl repl repl_core 0
xfold vdd 0 repl rext repl_en repl_enb dg dcas ncas rgate vref repl fold

* outputs held at 0.6 V, output 1 also as a voltage for .noise
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
vout4 out4 0 0.6
hn1 n1 0 vout1 1

* a copy of the set resistor at the reference voltage
vset set_top 0 {vref}
vset_sense set_top set_in 0
xset set_in 0 set_copy

* the clock frequency, for the control block
vfclk fclk_level 0 {fclk}
rfclk fclk_level 0 1meg
