dda input offset of the unity-gain follower through vnp
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}
ib vdd ibias dc {ibias}
xdut vref vref out vref out ibias vdd 0 dda
cl out 0 {cload}

* the follower's output sits at its reference, so starting ngspice there spares it the gmin stepping
.nodeset v(out)={vdd/2}
.option reltol=1e-5

.control
op
let vos_mv = 1e3*(v(out) - v(vref))
let vos_abs_mv = abs(vos_mv)
print vos_mv vos_abs_mv
.endc
.end
