.subckt iface vdd vss clk en cmp_a pgood_a supply_good clk_d en_d cmp_d pgood_d
+ c0_l c1_l c2_l c3_l c4_l c5_l c6_l repl_en_l comp_en_l done_l
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6
+ repl_en repl_enb done doneb cmpclk cmp_idle
+ code0 code1 code2 code3 code4 code5 code6 done_pin

* receivers
xclk clk_d clk vdd vss sg13g2_buf_2 $ feeds the gate and the logic
* the power-on reset reaches the logic as EN low, which alone clears DONE and the code
xen en_d en supply_good vdd vss sg13g2_and2_1 $ logic input only
xcmp cmp_d cmp_a vdd vss sg13g2_buf_1
xpgood pgood_d pgood_a vdd vss sg13g2_buf_1

* comparator clock
* clk_d high forces cmpclk low, so comp_en, which moves on the rising edge, never makes a glitch
xgate cmpclk_pre clk_d comp_en_l vdd vss sg13g2_nor2b_1
xcmpclk cmpclk cmpclk_pre vdd vss sg13g2_buf_2 $ comparator tail and four reset gates
xcmpidle cmp_idle comp_en_l vdd vss sg13g2_inv_1 $ holds the comparator's output latch while it is off

* code bits
xb0 b0 c0_l vdd vss sg13g2_buf_1 $ one switch gate a line in dac7
xbb0 bb0 c0_l vdd vss sg13g2_inv_1
xb1 b1 c1_l vdd vss sg13g2_buf_1
xbb1 bb1 c1_l vdd vss sg13g2_inv_1
xb2 b2 c2_l vdd vss sg13g2_buf_1
xbb2 bb2 c2_l vdd vss sg13g2_inv_1
xb3 b3 c3_l vdd vss sg13g2_buf_1
xbb3 bb3 c3_l vdd vss sg13g2_inv_1
xb4 b4 c4_l vdd vss sg13g2_buf_1
xbb4 bb4 c4_l vdd vss sg13g2_inv_1
xb5 b5 c5_l vdd vss sg13g2_buf_1
xbb5 bb5 c5_l vdd vss sg13g2_inv_1
xb6 b6 c6_l vdd vss sg13g2_buf_1
xbb6 bb6 c6_l vdd vss sg13g2_inv_1

* control lines
xrepl repl_en repl_en_l vdd vss sg13g2_buf_1 $ a few switch gates in core and fold
xrepln repl_enb repl_en_l vdd vss sg13g2_inv_1
xdone done done_l vdd vss sg13g2_buf_1 $ dump switches in dac7
xdonen doneb done_l vdd vss sg13g2_inv_1

* observation pins
* each pin has its own buffer from the logic side, so a load or a tester on a pin never
* reaches the switch gates in dac7
xpin0 code0 c0_l vdd vss sg13g2_buf_1
xpin1 code1 c1_l vdd vss sg13g2_buf_1
xpin2 code2 c2_l vdd vss sg13g2_buf_1
xpin3 code3 c3_l vdd vss sg13g2_buf_1
xpin4 code4 c4_l vdd vss sg13g2_buf_1
xpin5 code5 c5_l vdd vss sg13g2_buf_1
xpin6 code6 c6_l vdd vss sg13g2_buf_1
xpindone done_pin done_l vdd vss sg13g2_buf_1

.ends
