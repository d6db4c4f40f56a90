.subckt pmirror vdd pg pcas x itop idac pota pcb

* pass device into the set resistor
* every unit finger is a pmos on its own source resistor, which divides the unit noise
* current by 1 + gm r, flicker included. The resistor is mostly rhigh, so its drop falls
* as the unit and cascode vdsat rise with temperature: the stack fits 1.08 v at fast_hot
* and keeps the larger drop, and so the lower noise, where there is room for it.
* The resistors lie over the unit nwell, so their body terminal is vdd. Fingers are at most
* 12 um wide because the kit's pmos model raises vth on wider single fingers.
xrpassa vdd pass_ra vdd rppd w=0.5u l=6u
xrpassha pass_ra pass_a vdd rhigh w=2u l=23.5u $ 0.120 v at tt, 0.093 v fast_hot, 0.151 v slow_cold
xrpassb vdd pass_rb vdd rppd w=0.5u l=6u
xrpasshb pass_rb pass_b vdd rhigh w=2u l=23.5u
xrpassc vdd pass_rc vdd rppd w=0.5u l=6u
xrpasshc pass_rc pass_c vdd rhigh w=2u l=23.5u
xrpassd vdd pass_rd vdd rppd w=0.5u l=6u
xrpasshd pass_rd pass_d vdd rhigh w=2u l=23.5u
xrpasse vdd pass_re vdd rppd w=0.5u l=6u
xrpasshe pass_re pass_e vdd rhigh w=2u l=23.5u
xrpassf vdd pass_rf vdd rppd w=0.5u l=6u
xrpasshf pass_rf pass_f vdd rhigh w=2u l=23.5u
xrpassg vdd pass_rg vdd rppd w=0.5u l=6u
xrpasshg pass_rg pass_g vdd rhigh w=2u l=23.5u
xrpassh vdd pass_rh vdd rppd w=0.5u l=6u
xrpasshh pass_rh pass_h vdd rhigh w=2u l=23.5u
xrpassi vdd pass_ri vdd rppd w=0.5u l=6u
xrpasshi pass_ri pass_i vdd rhigh w=2u l=23.5u
xrpassj vdd pass_rj vdd rppd w=0.5u l=6u
xrpasshj pass_rj pass_j vdd rhigh w=2u l=23.5u
xrpassk vdd pass_rk vdd rppd w=0.5u l=6u
xrpasshk pass_rk pass_k vdd rhigh w=2u l=23.5u
xrpassl vdd pass_rl vdd rppd w=0.5u l=6u
xrpasshl pass_rl pass_l vdd rhigh w=2u l=23.5u
xrpassm vdd pass_rm vdd rppd w=0.5u l=6u
xrpasshm pass_rm pass_m vdd rhigh w=2u l=23.5u
xpassa pa pg pass_a vdd sg13_lv_pmos w=24u l=0.75u ng=2 $ 18 um2 for flicker and pg load, gm/id 20, vdsat 0.145 v hot
xpassb pa pg pass_b vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassc pa pg pass_c vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassd pa pg pass_d vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpasse pa pg pass_e vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassf pa pg pass_f vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassg pa pg pass_g vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassh pa pg pass_h vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassi pa pg pass_i vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassj pa pg pass_j vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassk pa pg pass_k vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassl pa pg pass_l vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassm pa pg pass_m vdd sg13_lv_pmos w=24u l=0.75u ng=2
xpassca x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5 $ vdsat 0.132 v hot, near its floor
xpasscb x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpasscc x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpasscd x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpassce x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpasscf x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpasscg x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpassch x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpassci x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpasscj x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpassck x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpasscl x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5
xpasscm x pcas pa vdd sg13_lv_pmos w=60u l=0.5u ng=5

* master copy
xrmasa vdd master_ra vdd rppd w=0.5u l=6u
xrmasha master_ra master_a vdd rhigh w=2u l=23.5u
xrmasb vdd master_rb vdd rppd w=0.5u l=6u
xrmashb master_rb master_b vdd rhigh w=2u l=23.5u
xrmasc vdd master_rc vdd rppd w=0.5u l=6u
xrmashc master_rc master_c vdd rhigh w=2u l=23.5u
xrmasd vdd master_rd vdd rppd w=0.5u l=6u
xrmashd master_rd master_d vdd rhigh w=2u l=23.5u
xrmase vdd master_re vdd rppd w=0.5u l=6u
xrmashe master_re master_e vdd rhigh w=2u l=23.5u
xrmasf vdd master_rf vdd rppd w=0.5u l=6u
xrmashf master_rf master_f vdd rhigh w=2u l=23.5u
xrmasg vdd master_rg vdd rppd w=0.5u l=6u
xrmashg master_rg master_g vdd rhigh w=2u l=23.5u
xrmash vdd master_rh vdd rppd w=0.5u l=6u
xrmashh master_rh master_h vdd rhigh w=2u l=23.5u
xrmasi vdd master_ri vdd rppd w=0.5u l=6u
xrmashi master_ri master_i vdd rhigh w=2u l=23.5u
xrmasj vdd master_rj vdd rppd w=0.5u l=6u
xrmashj master_rj master_j vdd rhigh w=2u l=23.5u
xrmask vdd master_rk vdd rppd w=0.5u l=6u
xrmashk master_rk master_k vdd rhigh w=2u l=23.5u
xrmasl vdd master_rl vdd rppd w=0.5u l=6u
xrmashl master_rl master_l vdd rhigh w=2u l=23.5u
xrmasm vdd master_rm vdd rppd w=0.5u l=6u
xrmashm master_rm master_m vdd rhigh w=2u l=23.5u
xmasa ma pg master_a vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasb ma pg master_b vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasc ma pg master_c vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasd ma pg master_d vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmase ma pg master_e vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasf ma pg master_f vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasg ma pg master_g vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmash ma pg master_h vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasi ma pg master_i vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasj ma pg master_j vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmask ma pg master_k vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasl ma pg master_l vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasm ma pg master_m vdd sg13_lv_pmos w=24u l=0.75u ng=2
xmasca itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmascb itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmascc itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmascd itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmasce itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmascf itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmascg itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmasch itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmasci itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmascj itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmasck itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmascl itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5
xmascm itop pcas ma vdd sg13_lv_pmos w=60u l=0.5u ng=5

* dac reference copy
xrdaca vdd dac_ra vdd rppd w=0.5u l=6u
xrdacha dac_ra dac_a vdd rhigh w=2u l=23.5u
xrdacb vdd dac_rb vdd rppd w=0.5u l=6u
xrdachb dac_rb dac_b vdd rhigh w=2u l=23.5u
xdaca da pg dac_a vdd sg13_lv_pmos w=24u l=0.75u ng=2
xdacb da pg dac_b vdd sg13_lv_pmos w=24u l=0.75u ng=2
xdacca idac pcas da vdd sg13_lv_pmos w=60u l=0.5u ng=5
xdaccb idac pcas da vdd sg13_lv_pmos w=60u l=0.5u ng=5

* bias copies for ota and cbias
xrotaa vdd ota_ra vdd rppd w=0.5u l=6u
xrotaha ota_ra ota_a vdd rhigh w=2u l=23.5u
xotaa oa pg ota_a vdd sg13_lv_pmos w=24u l=0.75u ng=2
xotaca pota pcas oa vdd sg13_lv_pmos w=60u l=0.5u ng=5
* the ncas leg copy has no cascode: ncas sits 30 to 80 mv above x, which leaves no
* room for a saturated cascode at fast_hot and 1.08 v
xrcba vdd cbias_ra vdd rppd w=0.5u l=6u
xrcbha cbias_ra cbias_a vdd rhigh w=2u l=23.5u
xcba pcb pg cbias_a vdd sg13_lv_pmos w=24u l=0.75u ng=2

.ends pmirror
