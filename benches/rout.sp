dda output resistance of the unity-gain followers at 100 kHz
* a 1 A ac current into out; the loop closes through vnp (a) and through vpn (b)
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}

iba vdd ibiasa dc {ibias}
xa vref vref outa vref outa ibiasa vdd 0 dda
cla outa 0 {cload}
ia 0 outa dc 0 ac 1

ibb vdd ibiasb dc {ibias}
xb vref outb vref vref outb ibiasb vdd 0 dda
clb outb 0 {cload}
ib 0 outb dc 0 ac 1

* the followers' outputs sit at their references, so starting ngspice there spares it the gmin stepping
.nodeset v(outa)={vdd/2} v(outb)={vdd/2}
.option reltol=1e-5

.control
ac lin 1 100k 100k
let rout_vnp_ohm = vm(outa)
let rout_vpn_ohm = vm(outb)
print rout_vnp_ohm rout_vpn_ohm

* both loops are judged under the name of the row
let rout_ohm = rout_vnp_ohm
print rout_ohm
let rout_ohm = rout_vpn_ohm
print rout_ohm
.endc
.end
