.subckt filter in out vss
xres in out vss rppd w=10u l=2u $ about 60 ohm, 0.8 pa/rthz at each output; rf isolation of the output gates only
xcap out vss cap_cmim w=50u l=50u $ 3.8 pf, corner near 700 mhz
.ends filter
