* supply with a zero step source for slow ramps, enable at 2 us, clock stopped after 36 cycles
vsupply vsup 0 {vdd}
vsupply_step vsup_ramp vsup pwl(0 0)
rsupply vsup_ramp vdd 1
ven ens 0 pulse(0 {vdd} 2u 2n 2n 1 2)
ren ens en 50
vclk clks 0 pulse(0 {vdd} {0.5/fclk} 2n 2n {0.5/fclk-2n} {1/fclk} 36)
rclk clks clk 50

.include $ROOT/benches/pins.inc

xdut vdd 0 en clk vref rext iout1 iout2 iout3 iout4 done code0 code1 code2 code3 code4 code5 code6 startcal

.option method=gear reltol=1e-4
