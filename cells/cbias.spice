.subckt cbias vdd vss nb pcas ncas

* ncas leg, fed by one pmirror unit into ncas
* the series main fingers run in triode with their gates on ncas, so the drop
* follows the main device vdsat over temperature, and the resistor adds a flat part
xncasa ncas ncas ns vss sg13_lv_nmos w=7.5u l=0.5u ng=1 $ core cascode finger
xnres ns nt vss rppd w=0.5u l=69u $ 36.5 kohm, output main drains at 0.27 v (slow_cold) to 0.37 v (fast_hot)
xntra nt ncas nu vss sg13_lv_nmos w=6u l=6u ng=1 $ core main finger
xntrb nu ncas nv vss sg13_lv_nmos w=6u l=6u ng=1
xntrc nv ncas vss vss sg13_lv_nmos w=6u l=6u ng=1

* pcas leg
* the leg repeats the pmirror unit's source resistor and cascode, so the units' v_ds is the
* drop of the fixed part below them, about 0.19 v at every corner. The nb sinks run 10% high
* at fast_hot and 4% low at slow_cold, and the fixed part's rhigh segment takes that out.
xpsinka pcas nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ ota bias finger, 6 ua
xpsinkb pcas nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpsinkc pcas nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpsinkd pcas nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xpcasa pcas pcas ps vdd sg13_lv_pmos w=60u l=0.5u ng=5 $ pmirror cascode finger
* the switch opens the leg while the supply is too low to bias the sinks, so pcas stays low
* during a power-up. Without it the trim search's supply sweeps kept falling back to the
* transient operating point.
xpsw ptop pcas vdd vdd sg13_lv_pmos w=24u l=0.75u ng=2 $ 2 to 4 mv on
xrtop ptop pmid_a vdd rppd w=0.5u l=6u $ pmirror unit resistor
xhtop pmid_a pmid vdd rhigh w=2u l=23.5u
xrleg pmid pfix vdd rppd w=0.5u l=37.5u $ 19.5 kohm
xhleg pfix ps vdd rhigh w=2u l=13u $ 8.8 kohm

.ends cbias
