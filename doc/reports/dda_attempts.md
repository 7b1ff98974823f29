# DDA attempts

This report lists the changes of `designs/dda.json` that were tried to close the binding rows of the DDA, with the runs that measured them. The sections up to Sizing of commit 940c525 used the open-loop ac bench and extraction without wire resistance. The section The loop through vnp uses the mended ac bench and RC extraction.

## Starting point

The first layout (24/4 um tails, 16/0.5 um mirror, 80/0.5 um M9, 120/4 um sink, Cc 20 x 20 um, Rz 7.5 um) was measured by `signoff run signoff/dda.toml`. It met gain (55.2 dB at ss_hot), GBW (51.3 MHz at ss_hot), phase margin (58.6 deg at ff_cold) and current (243 uA at ff_hot). The phase margin held 3.6 deg over its row, less than the 5 deg that the margin rule asks for, and the c mode of CMRR missed at every corner (report CMRR without and with mismatch, section First sizing).

## Tried on the schematic

Each variant below was written as a copy of the record, turned into a netlist with `ddasizer netlist dda --record COPY --out NETLIST`, and run with `signoff sim CONFIG BENCH --schematic --samples 0`, where CONFIG is a copy of `signoff/dda.toml` whose schematic is that netlist. The c mode and the phase margin are the least values over tt, ss_hot, ss_cold, ff_hot and ff_cold unless a corner is named.

| change from the first sizing | c mode (dB) | GBW at ss_hot (MHz) | PM (deg) | result |
|---|---|---|---|---|
| none | 49.7 | 52.5 | 61.4 | the c mode misses |
| tails 48/4 um | 35.3 at ss_hot | 89.3 | 41.3 at ff_cold | the tails mirror the bias diode, so the tail current doubled |
| tails 40/8 um | 53.8 | 49.3 | 63.0 | longer tails help, GBW misses |
| tails 36/8 um | 59.2 | 44.9 | 65.0 | the c mode is met, GBW misses by 10 % |
| mirror 32/0.5 um | 47.8 at ss_hot | 52.8 | 59.0 at ff_cold | the mirror's current density falls below M9's |
| inputs 72/3 um | 51.3 at ss_hot | 57.6 | 35.6 at ff_cold | the larger input drains lower the mirror pole |
| bias diode, tails, M10 and M13 four times wider | 47.9 at ss_hot | 57.3 | 59.8 at ff_cold | the tail conductance rose from 10.0 to 13.6 uS at ss_hot |
| M9 60 um | 62.9 | 52.3 | 61.3 | systematic offset 3.0 mV |
| M9 72 um | 53.5 | 52.4 | 61.4 | systematic offset 0.9 mV |

The runs with M9 as the only change show that the c mode is set by the ratio of the current densities of the mirror and M9, which also sets the systematic offset. A coordinate search then varied the tail width (at 8 um), M10, M9, Cc, Rz and the mirror width, with the least margin over the rows as its score. It ended at 38/8 um tails in 8 fingers, M10 of 136 um to 144 um, M9 of 80 um to 84 um, Cc of 19 x 19 um, a 10 um Rz and a 15 um mirror. The same tails in 4 fingers carried more current (GBW 60.7 MHz at ss_hot), and their c mode fell to 50.7 dB under mismatch at ss_cold, so the tails keep 8 fingers.

## Sizing of commit 940c525

The record held the result of the search, with a 144 um M10 and an 84 um M9. The run `signoff run signoff/dda.toml` gave the figures below after extraction, with the mismatch rows over 100 samples (offset) and 30 samples (CMRR) at each corner.

| row | worst value | at | limit | margin |
|---|---|---|---|---|
| gain_db | 53.7 dB | ss_hot | at least 50 | 3.7 dB |
| gbw_mhz | 53.2 MHz | ss_hot | at least 50 | 6 % |
| pm_deg | 61.4 deg | ff_cold | at least 55 | 6.4 deg |
| idd_ua | 266 uA | ff_hot | at most 300 | 11 % |
| vos_sigma_mv | 1.57 mV | ff_hot | at most 3 | 5.6 dB |
| cmrr_p_db | 62.2 dB | ff_hot | at least 55 | 7.2 dB |
| cmrr_n_db | 60.6 dB | ss_cold | at least 55 | 5.6 dB |
| cmrr_c_db | 58.5 dB | ff_hot | at least 55 | 3.5 dB |
| cmrr_d_db | 58.4 dB | ss_hot | at least 55 | 3.4 dB |

The project's own rows at sf and fs, 1.08 V, -40 C and 125 C are met as well, but the c mode there has the least margin of all, 55.8 dB at fs, 125 C, 1.08 V. The stretch row vos_sys_mv misses (2.35 mV at ss_hot against 2 mV), because the cancellation of the c mode needs the first-stage nodes apart. The tails keep only 35 mV over vdsat at ss_cold, less than the 50 mV of finding R12, and they are not at the gm/ID of about 17 that the plan gives them.

## The loop through vnp

The ac bench of commit 940c525 drove vpp open loop, so its path skipped the mirror's diode node, while the followers of the op and offset benches close the loop through vnp, whose drain sits on that node. The mended bench reads the loop gain of the followers through vnp and through vpn with a Tian probe, and the DDA is extracted with wire resistance (`parasitics = "rc"`). Each variant below was a copy of the record with its own netlist and GDS, run with `signoff sim CONFIG ac` on the RC-extracted layout at all 7 corners and at sf and fs, 1.08 V, -40 C and 125 C, where CONFIG is a copy of `signoff/dda.toml` that points at that netlist and GDS. Gain and GBW are the least values (at ss_hot), the phase margin the least (at ff_cold unless named).

| change | gain (dB) | GBW (MHz) | PM (deg) | result |
|---|---|---|---|---|
| none (commit 940c525) | 53.0 | 53.0 | 44.3 | the phase margin misses (56.9 deg on the schematic) |
| M9 58.8/0.35 um, mirror 10.5/0.35 um | 51.0 | 54.0 | 53.1 | the shorter M9 and mirror raise both poles |
| M9 58.8/0.35 um, Cc 20 x 20 um | 51.4 | 49.3 | 57.1 | GBW misses |
| as above, tails 40/8 um, mirror 15.8/0.5 um (d3) | 51.4 | 52.0 | 55.1 | every ac row met, with 0.1 deg (69.3 deg on the schematic) |
| d3, spines 1 um apart in place of 0.3 um | 51.4 | 52.2 | 54.2 | the longer tracks cost more than the space saves |
| d3, mirror 12/0.5 um | 51.4 | 51.6 | 55.5 | |
| d3, mirror 12.6/0.4 um | 51.1 | 52.3 | 56.0 | |
| d3, mirror 11.2/0.35 um (e1) | 51.0 | 52.5 | 56.5 | the c mode keeps 0.3 dB and the d mode 0.1 dB over 30 samples |
| d3, mirror 8/0.25 um | 50.4 | 52.4 | 57.8 | gain keeps 0.4 dB |
| e1, Rz 9 um | 51.0 | 50.6 | 57.4 | |
| e1, Rz 11 um | 51.0 | 54.8 | 54.1 | the zero falls below the crossover |
| e1, Rz 12 um | 51.0 | 57.7 | 45.4 at ss_cold | |
| e1, M10 152 um | 50.5 | 52.5 | 57.3 | more second-stage current, less gain |
| e1, M10 160 um | 50.1 | 52.4 | 58.2 | |

Removing the extracted capacitors of one net at a time from the ff_cold netlist of d3, and running ngspice on it, ranked what the wiring costs: all of da 6.4 deg, all of db 4.5 deg, da to db 1.8 deg, da to vdd 1.6 deg, out to pb 1.4 deg, db to tn 1.2 deg. A 1 pF capacitor from pb to vdd gained 1.3 deg, and one from vcas to vss none. Most of the coupling was between the parallel Metal3 tracks of a row, which were stacked 0.3 um apart at the bottom of rows up to 6 um tall, and out ran beside pb in the bias row. The tracks are now spread over the height of each row, and the bias row puts vss between out and nc, ibias, vcas and pb.

| layout change, same sizing | gain (dB) | GBW (MHz) | PM (deg) |
|---|---|---|---|
| e1, tracks spread, bias row reordered | 51.0 | 52.4 | 62.9 (from 56.5) |
| d3, tracks spread, bias row reordered | 51.4 | 52.1 | 61.3 (from 55.1) |

With the phase margin in hand, Cc went down to 19.5 x 19.5 um (54.3 MHz, 58.6 deg on d3). The c mode of CMRR then set the mirror length and M9. With the mirror at 0.5 um it missed at fs, 125 C, 1.08 V (52.6 dB over 30 samples), and at 0.4 um by one sample (54.4 dB). With the mirror at 0.38 um the c mode without mismatch moved with the width of M9 as below (`signoff sim CONFIG cmrr --samples 0`, extracted).

| M9 width (um) | c at ss_cold (dB) | c at fs, 125 C, 1.08 V (dB) |
|---|---|---|
| 56 (mirror 0.375 um) | 60.6 | 53.1 |
| 58.8 (mirror 0.375 um) | 58.1 | 56.8 |
| 59.6 (mirror 0.38 um, w1) | 57.8 | 57.8 |

The sizing v1 (mirror 12/0.375 um, M9 59.6/0.35 um, Cc 19.5 x 19.5 um) met every binding and `_skew_low` row over its samples (`signoff sim CONFIG cmrr`, `offset` and `op`). The c mode kept 56.4 dB at ss_cold and 56.5 dB at fs, 125 C, 1.08 V, and the d mode 60.1 dB at ss_hot. Its 375 nm gates put the finger centres off the 5 nm grid, which the kit's DRC deck found, so the generator now refuses a gate length that is not a multiple of 10 nm, and w1 has a 12.16/0.38 um mirror (its c mode without mismatch is within 0.3 dB of v1's). The tails of v1 kept 32 mV over vdsat at ss_cold and 34 mV at ss_hot (headroom study bench), so a common mode 50 mV below VDD/2 put them in triode. The own rows at VDD/2 - 50 mV and + 50 mV gave 45.7 dB (c), 49.7 dB (n), 50.6 dB (p) and 54.4 dB (d) over 30 samples, at ss_cold and ss_hot.

The tails mirror the bias diode M11, so their vdsat is set by the current density of M11. Headroom was tried before the cancellation:

| change from w1 | c at ss_cold, VDD/2 - 50 mV (dB) | tail margin at ss_cold (mV) | result |
|---|---|---|---|
| inputs 48/1 um | 45.9 | 31.6 | VGS of the inputs does not fall at ss_cold, and gain misses (49.5 dB) |
| M11, M13, M10 and the tails twice as wide (y1) | 52.4 | 55.1 | the tails carry 10 % more current, PM 55.0 deg |
| y1, Cc 20.5 x 20.5 um (y2) | 52.4 | 55.1 | PM 60.2 deg, GBW 56.0 MHz |
| three times as wide, Cc 21 x 21 um | 53.0 | | the c mode at ss_cold falls to 55.5 dB at VDD/2 |

The M9 width then balanced the c mode of y2 again, with 57.4 dB and 56.1 dB at ss_cold and fs, 125 C, 1.08 V with M9 at 59.6 um, 56.6 dB and 58.3 dB at 60.8 um, and 56.9 dB and 57.3 dB at 60.24 um. Over its samples that sizing met every binding row, but the supply current reached 295 uA at ff_cold against 300 uA, so M10 went down to 272 um (281 uA). Less current in M9 moved the c mode again, and M9 followed it:

| M9 width with M10 at 272 um (um) | c at ss_cold (dB) | c at fs, 125 C, 1.08 V (dB) | over 30 samples |
|---|---|---|---|
| 60.24 | 54.6 | 72.8 | |
| 56.96 | 56.5 | 59.0 | |
| 56.32 | 56.9 | 57.6 | c at fs, 125 C, 1.08 V missed by one sample (54.8 dB) |
| 55.68 | 57.4 | 56.4 | |
| 56.64 | 56.7 (from the two around it) | 58.3 (from the two around it) | every row met, c 55.2 dB at ss_cold and 56.5 dB at fs, 125 C, 1.08 V |

Mismatch took about 1.1 dB off the c mode at ss_cold and about 2.8 dB at fs, 125 C, 1.08 V, so M9 was set to leave the second point 1.7 dB higher without mismatch.

## Sizing of commit f6ff7d8

The record then had 80/8 um tails, a 16/4 um bias diode M11, an 8/4 um M13, a 272/4 um sink, a 12.16/0.38 um mirror, a 56.64/0.35 um M9, Cc of 20.5 x 20.5 um and a 10 um Rz. The run `signoff run signoff/dda.toml` at commit f6ff7d8 gave the figures below after RC extraction, with the mismatch rows over 100 samples (offset) and 30 samples (CMRR) at each corner, and ended with SIGNOFF PASS.

| row | worst value | at | limit | margin |
|---|---|---|---|---|
| gain_db | 52.3 dB | ss_hot | at least 50 | 2.3 dB |
| gbw_mhz | 55.9 MHz | ss_hot | at least 50 | 12 % |
| pm_deg | 59.3 deg | ff_cold | at least 55 | 4.3 deg |
| idd_ua | 281 uA | ff_cold | at most 300 | 6 % |
| vos_sigma_mv | 2.02 mV | ff_hot | at most 3 | 3.4 dB |
| cmrr_p_db | 58.9 dB | ss_cold | at least 55 | 3.9 dB |
| cmrr_n_db | 57.9 dB | ss_cold | at least 55 | 2.9 dB |
| cmrr_c_db | 55.2 dB | ss_cold | at least 55 | 0.2 dB |
| cmrr_d_db | 57.5 dB | ss_hot | at least 55 | 2.5 dB |

The `_skew_low` rows are met as well, the least being the c mode with 56.5 dB at fs, 125 C, 1.08 V. The margin rule of the plan (architecture, section Verification) asks for 3 dB on dB rows, 5 deg on the phase margin and 10 % on MHz, uA and mV rows. It is not met by gain (2.3 dB), phase margin (4.3 deg), current (6 %) and the c, n and d modes of CMRR (0.2 dB, 2.9 dB and 2.5 dB). The margin rows themselves are not built yet. The own rows at VDD/2 +- 50 mV gave 54.7 dB (p), 53.5 dB (n) and 50.8 dB (c) at ss_cold, 50 mV below, and 55.2 dB (d, met). They stay stretch rows, as the locked pending list takes no new row. The stretch row vos_sys_mv misses with 2.48 mV at ss_hot.

## The sink within the kit's finger width

The record of commit f6ff7d8 drew M10 as 272/4 um in 20 fingers of 13.6 um. The kit's PCell parameters allow at most 10 um in one finger, and the record check now refuses the record (README). With the same width in 32 fingers of 8.5 um, M10 carried 17 % less current, and the run `signoff run signoff/dda.toml` on that record gave 50.8 dB in the c mode at ss_cold and 57.6 deg of phase margin at ff_cold, and failed. The kit's model splits the width over its ng fingers, and its current per um and the way that current follows the corners both change with the finger width, so the c-mode null of the record, which rests on the current density of M9 against the mirror's, moved.

The currents of M10 below are from the op deck of `ddasizer check` on the schematic.

| M10 | at ss_cold (uA) | at ff_cold (uA) | at fs, 125 C, 1.08 V (uA) |
|---|---|---|---|
| 272/4 um, 20 fingers of 13.6 um (commit f6ff7d8) | 186.5 | 194.6 | 193.0 |
| 272/4 um, 32 fingers of 8.5 um | 154.6 | | |
| 280/4 um, 28 fingers of 10 um | 169.8 | 177.5 | 183.9 |
| 350/5 um, 35 fingers of 10 um | 185.7 | 188.2 | 191.0 |

A fixed M9 balances the c mode at the two points where it is least, ss_cold and fs, 125 C, 1.08 V, only when the sink's current rises from the first to the second about as little as it did with the 13.6 um fingers. Each variant below was screened without mismatch on the schematic (`signoff sim CONFIG cmrr --schematic --samples 0` at the two points), with M9 swept in steps of 0.8 um or one grid step a finger. The record of commit f6ff7d8 gave 58.56 dB and 57.69 dB on this screen.

| variant | best M9 (um) | c at ss_cold (dB) | c at fs, 125 C, 1.08 V (dB) |
|---|---|---|---|
| M10 272/4 um in 32 fingers, M9 unchanged | 56.64 | 52.39 | 66.10 |
| M10 270 um to 324 um at 4 um, fingers of 9 um to 10 um | 53.6 (M10 280/4 um) | 56.73 | 57.22 |
| and tails 96/10 um in 12 fingers | 56.8 | 57.42 | 57.04 |
| and M11 and M13 in fingers of 4 um | 54.4 | 54.91 | 54.90 |
| and M9 in 8, 12 or 24 fingers | 54.0 (12 fingers) | 56.86 | 56.71 |
| M10 315/4.5 um in 35 fingers | 53.6 | 57.04 | 57.80 |
| M10 350/5 um in 35 fingers | 56.8 | 58.21 | 59.35 |
| M10 340/5 um in 34 fingers | 55.2 | 58.28 | 59.43 |

The candidates were then extracted with wire resistance and run over 30 mismatch samples at both points (`signoff sim CONFIG cmrr --corner ss_cold` and `--corner fs --at vdd=1.08 --at temp=125`), with the ac bench at every corner.

| M10 | M9 (um) | c at ss_cold (dB) | c at fs, 125 C, 1.08 V (dB) | PM at ff_cold (deg) | result |
|---|---|---|---|---|---|
| 304/4 um, 32 fingers | 56.64 | 54.97 | 54.28 | 58.7 | both miss |
| 312/4 um, 32 fingers | 56.64 | 55.36 | 50.96 | 59.0 | the second misses |
| 324/4 um, 36 fingers | 56.64 | 56.07 | 50.52 | 58.9 | the second misses |
| 350/5 um, 35 fingers | 56.64 | 55.61 | 55.95 | 58.6 | the d mode misses at the second point (54.2 dB) |
| 350/5 um, 35 fingers | 56.8 | 55.61 | 56.36 | 58.6 | met |
| 340/5 um, 34 fingers | 55.2 | 56.16 | 56.99 | 58.4 | met, taken |

M10 is 5 um long against 4 um for the bias diode M11 that it mirrors, so that its current follows the corners as the 13.6 um fingers made it do. The sink is drawn in rows of at most 11 fingers, four rows for its 34 fingers.


## Current sizing

The record of commit a063061 has the sizes of commit f6ff7d8 but for a 340/5 um sink in 34 fingers and a 55.2/0.35 um M9. The run `signoff run signoff/dda.toml` at that commit gave the figures below after RC extraction, with the mismatch rows over 100 samples (offset) and 30 samples (CMRR) at each corner, and ended with SIGNOFF PASS.

| row | worst value | at | limit | margin |
|---|---|---|---|---|
| gain_db | 52.4 dB | ss_hot | at least 50 | 2.4 dB |
| gbw_mhz | 55.9 MHz | ss_hot | at least 50 | 12 % |
| pm_deg | 58.4 deg | ff_cold | at least 55 | 3.4 deg |
| idd_ua | 272 uA | ff_cold | at most 300 | 9 % |
| vos_sigma_mv | 1.83 mV | ff_hot | at most 3 | 4.3 dB |
| cmrr_p_db | 59.0 dB | ss_cold | at least 55 | 4.0 dB |
| cmrr_n_db | 58.8 dB | ss_cold | at least 55 | 3.8 dB |
| cmrr_c_db | 56.2 dB | ss_cold | at least 55 | 1.2 dB |
| cmrr_d_db | 57.7 dB | ss_hot | at least 55 | 2.7 dB |

The `_skew_low` rows are met as well, the least being the c mode with 57.0 dB at fs, 125 C, 1.08 V. The margin rule of the plan is not met by gain (2.4 dB), phase margin (3.4 deg), current (9 %) and the c and d modes of CMRR (1.2 dB and 2.7 dB). The own rows at VDD/2 +- 50 mV gave 54.2 dB (p), 53.8 dB (n) and 51.3 dB (c) at ss_cold, 50 mV below, and 55.5 dB (d, met). The stretch row vos_sys_mv misses with 2.55 mV at ss_hot, and the area grew from 12201 um2 to 13302 um2 with the longer sink.

## The sizer's record

From commit f7cfdf1 `designs/dda.json` is written by `ddasizer size dda` from the specification, and the record tuned on the benches that this report follows is retired. The README, section Sizing, describes the sizer, and the report Sizing gives its runs.

The sizer's first record (commit f7cfdf1, tables read by straight lines along VDS) passed `signoff run signoff/dda.toml` with 23 spec items, when the rows at VDD/2 +- 50 mV and the p-mode margin row were still stretch rows. Its worst figures were GBW 51.9 MHz, 287 uA, CMRR p 57.0 dB and d 55.8 dB at ss_cold, and d 53.9 dB at VDD/2 - 50 mV.

From commit bd17b2e the tables are read along VDS by a monotone cubic (report Tables and model), and the sizer wrote a new record from the same specification. The README, section Results, gives its sign-off figures. Its main devices differ from those of the record tuned on the benches as below.

| device | tuned on the benches (commit a063061) | written by the sizer (commit bd17b2e) |
|---|---|---|
| inputs m1 to m4 | 48/2 um | 42.92/1.5 um |
| tails m5, m6 | 80/8 um | 98/6 um |
| bias diode m11 | 16/4 um | 28.59/6 um |
| mirror m7, m8 | 12.16/0.38 um | 33.56/0.35 um |
| m9 | 55.2/0.35 um | 126.49/0.35 um |
| sink m10 | 340/5 um in 34 fingers | 362.4/4 um in 73 fingers of about 5 um |
| cc | 20.5 um a side | 21.02 um a side |
| rz | 1/10 um | 1/4.77 um |

In the sized record every finger is 4.2 um to 5.4 um wide, near the tables' 5 um, except those of m14 and m15 (3.575 um) and of the diode m16 (0.44 um).

## Floorplan

The area row asks for at most 5000 um2. The record of commit bd17b2e was drawn in one column, the spines at its right, and the bias row (m12, m13 with m11 and m16 side by side, 74 um) set the width of the whole cell, so it measured 19893 um2. Three floorplans of the same record were drawn and signed off. Each row below is a run of `signoff run signoff/dda.toml` at the commit named, on the same record, and each ended with SIGNOFF PASS (28 of 28 spec items, drc, lvs, pex and the three faults). The area is signoff's, the bounding box of the cell.

| layout | commit | area (um2) | PM at ff_cold (deg) | GBW at ss_hot (MHz) | CMRR d at ss_hot (dB) | CMRR d at VDD/2 - 50 mV (dB) |
|---|---|---|---|---|---|---|
| one column | bd17b2e | 19893 | 62.7 | 52.0 | 56.9 | 55.9 |
| 1: one column, rows balanced | 3a9620f | 15026 | 63.3 | 51.7 | 57.8 | 56.8 |
| 2: two columns | 360947f | 11752 | 64.5 | 51.7 | 57.1 | 56.1 |
| 3: two columns, Cc over the sink | 14283eb | 10550 | 64.6 | 51.6 | 56.3 | 55.3 |

1. The tails went to five rows of two units of each device (m5 m6 m6 m5, then m6 m5 m5 m6), the bias row was split into m13 with m11 and a row of m12 with m16, and the sink rows were made as wide as the widest of those rows (six rows instead of seven). The cell stayed one column, 76.6 um by 195.1 um, because the quad (21 um), the mirror and output (27 um) and the compensation (30.5 um) still stood alone in rows as wide as the tails.
2. Two columns, the current sources on the left with their spines between the columns, the quad, mirror, output and compensation on the right with their spines at the edge, and the nets of both columns (tp, tn, vss, vdd, out) crossing on Metal3 in a channel above the tails and the quad. The sink rows that fit beside the quad stand above the tails, and the cascode row and the bias PMOS go to the shorter upper part. 113.8 um by 103.3 um.
3. As 2, with Cc drawn over the upper sink rows instead of beside the zero resistor. Its bottom plate reaches the left out spine on a Metal5 tab and its top plate the landing beside rz on a TopMetal1 strap. 110.4 um by 95.6 um.

The committed layout is attempt 3. It keeps every binding row, and the phase margin gained 1.9 deg over the one-column cell. The d mode of CMRR at VDD/2 - 50 mV kept 0.3 dB over its row against 1.1 dB in attempt 2, so attempt 2 is the choice if that row is to keep more room.

The row can't be met by a floorplan of this record. The blocks themselves (the rows with their taps, bars and tracks, the quad in its ring, the mirror and output in their well) cover 6612 um2 in attempt 3 before any gap, channel or spine, and their gates alone 3244 um2. Of these the sink, 362.4/4 um, has 1450 um2 and the tails, 98/6 um each, 1176 um2. The sizer holds no bound on area, and it fixes the sink's length at 4 um. Meeting 5000 um2 needs an area row in the sizer, which would trade the sink's and the tails' lengths against gain and the CMRR rows, so `stretch:dda:area_um2` stays in `signoff/pending` with 10550 um2.

## Systematic offset

The stretch row vos_sys_mv asks for at most 2 mV. The committed record runs M9 at 1.26 times the current density of the mirror, which cancels most of the systematic common-mode gain of the c mode and leaves the first-stage output below the diode node, so its offset is 2.51 mV at ss_hot on the schematic and 2.40 mV after extraction. M9's width sets that ratio alone, so three records with a wider M9 (26 fingers each) were written beside the committed one and run on the schematic at the 7 corners with `signoff sim CONFIG offset --schematic --samples 0` and `signoff sim CONFIG cmrr --schematic` (30 samples), each CONFIG a copy of `signoff/dda.toml` whose schematic is that record's netlist, at commit 13409ef.

| M9 (um) | density over the mirror's | vos_sys at ss_hot (mV) | c mode without mismatch, ss_cold (dB) | n, c, d over 30 samples (dB) | result |
|---|---|---|---|---|---|
| 126.49 (committed) | 1.26 | 2.51 | 61.2 | 58.6, 59.3, 55.4 | the offset row misses |
| 159.38 | 1.00 | 0.45 | 54.5 | not run | the c mode misses its binding row of 55 dB without mismatch |
| 141.05 | 1.13 | 1.52 | 57.3 | 57.4, 56.0, 56.7 | the n and c margin rows (58 dB) miss |
| 135.07 | 1.18 | 1.91 | 59.2 | 57.8, 57.2, 56.1 | the n and c margin rows miss |

Gain, GBW and phase margin hardly moved (55.6 dB to 56.1 dB at ss_hot, 51.1 MHz to 51.5 MHz, 67.4 deg to 67.5 deg at ff_cold). The offset row and the margin rows of the n and c modes can't both be met by M9's density, because each 0.1 of the ratio that takes about 0.8 mV off the offset costs about 2 dB of the c mode at ss_cold. The record stays as it is, and `stretch:dda:vos_sys_mv` stays in `signoff/pending` with 2.40 mV. The offset would need the first-stage gain raised instead (a longer mirror costs phase margin), or a first stage whose common-mode cancellation does not pass through the offset.
