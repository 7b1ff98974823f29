dda operating point of the follower through vnp, node voltages and each device's headroom, gds and gm
.param ibias=10u cload=0.5p
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
ib vdd ibias dc {ibias}
xdut vref vref out vref out ibias vdd 0 dda
cl out 0 {cload}
.nodeset v(out)={vdd/2}
.option reltol=1e-5
.control
op
print v(out) v(xdut.da) v(xdut.db) v(xdut.tp) v(xdut.tn) v(xdut.nc) v(xdut.vcas) v(xdut.pb)
let m1_head_mv = 1e3*(abs(@n.xdut.xm1.nsg13_lv_nmos[vds])-abs(@n.xdut.xm1.nsg13_lv_nmos[vdss]))
let m1_gds_us = 1e6*@n.xdut.xm1.nsg13_lv_nmos[gds]
let m1_gm_us = 1e6*@n.xdut.xm1.nsg13_lv_nmos[gm]
print m1_head_mv m1_gds_us m1_gm_us
let m2_head_mv = 1e3*(abs(@n.xdut.xm2.nsg13_lv_nmos[vds])-abs(@n.xdut.xm2.nsg13_lv_nmos[vdss]))
let m2_gds_us = 1e6*@n.xdut.xm2.nsg13_lv_nmos[gds]
let m2_gm_us = 1e6*@n.xdut.xm2.nsg13_lv_nmos[gm]
print m2_head_mv m2_gds_us m2_gm_us
let m3_head_mv = 1e3*(abs(@n.xdut.xm3.nsg13_lv_nmos[vds])-abs(@n.xdut.xm3.nsg13_lv_nmos[vdss]))
let m3_gds_us = 1e6*@n.xdut.xm3.nsg13_lv_nmos[gds]
let m3_gm_us = 1e6*@n.xdut.xm3.nsg13_lv_nmos[gm]
print m3_head_mv m3_gds_us m3_gm_us
let m4_head_mv = 1e3*(abs(@n.xdut.xm4.nsg13_lv_nmos[vds])-abs(@n.xdut.xm4.nsg13_lv_nmos[vdss]))
let m4_gds_us = 1e6*@n.xdut.xm4.nsg13_lv_nmos[gds]
let m4_gm_us = 1e6*@n.xdut.xm4.nsg13_lv_nmos[gm]
print m4_head_mv m4_gds_us m4_gm_us
let m5_head_mv = 1e3*(abs(@n.xdut.xm5.nsg13_lv_nmos[vds])-abs(@n.xdut.xm5.nsg13_lv_nmos[vdss]))
let m5_gds_us = 1e6*@n.xdut.xm5.nsg13_lv_nmos[gds]
let m5_gm_us = 1e6*@n.xdut.xm5.nsg13_lv_nmos[gm]
print m5_head_mv m5_gds_us m5_gm_us
let m6_head_mv = 1e3*(abs(@n.xdut.xm6.nsg13_lv_nmos[vds])-abs(@n.xdut.xm6.nsg13_lv_nmos[vdss]))
let m6_gds_us = 1e6*@n.xdut.xm6.nsg13_lv_nmos[gds]
let m6_gm_us = 1e6*@n.xdut.xm6.nsg13_lv_nmos[gm]
print m6_head_mv m6_gds_us m6_gm_us
let m8_head_mv = 1e3*(abs(@n.xdut.xm8.nsg13_lv_pmos[vds])-abs(@n.xdut.xm8.nsg13_lv_pmos[vdss]))
let m8_gds_us = 1e6*@n.xdut.xm8.nsg13_lv_pmos[gds]
let m8_gm_us = 1e6*@n.xdut.xm8.nsg13_lv_pmos[gm]
print m8_head_mv m8_gds_us m8_gm_us
let m9_head_mv = 1e3*(abs(@n.xdut.xm9.nsg13_lv_pmos[vds])-abs(@n.xdut.xm9.nsg13_lv_pmos[vdss]))
let m9_gds_us = 1e6*@n.xdut.xm9.nsg13_lv_pmos[gds]
let m9_gm_us = 1e6*@n.xdut.xm9.nsg13_lv_pmos[gm]
print m9_head_mv m9_gds_us m9_gm_us
let m10_head_mv = 1e3*(abs(@n.xdut.xm10.nsg13_lv_nmos[vds])-abs(@n.xdut.xm10.nsg13_lv_nmos[vdss]))
let m10_gds_us = 1e6*@n.xdut.xm10.nsg13_lv_nmos[gds]
let m10_gm_us = 1e6*@n.xdut.xm10.nsg13_lv_nmos[gm]
print m10_head_mv m10_gds_us m10_gm_us
let m12_head_mv = 1e3*(abs(@n.xdut.xm12.nsg13_lv_nmos[vds])-abs(@n.xdut.xm12.nsg13_lv_nmos[vdss]))
let m12_gds_us = 1e6*@n.xdut.xm12.nsg13_lv_nmos[gds]
let m12_gm_us = 1e6*@n.xdut.xm12.nsg13_lv_nmos[gm]
print m12_head_mv m12_gds_us m12_gm_us
let m13_head_mv = 1e3*(abs(@n.xdut.xm13.nsg13_lv_nmos[vds])-abs(@n.xdut.xm13.nsg13_lv_nmos[vdss]))
let m13_gds_us = 1e6*@n.xdut.xm13.nsg13_lv_nmos[gds]
let m13_gm_us = 1e6*@n.xdut.xm13.nsg13_lv_nmos[gm]
print m13_head_mv m13_gds_us m13_gm_us
let m15_head_mv = 1e3*(abs(@n.xdut.xm15.nsg13_lv_pmos[vds])-abs(@n.xdut.xm15.nsg13_lv_pmos[vdss]))
let m15_gds_us = 1e6*@n.xdut.xm15.nsg13_lv_pmos[gds]
let m15_gm_us = 1e6*@n.xdut.xm15.nsg13_lv_pmos[gm]
print m15_head_mv m15_gds_us m15_gm_us
.endc
.end
