dead_start: reference loop start-up from its dead state with the supply and EN already up
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/refloop_core.inc

* supply and enable are up from time zero; the initial operating point holds the gate
* lines, the loop node, the dac reference and the op-amp's bias and first-stage nodes at
* the state of no current, with the op-amp's first stage low so that its drivers pull the
* gate line up
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
ven en_src 0 {vdd}
ren en_src en 1k
vref vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 10p
.ic v(pg)={vdd} v(pcas)={vdd} v(ncas)=0 v(xref.x)=0 v(xref.nb)=0 v(xref.xota.o1)=0 v(xref.xota.d1)={vdd} v(ng)=0 v(mt)=0 v(ngf)=0 v(rgate)=0
+ v(idac)=0 v(dg)={vdd} v(dcas)={vdd}

xref vdd 0 en vref pg pg pcas ncas mt ng idac pgood_a refloop

.option method=gear reltol=1e-4
* 100 gohm from every node to ground gives the nodes that only leakage holds, with the supply or
* the loop off, a defined operating point. Without it the initial point fell back to a transient
* op at slow_cold and ss_cold_high. It adds at most 13 pa, far below the start-up currents.
.option rshunt=1e11
.save v(vref) v(xref.x) v(pg) v(pcas) v(ncas) v(ng) v(mt) v(vdd) v(en) v(pgood_a) i(vsupply) i(vout1)

.tran 10n 30u 0 20n

.control
set num_threads=1
run

* each node settles to 1% of its value at the end of the run: the loop node, both gate
* lines, both cascode lines, the master's top and one output. The pmos lines are timed by
* their drop below vdd, which sets the mirror current, so a supply ramp's own tail is not
* counted as settling.
* a run cut short by a failed time step gives no figure, since every settling time is read
* against its last point
let vx = v(xref.x)
let n_end = length(vx) - 1
let t_end = time[n_end]
if t_end lt 29.97e-6
  echo "error: transient stopped at $&t_end s"
  quit 1
end
let final_x = vx[n_end]
let settle_us = 0
foreach node xref.x ncas ng mt
  let wave = v($node)
  let final = wave[n_end]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let node_us = 1e6*(vecmax(time*outside))
  echo "settle $node $&node_us us, final $&final V"
  if node_us gt settle_us
    let settle_us = node_us
  end
end
foreach node pg pcas
  let wave = v(vdd) - v($node)
  let final = wave[n_end]
  let outside = abs(wave - final) gt 0.01*abs(final)
  let node_us = 1e6*(vecmax(time*outside))
  echo "settle vdd-$node $&node_us us, final $&final V"
  if node_us gt settle_us
    let settle_us = node_us
  end
end
let iout = -i(vout1)
let final_out = iout[n_end]
let outside = abs(iout - final_out) gt 0.01*abs(final_out)
let out_us = 1e6*vecmax(time*outside)
let final_out_ua = 1e6*final_out
echo "settle iout1 $&out_us us, final $&final_out_ua uA"
if out_us gt settle_us
  let settle_us = out_us
end

* a loop that ends the run away from vref has not started: it reports 1000 us
let final_vref = v(vref)[n_end]
if final_x lt 0.9*final_vref
  let settle_us = 1000
end

* a run that did not begin dead, which happens when the initial operating point falls back
* to ngspice's transient op and drops the .ic, gives no figure
let initial_x = vx[0]
if initial_x gt 0.1*final_vref
  echo "error: the run began with the loop at $&initial_x V, not dead"
  quit 1
end
print initial_x final_x
print settle_us
.endc
.end
