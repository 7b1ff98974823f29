# Crossings of the specification's ranges

The specification runs the DDA at seven corners, each of which ties the transistors' process to one supply, one temperature and one passive corner. Its ranges also allow crossings that none of these corners runs. The signed-off DDA was simulated once at each of the seven crossings below, after extraction with wire resistance, with every bench of the dda configuration. The cell is the layout built from `designs/dda.json` (sha256 a93b7deda7931c19) with the schematic of sha256 fd2ef00fde4e03d4, the same pair that the run `signoff run signoff/dda.toml` at commit 6307647 judged, and the runs were made at commit 1c3acec.

Every binding row holds at every crossing, and so does every binding margin row.

## Crossings

| corner | transistors | temp | vdd | res, cap | crossing |
|---|---|---|---|---|---|
| ff_hot_low | ff | 125 C | 1.08 V | bcs | fast and hot at the low supply |
| ff_hot_low_wcs | ff | 125 C | 1.08 V | wcs | the same with wcs passives |
| ss_cold_high | ss | -40 C | 1.32 V | wcs | slow and cold at the high supply |
| ss_hot_bcs | ss | 125 C | 1.08 V | bcs | slow transistors with bcs passives |
| ss_cold_bcs | ss | -40 C | 1.08 V | bcs | slow transistors with bcs passives |
| ff_hot_wcs | ff | 125 C | 1.32 V | wcs | fast transistors with wcs passives |
| ff_cold_wcs | ff | -40 C | 1.32 V | wcs | fast transistors with wcs passives |

`signoff sim --at` sets the supply, the temperature and deck parameters, but not the passive corner. It takes `res` as a parameter of the deck and refuses it, because no bench uses one ("the deck of bench op never uses {res}, which this row or its corners set"). The corners above are therefore written in `signoff/crossings.toml`, which includes the specification, copies the library, cell and bench tables of the dda configuration and its nine margin rows, and adds the seven corners. signoff accepts corners beyond the specification's, and `signoff validate` passed on the file. The margin rows judge the same runs as the rows of the specification, so they cost no simulation.

The own rows of the dda configuration at other conditions were not run at the crossings. These are the rows at sf and fs at 1.08 V, the CMRR rows with the common mode 50 mV off VDD/2 and the rows with ibias at 9 uA and 11 uA. The area row is a figure of the layout alone and was not simulated.

## Runs

Each command ran one bench at all seven crossings on cores 6 and 7, one command at a time. Each extracts the layout again before its runs. The offset bench ran 100 mismatch samples at each crossing and a plain run for the systematic offset, and the cmrr bench ran 30 samples at each crossing. signoff gives the samples the seeds 1 to 100 (1 to 30 for cmrr) at every corner, so the crossings see the same mismatch draws as the CI corners.

| command | wall time | runs |
|---|---|---|
| `taskset -c 6,7 signoff validate signoff/crossings.toml` | 0.8 s | none |
| `taskset -c 6,7 signoff sim signoff/dda.toml op --corner ss_hot --at res=bcs,cap=bcs -j 2 --out /tmp/crossings/at_res` | 0.6 s | none, refused with exit code 2 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml op --corner CROSSINGS -j 2` | 5.9 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml ac --corner CROSSINGS -j 2` | 19.2 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml rout --corner CROSSINGS -j 2` | 8.0 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml psrr --corner CROSSINGS -j 2` | 8.2 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml noise --corner CROSSINGS -j 2` | 14.1 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml tran --corner CROSSINGS -j 2` | 36.9 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml shifter --corner CROSSINGS -j 2` | 8.7 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml inverter --corner CROSSINGS -j 2` | 32.3 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml range --corner CROSSINGS -j 2` | 221.4 s | 7 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml offset --corner CROSSINGS -j 2` | 313.0 s | 707 |
| `taskset -c 6,7 signoff sim signoff/crossings.toml cmrr --corner CROSSINGS -j 2` | 173.1 s | 210 |

CROSSINGS stands for `ff_hot_low,ff_hot_low_wcs,ss_cold_high,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs,ff_cold_wcs`. The eleven benches took 841 s in all, and every `signoff sim` ended with exit code 0. The decks and logs are in `build/signoff/crossings.sim.BENCH/spec/`.

## Results

Each entry is the worst figure at that crossing. For a bench with two circuits it is the worse of the two, for a CMRR row the least of the 30 samples, and for vos_sigma_mv the sigma of the 100 samples. The last column gives the worst at the seven CI corners in the run `signoff run signoff/dda.toml` at commit 6307647.

| row | kind | limit | ff_hot_low | ff_hot_low_wcs | ss_cold_high | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs | ff_cold_wcs | holds | worst at the CI corners |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_db | binding | at least 50 dB | 55.50 | 55.50 | 60.63 | 55.27 | 58.31 | 57.77 | 60.68 | yes | 55.27, ss_hot |
| gbw_mhz | binding | at least 50 MHz | 63.49 | 54.79 | 94.01 | 60.02 | 98.51 | 56.76 | 102.22 | yes | 51.64, ss_hot |
| pm_deg | binding | at least 55 deg | 66.30 | 75.50 | 76.04 | 65.98 | 64.62 | 75.89 | 76.24 | yes | 64.57, ff_cold |
| idd_ua | binding | at most 300 uA | 278.1 | 278.1 | 238.2 | 262.3 | 232.7 | 282.0 | 258.3 | yes | 282.0, ff_hot |
| vos_sigma_mv | binding | at most 3 mV | 1.787 | 1.787 | 1.592 | 1.801 | 1.604 | 1.786 | 1.562 | yes | 1.801, ss_hot |
| cmrr_p_db | binding | at least 55 dB | 61.65 | 61.65 | 61.71 | 62.10 | 61.57 | 64.84 | 63.72 | yes | 61.57, ss_cold |
| cmrr_n_db | binding | at least 55 dB | 66.10 | 66.10 | 61.16 | 62.50 | 59.61 | 67.66 | 62.93 | yes | 59.61, ss_cold |
| cmrr_c_db | binding | at least 55 dB | 65.26 | 65.26 | 59.50 | 69.98 | 59.56 | 70.90 | 61.60 | yes | 59.56, ss_cold |
| cmrr_d_db | binding | at least 55 dB | 57.57 | 57.57 | 61.06 | 56.28 | 58.28 | 60.11 | 62.24 | yes | 56.28, ss_hot |
| vos_sys_mv | stretch | at most 2 mV | 2.477 | 2.477 | 0.419 | 2.399 | 0.766 | 1.968 | 0.544 | no, at ff_hot_low, ff_hot_low_wcs, ss_hot_bcs | 2.399, ss_hot |
| slew_rise_vus | stretch | at least 25 V/us | 56.8 | 45.3 | 50.1 | 60.3 | 81.3 | 46.7 | 52.6 | yes | 47.1, ss_hot |
| slew_fall_vus | stretch | at least 25 V/us | 42.1 | 35.0 | 33.6 | 40.0 | 37.2 | 36.3 | 35.8 | yes | 31.0, ss_cold |
| cmir_low_v | stretch | at most 0.5 V | 0.074 | 0.074 | 0.292 | 0.157 | 0.295 | 0.069 | 0.211 | yes | 0.295, ss_cold |
| cmir_high_v | stretch | at least 1 V | 0.830 | 0.830 | 1.129 | 0.807 | 0.869 | 1.092 | 1.144 | no, at ff_hot_low, ff_hot_low_wcs, ss_hot_bcs, ss_cold_bcs | 0.807, ss_hot |
| swing_low_v | stretch | at most 0.15 V | 0.321 | 0.321 | 0.221 | 0.324 | 0.199 | 0.347 | 0.213 | no, at every crossing | 0.347, ff_hot |
| swing_high_v | stretch | at least 1.05 V | 0.798 | 0.798 | 1.013 | 0.799 | 0.820 | 0.999 | 1.013 | no, at every crossing | 0.799, ss_hot |
| dyn_range_mv | stretch | at least 200 mV | 38 | 38 | 34 | 34 | 28 | 46 | 36 | no, at every crossing | 28, ss_cold |
| inv_gain_err_pct | stretch | at most 1 % | 0.120 | 0.120 | 0.094 | 0.119 | 0.110 | 0.101 | 0.093 | yes | 0.119, ss_hot |
| shift_err_mv | stretch | at most 3 mV | 4.258 | 4.258 | 4.246 | 4.263 | 5.370 | 3.424 | 4.211 | no, at every crossing | 5.370, ss_cold |
| rout_ohm | stretch | at most 200 Ohm | 52.9 | 52.9 | 28.8 | 56.6 | 32.0 | 48.8 | 26.8 | yes | 56.6, ss_hot |
| psrr_db | stretch | at least 50 dB | 49.41 | 49.41 | 58.17 | 49.37 | 54.88 | 51.74 | 57.58 | no, at ff_hot_low, ff_hot_low_wcs, ss_hot_bcs | 49.37, ss_hot |
| noise_nv | stretch | at most 40 nV/rtHz | 30.16 | 30.16 | 18.80 | 31.69 | 19.08 | 30.00 | 17.66 | yes | 31.69, ss_hot |

The margin rows of the dda configuration hold the same figures to their own limits.

| row | kind | limit | worst at the crossings | holds | worst at the CI corners |
|---|---|---|---|---|---|
| gain_db_margin | binding | at least 53 dB | 55.27, ss_hot_bcs | yes | 55.27, ss_hot |
| gbw_mhz_margin | stretch | at least 55 MHz | 54.79, ff_hot_low_wcs | no, at ff_hot_low_wcs | 51.64, ss_hot |
| pm_deg_margin | binding | at least 60 deg | 64.62, ss_cold_bcs | yes | 64.57, ff_cold |
| idd_ua_margin | stretch | at most 270 uA | 282.0, ff_hot_wcs | no, at ff_hot_low, ff_hot_low_wcs, ff_hot_wcs | 282.0, ff_hot |
| vos_sigma_mv_margin | binding | at most 2.7 mV | 1.801, ss_hot_bcs | yes | 1.801, ss_hot |
| cmrr_p_db_margin | binding | at least 58 dB | 61.57, ss_cold_bcs | yes | 61.57, ss_cold |
| cmrr_n_db_margin | binding | at least 58 dB | 59.61, ss_cold_bcs | yes | 59.61, ss_cold |
| cmrr_c_db_margin | binding | at least 58 dB | 59.50, ss_cold_high | yes | 59.56, ss_cold |
| cmrr_d_db_margin | stretch | at least 58 dB | 56.28, ss_hot_bcs | no, at ff_hot_low, ff_hot_low_wcs, ss_hot_bcs | 56.28, ss_hot |

No binding row is missed at any crossing. Every stretch row that misses at a crossing already stands open in `signoff/pending` for the same cause, and each is no worse than its pending figure except two. The systematic offset reaches 2.477 mV at ff_hot_low against the 2.40 mV at ss_hot of the row `stretch:dda:vos_sys_mv`, and the high swing falls to 0.7977 V at ff_hot_low against the 0.7986 V of `stretch:dda:swing_high_v`.

Only five rows found a worse figure at the crossings than at the CI corners. These are vos_sys_mv (2.477 mV against 2.399 mV), cmrr_c_db (59.50 dB at ss_cold_high against 59.56 dB, 1.50 dB above its margin row), swing_high_v (0.798 V against 0.799 V), inv_gain_err_pct (0.1199 % against 0.1192 %) and slew_rise_vus (45.3 V/us at ff_hot_low_wcs against 47.1 V/us).

## What moved

Each crossing is compared below with the CI corner of the same transistors and temperature, so that one crossing moves only the supply or only the passives, and ff_hot_low_wcs moves both.

| figure | crossing | figure there | CI corner | figure there | change |
|---|---|---|---|---|---|
| pm_deg | ss_cold_bcs | 64.62 deg | ss_cold | 75.88 deg | -11.26 deg |
| pm_deg | ss_hot_bcs | 65.98 deg | ss_hot | 74.95 deg | -8.97 deg |
| pm_deg | ff_cold_wcs | 76.24 deg | ff_cold | 64.57 deg | +11.67 deg |
| gbw_mhz | ff_hot_low_wcs | 54.79 MHz | ff_hot | 65.75 MHz | -10.96 MHz |
| gbw_mhz | ss_hot_bcs | 60.02 MHz | ss_hot | 51.64 MHz | +8.38 MHz |
| slew_rise_vus | ff_hot_low_wcs | 45.3 V/us | ff_hot | 58.4 V/us | -13.1 V/us |
| cmrr_c_db | ff_hot_low | 65.26 dB | ff_hot | 70.90 dB | -5.64 dB |
| cmrr_p_db | ff_hot_low | 61.65 dB | ff_hot | 64.84 dB | -3.18 dB |
| cmrr_d_db | ff_hot_low | 57.57 dB | ff_hot | 60.11 dB | -2.54 dB |
| psrr_db | ff_hot_low | 49.41 dB | ff_hot | 51.74 dB | -2.32 dB |
| gain_db | ff_hot_low | 55.50 dB | ff_hot | 57.77 dB | -2.27 dB |
| vos_sys_mv | ff_hot_low | 2.477 mV | ff_hot | 1.968 mV | +0.509 mV |
| cmir_high_v | ff_hot_low | 0.830 V | ff_hot | 1.092 V | -0.262 V |
| swing_high_v | ff_hot_low | 0.798 V | ff_hot | 0.999 V | -0.201 V |

### Passives alone

At ss_hot_bcs, ss_cold_bcs, ff_hot_wcs and ff_cold_wcs every figure that Cc and Rz do not set equals the CI corner's in its first four digits (rout_ohm moves most, by 0.004 Ohm). The kit scales the MIM capacitance per area by 1.1 at cap_wcs and by 0.9 at cap_bcs, and gives rppd 286 Ohm/sq at res_wcs and 234 Ohm/sq at res_bcs. Cc and Rz are therefore about 18 % lower at bcs than at wcs. The lower Cc raises the unity-gain frequency towards the output pole of the 0.5 pF load (88.2 MHz to 98.5 MHz at -40 C with ss transistors), and the phase margin falls by 9.0 deg to 11.3 deg, while wcs passives raise it as much at the fast corners. The least phase margin thus follows the bcs passives rather than the transistors, and ss_cold_bcs (64.62 deg) lies within 0.05 deg of ff_cold (64.57 deg). Both stay 4.6 deg above the margin row.

### Supply alone

ff_hot_low loses what the lower supply takes from the fast corner, and ss_cold_high gains what the higher supply gives the slow one. The operating point was read on the schematic by `build/venv/bin/python doc/reports/studies/crossings/op_point.py`, which runs the follower of `benches/offset.sp` on `cells/dda.spice` with lines that print the node voltages and each device's vds, vdss and gds (`op_point.sp` beside it), outside signoff. It printed the table below at commit 1c3acec and again at commit e3360a8. The same deck gives m12 38.5 mV over vdsat at ss_hot, as the record's `headroom_mv_below_rule_ngspice` does.

| quantity | ff_hot | ff_hot_low | ss_hot | ss_cold | ss_cold_high |
|---|---|---|---|---|---|
| VSD of M9 (V) | 0.662 | 0.543 | 0.543 | 0.541 | 0.661 |
| gds of M9 (uS) | 23.6 | 28.0 | 26.7 | 35.3 | 29.9 |
| m12 VDS over vdsat (mV) | 149.9 | 45.2 | 38.5 | 228.1 | 333.7 |
| gds of m12 (uS) | 133.9 | 163.3 | 162.7 | 131.5 | 118.7 |
| m5 VDS over vdsat (mV) | 272.8 | 161.9 | 87.0 | 70.3 | 180.3 |
| V(db) - V(da) (mV) | 19.7 | 22.7 | 22.1 | 10.7 | 7.1 |

At 1.08 V the output sits at VDD/2, so M9's source-drain voltage falls by 120 mV and its gds rises by 19 %. The cascode m12 keeps only 45.2 mV over vdsat and its gds rises by 22 %, so the output conductance of the second stage rises and the gain falls by 2.27 dB. The 45.2 mV lie below the 50 mV headroom rule, which is the miss of `stretch:dda:headroom_mv` (vcas set by the diode m16) at one more point. The first stage's output da sits 22.7 mV below the diode node db against 19.7 mV at ff_hot, and the systematic offset follows that imbalance (README, section Sizing), which is the miss of `stretch:dda:vos_sys_mv`. The tails keep 162 mV over vdsat against 273 mV at ff_hot, and the CMRR modes fall by 1.6 dB to 5.6 dB. The d mode keeps 2.57 dB over its row.
