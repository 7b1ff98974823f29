dda supply rejection of the unity-gain followers, 1 kHz ripple on VDD
* the follower's gain is one, so its output ripple is the ripple referred to the input;
* vref and the bias current carry no ripple
vdd vdd 0 dc {vdd} ac 1
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}

iba vdd ibiasa dc {ibias}
xa vref vref outa vref outa ibiasa vdd 0 dda
cla outa 0 {cload}

ibb vdd ibiasb dc {ibias}
xb vref outb vref vref outb ibiasb vdd 0 dda
clb outb 0 {cload}

* the followers' outputs sit at their references, so starting ngspice there spares it the gmin stepping
.nodeset v(outa)={vdd/2} v(outb)={vdd/2}
.option reltol=1e-5

.control
ac lin 1 1k 1k
let psrr_vnp_db = -vdb(outa)
let psrr_vpn_db = -vdb(outb)
print psrr_vnp_db psrr_vpn_db

* both loops are judged under the name of the row
let psrr_db = psrr_vnp_db
print psrr_db
let psrr_db = psrr_vpn_db
print psrr_db
.endc
.end
