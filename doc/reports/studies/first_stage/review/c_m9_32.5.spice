* candidate c with m9 32.5 um wide, a review variant
.subckt dda vpp vpn vnp vnn out ibias vdd vss
* input pairs, one tail under each device and rppd between the sources
xm1 fa vpp s1 vss sg13_lv_nmos w=40u l=1u ng=8
xm2 fb vpn s2 vss sg13_lv_nmos w=40u l=1u ng=8
xm3 fb vnp s3 vss sg13_lv_nmos w=40u l=1u ng=8
xm4 fa vnn s4 vss sg13_lv_nmos w=40u l=1u ng=8
xrp s1 s2 vss rppd w=1u l=77u b=0
xrn s4 s3 vss rppd w=1u l=77u b=0
xm5a s1 ibias vss vss sg13_lv_nmos w=35u l=6u ng=7
xm5b s2 ibias vss vss sg13_lv_nmos w=35u l=6u ng=7
xm6a s4 ibias vss vss sg13_lv_nmos w=35u l=6u ng=7
xm6b s3 ibias vss vss sg13_lv_nmos w=35u l=6u ng=7
* folded cascode, pmos sources and cascodes
xm17 fa pb vdd vdd sg13_lv_pmos w=77u l=1u ng=16
xm18 fb pb vdd vdd sg13_lv_pmos w=77u l=1u ng=16
xm19 da vcp fa vdd sg13_lv_pmos w=22u l=0.35u ng=4
xm20 db vcp fb vdd sg13_lv_pmos w=22u l=0.35u ng=4
* nmos cascode mirror, its cascode gates held rc times the current above the bottom gates
xrc db nm vss rppd w=1u l=35u b=0
xm21 nm db q1 vss sg13_lv_nmos w=24u l=0.35u ng=4
xm22 da db q2 vss sg13_lv_nmos w=24u l=0.35u ng=4
xm23 q1 nm vss vss sg13_lv_nmos w=2u l=1u ng=1
xm24 q2 nm vss vss sg13_lv_nmos w=2u l=1u ng=1
* second stage
xm9 out da vdd vdd sg13_lv_pmos w=32.5u l=0.35u ng=6
xm10 nc ibias vss vss sg13_lv_nmos w=362.445u l=4u ng=73
xm12 out vcas nc vss sg13_lv_nmos w=54.175u l=0.5u ng=11
* bias, vcp sits rb times the current of m13 below pb
xm11 ibias ibias vss vss sg13_lv_nmos w=28.59u l=6u ng=6
xm13 vcp ibias vss vss sg13_lv_nmos w=14.295u l=6u ng=3
xrb pb vcp vss rppd w=1u l=140u b=0
xm14 pb pb vdd vdd sg13_lv_pmos w=10.725u l=1u ng=2
xm15 vcas pb vdd vdd sg13_lv_pmos w=10.725u l=1u ng=2
xm16 vcas vcas vss vss sg13_lv_nmos w=0.44u l=2u ng=1
* compensation into the source of the output cascode
xcc q2 out cap_cmim w=9.5u l=9.5u
.ends dda
