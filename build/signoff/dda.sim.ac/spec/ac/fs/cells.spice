* The cells of bench ac
* dda
.subckt dda vpp vpn vnp vnn out ibias vdd vss
xm1 da vpp tp vss sg13_lv_nmos w=48u l=2u ng=8
xm2 db vpn tp vss sg13_lv_nmos w=48u l=2u ng=8
xm3 db vnp tn vss sg13_lv_nmos w=48u l=2u ng=8
xm4 da vnn tn vss sg13_lv_nmos w=48u l=2u ng=8
xm5 tp ibias vss vss sg13_lv_nmos w=24u l=4u ng=4
xm6 tn ibias vss vss sg13_lv_nmos w=24u l=4u ng=4
xm7 db db vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xm8 da db vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xm9 out da vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
xm10 nc ibias vss vss sg13_lv_nmos w=120u l=4u ng=20
xm12 out vcas nc vss sg13_lv_nmos w=30u l=0.5u ng=6
xm11 ibias ibias vss vss sg13_lv_nmos w=8u l=4u ng=2
xm13 pb ibias vss vss sg13_lv_nmos w=4u l=4u ng=1
xm14 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm15 vcas pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xm16 vcas vcas vss vss sg13_lv_nmos w=1u l=4u ng=1
xcc z out cap_cmim w=20u l=20u
xrz z da vss rppd w=1u l=7.5u b=0
.ends dda
