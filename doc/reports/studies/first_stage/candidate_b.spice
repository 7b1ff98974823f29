* candidate b
.subckt dda vpp vpn vnp vnn out ibias vdd vss
* input pairs, one tail under each device and rppd between the sources
xm1 da vpp s1 vss sg13_lv_nmos w=40u l=1u ng=8
xm2 db vpn s2 vss sg13_lv_nmos w=40u l=1u ng=8
xm3 db vnp s3 vss sg13_lv_nmos w=40u l=1u ng=8
xm4 da vnn s4 vss sg13_lv_nmos w=40u l=1u ng=8
xrp s1 s2 vss rppd w=1u l=77u b=0
xrn s4 s3 vss rppd w=1u l=77u b=0
xm5a s1 ibias vss vss sg13_lv_nmos w=49u l=6u ng=10
xm5b s2 ibias vss vss sg13_lv_nmos w=49u l=6u ng=10
xm6a s4 ibias vss vss sg13_lv_nmos w=49u l=6u ng=10
xm6b s3 ibias vss vss sg13_lv_nmos w=49u l=6u ng=10
* mirror load
xm7 db db vdd vdd sg13_lv_pmos w=33.56u l=0.35u ng=8
xm8 da db vdd vdd sg13_lv_pmos w=33.56u l=0.35u ng=8
* second stage
xm9 out da vdd vdd sg13_lv_pmos w=126.49u l=0.35u ng=26
xm10 nc ibias vss vss sg13_lv_nmos w=362.445u l=4u ng=73
xm12 out vcas nc vss sg13_lv_nmos w=54.175u l=0.5u ng=11
* bias
xm11 ibias ibias vss vss sg13_lv_nmos w=28.59u l=6u ng=6
xm13 pb ibias vss vss sg13_lv_nmos w=14.295u l=6u ng=3
xm14 pb pb vdd vdd sg13_lv_pmos w=3.575u l=1u ng=1
xm15 vcas pb vdd vdd sg13_lv_pmos w=3.575u l=1u ng=1
xm16 vcas vcas vss vss sg13_lv_nmos w=0.44u l=2u ng=1
* compensation
xcc z out cap_cmim w=8.2u l=8.2u
xrz z da vss rppd w=1u l=30u b=0
.ends dda
