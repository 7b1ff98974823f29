dda input offset of the unity-gain follower through vnp
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
ib vdd ibias dc 10u
xdut vref vref out vref out ibias vdd 0 dda
cl out 0 0.5p

.control
op
let vos_mv = 1e3*(v(out) - v(vref))
let vos_abs_mv = abs(vos_mv)
print vos_mv vos_abs_mv
.endc
.end
