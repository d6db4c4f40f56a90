headroom: v_ds less v_dsat of every main device and cascode at the frozen code, both supply ends
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/frozen.inc

* probe fingers of the core
* the extracted core renumbers its devices, so each core device is read through one finger of
* its own size outside the ip, biased by copies of its terminal voltages; every finger of a
* device shares its four nets, so one probe stands for all ten
* the probes are left out of the trim search: with them in the circuit its source stepping
* failed at slow_cold and every trial fell back to the transient operating point
.param probe=0

.subckt probe_main d g s
edrain pd 0 d s 1
egate pg 0 g s 1
ebulk pb 0 0 s 1
xfinger pd pg 0 pb sg13_lv_nmos w=6u l=6u ng=1
.ends probe_main

.subckt probe_cascode d g s
edrain pd 0 d s 1
egate pg 0 g s 1
ebulk pb 0 0 s 1
xfinger pd pg 0 pb sg13_lv_nmos w=7.5u l=0.5u ng=1
.ends probe_cascode

.if (probe == 1)
xmasm xdut.xcore.m xdut.ng 0 probe_main
xmasc xdut.mt xdut.ncas xdut.xcore.m probe_cascode
xrepm xdut.xcore.repl_src xdut.ng 0 probe_main
xrepc xdut.repl xdut.rgate xdut.xcore.repl_src probe_cascode
xout1m xdut.xcore.src1 xdut.ngf 0 probe_main
xout1c iout1 xdut.ncas xdut.xcore.src1 probe_cascode
xout2m xdut.xcore.src2 xdut.ngf 0 probe_main
xout2c iout2 xdut.ncas xdut.xcore.src2 probe_cascode
xout3m xdut.xcore.src3 xdut.ngf 0 probe_main
xout3c iout3 xdut.ncas xdut.xcore.src3 probe_cascode
xout4m xdut.xcore.src4 xdut.ngf 0 probe_main
xout4c iout4 xdut.ncas xdut.xcore.src4 probe_cascode
.endif

.include $ROOT/benches/trim_search.inc

.control
* devices judged, one finger of each, as model paths; the core is read through its probes
set core_on = ( xmasm xmasc xout1m xout1c xout2m xout2c xout3m xout3c xout4m xout4c )
set core_search = ( xrepm xrepc )
set pmirror = ( xpassa xpassca xmasa xmasca xdaca xdacca xotaa xotaca xcba )
set dac_nmos = ( xnda xnma xlegn )
set dac_pmos = ( xrefua xrefcas )
set mreg_nmos = ( xtail xinmt xinref xdown )
set mreg_pmos = ( xupa )
* the upper unit of the half-lsb source runs in triode under the lower one by design
set fold_pmos = ( xinda xinc xoutda xoutc xbiasa xhalfb )
set fold_nmos = ( xtaila )

set always = ( )
foreach device $core_on
  set always = ( $always {$device}.xfinger.nsg13_lv_nmos )
end
foreach device $pmirror
  set always = ( $always xdut.xref.xmirror.{$device}.nsg13_lv_pmos )
end
foreach device $dac_nmos
  set always = ( $always xdut.xdac.{$device}.nsg13_lv_nmos )
end
foreach device $dac_pmos
  set always = ( $always xdut.xdac.{$device}.nsg13_lv_pmos )
end
foreach device $mreg_nmos
  set always = ( $always xdut.xref.xmreg.{$device}.nsg13_lv_nmos )
end
foreach device $mreg_pmos
  set always = ( $always xdut.xref.xmreg.{$device}.nsg13_lv_pmos )
end
set search_only = ( )
foreach device $core_search
  set search_only = ( $search_only {$device}.xfinger.nsg13_lv_nmos )
end
foreach device $fold_pmos
  set search_only = ( $search_only xdut.xfold.{$device}.nsg13_lv_pmos )
end
foreach device $fold_nmos
  set search_only = ( $search_only xdut.xfold.{$device}.nsg13_lv_nmos )
end
set bit_units = ( xu0a xu1a xu2a xu3a xu4a xu5a xu6a )
set bit_cascodes = ( xc0 xc1 xc2 xc3 xc4 xc5 xc6 )

* accumulators are variables, because each op starts a new plot
set least = 1000
set least_name = none
set worst_offset = -1
set points = 0
let supply_now = @vsupply[dc]
set corner_supply = "$&supply_now"

* after DONE with the replica and fold off, then during the search at the same code, each
* state from its own seed levels, which the trim search kept
if $#seed_search eq 0
  echo "error: the trim search kept no search state"
  quit 1
end
alterparam probe=1
foreach search 0 1
  set state = run
  if $search
    set state = search
    alterparam done=0
    alterparam repl=1
    let index = 0
    foreach level $seed_search
      let index = index + 1
      set name = "s$&index"
      alterparam $name = $level
    end
  end
  reset
  foreach supply 1.08 1.32
    * each supply end is reached by a dc sweep from the corner's own supply, where the seed
    * levels hold; at ss, 1.32 V, -40 C a fresh operating point at the other end failed
    * source stepping and the transient fallback took a minute a point
    let span = $supply - $corner_supply
    if abs(span) lt 1e-6
      op
      let node_vdd = -1
      let node_mt = -1
      let node_m = -1
      let node_replica = -1
      let bits = vector(7) - 1
      let node_vdd = v(vdd)
      let node_mt = v(xdut.mt)
      let node_m = v(xdut.xcore.m)
      let node_replica = v(xdut.xcore.repl_src)
      foreach bit 0 1 2 3 4 5 6
        let bits[$bit] = v(xdut.b$bit)
      end
    else
      let step = span / 12
      dc vsupply $corner_supply $supply $&step
      let last = length(v(vdd)) - 1
      let node_vdd = -1
      let node_mt = -1
      let node_m = -1
      let node_replica = -1
      let bits = vector(7) - 1
      let node_vdd = v(vdd)[last]
      let node_mt = v(xdut.mt)[last]
      let node_m = v(xdut.xcore.m)[last]
      let node_replica = v(xdut.xcore.repl_src)[last]
      foreach bit 0 1 2 3 4 5 6
        let bits[$bit] = v(xdut.b$bit)[last]
      end
    end

    * a failed let keeps the value it had, so each reading starts below zero and is checked
    if node_vdd lt 0 or node_mt lt 0 or node_m lt 0 or node_replica lt 0 or vecmin(bits) lt 0
      echo "error: node reading missing at $state $supply V"
      quit 1
    end
    if abs(node_vdd - $supply) gt 0.01
      echo "error: operating point missed $supply V"
      quit 1
    end
    echo "  nodes $state $supply V: mt $&node_mt m $&node_m repl_src $&node_replica"

    * devices that conduct in this state
    set devices = ( $always )
    if $search
      set devices = ( $devices $search_only )
      foreach device $bit_units $bit_cascodes
        set devices = ( $devices xdut.xdac.{$device}.nsg13_lv_pmos )
      end
    else
      foreach bit 1 2 3 4 5 6 7
        let level = bits[$bit - 1]
        if level gt $supply / 2
          set devices = ( $devices xdut.xdac.$bit_units[$bit].nsg13_lv_pmos )
          set devices = ( $devices xdut.xdac.$bit_cascodes[$bit].nsg13_lv_pmos )
        end
      end
    end

    foreach device $devices
      let vds = 0
      let vdsat = 0
      let vds = @n.{$device}[vds]
      let vdsat = @n.{$device}[vdss]
      if vdsat le 0
        echo "error: no operating point of $device"
        quit 1
      end
      let margin = (vds - vdsat) * 1000
      echo "  $device $state $supply V: v_ds $&vds v_dsat $&vdsat margin $&margin mV"
      if margin lt $least
        set least = "$&margin"
        set least_name = "$device $state $supply V"
      end
      let points = $points + 1
      set points = "$&points"
    end

    * master's main drain against the replica's, while the replica runs
    if $search
      let offset = abs(node_m - node_replica) * 1000
      if offset gt $worst_offset
        set worst_offset = "$&offset"
      end
    end
  end
end

* the four points read 160 devices or more together, and the offset comes from both search points
if $points lt 160
  echo "error: only $points device readings"
  quit 1
end
if $worst_offset lt 0
  echo "error: no master offset reading"
  quit 1
end
echo "least margin: $least_name"
echo "margin_mv = $least"
echo "master_offset_mv = $worst_offset"
.endc
.end
