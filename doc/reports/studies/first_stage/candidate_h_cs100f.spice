* candidate h with 100f to ground on each of s1 to s4, as wiring would add
.subckt dda vpp vpn vnp vnn out ibias vdd vss
* input pairs, one tail under each device and rppd between the sources
xm1 fa vpp s1 vss sg13_lv_nmos w=40u l=1u ng=8
xm2 fb vpn s2 vss sg13_lv_nmos w=40u l=1u ng=8
xm3 fb vnp s3 vss sg13_lv_nmos w=40u l=1u ng=8
xm4 fa vnn s4 vss sg13_lv_nmos w=40u l=1u ng=8
xrp s1 s2 vss rppd w=1u l=77u b=0
xrn s4 s3 vss rppd w=1u l=77u b=0
* tails of 20 um, each two devices in series since the kit stops at 10 um
xm5a s1 nt t1 vss sg13_lv_nmos w=120u l=10u ng=12
xm5c t1 nt vss vss sg13_lv_nmos w=120u l=10u ng=12
xm5b s2 nt t2 vss sg13_lv_nmos w=120u l=10u ng=12
xm5d t2 nt vss vss sg13_lv_nmos w=120u l=10u ng=12
xm6a s4 nt t4 vss sg13_lv_nmos w=120u l=10u ng=12
xm6c t4 nt vss vss sg13_lv_nmos w=120u l=10u ng=12
xm6b s3 nt t3 vss sg13_lv_nmos w=120u l=10u ng=12
xm6d t3 nt vss vss sg13_lv_nmos w=120u l=10u ng=12
* tail bias
xm26 nt pb vdd vdd sg13_lv_pmos w=17u l=2u ng=3
xm25 nt nt t5 vss sg13_lv_nmos w=48u l=10u ng=5
xm25c t5 nt vss vss sg13_lv_nmos w=48u l=10u ng=5
* folded cascode
xm17 fa pb vdd vdd sg13_lv_pmos w=150u l=2u ng=30
xm18 fb pb vdd vdd sg13_lv_pmos w=150u l=2u ng=30
xm19 da vcp fa vdd sg13_lv_pmos w=44u l=0.35u ng=8
xm20 db vcp fb vdd sg13_lv_pmos w=44u l=0.35u ng=8
* cascode mirror, m21 a diode and the bottoms' gate nm a fixed drop below db
xm21 db db q1 vss sg13_lv_nmos w=36u l=0.35u ng=6
xm22 da db q2 vss sg13_lv_nmos w=36u l=0.35u ng=6
xm23 q1 nm vss vss sg13_lv_nmos w=64u l=10u ng=8
xm24 q2 nm vss vss sg13_lv_nmos w=64u l=10u ng=8
* behavioural buffer: nm follows db 0.27 v lower and loads db with nothing
edrop nm lift db vss 1
vlift lift vss dc -0.27
* second stage
xm9 out da vdd vdd sg13_lv_pmos w=32u l=0.35u ng=5
xm10 nc ibias vss vss sg13_lv_nmos w=290u l=4u ng=58
xm12 out vcas nc vss sg13_lv_nmos w=54.175u l=0.5u ng=11
* bias
xm11 ibias ibias vss vss sg13_lv_nmos w=28.59u l=6u ng=6
xm13 pb ibias vss vss sg13_lv_nmos w=14.295u l=6u ng=3
xm14 pb pb vdd vdd sg13_lv_pmos w=21.5u l=2u ng=4
xm15 vcas pb vdd vdd sg13_lv_pmos w=21.5u l=2u ng=4
xm16 vcas vcas vss vss sg13_lv_nmos w=0.55u l=2u ng=1
* vcp from a replica of m17 in its linear region under a denser replica of m19
xm27 y pb vdd vdd sg13_lv_pmos w=15u l=2u ng=2
xm28 vcp vcp y vdd sg13_lv_pmos w=1u l=1u ng=1
xm29 vcp ibias vss vss sg13_lv_nmos w=7.15u l=6u ng=2
* compensation into the source of the output cascode
xcc q2 out cap_cmim w=11u l=11u
cs1 s1 vss 100f
cs2 s2 vss 100f
cs3 s3 vss 100f
cs4 s4 vss 100f
.ends dda
