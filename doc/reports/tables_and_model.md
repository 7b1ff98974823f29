# Tables and model

The gm/ID tables are read by straight lines in 1/L, VSB and VGS and by a monotone cubic (pchip) along VDS, and the nodal model stamps every device of the cell from them (README, section Tables and model). The lookup along VDS was chosen by the trials below. The one listed miss of the prediction check, the CMRR of the p mode at fs, lies in a deep null that the tables can't resolve, and the study of it is given here as well.

Both studies stamp ngspice's own gm, gmb, gds and capacitances of every device, read at the op bench's operating point, into the same nodal model that `ddasizer check` uses, so that an error of the network can be told from an error of the tables. Their script is `doc/reports/studies/stamped_cmrr.py`, and the report Studies gives every run below (A to G) with its command. Each was run on the tree of commit b446c51, whose sources, benches and records commit 02b45c5 keeps.

## Lookup along VDS

Past the knee gds falls steeply with VDS. With straight lines between the grid's drain voltages, the check on the record of commit f7cfdf1 predicted the c mode at ff_hot 3.92 dB low, where the cmrr bench of that time gave 83.00 dB. Stamped with ngspice's own device values, the nodal model gives 83.00 dB there as well (run F), so the network is complete. The tables' gds of the four inputs were each 0.7 % low, which cancels, but the difference of gds between m1 (VDS 0.508 V) and m2 (0.526 V) came out 4.5 % smaller than in ngspice, because near 0.5 V gds falls faster than the straight line from 0.5 V to 0.6 V says. An error of about 5 % in the difference of gds between two input devices 18 mV apart was enough to move a CMRR near a null by 4 dB.

The ways of interpolating along VDS below were compared on that record, with the op bench's operating points at all 7 corners. The figure is the largest CMRR error over the 28 comparisons (four modes at seven corners). Run F uses the op and cmrr benches of commit e5935c1, which that record was sized with, and run C the present ones.

| lookup along VDS | largest CMRR error, run F | run C | at |
|---|---|---|---|
| straight lines | 3.92 dB | 3.95 dB | the c mode at ff_hot |
| cubic through the four nearest drain voltages | 5.11 dB | 5.11 dB | the c mode at ss_hot, an overshoot near the knee |
| the same cubic in the logarithm | 2.97 dB | 2.97 dB | the c mode at ss_hot |
| monotone cubic (pchip) | 0.66 dB | 0.66 dB | the c mode at ss_hot |
| monotone cubics along VDS, VGS and VSB | 1.05 dB | 1.06 dB | the c mode at ff_hot |

The monotone cubic was taken in the tables and in the sizer's slices alike from commit bd17b2e, and the sizer wrote the record again with it (report DDA attempts, section The sizer's record). A trial with gds alone interpolated in its logarithm, and one with tables swept at the drawn finger widths, were made before the script was kept, and their figures are not quoted because they can't be run again.

## Prediction check

The run `make check` (`ddasizer check dda --listed tests/cases/check_misses.toml`) at commit 02b45c5 gave the errors below, each the largest over the corners.

| figure | tolerance | largest error | at |
|---|---|---|---|
| gain_vnp_db, gain_vpn_db | 3 dB | 0.04 dB, predicted low | ss_cold |
| gbw_vnp_mhz, gbw_vpn_mhz | 20 % | 5.3 %, predicted low | ff_cold |
| pm_vnp_deg, pm_vpn_deg | 8 deg | 3.91 deg, predicted low | ss_cold |
| idd_ua | 10 % | 0.3 %, predicted low | ff_hot |
| vos_sigma_mv | 25 % | 9.6 %, predicted low | ss_cold |
| cmrr_p_db | 3 dB | 26.48 dB, predicted low (listed miss), and 0.47 dB at tt otherwise | fs |
| cmrr_n_db | 3 dB | 0.55 dB, predicted low | ff_hot |
| cmrr_c_db | 3 dB | 0.52 dB, predicted high | ff_hot |
| cmrr_d_db | 3 dB | 0.60 dB, predicted low | ff_cold |

## The deep null of the p mode at fs

The one miss of that run is the p mode at fs. The cmrr bench gives 132.73 dB there and the model 106.25 dB, 26.48 dB off against the check's 3 dB and 78 dB above the row. The two parts of the common-mode gain cancel almost whole at that point, and the residue turns on differences far below what the tables hold.

Stamped with ngspice's own device values, the nodal model gives 132.71 dB (run A), so the network is complete and the error lies in the tables. They hold gm of the four inputs 0.88 % to 0.91 % low and gds 1.08 % to 1.13 % low at fs, and the difference of gds between m1 and m2 1.4 % small. Taking only the inputs' gm from ngspice gives 105.05 dB, so no single quantity carries the error. The lookups below were compared in run D.

| lookup | gm of the inputs at fs | p mode at fs |
|---|---|---|
| straight lines along VDS | | 108.45 dB |
| cubic through the four nearest drain voltages | | 106.11 dB |
| the same cubic in the logarithm | | 106.25 dB |
| monotone cubic along VDS (the tool) | 0.9 % low | 106.25 dB |
| monotone cubics along VDS, VGS and VSB | within 0.065 % | 113.33 dB, 19.4 dB short |
| ngspice's own device values | | 132.71 dB |

The 0.9 % comes from the straight lines along VSB, whose grid steps 0.2 V past the inputs' 0.334 V, but even gm within 0.065 % leaves the null 19 dB short. The cubic lookup along VSB and VGS was not taken, because it changes every record again and still misses. The comparison stays a listed miss of `tests/cases/check_misses.toml`, and its figure is the row `stretch:dda:prediction_cmrr_p_fs` of `signoff/pending`.

The null moved with the benches. With the op and cmrr benches of commit e5935c1, before the node sets and `reltol=1e-5` of commit bd7c403, the same record gave 124.22 dB in the cmrr bench, 124.21 dB with ngspice's values and 106.97 dB from the tables (run E), and the cubics along every axis 111.90 dB (run G).
