.subckt por vdd vss en good

* supply divider
xrtop vdd tap vss rhigh w=0.5u l=350u $ with xrbot 1.9 mohm, 0.6 ua at 1.2 v
xrbot tap bottom vss rhigh w=0.5u l=350u $ matches xrtop, tap at half the supply

* detector
* the trip sits where the tap reaches the nmos threshold, so a level, not an edge, clears
* the logic, and a slow supply ramp gets its reset as well as a fast dip
xload vdd sense vss rhigh w=0.5u l=700u $ 1.9 mohm; a mos load outgrows the detector in weak inversion
xdet sense tap foot vss sg13_lv_nmos w=0.3u l=10u ng=1 $ weak, so the tap needs 0.3 to 0.42 v to pull sense down
xhys sense good hys vss sg13_lv_nmos w=0.3u l=1u ng=1 $ switch
xhysdet hys tap foot vss sg13_lv_nmos w=0.3u l=40u ng=1 $ a quarter of xdet while good

* EN low turns the block off and holds good low, which the logic sees as EN low anyway
xendiv bottom en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ on-resistance far under the divider
xendet foot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output
xoutp good sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives one gate input in iface
xoutn good sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends por
