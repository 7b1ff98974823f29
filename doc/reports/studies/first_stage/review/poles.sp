dda fold and mirror poles of candidate c, the follower through vnp opened at ac by lfb and cfb
* acf drives fa and the current through m19 is read; acd drives db and the current through m22 is read
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}
ib vdd ibias dc {ibias}
xdut vref vref fb vref out ibias vdd 0 dda
lfb out fb 1e6
cfb fb 0 1
cl out 0 {cload}
.nodeset v(out)={vdd/2}
.option reltol=1e-5
.control
op
let vout = v(out)
print vout
alter @i.xdut.iacf[acmag] = 1
ac dec 100 1k 10g
let fold = mag(i(v.xdut.vs19))
let fold0 = fold[0]
print fold0
let fold_rel = fold/fold0
meas ac fold_pole_hz when fold_rel=0.7071 fall=1
alter @i.xdut.iacf[acmag] = 0
alter @i.xdut.iacd[acmag] = 1
ac dec 100 1k 10g
let mirror = mag(i(v.xdut.vs22))
let mirror0 = mirror[0]
print mirror0
let mirror_rel = mirror/mirror0
meas ac mirror_pole_hz when mirror_rel=0.7071 fall=1
.endc
.end
