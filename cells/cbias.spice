.subckt cbias vdd vss nb pcas ncas

* ncas leg, fed by one pmirror unit into ncas
* the series main fingers run in triode with their gates on ncas, so the drop
* follows the main device vdsat over temperature, and the resistor adds a flat part
xncasa ncas ncas ns vss sg13_lv_nmos w=7.5u l=0.5u ng=1 $ core cascode finger
xnres ns nt vss rppd w=0.5u l=70u $ 37 kohm, output main drains at 0.27 v (slow_cold) to 0.37 v (fast_hot)
xntra nt ncas nu vss sg13_lv_nmos w=6u l=6u ng=1 $ core main finger
xntrb nu ncas nv vss sg13_lv_nmos w=6u l=6u ng=1
xntrc nv ncas vss vss sg13_lv_nmos w=6u l=6u ng=1

* pcas leg
* the leg repeats the pmirror unit with its source resistor, so pcas drops with the resistor
xpsinka pcas nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ ota bias finger, 6 ua
xpsinkb pcas nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpsinkc pcas nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpsinkd pcas nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpcasa pcas pcas ps vdd sg13_lv_pmos w=16u l=0.5u ng=1 $ pmirror cascode finger
xptra ps pcas pu vdd sg13_lv_pmos w=12u l=1.5u ng=1 $ pmirror unit finger, triode
xptrb pu pcas pv vdd sg13_lv_pmos w=12u l=1.5u ng=1
xptrc pv pcas pw vdd sg13_lv_pmos w=12u l=1.5u ng=1
xptrd pw pcas ptop vdd sg13_lv_pmos w=12u l=1.5u ng=1
xrtop vdd ptop vdd rppd w=0.5u l=32u $ pmirror unit resistor

.ends cbias
