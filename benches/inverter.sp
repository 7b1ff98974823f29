dda voltage inverter, out = 2 vref - vin, input swept about VDD/2
* a: the paper's inverter, loop through vnp and the input on vpn; b: loop through vpn and the input on vnp
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}
vin in vref dc 0

iba vdd ibiasa dc {ibias}
xa vref in outa vref outa ibiasa vdd 0 dda
cla outa 0 {cload}

ibb vdd ibiasb dc {ibias}
xb vref outb in vref outb ibiasb vdd 0 dda
clb outb 0 {cload}

* with vin at zero each output sits at vref, so starting ngspice there spares it the gmin stepping
.nodeset v(outa)={vdd/2} v(outb)={vdd/2}
.option reltol=1e-5

.control
* 2 mV steps over VDD/2 +- 0.3 V
let step = 0.002

op
setplot const
let supply = op1.v(vdd)
destroy all
dc vin -0.3 0.3 0.002
let centre = 150

* error against the ideal inverter, less its value at VDD/2 (the offset), over the input amplitude
let error_a = v(outa) - (supply - v(in))
let error_b = v(outb) - (supply - v(in))
let error_a = error_a - error_a[centre]
let error_b = error_b - error_b[centre]

* gain error from the slope at VDD/2
let slope_a = (v(outa)[centre+1] - v(outa)[centre-1])/(2*step)
let slope_b = (v(outb)[centre+1] - v(outb)[centre-1])/(2*step)
let gain_err_a_pct = 100*abs(1 + slope_a)
let gain_err_b_pct = 100*abs(1 + slope_b)

* the range holds while every input within it keeps the error under 1 % of its amplitude
let range = vector(2)
let which = 0
while which < 2
  if which = 0
    let error = error_a
  end
  if which = 1
    let error = error_b
  end
  let j = 1
  let range[which] = 150
  while j <= 150
    if abs(error[centre+j]) > 0.01*j*step
      let range[which] = j - 1
      break
    end
    if abs(error[centre-j]) > 0.01*j*step
      let range[which] = j - 1
      break
    end
    let j = j + 1
  end
  let which = which + 1
end
let dyn_range_a_mv = range[0]*step*1e3
let dyn_range_b_mv = range[1]*step*1e3
print gain_err_a_pct gain_err_b_pct dyn_range_a_mv dyn_range_b_mv

* both inverters are judged under the names of the rows
let gain_err_pct = gain_err_a_pct
let dyn_range_mv = dyn_range_a_mv
print gain_err_pct dyn_range_mv
let gain_err_pct = gain_err_b_pct
let dyn_range_mv = dyn_range_b_mv
print gain_err_pct dyn_range_mv
.endc
.end
