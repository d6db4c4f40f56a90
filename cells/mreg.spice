.subckt mreg vdd vss en vref mt ng nb

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum logic
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail
xtail tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ one ota bias finger, 1.5 ua

* input pair
xinmt da mt tail vss sg13_lv_nmos w=5u l=2u ng=1 $ gm/id 25 at tt, 35 ff on mt; tail 0.15 v over vdsat cold
xinref db vref tail vss sg13_lv_nmos w=5u l=2u ng=1

* pmos mirrors, 1:2 into ng and into the nmos diode
* both pair drains sit on diodes and both copies end near the master's gate voltage, so
* mt stays within 0.5 mv of vref at every corner
xda da da vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ small, so the mirror poles sit far above the 6 mhz crossover
xdb db db vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xupa ng da vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xupb ng da vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xcpa nd db vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xcpb nd db vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* nmos mirror
xnd nd nd vss vss sg13_lv_nmos w=1u l=8u ng=1 $ the master's current density, so nd sits at ng
xdown ng nd vss vss sg13_lv_nmos w=1u l=8u ng=1

* compensation
* the master acts as a diode through the capacitor for a dac step, so ng follows the step
* within tens of ns and the amplifier returns mt to vref afterwards. The resistor damps that
* return: without it the replica was still 0.06 to 0.26% off 450 ns after the largest step.
xcomp mt cz cap_cmim w=47u l=47u $ 3.3 pf
xrz cz ng vss rppd w=0.5u l=16u $ 8.3 kohm

* off state, gate line low
xoff ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ only has to beat the mirror's leakage

cw_mt mt vss 20f $ wire estimate
.ends mreg
