* dc trim search, rounded by the half-lsb source as in the product

* each trial is an operating point by source stepping, which powers every source up together.
* Each step of the stepping gets 100 newton iterations: with the default 50 a step failed at
* slow_cold with rspread 1.25 and ngspice fell back to its transient operating point.
.option itl2=100

* seed levels of the analog nets, set from the last solved state of the search
.param seeded=0
.param s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0 s10=0 s11=0 s12=0 s13=0 s14=0 s15=0 s16=0
+ s17=0 s18=0 s19=0 s20=0 s21=0 s22=0 s23=0 s24=0 s25=0 s26=0 s27=0 s28=0 s29=0 s30=0 s31=0
+ s32=0 s33=0 s34=0 s35=0 s36=0 s37=0 s38=0 s39=0 s40=0 s41=0 s42=0 s43=0 s44=0 s45=0 s46=0
+ s47=0 s48=0 s49=0 s50=0 s51=0 s52=0 s53=0 s54=0 s55=0 s56=0 s57=0 s58=0 s59=0 s60=0 s61=0
+ s62=0 s63=0 s64=0 s65=0 s66=0 s67=0 s68=0 s69=0 s70=0 s71=0 s72=0 s73=0 s74=0 s75=0 s76=0
+ s77=0 s78=0 s79=0 s80=0 s81=0 s82=0 s83=0 s84=0 s85=0 s86=0 s87=0 s88=0 s89=0 s90=0 s91=0
+ s92=0 s93=0 s94=0 s95=0 s96=0 s97=0 s98=0 s99=0 s100=0 s101=0 s102=0 s103=0 s104=0 s105=0
+ s106=0
.if (seeded == 1)
.nodeset v(rext)={s1} v(xdut.xref.x)={s2} v(xdut.xref.xrs)={s3} v(xdut.xref.nb)={s4}
+ v(xdut.pg)={s5} v(xdut.pcas)={s6} v(xdut.ncas)={s7} v(xdut.mt)={s8} v(xdut.ng)={s9}
+ v(xdut.idac)={s10} v(xdut.xref.xota.tail)={s11} v(xdut.xref.xota.o1)={s12}
+ v(xdut.xref.xota.d1)={s13} v(xdut.xref.xota.cz)={s14} v(xdut.xref.xmirror.pa)={s15}
+ v(xdut.xref.xmirror.ma)={s16} v(xdut.xref.xmirror.da)={s17} v(xdut.xref.xmirror.oa)={s18}
+ v(xdut.xref.xmreg.enb)={s19} v(xdut.xref.xmreg.tail)={s20} v(xdut.xref.xmreg.da)={s21}
+ v(xdut.xref.xmreg.db)={s22} v(xdut.xref.xmreg.nd)={s23} v(xdut.xref.xmreg.na)={s24}
+ v(xdut.xref.xmreg.bu)={s25} v(xdut.xref.xmreg.bd)={s26} v(xdut.xref.xmreg.cz)={s27}
+ v(xdut.xref.xcbias.ns)={s28} v(xdut.xref.xcbias.nt)={s29} v(xdut.xref.xcbias.nu)={s30}
+ v(xdut.xref.xcbias.nv)={s31} v(xdut.xref.xcbias.ps)={s32} v(xdut.xref.xcbias.ptop)={s33}
+ v(xdut.xref.xcbias.pmid_a)={s34} v(xdut.xref.xcbias.pmid)={s35}
+ v(xdut.xref.xcbias.pfix)={s36} v(xdut.xref.xstart.enb)={s37} v(xdut.xref.xstart.kick)={s38}
+ v(xdut.xref.xgood.tb)={s39} v(xdut.xref.xgood.tap)={s40} v(xdut.xref.xgood.bot)={s41}
+ v(xdut.xref.xgood.goodn)={s42} v(xdut.xref.xgood.ctail)={s43} v(xdut.xref.xgood.cd)={s44}
+ v(xdut.xref.xgood.co)={s45} v(xdut.xref.xgood.goodf)={s46} v(xdut.xref.xgood.flow)={s47}
+ v(xdut.xref.xgood.nor1)={s48} v(xdut.pgood_a)={s49} v(xdut.dg)={s50} v(xdut.dcas)={s51}
+ v(xdut.xdac.ref_mid)={s52} v(xdut.xdac.dump)={s53} v(xdut.xdac.mid0)={s54}
+ v(xdut.xdac.x0)={s55} v(xdut.xdac.mid1)={s56} v(xdut.xdac.x1)={s57} v(xdut.xdac.mid2)={s58}
+ v(xdut.xdac.x2)={s59} v(xdut.xdac.mid3)={s60} v(xdut.xdac.x3)={s61} v(xdut.xdac.mid4)={s62}
+ v(xdut.xdac.x4)={s63} v(xdut.xdac.mid5)={s64} v(xdut.xdac.x5)={s65} v(xdut.xdac.mid6)={s66}
+ v(xdut.xdac.x6)={s67} v(xdut.ngf)={s68} v(xdut.rgate)={s69} v(xdut.repl)={s70}
+ v(xdut.xcore.m)={s71} v(xdut.xcore.repl_src)={s72} v(xdut.xcore.src1)={s73}
+ v(xdut.xcore.src2)={s74} v(xdut.xcore.src3)={s75} v(xdut.xcore.src4)={s76}
+ v(xdut.xfold.in_src)={s77} v(xdut.xfold.gate)={s78} v(xdut.xfold.out_src)={s79}
+ v(xdut.xfold.bias_top)={s80} v(xdut.xfold.nbias)={s81} v(xdut.xfold.tail)={s82}
+ v(xdut.xfold.amp_mid)={s83} v(xdut.xfold.half_mid)={s84} v(xdut.xfold.half_drain)={s85}
+ v(xdut.cmp_a)={s86} v(xdut.xcmp.in_rext)={s87} v(xdut.xcmp.in_vref)={s88}
+ v(xdut.xcmp.tail)={s89} v(xdut.xcmp.drain_r)={s90} v(xdut.xcmp.drain_v)={s91}
+ v(xdut.xcmp.out_r)={s92} v(xdut.xcmp.out_v)={s93} v(xdut.xcmp.set)={s94}
+ v(xdut.xcmp.clear)={s95} v(xdut.xcmp.q_mid)={s96} v(xdut.xcmp.hold_q)={s97}
+ v(xdut.xcmp.hold_qb)={s98} v(xdut.xcmp.qb_mid)={s99} v(xdut.xcmp.spare)={s100}
+ v(xdut.supply_good)={s101} v(xdut.xpor.tap)={s102} v(xdut.xpor.bottom)={s103}
+ v(xdut.xpor.sense)={s104} v(xdut.xpor.foot)={s105} v(xdut.xpor.hys)={s106}
.endif

* the frozen state's own levels seed the bench's analyses, so plain newton solves each of them
* at once, where a fresh start would step the sources up again
.control
set num_threads=1
optran 1 0 1 10n 10u 0
let supply_top = @vsupply[dc]
set seed_nodes = ( rext )
set seed_nodes = ( $seed_nodes xdut.xref.x xdut.xref.xrs xdut.xref.nb xdut.pg xdut.pcas )
set seed_nodes = ( $seed_nodes xdut.ncas xdut.mt xdut.ng xdut.idac )
set seed_nodes = ( $seed_nodes xdut.xref.xota.tail xdut.xref.xota.o1 xdut.xref.xota.d1 )
set seed_nodes = ( $seed_nodes xdut.xref.xota.cz xdut.xref.xmirror.pa xdut.xref.xmirror.ma )
set seed_nodes = ( $seed_nodes xdut.xref.xmirror.da xdut.xref.xmirror.oa )
set seed_nodes = ( $seed_nodes xdut.xref.xmreg.enb xdut.xref.xmreg.tail xdut.xref.xmreg.da )
set seed_nodes = ( $seed_nodes xdut.xref.xmreg.db xdut.xref.xmreg.nd xdut.xref.xmreg.na )
set seed_nodes = ( $seed_nodes xdut.xref.xmreg.bu xdut.xref.xmreg.bd xdut.xref.xmreg.cz )
set seed_nodes = ( $seed_nodes xdut.xref.xcbias.ns xdut.xref.xcbias.nt xdut.xref.xcbias.nu )
set seed_nodes = ( $seed_nodes xdut.xref.xcbias.nv xdut.xref.xcbias.ps xdut.xref.xcbias.ptop )
set seed_nodes = ( $seed_nodes xdut.xref.xcbias.pmid_a xdut.xref.xcbias.pmid )
set seed_nodes = ( $seed_nodes xdut.xref.xcbias.pfix xdut.xref.xstart.enb xdut.xref.xstart.kick )
set seed_nodes = ( $seed_nodes xdut.xref.xgood.tb xdut.xref.xgood.tap xdut.xref.xgood.bot )
set seed_nodes = ( $seed_nodes xdut.xref.xgood.goodn xdut.xref.xgood.ctail xdut.xref.xgood.cd )
set seed_nodes = ( $seed_nodes xdut.xref.xgood.co xdut.xref.xgood.goodf xdut.xref.xgood.flow )
set seed_nodes = ( $seed_nodes xdut.xref.xgood.nor1 xdut.pgood_a )
set seed_nodes = ( $seed_nodes xdut.dg xdut.dcas xdut.xdac.ref_mid xdut.xdac.dump )
set seed_nodes = ( $seed_nodes xdut.xdac.mid0 xdut.xdac.x0 xdut.xdac.mid1 xdut.xdac.x1 )
set seed_nodes = ( $seed_nodes xdut.xdac.mid2 xdut.xdac.x2 xdut.xdac.mid3 xdut.xdac.x3 )
set seed_nodes = ( $seed_nodes xdut.xdac.mid4 xdut.xdac.x4 xdut.xdac.mid5 xdut.xdac.x5 )
set seed_nodes = ( $seed_nodes xdut.xdac.mid6 xdut.xdac.x6 )
set seed_nodes = ( $seed_nodes xdut.ngf xdut.rgate xdut.repl xdut.xcore.m xdut.xcore.repl_src )
set seed_nodes = ( $seed_nodes xdut.xcore.src1 xdut.xcore.src2 xdut.xcore.src3 xdut.xcore.src4 )
set seed_nodes = ( $seed_nodes xdut.xfold.in_src xdut.xfold.gate xdut.xfold.out_src )
set seed_nodes = ( $seed_nodes xdut.xfold.bias_top xdut.xfold.nbias xdut.xfold.tail )
set seed_nodes = ( $seed_nodes xdut.xfold.amp_mid xdut.xfold.half_mid xdut.xfold.half_drain )
set seed_nodes = ( $seed_nodes xdut.cmp_a xdut.xcmp.in_rext xdut.xcmp.in_vref xdut.xcmp.tail )
set seed_nodes = ( $seed_nodes xdut.xcmp.drain_r xdut.xcmp.drain_v xdut.xcmp.out_r )
set seed_nodes = ( $seed_nodes xdut.xcmp.out_v xdut.xcmp.set xdut.xcmp.clear xdut.xcmp.q_mid )
set seed_nodes = ( $seed_nodes xdut.xcmp.hold_q xdut.xcmp.hold_qb xdut.xcmp.qb_mid )
set seed_nodes = ( $seed_nodes xdut.xcmp.spare )
set seed_nodes = ( $seed_nodes xdut.supply_good xdut.xpor.tap xdut.xpor.bottom xdut.xpor.sense )
set seed_nodes = ( $seed_nodes xdut.xpor.foot xdut.xpor.hys )

set seed_count = 106

* one bit at a time, kept where rext stays below vref; a trial that leaves the reference loop
* off, in the state of no current, gives no code. The logic levels change by alter, so the
* circuit is not reloaded between trials (a reload costs about 3 s of subcircuit expansion).
* the last kept trial is the search state at the code found, whose levels are kept as well
set code = 0
set seed_search = ( )
foreach bit 6 5 4 3 2 1 0
  alter vc$bit dc = $&supply_top
  op
  let loop_error = abs(v(xdut.xref.x) - v(vref))
  if loop_error gt 5m
    echo "error: trial of bit $bit left the reference loop $&loop_error V off"
    quit 1
  end
  if v(rext) ge v(vref)
    alter vc$bit dc = 0
  else
    alterparam b$bit=1
    let code_now = $code + 2 ^ $bit
    set code = "$&code_now"
    set seed_search = ( )
    foreach node $seed_nodes
      let level = v($node)
      set seed_search = ( $seed_search $&level )
    end
  end
end

* frozen code, replica and fold off; the fallback keeps its 30 us here, since 10 us failed
* in this state at tt and fast_hot
optran 1 0 1 10n 30u 0
alter vdone dc = $&supply_top
alter vrepl dc = 0
alterparam done=1
alterparam repl=0
op
let loop_error = abs(v(xdut.xref.x) - v(vref))
if loop_error gt 5m
  echo "error: the frozen state left the reference loop $&loop_error V off"
  quit 1
end
set seed_frozen = ( )
foreach node $seed_nodes
  let level = v($node)
  set seed_frozen = ( $seed_frozen $&level )
end

* the bench's own analyses start from the frozen state's levels
let index = 0
foreach level $seed_frozen
  let index = index + 1
  set name = "s$&index"
  alterparam $name = $level
end
if index ne $seed_count
  echo "error: $&index seed levels for $seed_count nodes"
  quit 1
end
alterparam seeded=1
reset
echo "code = $code"
.endc
