dda input-referred noise density of the unity-gain followers at 1 MHz
* a: loop through vnp, the input on vnn; b: loop through vpn, the input on vpp
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}
vina ina vref dc 0 ac 1
vinb inb vref dc 0 ac 1

iba vdd ibiasa dc {ibias}
xa vref vref outa ina outa ibiasa vdd 0 dda
cla outa 0 {cload}

ibb vdd ibiasb dc {ibias}
xb inb outb vref vref outb ibiasb vdd 0 dda
clb outb 0 {cload}

* the followers' outputs sit at their references, so starting ngspice there spares it the gmin stepping
.nodeset v(outa)={vdd/2} v(outb)={vdd/2}
.option reltol=1e-5

.control
noise v(outa) vina lin 1 1meg 1meg
noise v(outb) vinb lin 1 1meg 1meg
let noise_vnn_nv = 1e9*noise1.inoise_spectrum
let noise_vpp_nv = 1e9*noise2.inoise_spectrum
print noise_vnn_nv noise_vpp_nv

* both followers are judged under the name of the row
let noise_nv = noise_vnn_nv
print noise_nv
let noise_nv = noise_vpp_nv
print noise_nv
.endc
.end
