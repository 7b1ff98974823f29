dda slew rate of the unity-gain followers, 0.4 V step about VDD/2
* a: loop through vnp, the step on vnn (second pair); b: loop through vpn, the step on vpp (first pair)
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}
vstep step 0 pulse({vdd/2-0.2} {vdd/2+0.2} 0.2u 1n 1n 0.4u 2u)
vlow low 0 {vdd/2-0.12}
vhigh high 0 {vdd/2+0.12}

iba vdd ibiasa dc {ibias}
xa vref vref outa step outa ibiasa vdd 0 dda
cla outa 0 {cload}

ibb vdd ibiasb dc {ibias}
xb step outb vref vref outb ibiasb vdd 0 dda
clb outb 0 {cload}

* each output starts at the low level of the step, so starting ngspice there spares it the gmin stepping
.nodeset v(outa)={vdd/2-0.2} v(outb)={vdd/2-0.2}

.control
tran 1n 0.8u
* 20 % to 80 % of the step on each edge
meas tran rise_a_low when v(outa)=v(low) rise=1
meas tran rise_a_high when v(outa)=v(high) rise=1
meas tran fall_a_high when v(outa)=v(high) fall=1
meas tran fall_a_low when v(outa)=v(low) fall=1
meas tran rise_b_low when v(outb)=v(low) rise=1
meas tran rise_b_high when v(outb)=v(high) rise=1
meas tran fall_b_high when v(outb)=v(high) fall=1
meas tran fall_b_low when v(outb)=v(low) fall=1
let slew_rise_vnn_vus = 0.24/(rise_a_high - rise_a_low)/1e6
let slew_fall_vnn_vus = 0.24/(fall_a_low - fall_a_high)/1e6
let slew_rise_vpp_vus = 0.24/(rise_b_high - rise_b_low)/1e6
let slew_fall_vpp_vus = 0.24/(fall_b_low - fall_b_high)/1e6
print slew_rise_vnn_vus slew_fall_vnn_vus slew_rise_vpp_vus slew_fall_vpp_vus

* both followers are judged under the names of the rows
let slew_rise_vus = slew_rise_vnn_vus
let slew_fall_vus = slew_fall_vnn_vus
print slew_rise_vus slew_fall_vus
let slew_rise_vus = slew_rise_vpp_vus
let slew_fall_vus = slew_fall_vpp_vus
print slew_rise_vus slew_fall_vus
.endc
.end
