.subckt fold vdd vss in out repl_en repl_enb dg dcas ncas rgate vref sense

* input side
xinda in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1 $ gm/id 15 at 5 ua, 600 um2 a side for 0.2% ratio sigma
xindb in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindc in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindd in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xinde in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindf in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindg in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindh in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindi in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindj in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindk in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindl in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindm in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindn in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindo in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindp in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindq in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindr in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xinds in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xindt in_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xinc in dcas in_src in_src sg13_lv_pmos w=200u l=0.5u ng=25 $ shares the dac cascode line; 8 um fingers, wider ones lose current in the kit's model

* output side into rext
xoutda out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdb out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdc out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdd out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutde out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdf out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdg out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdh out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdi out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdj out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdk out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdl out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdm out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdn out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdo out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdp out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdq out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdr out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutds out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutdt out_src gate vdd vdd sg13_lv_pmos w=20u l=1.5u ng=1
xoutc out dcas out_src out_src sg13_lv_pmos w=200u l=0.5u ng=25

* input node held at vref
* the amplifier drives the mirror gate in place of a diode connection, which would leave the
* replica drain at vdd less v_sg (0.57 v at slow_cold and 1.08 v, 0.96 v at fast_hot)
xbiasa bias_top dg vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ the dac unit's w/l, 0.43 ua
xbiasb bias_top dg vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xbiasc bias_top dg vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xbiasd bias_top dg vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xbiass nbias repl_enb bias_top vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum switch
xbiasn nbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 1.7 ua
xbiasoff nbias repl_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum switch
xtaila tail nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 3.4 ua tail, vdsat under 0.1 v
xtailb tail nbias vss vss sg13_lv_nmos w=4u l=2u ng=1
xsense amp_mid sense tail vss sg13_lv_nmos w=10u l=1u ng=2 $ gm/id 25, tail keeps 0.26 v cold
xvref gate vref tail vss sg13_lv_nmos w=10u l=1u ng=2
xloadd amp_mid amp_mid vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1 $ current density of a fold unit, for a small systematic offset
xloado gate amp_mid vdd vdd sg13_lv_pmos w=6u l=1.5u ng=1
xcomp gate in cap_cmim w=31.6u l=31.6u $ 1.5 pf miller, 70 degrees at 5 mhz

* half-lsb source, two fingers of the dac unit's w/l in series
* no cascode: with one, the stack and its switch left under 105 mV for the lower unit and the
* cascode together at fast_hot and 1.08 V, and the input node is held at vref anyway
xhalfa half_mid dg vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xhalfb half_drain dg half_mid vdd sg13_lv_pmos w=1u l=4u ng=1
xhalfs in repl_enb half_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1

* off state
xoff gate repl_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds the mirror gate at vdd while the replica is off

* replica cascode gate switch, ncas while on and vss while off
xrgn rgate repl_en ncas vss sg13_lv_nmos w=1u l=0.13u ng=1
xrgp rgate repl_enb ncas vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrgoff rgate repl_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

cw_in in vss 20f $ wire estimate
.ends fold
