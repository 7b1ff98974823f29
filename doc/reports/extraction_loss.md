# Loss on extraction

The DDA of commit 085db92 was simulated on its schematic (`cells/dda.spice`) and on its layout (`build/gds/dda.gds`) extracted with wire resistance, as `parasitics = "rc"` in the dda configuration sets it. The GDS is the one that `ddasizer layout dda` writes from the record of that commit.

Every bench was run without mismatch at the seven corners of the specification, and at sf and fs at 1.08 V, -40 C and 125 C. The schematic figures were made with `signoff sim signoff/dda.toml BENCH --schematic --corner C --samples 0` and the extracted figures with the same command without `--schematic`, where BENCH is ac, op, offset or cmrr and C is the corner. The points at 1.08 V add `--at vdd=1.08 --at temp=T`. The ac figures belong to the followers closed through vnp and through vpn, and vos_mv is the systematic offset of the follower.

Each entry below is the schematic figure minus the extracted figure, and a positive entry is a figure that extraction lowers. The offset is negative at every point, and a negative entry in its column means that extraction makes the offset smaller.

| point | gain_vnp_db (dB) | gbw_vnp_mhz (MHz) | pm_vnp_deg (deg) | gain_vpn_db (dB) | gbw_vpn_mhz (MHz) | pm_vpn_deg (deg) | idd_ua (uA) | vos_mv (mV) | cmrr_p_db (dB) | cmrr_n_db (dB) | cmrr_c_db (dB) | cmrr_d_db (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.42 | -1.52 | 7.79 | 0.42 | -1.28 | 7.72 | -0.84 | -0.068 | 4.82 | 0.64 | 1.76 | -1.84 |
| ss_hot | 0.45 | -0.37 | 4.87 | 0.45 | -0.30 | 4.84 | -0.38 | -0.059 | -2.49 | 1.10 | -7.71 | -0.77 |
| ss_cold | 0.75 | 4.21 | 10.69 | 0.75 | 4.92 | 10.41 | 0.87 | -0.150 | 2.26 | 0.79 | 1.43 | -4.66 |
| ff_hot | 0.20 | -0.17 | 5.34 | 0.20 | -0.07 | 5.29 | -0.93 | -0.030 | -1.32 | 4.76 | -1.83 | -0.88 |
| ff_cold | 0.35 | 0.00 | 10.93 | 0.35 | 0.57 | 10.74 | -1.53 | -0.064 | 2.03 | 0.52 | 1.16 | -4.05 |
| sf | 0.45 | -1.47 | 7.86 | 0.45 | -1.21 | 7.77 | -0.75 | -0.070 | 2.72 | 0.52 | 1.29 | -2.13 |
| fs | 0.39 | -1.61 | 7.77 | 0.39 | -1.37 | 7.69 | -0.92 | -0.068 | 17.77 | 0.79 | 2.56 | -1.64 |
| sf, 1.08 V, -40 C | 0.73 | 2.27 | 9.66 | 0.73 | 2.81 | 9.47 | 0.17 | -0.119 | 2.20 | 0.66 | 1.32 | -4.08 |
| sf, 1.08 V, 125 C | 0.39 | -0.16 | 4.97 | 0.39 | -0.08 | 4.93 | -0.55 | -0.045 | -2.54 | 0.92 | 1.88 | -0.79 |
| fs, 1.08 V, -40 C | 0.68 | 2.04 | 9.68 | 0.68 | 2.56 | 9.50 | -0.26 | -0.110 | 3.22 | 0.77 | 1.68 | -2.84 |
| fs, 1.08 V, 125 C | 0.37 | -0.14 | 4.95 | 0.37 | -0.06 | 4.91 | -0.64 | -0.043 | -0.20 | 0.75 | 0.04 | -0.72 |

## Largest loss

The largest entry of each column is given below with both figures. The command named is the extracted run, and the schematic figure comes from the same command with `--schematic`.

| figure | loss | point | schematic | extracted | command |
|---|---|---|---|---|---|
| gain_vnp_db | 0.75 dB | ss_cold | 55.05 | 54.30 | `signoff sim signoff/dda.toml ac --corner ss_cold --samples 0` |
| gbw_vnp_mhz | 4.21 MHz | ss_cold | 152.65 | 148.45 | `signoff sim signoff/dda.toml ac --corner ss_cold --samples 0` |
| pm_vnp_deg | 10.93 deg | ff_cold | 69.37 | 58.44 | `signoff sim signoff/dda.toml ac --corner ff_cold --samples 0` |
| gain_vpn_db | 0.75 dB | ss_cold | 55.05 | 54.30 | `signoff sim signoff/dda.toml ac --corner ss_cold --samples 0` |
| gbw_vpn_mhz | 4.92 MHz | ss_cold | 152.65 | 147.73 | `signoff sim signoff/dda.toml ac --corner ss_cold --samples 0` |
| pm_vpn_deg | 10.74 deg | ff_cold | 69.37 | 58.63 | `signoff sim signoff/dda.toml ac --corner ff_cold --samples 0` |
| idd_ua | 0.87 uA | ss_cold | 269.01 | 268.14 | `signoff sim signoff/dda.toml op --corner ss_cold --samples 0` |
| vos_mv | -0.030 mV | ff_hot | -2.176 | -2.146 | `signoff sim signoff/dda.toml offset --corner ff_hot --samples 0` |
| cmrr_p_db | 17.77 dB | fs | 98.83 | 81.05 | `signoff sim signoff/dda.toml cmrr --corner fs --samples 0` |
| cmrr_n_db | 4.76 dB | ff_hot | 95.74 | 90.98 | `signoff sim signoff/dda.toml cmrr --corner ff_hot --samples 0` |
| cmrr_c_db | 2.56 dB | fs | 70.23 | 67.68 | `signoff sim signoff/dda.toml cmrr --corner fs --samples 0` |
| cmrr_d_db | -0.72 dB | fs, 1.08 V, 125 C | 65.44 | 66.16 | `signoff sim signoff/dda.toml cmrr --corner fs --samples 0 --at vdd=1.08 --at temp=125` |

The phase margin loses 4.8 deg to 10.9 deg, most at the cold points, against the 3 deg that the plan (amr-dda-sizer architecture, section Sizing) assumes for the sizer's derating. The gain loses 0.20 dB to 0.75 dB. Extraction lowers GBW at the four cold points, by up to 3.2 % at ss_cold, and raises it by up to 1.8 % at the others. The supply current moves by at most 1.53 uA, and the offset magnitude falls by 0.030 mV to 0.150 mV at every point.

The p mode at fs loses 17.77 dB. Its schematic figure of 98.83 dB lies far above the 61.92 dB to 79.61 dB of the other points, which points to a common-mode gain near a null on the schematic. The c mode gains 7.71 dB at ss_hot. The d mode gains at every point, and its largest entry is negative.

## As the sizer takes it

`ddasizer size` derates each schematic figure by the loss of this table at the same point, gain and phase margin by the larger loss of the two loops, GBW by its relative loss, and none where extraction raised the figure. The supply current is raised by 0.6 %, the largest relative rise. A CMRR is lowered by the largest loss of its mode among the points where the schematic gave under 70 dB (p 2.3 dB, n 0.8 dB, c 1.8 dB, d none), because the loss near a null says nothing of the figures that bind.

The sized cell lost less. At ff_cold its phase margin was 67.0 deg on the schematic (the sizer's second round) and 62.6 deg after extraction (`signoff run signoff/dda.toml` on the sized record of commit f7cfdf1), a loss of 4.4 deg against the 10.9 deg above. Its GBW at ss_hot rose from 51.7 MHz to 51.9 MHz.

The record of commit bd17b2e, drawn in the two-column layout of commit 14283eb, lost 2.8 deg at ff_cold, with 67.4 deg on the schematic against 64.6 deg after extraction in the run `signoff run signoff/dda.toml` at that commit (README, section Results).
