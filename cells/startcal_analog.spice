.subckt startcal_analog vdd vss en clk vref rext iout1 iout2 iout3 iout4
+ clk_d en_d cmp_d pgood_d c0_l c1_l c2_l c3_l c4_l c5_l c6_l repl_en_l comp_en_l done_l
+ code0 code1 code2 code3 code4 code5 code6 done_pin

* reference loop, the op-amp output tied to the gate line
xref vdd vss en vref pg pg pcas ncas mt ng idac pgood_a refloop

* trim dac into the master's top
xdac vdd vss idac mt b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 done doneb dg dcas dac7

* mirror array and gate filter
xcore vss ng ngf mt ncas rgate iout1 iout2 iout3 iout4 repl core
xfilter ng ngf vss filter

* replica fold and comparator
xfold vdd vss repl rext repl_en repl_enb dg dcas ncas rgate vref repl fold
xcmp vdd vss rext vref cmpclk cmp_idle cmp_a strongarm

* power-on reset
xpor vdd vss en supply_good por

* logic interface
xif vdd vss clk en cmp_a pgood_a supply_good clk_d en_d cmp_d pgood_d
+ c0_l c1_l c2_l c3_l c4_l c5_l c6_l repl_en_l comp_en_l done_l
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 repl_en repl_enb done doneb cmpclk cmp_idle
+ code0 code1 code2 code3 code4 code5 code6 done_pin iface

* wire estimates between blocks, about 0.1 fF/um
cw_ng ng vss 40f
cw_ngf ngf vss 60f
cw_ncas ncas vss 60f
cw_mt mt vss 30f
cw_repl repl vss 30f
cw_rext rext vss 50f
cw_cmpclk cmpclk vss 20f
cw_cmp_idle cmp_idle vss 20f
cw_supply_good supply_good vss 10f
cw_b0 b0 vss 15f
cw_b1 b1 vss 15f
cw_b2 b2 vss 15f
cw_b3 b3 vss 15f
cw_b4 b4 vss 15f
cw_b5 b5 vss 15f
cw_b6 b6 vss 15f
cw_bb0 bb0 vss 15f
cw_bb1 bb1 vss 15f
cw_bb2 bb2 vss 15f
cw_bb3 bb3 vss 15f
cw_bb4 bb4 vss 15f
cw_bb5 bb5 vss 15f
cw_bb6 bb6 vss 15f
cw_done done vss 20f
cw_doneb doneb vss 20f
cw_repl_en repl_en vss 20f
cw_repl_enb repl_enb vss 20f
cw_rgate rgate vss 20f
cw_code0 code0 vss 20f
cw_code1 code1 vss 20f
cw_code2 code2 vss 20f
cw_code3 code3 vss 20f
cw_code4 code4 vss 20f
cw_code5 code5 vss 20f
cw_code6 code6 vss 20f
cw_done_pin done_pin vss 20f
.ends
