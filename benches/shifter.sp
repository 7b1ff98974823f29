dda level shifter, out = vin + 100 mV, input at VDD/2
* a: the paper's shifter, loop through vnp, the input on vnn and the shift across the first pair;
* b: loop through vpn, the input on vpp and the shift across the second pair
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p shift=0.1
vref vref 0 {vdd/2}
vhigh high 0 {vdd/2+shift/2}
vlow low 0 {vdd/2-shift/2}

iba vdd ibiasa dc {ibias}
xa high low outa vref outa ibiasa vdd 0 dda
cla outa 0 {cload}

ibb vdd ibiasb dc {ibias}
xb vref outb low high outb ibiasb vdd 0 dda
clb outb 0 {cload}

* each output sits one shift above vref, so starting ngspice there spares it the gmin stepping
.nodeset v(outa)={vdd/2+shift} v(outb)={vdd/2+shift}
.option reltol=1e-5

.control
op
let shift_a_mv = 1e3*(v(outa) - v(vref))
let shift_b_mv = 1e3*(v(outb) - v(vref))
let shift_err_a_mv = abs(shift_a_mv - 1e3*(v(high) - v(low)))
let shift_err_b_mv = abs(shift_b_mv - 1e3*(v(high) - v(low)))
print shift_a_mv shift_b_mv shift_err_a_mv shift_err_b_mv

* both shifters are judged under the name of the row
let shift_err_mv = shift_err_a_mv
print shift_err_mv
let shift_err_mv = shift_err_b_mv
print shift_err_mv
.endc
.end
