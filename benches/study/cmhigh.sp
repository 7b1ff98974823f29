dda gain with the p port at a raised common mode
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vcm cm 0 {cm}
ib vdd ibias dc 10u
vin vpp cm dc 0 ac 1
xdut vpp cm fb vref out ibias vdd 0 dda
lfb out fb 1e6
cfb fb vref 1
cl out 0 0.5p
.param cm=0.6
.control
ac dec 20 1 1e9
meas ac gain_db find vdb(out) at=10
op
let vds1 = v(xdut.da)-v(xdut.tp)
let vdsat1 = @n.xdut.xm1.nsg13_lv_nmos[vdss]
let margin1_mv = (vds1-vdsat1)*1000
print margin1_mv
.endc
.end
