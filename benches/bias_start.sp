bias_start: reference loop start-up from enable or from a supply ramp
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/refloop_core.inc

* tramp 0 is an enable step at full supply, otherwise the supply ramps with en tied to it
.param tdelay = 2u
.param vstart = {tramp > 0 ? 0 : vdd}
.param tsupply = {tramp > 0 ? tramp : 1n}
.param tenable = {tramp > 0 ? tramp : 2n}
.param tref = {tramp > 0 ? tdelay + 0.99*tramp : tdelay}
.param tstop = {tdelay + tenable + 30u}
* with a 500 ns step limit the 1 ms ramp stalled near its end in the dac turnaround
.param tmax = {tramp > 1e-5 ? tramp/5000 : 20n}

* supply, enable and reference
vsupply vdd_src 0 pwl(0 {vstart} {tdelay} {vstart} {tdelay + tsupply} {vdd})
rsupply vdd_src vdd 1
ven en_src 0 pwl(0 0 {tdelay} 0 {tdelay + tenable} {vdd})
ren en_src en 1k
vref vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 10p

* time origin of the settling figure and stop time, read back by the control block
vtref tref 0 {tref}
vtend tend 0 {tstop}

xref vdd 0 en vref pg pg pcas ncas mt ng idac pgood_a refloop

.option method=gear reltol=1e-4
* 100 gohm from every node to ground gives the nodes that only leakage holds, with the supply or
* the loop off, a defined operating point. Without it the initial point fell back to a transient
* op at slow_cold and ss_cold_high. It adds at most 13 pa, far below the start-up currents.
.option rshunt=1e11
.save v(tref) v(tend) v(vref) v(xref.x) v(pg) v(pcas) v(ncas) v(ng) v(mt) v(vdd) v(en) v(pgood_a) i(vsupply) i(vout1)

.tran 10n {tstop} 0 {tmax}

.control
set num_threads=1
run

* each node settles to 1% of its value at the end of the run: the loop node, both gate
* lines, both cascode lines, the master's top and one output. The pmos lines are timed by
* their drop below vdd, which sets the mirror current, so a supply ramp's own tail is not
* counted as settling.
* a run cut short by a failed time step gives no figure, since every settling time is read
* against its last point
let t_ref = v(tref)[0]
let t_end = time[length(time) - 1]
let t_stop = v(tend)[0]
if t_end lt 0.999*t_stop
  echo "error: transient stopped at $&t_end s"
  quit 1
end
let vx = v(xref.x)
let n_end = length(vx) - 1
let final_x = vx[n_end]
let settle_us = 0
foreach node xref.x ncas ng mt
  let wave = v($node)
  let final = wave[n_end]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let node_us = 1e6*(vecmax(time*outside) - t_ref)
  echo "settle $node $&node_us us, final $&final V"
  if node_us gt settle_us
    let settle_us = node_us
  end
end
foreach node pg pcas
  let wave = v(vdd) - v($node)
  let final = wave[n_end]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let node_us = 1e6*(vecmax(time*outside) - t_ref)
  echo "settle vdd-$node $&node_us us, final $&final V"
  if node_us gt settle_us
    let settle_us = node_us
  end
end
let iout = -i(vout1)
let final_out = iout[n_end]
let outside = abs(iout - final_out) gt 0.01*abs(final_out)
let out_us = 1e6*(vecmax(time*outside) - t_ref)
let final_out_ua = 1e6*final_out
echo "settle iout1 $&out_us us, final $&final_out_ua uA"
if out_us gt settle_us
  let settle_us = out_us
end
if settle_us lt 0
  let settle_us = 0
end

* a loop that ends the run away from vref has not started: it reports 1000 us
let final_vref = v(vref)[n_end]
if final_x lt 0.9*final_vref
  let settle_us = 1000
end

print final_x
print settle_us
.endc
.end
