loop: phase margins by tian's method at pg and at ng
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/refloop_core.inc

* supply, enable and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ven en_src 0 {vdd}
ren en_src en 1k
* the reference follows the supply below its level, as a reference on the same rail does;
* with the supply above 0.6 V, as at every corner, it is vref exactly. Source stepping scales
* the reference with the supply, and with vref as a plain source it fails on the regulated
* master, leaving the transient fallback, which a loop that does not settle defeats.
bvref vref_src 0 v = min({vref}, v(vdd_src))
rref vref_src vref 1k
cref vref 0 10p

* loops under test
* each probe sits between an amplifier's output and the gate line it drives, both sources
* zero at dc: the op-amp's into pg and mreg's into ng
xref vdd 0 en vref pgota pg pcas ncas mt ngreg idac pgood_a refloop
vprobe pgota pg dc 0 ac 0
iprobe 0 pgota dc 0 ac 0
vprobe_ng ngreg ng dc 0 ac 0
iprobe_ng 0 ngreg dc 0 ac 0

* operating points by source stepping alone, which powers the loop up from zero as its
* start-up expects. With dac, core and fold in place, plain newton and gmin stepping fail at
* slow_cold from any partial nodeset, and reltol=1e-4 makes the stepping itself fail there.
* The stepping solves the dc circuit alone, so an amplifier left without its compensation
* still gets its true operating point and shows its margin.
.option gminsteps=0

.control
set num_threads=1
op
print v(xref.x) v(pg) v(pcas) v(ncas) v(ng) v(mt) v(idac) v(dg) v(dcas) v(repl) v(rext) v(pgood_a)

* voltage injection, then current injection, at each probe in turn; the other loop stays closed
set margins = ( )
foreach probe 1 2
  if $probe = 1
    set vsource = vprobe
    set isource = iprobe
    set driver = pgota
  else
    set vsource = vprobe_ng
    set isource = iprobe_ng
    set driver = ngreg
  end
  alter $vsource ac = 1
  ac dec 60 10 1g
  set injected = "$curplot"
  let vv = v($driver)
  let iv = i($vsource)
  alter $vsource ac = 0
  alter $isource ac = 1
  ac dec 60 10 1g
  let vi = v($driver)
  let ii = i($vsource)
  alter $isource ac = 0
  let vv = {$injected}.vv
  let iv = {$injected}.iv
  let loopgain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)

  * unity crossing and phase there, from the vectors
  * a missing crossing or a loop with no gain at dc reports a margin of -180
  let freq_hz = real(frequency)
  let points = length(freq_hz)
  if freq_hz[points - 1] lt 0.99e9 or length(vv) ne points
    echo "error: ac sweep at $driver stopped short"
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
  let margin = 180 + phase_ugf
  if ugf_hz gt 1e29
    let margin = -180
  end
  if dc_gain_db lt 0
    let margin = -180
  end
  if abs(phase_deg[0]) gt 90
    let margin = -180
  end
  echo "$driver: dc_gain_db = $&dc_gain_db, ugf_hz = $&ugf_hz"
  set margins = ( $margins $&margin )
end

* figures once both loops are read
echo "pm_deg = $margins[1]"
echo "mreg_pm_deg = $margins[2]"
.endc
.end
