* dac, mirror array, filter and fold as cells/startcal_analog.spice connects them
xdac vdd 0 idac mt b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 done doneb dg dcas dac7
xcore 0 ng ngf mt ncas rgate out1 out2 out3 out4 repl core
xfilter ng ngf 0 filter
xfold vdd 0 repl rext repl_en repl_enb dg dcas ncas rgate vref repl fold

* wire estimates, as in the product
cw_ng ng 0 40f
cw_ngf ngf 0 60f
cw_ncas ncas 0 60f
cw_mt mt 0 30f
cw_repl repl 0 30f
cw_rext rext 0 50f
cw_rgate rgate 0 20f

* external resistor and its pin
rpad rext 0 {rext}
cpad rext 0 {cpin}

* outputs held at 0.6 v by the next stage's drain
vout1 ol1 0 0.6
vout2 ol2 0 0.6
vout3 ol3 0 0.6
vout4 ol4 0 0.6
rl1 ol1 out1 10
rl2 ol2 out2 10
rl3 ol3 out3 10
rl4 ol4 out4 10
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p
cl4 out4 0 1p

* search state: replica and fold on, every dac unit steered, code held
* the drivers follow the supply as the logic's do, and the fold's own switch drives rgate from ncas
.param code = 50
eb0 b0_src 0 vdd 0 {floor(code/1) % 2}
eb1 b1_src 0 vdd 0 {floor(code/2) % 2}
eb2 b2_src 0 vdd 0 {floor(code/4) % 2}
eb3 b3_src 0 vdd 0 {floor(code/8) % 2}
eb4 b4_src 0 vdd 0 {floor(code/16) % 2}
eb5 b5_src 0 vdd 0 {floor(code/32) % 2}
eb6 b6_src 0 vdd 0 {floor(code/64) % 2}
ebb0 bb0_src 0 vdd 0 {1 - floor(code/1) % 2}
ebb1 bb1_src 0 vdd 0 {1 - floor(code/2) % 2}
ebb2 bb2_src 0 vdd 0 {1 - floor(code/4) % 2}
ebb3 bb3_src 0 vdd 0 {1 - floor(code/8) % 2}
ebb4 bb4_src 0 vdd 0 {1 - floor(code/16) % 2}
ebb5 bb5_src 0 vdd 0 {1 - floor(code/32) % 2}
ebb6 bb6_src 0 vdd 0 {1 - floor(code/64) % 2}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
rb6 b6_src b6 1k
rbb0 bb0_src bb0 1k
rbb1 bb1_src bb1 1k
rbb2 bb2_src bb2 1k
rbb3 bb3_src bb3 1k
rbb4 bb4_src bb4 1k
rbb5 bb5_src bb5 1k
rbb6 bb6_src bb6 1k
edoneb doneb_src 0 vdd 0 1
erepl_en repl_en_src 0 vdd 0 1
rdone done 0 1k
rdoneb doneb_src doneb 1k
rrepl_en repl_en_src repl_en 1k
rrepl_enb repl_enb 0 1k
