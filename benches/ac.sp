dda open-loop gain, unity-gain frequency and phase margin
* the loop is closed at dc through lfb, so out sits at vref plus the offset
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
ib vdd ibias dc 10u
vin vpp vref dc 0 ac 1
xdut vpp vref fb vref out ibias vdd 0 dda
lfb out fb 1e6
cfb fb vref 1
cl out 0 0.5p

.control
ac dec 40 1 1e10
let phase_deg = 180/pi*cph(v(out))
meas ac gain_db find vdb(out) at=10
meas ac unity_hz when vdb(out)=0 fall=1
meas ac phase_at_unity find phase_deg when vdb(out)=0 fall=1
let gbw_mhz = unity_hz/1e6
let pm_deg = 180 + phase_at_unity
print gbw_mhz pm_deg
.endc
.end
