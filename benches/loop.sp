loop: reference loop phase margin by tian's method at pg
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/refloop_core.inc

* supply, enable and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 10p

* loop under test
* the probe sits between the op-amp output and the gate line, both sources zero at dc
xref vdd 0 en vref pgota pg pcas ncas mt ng idac pgood_a refloop
vprobe pgota pg dc 0 ac 1
iprobe 0 pgota dc 0 ac 0

* operating points by source stepping alone, which powers the loop up from zero as its
* start-up expects. With dac, core and fold in place, plain newton and gmin stepping fail at
* slow_cold from any partial nodeset, and reltol=1e-4 makes the stepping itself fail there.
.option gminsteps=0

.control
set num_threads=1
op
print v(xref.x) v(pg) v(pcas) v(ncas) v(ng) v(mt) v(idac) v(dg) v(dcas) v(repl) v(rext) v(pgood_a)

* voltage injection, then current injection
ac dec 60 10 1g
let vv = v(pgota)
let iv = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 60 10 1g
let vi = v(pgota)
let ii = i(vprobe)
let loopgain = -1/(1 - 1/(2*(ac1.iv*vi - ac1.vv*ii) + ac1.vv + ii))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)

* unity crossing and phase there, from the vectors
* a missing crossing or a loop with no gain at dc reports a margin of -180
let below = gain_db lt 0
let freq_hz = real(frequency)
let mark_f = freq_hz*below + 1e30*(1 - below)
let ugf_hz = vecmin(mark_f)
let at_ugf = freq_hz eq ugf_hz
let phase_ugf = vecmin(phase_deg*at_ugf + 1e30*(1 - at_ugf))
let dc_gain_db = gain_db[0]

* with a pole in the right half plane the unwrapped phase climbs instead of falling, so
* a phase above zero at the crossing is read 360 degrees lower; a loop whose gain is
* negative at dc feeds back positively and reports -180
if phase_ugf gt 0
  let phase_ugf = phase_ugf - 360
end
let pm_deg = 180 + phase_ugf
if ugf_hz gt 1e29
  let pm_deg = -180
end
if dc_gain_db lt 0
  let pm_deg = -180
end
if abs(phase_deg[0]) gt 90
  let pm_deg = -180
end
print dc_gain_db ugf_hz
print pm_deg
.endc
.end
