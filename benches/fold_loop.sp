fold_loop: fold input regulation phase margin by tian's method at the sense gate
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/replica_core.inc

* supply, enable and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ven en_src 0 {vdd}
ren en_src en 1k
vrefsrc vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 10p

* loop under test
* the probe sits between the replica drain and the amplifier's sense gate, both sources zero at dc
xfold vdd 0 fold_in rext repl_en repl_enb dg dcas ncas rgate vref sense fold
vprobe repl sense dc 0 ac 1
iprobe 0 repl dc 0 ac 0

* plain newton and gmin stepping fail on this circuit and source stepping fails with
* reltol=1e-4 at slow_cold, so every operating point goes straight to source stepping
* with the default tolerances, as in the loop bench
.option gminsteps=0

.control
set num_threads=1

* an operating point that has not reached regulation gives no figure
op
print v(xref.x) v(repl) v(sense) v(xfold.gate) v(xfold.in_src) v(xfold.tail) v(dg) v(dcas) v(ncas) v(ng) i(vrepl)
if abs(v(xref.x) - v(vref)) gt 2m or abs(v(sense) - v(vref)) gt 5m or i(vrepl) lt 50u or i(vrepl) gt 200u
  echo "error: operating point not settled"
  quit 1
end

* voltage injection, then current injection
ac dec 60 10 1g
let vv = v(repl)
let iv = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 60 10 1g
let vi = v(repl)
let ii = i(vprobe)
let loopgain = -1/(1 - 1/(2*(ac1.iv*vi - ac1.vv*ii) + ac1.vv + ii))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)

* unity crossing and phase there, from the vectors
* a missing crossing or a loop with no gain at dc reports a margin of -180
let freq_hz = real(frequency)
let points = length(freq_hz)
if freq_hz[points - 1] lt 0.99e9 or length(ac1.vv) ne points
  echo "error: ac sweep stopped short"
  quit 1
end
let below = gain_db lt 0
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
