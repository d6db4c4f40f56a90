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
* devices judged, one finger of each; the master's cascode is printed but not judged,
* because no ncas saturates it at fast_hot (v_gs - v_dsat of main and cascode is below zero)
set core_on = ( xmasm xout1m xout1c xout2m xout2c xout3m xout3c xout4m xout4c )
set core_search = ( xrepm xrepc )
set pmos_on = ( xref.xmirror.xpassa xref.xmirror.xpassca xref.xmirror.xmasa xref.xmirror.xmasca )
set pmos_on = ( $pmos_on xref.xmirror.xdaca xref.xmirror.xdacca xref.xmirror.xotaa xref.xmirror.xotaca )
set pmos_on = ( $pmos_on xref.xmirror.xcba xref.xmirror.xcbca xdac.xrefua xdac.xrefcas )
set nmos_on = ( xdac.xnda xdac.xnma xdac.xlegn )
* the upper unit of the half-lsb source runs in triode under the lower one by design
set pmos_search = ( xfold.xinda xfold.xinc xfold.xoutda xfold.xoutc xfold.xbiasa xfold.xhalfb xfold.xhalfc )
set nmos_search = ( xfold.xtaila )
set bit_units = ( xdac.xu0a xdac.xu1a xdac.xu2a xdac.xu3a xdac.xu4a xdac.xu5a xdac.xu6a )
set bit_cascodes = ( xdac.xc0 xdac.xc1 xdac.xc2 xdac.xc3 xdac.xc4 xdac.xc5 xdac.xc6 )

* accumulators are variables, because each op starts a new plot
set least = 1000
set least_name = none
set worst_offset = 0
set master_cascode = 1000
set points = 0
let supply_now = @vsupply[dc]
set corner_supply = "$&supply_now"

* after DONE with the replica and fold off, then during the search at the same code
alterparam probe=1
foreach search 0 1
  set state = run
  if $search
    set state = search
    alterparam done=0
    alterparam repl=1
  end
  foreach supply 1.08 1.32
    * each supply end is reached by a dc sweep from the corner's own supply, where the
    * operating point converges; at ss, 1.32 V, -40 C source stepping fails and the
    * transient fallback takes a minute a point
    reset
    let span = $supply - $corner_supply
    if abs(span) lt 1e-6
      op
      let node_vdd = v(vdd)
      let node_ncas = v(xdut.ncas)
      let node_pcas = v(xdut.pcas)
      let node_dcas = v(xdut.dcas)
      let node_m = v(xdut.xcore.m)
      let node_src = v(xdut.xcore.src1)
      let bits = vector(7)
      foreach bit 0 1 2 3 4 5 6
        let bits[$bit] = v(b$bit)
      end
      let offsets = vector(4)
      foreach out 1 2 3 4
        let offsets[$out - 1] = (v(xdut.xcore.m) - v(xdut.xcore.src$out)) * 1000
      end
    else
      let step = span / 12
      dc vsupply $corner_supply $supply $&step
      let last = length(v(vdd)) - 1
      let node_vdd = v(vdd)[last]
      let node_ncas = v(xdut.ncas)[last]
      let node_pcas = v(xdut.pcas)[last]
      let node_dcas = v(xdut.dcas)[last]
      let node_m = v(xdut.xcore.m)[last]
      let node_src = v(xdut.xcore.src1)[last]
      let bits = vector(7)
      foreach bit 0 1 2 3 4 5 6
        let bits[$bit] = v(b$bit)[last]
      end
      let offsets = vector(4)
      foreach out 1 2 3 4
        let offsets[$out - 1] = (v(xdut.xcore.m)[last] - v(xdut.xcore.src$out)[last]) * 1000
      end
    end
    if abs(node_vdd - $supply) gt 0.01
      echo "error: operating point missed $supply V"
      quit 1
    end
    echo "  nodes $state $supply V: ncas $&node_ncas pcas $&node_pcas dcas $&node_dcas m $&node_m src1 $&node_src"

    * devices that conduct in this state
    set core = ( $core_on )
    set pmos = ( $pmos_on )
    set nmos = ( $nmos_on )
    if $search
      set core = ( $core $core_search )
      set pmos = ( $pmos $pmos_search $bit_units $bit_cascodes )
      set nmos = ( $nmos $nmos_search )
    else
      foreach bit 1 2 3 4 5 6 7
        let level = bits[$bit - 1]
        if level gt $supply / 2
          set pmos = ( $pmos $bit_units[$bit] $bit_cascodes[$bit] )
        end
      end
    end

    foreach device $core
      let vds = 0
      let vdsat = 0
      let vds = @n.{$device}.xfinger.nsg13_lv_nmos[vds]
      let vdsat = @n.{$device}.xfinger.nsg13_lv_nmos[vdss]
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
    foreach device $pmos
      let vds = 0
      let vdsat = 0
      let vds = @n.xdut.{$device}.nsg13_lv_pmos[vds]
      let vdsat = @n.xdut.{$device}.nsg13_lv_pmos[vdss]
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
    foreach device $nmos
      let vds = 0
      let vdsat = 0
      let vds = @n.xdut.{$device}.nsg13_lv_nmos[vds]
      let vdsat = @n.xdut.{$device}.nsg13_lv_nmos[vdss]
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

    * master's cascode, in triode by design
    let vds = @n.xmasc.xfinger.nsg13_lv_nmos[vds]
    let vdsat = @n.xmasc.xfinger.nsg13_lv_nmos[vdss]
    let margin = (vds - vdsat) * 1000
    echo "  xmasc $state $supply V: v_ds $&vds v_dsat $&vdsat margin $&margin mV, not judged"
    if margin lt $master_cascode
      set master_cascode = "$&margin"
    end

    * master's main drain against each output's
    if $search = 0
      foreach out 1 2 3 4
        let offset = offsets[$out - 1]
        if abs(offset) gt abs($worst_offset)
          set worst_offset = "$&offset"
        end
      end
    end
  end
end

* each state and supply end reads at least 25 devices
if $points lt 100
  echo "error: only $points device readings"
  quit 1
end
echo "least margin: $least_name"
echo "margin_mv = $least"
echo "master_offset_mv = $worst_offset"
echo "master_cascode_mv = $master_cascode"
.endc
.end
