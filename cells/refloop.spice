* rhigh sheet against its typical value, 1 in the product
.param rhspread=1

.subckt refloop vdd vss en vref pgota pg pcas ncas mt ngreg idac pgood_a

xota vdd vss x vref pgota nb ota
xmirror vdd pg pcas x mt idac nb ncas pmirror
xmreg vdd vss en vref mt ngreg nb mreg
xcbias vdd vss nb pcas ncas cbias
xstart vdd vss en x pg pcas ncas nb startup
xgood vdd vss en vref nb pgood_a pgood

* set resistor, 7.66 kohm at 27 C: the rhigh segment (-2300 ppm/K, 6.5% of the total) cancels
* the rppd's +170 ppm/K at the typical sheets; rspread scales both, rhspread rhigh alone
xrset x xrs vss rppd w=2u l={55.15u*rspread}
xrsettc xrs vss vss rhigh w=3u l={0.95u*rspread*rhspread}

cw_pg pg vss 20f $ wire estimate
cw_x x vss 10f $ wire estimate
cw_xrs xrs vss 2f $ wire estimate
cw_ncas ncas vss 30f $ wire estimate

.ends refloop
