dda common-mode rejection of each port, of both ports and of the two ports in opposition
* each input sits on its own ac source; vnp reaches its source through cfb, which
* also closes the loop at dc through lfb, so out sits at vref plus the offset;
* dcm moves the common mode of all four inputs off VDD/2
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
.param dcm=0
vref vref 0 {vdd/2+dcm}
ib vdd ibias dc {ibias}
vpp vpp vref dc 0 ac 0
vpn vpn vref dc 0 ac 0
vnp nsrc vref dc 0 ac 0
vnn vnn vref dc 0 ac 0
xdut vpp vpn fb vnn out ibias vdd 0 dda
lfb out fb 1e6
cfb fb nsrc 1
cl out 0 {cload}

* the follower's output sits at its reference, so starting ngspice there spares it the gmin stepping
.nodeset v(out)={vdd/2+dcm}
.option reltol=1e-5

.control
* differential gain of the p port, the reference of every mode
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
alter @vpn[acphase] = 180
ac lin 1 10 10
let adiff = mag(v(out))

* common step on vpp and vpn
alter @vpn[acphase] = 0
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
ac lin 1 10 10
let step_p = v(out)

* common step on vnp and vnn
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @vnp[acmag] = 1
alter @vnn[acmag] = 1
ac lin 1 10 10
let step_n = v(out)

* every analysis holds the same operating point, so the c mode (all four inputs) is the sum
* of the two steps and the d mode (the n port against the p port) their difference
let cmrr_p_db = 20*log10(ac1.adiff/mag(ac2.step_p))
let cmrr_n_db = 20*log10(ac1.adiff/mag(step_n))
let cmrr_c_db = 20*log10(ac1.adiff/mag(ac2.step_p + step_n))
let cmrr_d_db = 20*log10(ac1.adiff/mag(ac2.step_p - step_n))
print cmrr_p_db cmrr_c_db cmrr_d_db cmrr_n_db
.endc
.end
