.subckt mreg vdd vss en vref mt ng nb

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum logic
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail
xtail tail nb vss vss sg13_lv_nmos w=1.1u l=2u ng=1 $ 0.55 of an ota bias finger, 0.8 ua at tt

* input pair
xinmt da mt tail vss sg13_lv_nmos w=5u l=2u ng=1 $ gm/id 25 at tt, 35 ff on mt; tail 0.15 v over vdsat cold
xinref db vref tail vss sg13_lv_nmos w=5u l=2u ng=1

* pmos mirrors, 1:4 into ng and 1:2 into the nmos diode
xda da da vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ 1 um2 against flicker; poles far above the 6 mhz crossover
xdb db db vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xupa ng da vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xupb ng da vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xupc ng da vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xupd ng da vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xcpa nd db vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xcpb nd db vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* nmos mirror, 1:2
xnd nd nd vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ 0.8 ua; short against the pole on the down path
xdown ng nd vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xdown2 ng nd vss vss sg13_lv_nmos w=0.5u l=2u ng=1

* nmos copy of the mt side
xnaa na da vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1 $ full damping current, so xmn copies it 1:1 and its noise is not scaled up
xnad na na vss vss sg13_lv_nmos w=3.2u l=4u ng=1

* mt damping
* a second output of the pair into mt itself, 1.6 times the pair's current in each direction.
* It gives mt a resistance of its own, which adds phase at the crossover and returns mt after a
* dac step without moving ng. Its noise reaches the outputs, hence the large mirror devices.
* Its mismatch only shifts the master's current, which the trim takes out.
xmp mt db vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1
xmn mt na vss vss sg13_lv_nmos w=3.2u l=4u ng=1

* tail boost
* each side sets 0.3 of one pair current against a copy of the other 5 to 10% larger and feeds
* the excess into the tail 2.4 times over. It is off within a few mV of balance, so the loop's
* small-signal gain stays the tail's, and it lifts the tail several times over while a dac step
* holds mt away from vref
xbua bu da vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xbub bu nd vss vss sg13_lv_nmos w=0.15u l=3.7u ng=1
xbud bu bu vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xbut tail bu vss vss sg13_lv_nmos w=1.2u l=2u ng=1
xbda bd db vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xbdb bd na vss vss sg13_lv_nmos w=0.65u l=4u ng=1
xbdd bd bd vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xbdt tail bd vss vss sg13_lv_nmos w=1.2u l=2u ng=1

* compensation
* the master acts as a diode through the capacitor for a dac step, so ng follows the step
* within tens of ns and the amplifier returns mt to vref afterwards. The resistor damps that
* return at fast_hot; much above 8 kohm the return at slow_cold slows past 450 ns
xcomp mt cz cap_cmim w=47u l=47u $ 3.3 pf
xrz cz ng vss rppd w=0.5u l=15.6u $ 8 kohm

* off state
* with en low nb is at ground and nothing biases the amplifier, so every internal node is held:
* the pmos diodes and the tail at vdd, the nmos diodes and ng at ground. Each switch only has
* to beat leakage.
xoff ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffda da en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xoffdb db en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xofftail tail en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xoffnd nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xoffna na enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xoffbu bu enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xoffbd bd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

cw_mt mt vss 20f $ wire estimate
.ends mreg
