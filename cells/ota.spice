.subckt ota vdd vss inp inn out nb

* bias diode, fed by one pmirror unit
xbiasa nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 1.5 ua a finger, gm/id about 14
xbiasb nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xbiasc nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xbiasd nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1

* input stage
xtaila tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 6 ua
xtailb tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xtailc tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xtaild tail nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xinp o1 inp tail vss sg13_lv_nmos w=48u l=2u ng=1 $ gm/id 29, the pair sets the loop noise at x
xinn d1 inn tail vss sg13_lv_nmos w=48u l=2u ng=1
xload d1 d1 vdd vdd sg13_lv_pmos w=12u l=4u ng=1 $ gm/id 11, long against flicker
xmirror o1 d1 vdd vdd sg13_lv_pmos w=12u l=4u ng=1

* output stage
* the drivers keep the load's w/l and current density, so o1 sits at d1 at every corner
xdrva out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrvb out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrvc out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrvd out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrve out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrvf out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrvg out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrvh out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrvi out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xdrvj out o1 vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xsinka out nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 30 ua against the pg line
xsinkb out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkc out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkd out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinke out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkf out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkg out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkh out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinki out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkj out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkk out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkl out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkm out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkn out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinko out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkp out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkq out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkr out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinks out nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xsinkt out nb vss vss sg13_lv_nmos w=2u l=2u ng=1

* miller compensation
xrz o1 cz vss rppd w=0.5u l=17u $ 8.8 kohm, zero near the output pole
xcc cz out cap_cmim w=86u l=86u $ 11.1 pf

.ends ota
