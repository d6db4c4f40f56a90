* the pad as the board loads it
rpad rext 0 {rext}
cpad rext 0 {cpin}

* test structures on the bias lines of one real analog path (analog.inc), each instance its own draw

* a core fed with the master's current at the model's code, its replica drain held where the fold holds the real one
* the master is a diode from its cascode's drain here, which sets no ratio of replica to outputs
.subckt core_copy ng ncas repl_level
xcore 0 ng ng ng ncas ncas out1 out2 out3 out4 repl core
vout1 out1 0 0.6
vout2 out2 0 0.6
vout3 out3 0 0.6
vout4 out4 0 0.6
erepl repl_drive 0 repl_level 0 1
vrepl repl_drive repl 0
.ends

* a fold sunk by a device of the replica's gate area on the real gate line, its output held at the
* reference, where the comparator trips; the figure is the fold's ratio, so the sink's own draw cancels
* a fold sunk by an ideal current source failed source stepping once mreg held the gate line
.subckt fold_copy vdd repl_en repl_enb dg dcas ncas vref ng
xfold vdd 0 fin fout repl_en repl_enb dg dcas ncas rgate vref fin fold
eout out_drive 0 vref 0 1
vout out_drive fout 0
vin fin sink 0
xsink sink ng 0 0 sg13_lv_nmos w=60u l=6u ng=10
.ends

* a dac unit with its own cascode, the cascode drain held at the master's top
.subckt unit_copy vdd dg dcas drain_level unit_w=1u unit_l=4u cas_w=2u cas_l=0.5u
xunit mid dg vdd vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1
xcas drain dcas mid mid sg13_lv_pmos w={cas_w} l={cas_l} ng=1
edrain drain_drive 0 drain_level 0 1
vdrain drain drain_drive 0
.ends

* a comparator input pair at the start of evaluation, inputs one step apart about the reference
.subckt pair_copy vdd gate_r gate_v pair_w=40u pair_l=1u pair_ng=8 tail_w=1u tail_l=0.5u tail_ng=1
xtail tail vdd 0 0 sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
xinr drain_r gate_r tail 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
xinv drain_v gate_v tail 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
vdr drain_r vdd 0
vdv drain_v vdd 0
.ends

vsweep sweep 0 0
epair_r gate_r vref sweep 0 {pair_step / 2}
epair_v gate_v vref sweep 0 {-pair_step / 2}
vcores cores 0 {core_copies}
vfolds folds 0 {fold_copies}
vunits units 0 {unit_copies}
vpairs pairs 0 {pair_copies}

.control
set num_threads=1
* where source stepping fails, a power-up transient of 10 us at a 50 ns step gives the starting
* point; the trim search's 30 us at 10 ns took about 25 s a point at slow_cold
optran 1 0 1 50n 10u 0
option numdgt=10
dc vsweep -1 1 1

* the first point, a step below balance, only leads in: where it falls back to the power-up
* transient it is off by up to 0.5%, and the next point converges from it by newton alone
* every copy's figures under its own name, at full precision
let k = 0
while k < @vcores[dc]
  set source = "v.xcore$&k"
  set name = "core_r_$&k"
  let {$name} = i({$source}.vrepl)[1]
  print {$name}
  set name = "core_o1_$&k"
  let {$name} = -i({$source}.vout1)[1]
  print {$name}
  set name = "core_o2_$&k"
  let {$name} = -i({$source}.vout2)[1]
  print {$name}
  set name = "core_o3_$&k"
  let {$name} = -i({$source}.vout3)[1]
  print {$name}
  set name = "core_o4_$&k"
  let {$name} = -i({$source}.vout4)[1]
  print {$name}
  let k = k + 1
end

let k = 0
while k < @vfolds[dc]
  set source = "v.xfold$&k"
  set name = "fold_$&k"
  let {$name} = -i({$source}.vout)[1] / i({$source}.vin)[1]
  print {$name}
  let k = k + 1
end

let k = 0
while k < @vunits[dc]
  set source = "v.xunit$&k"
  set name = "unit_$&k"
  let {$name} = i({$source}.vdrain)[1]
  print {$name}
  let k = k + 1
end

let k = 0
while k < @vpairs[dc]
  set source = "v.xpair$&k"
  set name = "pair_zero_$&k"
  let {$name} = (i({$source}.vdv) - i({$source}.vdr))[1]
  print {$name}
  set name = "pair_step_$&k"
  let {$name} = (i({$source}.vdv) - i({$source}.vdr))[2]
  print {$name}
  let k = k + 1
end
.endc
