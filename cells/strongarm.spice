.subckt strongarm vdd vss rext vref clk idle cmp

* input networks
* equal rc on both inputs keeps kickback common mode, tau 10 ns against 500 ns of settling
xrr rext in_rext vss rppd w=1u l=38u $ 10 kohm, isolates the gate from the pad
xrv vref in_vref vss rppd w=1u l=38u $ matches xrr
xcr in_rext vss cap_cmim w=26u l=26u $ 1 pf, takes the kickback charge
xcv in_vref vss cap_cmim w=26u l=26u $ matches xcr

* local decoupling
* the reset and evaluation edges draw their charge from here, not through the supply grid
xdecap vss vdd vss vss sg13_lv_nmos w=20u l=5u ng=4 $ 100 um2, about 1.5 pf

* clocked input pair
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ weak tail keeps the pair in weak inversion while it integrates, even fast and hot
xinr drain_r in_rext tail vss sg13_lv_nmos w=40u l=1u ng=8 $ 40 um2 each, pair sigma 0.87 mv
xinv drain_v in_vref tail vss sg13_lv_nmos w=40u l=1u ng=8 $ matches xinr

* regenerative latch
xnr out_r out_v drain_r vss sg13_lv_nmos w=8u l=0.5u ng=2 $ 4 um2, mismatch divided by the pair gain
xnv out_v out_r drain_v vss sg13_lv_nmos w=8u l=0.5u ng=2 $ matches xnr
xpr out_r out_v vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ turns on late, small share of offset
xpv out_v out_r vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ matches xpr

* reset while clk is low
xrsr out_r clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum, 500 ns to precharge
xrsv out_v clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xrsr
xrdr drain_r clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ clears the drains so no charge carries over
xrdv drain_v clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ matches xrdr

* decision inverters
* they keep the state of the sr latch off the regenerating nodes, which would
* otherwise see a load that depends on the previous decision
xsetn set out_v vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, light load on the latch
xsetp set out_v vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclrn clear out_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches xsetn
xclrp clear out_r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* nor sr latch, holds the decision through reset
* out_v falls when vref is above rext, which sets hold_q
xqp1 q_mid clear vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic sizes, speed is not needed
xqp2 hold_q hold_qb q_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqn1 hold_q clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xqn2 hold_q hold_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp1 qb_mid set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbp2 hold_qb hold_q qb_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbn1 hold_qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbn2 hold_qb hold_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* idle state
* while the comparator is off both latch inputs are low, so without this the latch keeps
* whatever the supply left it, half-way included; idle clears it, and cmp rests low
xidle hold_q idle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ beats the two series pmos of xqp1 and xqp2
xidled hold_qb vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ off, equal load on the other side

* output drivers, one per side for equal latch loading
xon cmp hold_qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one buffer input in iface
xop cmp hold_qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdn spare hold_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdp spare hold_q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends
