dda loop gain of the unity-gain followers closed through vnp and through vpn
* tian probe in each loop: vt in series between out and the input, it into the input side
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}

ibn vdd ibiasn dc {ibias}
xn vref vref fbn vref outn ibiasn vdd 0 dda
vtn fbn outn dc 0 ac 0
itn 0 fbn dc 0 ac 0
cln outn 0 {cload}

ibp vdd ibiasp dc {ibias}
xp vref fbp vref vref outp ibiasp vdd 0 dda
vtp fbp outp dc 0 ac 0
itp 0 fbp dc 0 ac 0
clp outp 0 {cload}

* the followers' outputs sit at their references, so starting ngspice there spares it the gmin stepping
.nodeset v(outn)={vdd/2} v(outp)={vdd/2}
.option reltol=1e-5

.control
* voltage injection, then current injection
alter @vtn[acmag] = 1
alter @vtp[acmag] = 1
ac dec 40 1 1e10
alter @vtn[acmag] = 0
alter @vtp[acmag] = 0
alter @itn[acmag] = 1
alter @itp[acmag] = 1
ac dec 40 1 1e10
let loop_vnp = -1/(1 - 1/(2*(ac1.i(vtn)*v(fbn) - ac1.v(fbn)*i(vtn)) + ac1.v(fbn) + i(vtn)))
let loop_vpn = -1/(1 - 1/(2*(ac1.i(vtp)*v(fbp) - ac1.v(fbp)*i(vtp)) + ac1.v(fbp) + i(vtp)))
let db_vnp = db(loop_vnp)
let db_vpn = db(loop_vpn)
let phase_vnp = 180/pi*cph(loop_vnp)
let phase_vpn = 180/pi*cph(loop_vpn)
* the loop through vnp for the datasheet's plot
wrdata loop_vnp.txt db_vnp phase_vnp

meas ac gain_vnp_db find db_vnp at=10
meas ac unity_vnp_hz when db_vnp=0 fall=1
meas ac phase_vnp_deg find phase_vnp when db_vnp=0 fall=1
meas ac gain_vpn_db find db_vpn at=10
meas ac unity_vpn_hz when db_vpn=0 fall=1
meas ac phase_vpn_deg find phase_vpn when db_vpn=0 fall=1
let gbw_vnp_mhz = unity_vnp_hz/1e6
let gbw_vpn_mhz = unity_vpn_hz/1e6
let pm_vnp_deg = 180 + phase_vnp_deg
let pm_vpn_deg = 180 + phase_vpn_deg
print gbw_vnp_mhz pm_vnp_deg gbw_vpn_mhz pm_vpn_deg

* both loops are judged under the names of the rows
let gain_db = gain_vnp_db
let gbw_mhz = gbw_vnp_mhz
let pm_deg = pm_vnp_deg
print gain_db gbw_mhz pm_deg
let gain_db = gain_vpn_db
let gbw_mhz = gbw_vpn_mhz
let pm_deg = pm_vpn_deg
print gain_db gbw_mhz pm_deg
.endc
.end
