dda unity-gain follower closed through vnp, driven on vpn
* vpn carries the signal through the same mirror path as vnp, so out/vpn = -a/(1 + t) with a = t
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
ib vdd ibias dc 10u
vin vin vref dc 0 ac 1
xdut vref vin out vref out ibias vdd 0 dda
cl out 0 0.5p

.control
ac dec 40 1 1e10
meas ac peak_db max vdb(out)
print peak_db
.endc
.end
