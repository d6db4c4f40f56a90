.subckt mreg vdd vss en vref mt ng nb

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum logic
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail, three ota bias fingers
xtaila tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 4.5 ua
xtailb tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xtailc tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1

* input pair, mt on the mirror side so that ng rises with mt
xinmt d1 mt tail vss sg13_lv_nmos w=10u l=1u ng=2 $ gm/id 20, tail keeps 0.2 v cold
xinref ng vref tail vss sg13_lv_nmos w=10u l=1u ng=2
xload d1 d1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ long, low gm against the pair
xmirror ng d1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* miller capacitor
* the master acts as a diode through it for a dac step, so ng settles in tens of ns and
* the amplifier only returns mt to vref afterwards
xcomp mt ng cap_cmim w=50u l=50u $ 3.8 pf

* off state, gate line low
xoff ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ only has to beat the mirror's leakage

cw_mt mt vss 20f $ wire estimate
.ends mreg
