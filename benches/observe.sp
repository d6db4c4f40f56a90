observe: outputs with each observation pin forced to the opposite level, code frozen
.include $ROOT/cells/startcal_analog.spice
.include $ROOT/cells/refloop.spice
.include $ROOT/benches/frozen.inc

* tester on every pin
* Each pin sees 1 kohm to a drive that follows the pin, so no current flows until vselect
* picks the pin, and then the drive sits at the opposite of the pin's level. The levels come
* from the code that the trim search leaves in the b parameters.
vselect select 0 0
rforce0 code0 drive0 1k
rforce1 code1 drive1 1k
rforce2 code2 drive2 1k
rforce3 code3 drive3 1k
rforce4 code4 drive4 1k
rforce5 code5 drive5 1k
rforce6 code6 drive6 1k
rforce7 done_pin drive7 1k
bforce0 drive0 0 v = abs(v(select) - 1) < 0.5 ? {1 - b0} * v(vsup) : v(code0)
bforce1 drive1 0 v = abs(v(select) - 2) < 0.5 ? {1 - b1} * v(vsup) : v(code1)
bforce2 drive2 0 v = abs(v(select) - 3) < 0.5 ? {1 - b2} * v(vsup) : v(code2)
bforce3 drive3 0 v = abs(v(select) - 4) < 0.5 ? {1 - b3} * v(vsup) : v(code3)
bforce4 drive4 0 v = abs(v(select) - 5) < 0.5 ? {1 - b4} * v(vsup) : v(code4)
bforce5 drive5 0 v = abs(v(select) - 6) < 0.5 ? {1 - b5} * v(vsup) : v(code5)
bforce6 drive6 0 v = abs(v(select) - 7) < 0.5 ? {1 - b6} * v(vsup) : v(code6)
bforce7 drive7 0 v = abs(v(select) - 8) < 0.5 ? {1 - done} * v(vsup) : v(done_pin)

.include $ROOT/benches/trim_search.inc

* the settings swept at the corner's supply, each point starting from the one before it, so
* only the first point takes source stepping
.control
let supply_top = @vsupply[dc]
save vout1#branch vout2#branch vout3#branch vout4#branch v(vsup) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(done_pin)
dc vselect 0 8 1
if length(v(vsup)) ne 9
  echo "error: the sweep stopped short"
  quit 1
end

* pin levels with no tester against the frozen code and DONE
let half = supply_top / 2
let wrong_pins = 0
let pin_level = vector(8)
let pin_level[0] = v(code0)[0]
let pin_level[1] = v(code1)[0]
let pin_level[2] = v(code2)[0]
let pin_level[3] = v(code3)[0]
let pin_level[4] = v(code4)[0]
let pin_level[5] = v(code5)[0]
let pin_level[6] = v(code6)[0]
let pin_level[7] = v(done_pin)[0]
let expected = vector(8)
let expected[0] = @vc0[dc] / supply_top
let expected[1] = @vc1[dc] / supply_top
let expected[2] = @vc2[dc] / supply_top
let expected[3] = @vc3[dc] / supply_top
let expected[4] = @vc4[dc] / supply_top
let expected[5] = @vc5[dc] / supply_top
let expected[6] = @vc6[dc] / supply_top
let expected[7] = @vdone[dc] / supply_top
let pin = 0
while pin lt 8
  if (pin_level[pin] gt half) ne (expected[pin] gt 0.5)
    let wrong_pins = wrong_pins + 1
  end
  let pin = pin + 1
end
if wrong_pins gt 0
  echo "error: $&wrong_pins pins do not show the frozen code and DONE"
  quit 1
end
if expected[7] lt 0.5
  echo "error: DONE is low"
  quit 1
end

* each pin pulled towards the opposite level, and the outputs against their values with no tester
let least_pull = 100
let worst = 0
let pin = 0
foreach name code0 code1 code2 code3 code4 code5 code6 done_pin
  let forced = pin + 1
  let pull = abs(v($name)[forced] - pin_level[pin]) / supply_top * 100
  if pull lt least_pull
    let least_pull = pull
  end
  let pin_worst = 0
  foreach out 1 2 3 4
    let change = abs(vout{$out}#branch[forced] / vout{$out}#branch[0] - 1) * 100
    if change gt pin_worst
      let pin_worst = change
    end
  end
  echo "change_$name = $&pin_worst"
  if pin_worst gt worst
    let worst = pin_worst
  end
  let pin = pin + 1
end
echo "pull_pct = $&least_pull"

* a tester that moved no pin would pass any output
if least_pull lt 10
  echo "error: a pin moved by only $&least_pull % of the supply under its tester"
  quit 1
end
echo "change_pct = $&worst"
.endc
.end
