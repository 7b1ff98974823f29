dda supply current at the operating point
* ib is fed from vdd, so i(vdd) holds the bias current too
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
ib vdd ibias dc 10u
xdut vref vref out vref out ibias vdd 0 dda
cl out 0 0.5p

.control
op
let idd_ua = -i(vdd)*1e6
print idd_ua
.endc
.end
