.subckt pgood vdd vss en vref nb pgood_a

* supply divider
* the top section is shorted while good, so the falling trip sits below the rising one
xrtop vdd tb vss rppd w=0.5u l=11.2u $ 5.8 kohm, 14 mv of hysteresis at the supply
xrtopb tb tap vss rppd w=0.5u l=247u $ divider near 300 kohm, 4 ua
xrbot tap bot vss rppd w=0.5u l=340u
xren bot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ on-resistance well under the divider
xhys tb goodn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ on-resistance well under 5.8 kohm

* comparator against vref
xctail ctail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ ota bias finger
xctailb ctail nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xcin1 cd tap ctail vss sg13_lv_nmos w=20u l=2u ng=4 $ 40 um2, about 1.5 mv of trip sigma at the supply; weak inversion, headroom at 1 v
xcin2 co vref ctail vss sg13_lv_nmos w=20u l=2u ng=4
xcl1 cd cd vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 8 um2, low gm against the pair
xcl2 co cd vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* output
xi1p goodn co vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum logic
xi1n goodn co vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* deglitch
* the nor below switches about 0.3 us after goodn, so a supply glitch shorter than that
* moves no pgood edge; the hysteresis switch stays on the undelayed side
xrdg goodn goodf vss rhigh w=0.5u l=150u $ 0.41 mohm
xcdg goodf vss cap_cmim w=26u l=26u $ 1 pf

* current sense
xfup flow vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 $ weak pull-up, loses to one bias finger
xfdn flow nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ ota bias finger

* good and current flowing
xnor1 nor1 goodf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum logic
xnor2 pgood_a flow nor1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnor3 pgood_a goodf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnor4 pgood_a flow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends pgood
