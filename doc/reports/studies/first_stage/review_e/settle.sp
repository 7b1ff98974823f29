dda settling of the unity-gain followers through vnp and through vpn, a step of {amp} about VDD/2
* a: loop through vnp, the step on vnn; b: loop through vpn, the step on vpp (as the tran bench)
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p amp=0.4
vref vref 0 {vdd/2}
vstep step 0 pulse({vdd/2-amp/2} {vdd/2+amp/2} 0.1u 1n 1n 1u 4u)

iba vdd ibiasa dc {ibias}
xa vref vref outa step outa ibiasa vdd 0 dda
cla outa 0 {cload}

ibb vdd ibiasb dc {ibias}
xb step outb vref vref outb ibiasb vdd 0 dda
clb outb 0 {cload}

.nodeset v(outa)={vdd/2-amp/2} v(outb)={vdd/2-amp/2}

.control
tran 0.2n 2.2u 0 0.2n
wrdata settle.txt v(step) v(outa) v(outb)
.endc
.end
