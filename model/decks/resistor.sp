* the set resistor and its rppd segments alone, each at the reference voltage
vfull full_top 0 {vref}
xfull full_top 0 set_copy
vppd ppd_top 0 {vref}
xppd ppd_top 0 set_ppd

.control
set num_threads=1
option numdgt=10
let volts = @vfull[dc]

* at the corner's temperature
op
let full_cal = volts / -i(vfull)
let ppd_cal = volts / -i(vppd)
print full_cal
print ppd_cal

* at both ends of the range and between them
option temp=-40
op
let full_cold = volts / -i(vfull)
let ppd_cold = volts / -i(vppd)
print full_cold
print ppd_cold
option temp=85
op
let full_hot = volts / -i(vfull)
let ppd_hot = volts / -i(vppd)
print full_hot
print ppd_hot
option temp=27
op
let full_room = volts / -i(vfull)
let ppd_room = volts / -i(vppd)
print full_room
print ppd_room
.endc
