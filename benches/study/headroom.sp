dda input-device headroom at the operating point
* dcm moves the common mode of the follower off VDD/2
vdd vdd 0 {vdd}
.param dcm=0
vref vref 0 {vdd/2+dcm}
ib vdd ibias dc 10u
xdut vref vref out vref out ibias vdd 0 dda
cl out 0 0.5p
.control
op
let vds1 = v(xdut.da)-v(xdut.tp)
let vdsat1 = @n.xdut.xm1.nsg13_lv_nmos[vdss]
let margin1_mv = (vds1-vdsat1)*1000
let vds3 = v(xdut.db)-v(xdut.tn)
let vdsat3 = @n.xdut.xm3.nsg13_lv_nmos[vdss]
let margin3_mv = (vds3-vdsat3)*1000
let vtail = v(xdut.tp)
let vdsat5 = @n.xdut.xm5.nsg13_lv_nmos[vdss]
let tail_margin_mv = (vtail-vdsat5)*1000
print vds1 vdsat1 margin1_mv margin3_mv vtail tail_margin_mv
.endc
.end
