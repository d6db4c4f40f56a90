* one device at a fixed drain voltage, its gate stepped; the device and its sizes come before this
.csparam sign = {sign}
.csparam vds = {vds}
.csparam vds_step = {vds_step}
.csparam vgs_start = {vgs_start}
.csparam vgs_step = {vgs_step}
.csparam vgs_count = {vgs_count}
.csparam ac_frequency = {ac_frequency}
.csparam noise_frequency = {noise_frequency}

vd d 0 {sign * vds}
vg g 0 0 ac 1
hsense sense 0 vd 1

.control
set num_threads=1
let index = 0
let vgate = 0
let vdrain = 0
let idrain = 0
let idrain2 = 0
let igate = 0
let igac = 0
let sid = 0
while index < vgs_count
  let vgate = sign * (vgs_start + vgs_step * index)
  let vdrain = sign * vds
  alter vg dc = $&vgate
  alter vd dc = $&vdrain
  op
  let idrain = i(vd)
  let igate = i(vg)

  * output conductance from a small drain step
  let vdrain = sign * (vds + vds_step)
  alter vd dc = $&vdrain
  op
  let idrain2 = i(vd)
  let vdrain = sign * vds
  alter vd dc = $&vdrain

  * gate capacitance and drain current noise
  ac lin 1 $&ac_frequency $&ac_frequency
  let igac = imag(i(vg))
  noise v(sense) vg lin 1 $&noise_frequency $&noise_frequency
  let sid = onoise_spectrum * onoise_spectrum
  echo point vgs=$&vgate id=$&idrain id2=$&idrain2 ig=$&igate igac=$&igac sid=$&sid
  destroy all
  let index = index + 1
end
.endc
