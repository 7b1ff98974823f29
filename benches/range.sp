dda DC gain against the input common mode of each pair and against the output level
* each loop closes at dc through an inductor and is open at 10 Hz, where the gain is read;
* a: the first pair at the common mode cm, b: the second pair at cm with out held at VDD/2
* by vsb, c: every input at VDD/2 with out moved to cm by vsc
vdd vdd 0 {vdd}
.param ibias=10u cload=0.5p
vref vref 0 {vdd/2}
vcm cm 0 {vdd/2}

iba vdd ibiasa dc {ibias}
vppa vppa cm dc 0 ac 0.5
vpna vpna cm dc 0 ac 0.5 180
xa vppa vpna fba vref outa ibiasa vdd 0 dda
lfa outa fba 1e6
cfa fba 0 1
cla outa 0 {cload}

ibb vdd ibiasb dc {ibias}
vnnb vnnb cm dc 0 ac 1
xb vref vref fbb vnnb outb ibiasb vdd 0 dda
lfb outb sb 1e6
vsb fbb sb dc 0
cfb fbb 0 1
clb outb 0 {cload}

ibc vdd ibiasc dc {ibias}
vppc vppc vref dc 0 ac 0.5
vpnc vpnc vref dc 0 ac 0.5 180
xc vppc vpnc fbc vref outc ibiasc vdd 0 dda
lfc outc sc 1e6
vsc fbc sc dc 0
cfc fbc 0 1
clc outc 0 {cload}

* every op of the sweep starts from these, which spares ngspice its gmin stepping
.nodeset v(outa)={vdd/2} v(fba)={vdd/2} v(outb)={vdd/2} v(fbc)={vdd/2}

.control
* from VDD/2 the common mode (or out) steps 40 mV at a time down, then up, until each circuit's gain has
* fallen 6 dB; the edge lies between the last two steps; the vectors live in the constant plot
let step = 0.04
let reference = vector(3)
let now = vector(3)
let before = vector(3)
let low = vector(3)
let high = vector(3)
let open = vector(3)
op
setplot const
let supply = op1.v(vdd)
destroy all
ac lin 1 10 10
let reference[0] = vdb(outa)
let reference[1] = vdb(outb)
let reference[2] = vdb(outc)
destroy all

let direction = -1
while direction < 2
  let level = supply/2
  let before = reference
  let open = unitvec(3)
  let pending = 3
  while pending > 0
    let level = level + direction*step
    if level < 0
      break
    end
    if level > supply
      break
    end
    alter vcm dc = level
    alter vsb dc = level - supply/2
    alter vsc dc = supply/2 - level
    ac lin 1 10 10
    let now[0] = vdb(outa)
    let now[1] = vdb(outb)
    let now[2] = vdb(outc)
    destroy all
    let which = 0
    while which < 3
      if open[which] > 0
        let floor_db = reference[which] - 6
        if now[which] < floor_db
          let edge = level - direction*step*(floor_db - now[which])/(before[which] - now[which])
          if direction < 0
            let low[which] = edge
          else
            let high[which] = edge
          end
          let open[which] = 0
          let pending = pending - 1
        end
      end
      let before[which] = now[which]
      let which = which + 1
    end
  end
  * a circuit whose gain held to the end of the supply keeps that end as its edge
  let which = 0
  while which < 3
    if open[which] > 0
      if direction < 0
        let low[which] = 0
      else
        let high[which] = supply
      end
    end
    let which = which + 1
  end
  let direction = direction + 2
end

let gain_mid_first_db = reference[0]
let gain_mid_second_db = reference[1]
let gain_mid_out_db = reference[2]
let cmir_low_first_v = low[0]
let cmir_high_first_v = high[0]
let cmir_low_second_v = low[1]
let cmir_high_second_v = high[1]
print gain_mid_first_db gain_mid_second_db gain_mid_out_db
print cmir_low_first_v cmir_high_first_v cmir_low_second_v cmir_high_second_v

* both pairs are judged under the names of the rows
let cmir_low_v = low[0]
let cmir_high_v = high[0]
print cmir_low_v cmir_high_v
let cmir_low_v = low[1]
let cmir_high_v = high[1]
print cmir_low_v cmir_high_v
let swing_low_v = low[2]
let swing_high_v = high[2]
print swing_low_v swing_high_v
.endc
.end
