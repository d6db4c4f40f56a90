* plain newton and gmin stepping fail on this circuit, so the operating point goes
* straight to source stepping, a power-up from zero that takes seconds instead of a minute
.option gminsteps=0

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 done=0 repl=1

* supply, enable and a stopped clock
vsupply vsup 0 {vdd}
* a pwl source is not scaled by source stepping, so ramps ride on a dc source
vsupply_step vsup_ramp vsup pwl(0 0)
rsupply vsup_ramp vdd 1
ven en 0 {vdd}
vclk clk 0 0

* logic outputs held by sources
vc0 c0s 0 {b0*vdd}
vc1 c1s 0 {b1*vdd}
vc2 c2s 0 {b2*vdd}
vc3 c3s 0 {b3*vdd}
vc4 c4s 0 {b4*vdd}
vc5 c5s 0 {b5*vdd}
vc6 c6s 0 {b6*vdd}
vrepl repls 0 {repl*vdd}
vcomp comps 0 0
vdone dones 0 {done*vdd}
rc0 c0s c0_l 100
rc1 c1s c1_l 100
rc2 c2s c2_l 100
rc3 c3s c3_l 100
rc4 c4s c4_l 100
rc5 c5s c5_l 100
rc6 c6s c6_l 100
rrepl repls repl_en_l 100
rcomp comps comp_en_l 100
rdone dones done_l 100

.include $ROOT/benches/pins.inc

xdut vdd 0 en clk vref rext iout1 iout2 iout3 iout4
+ clk_d en_d cmp_d pgood_d c0_l c1_l c2_l c3_l c4_l c5_l c6_l repl_en_l comp_en_l done_l
+ code0 code1 code2 code3 code4 code5 code6 done_pin startcal_analog

