# Studies

## CMRR with ngspice's own device values

`stamped_cmrr.py` stamps the small-signal values that ngspice computes for every transistor into the nodal common-mode model of `ddasizer check` (`common_mode` in `src/ddasizer/model/loop.py`). Beside that figure it prints the check's own prediction from the tables and the cmrr bench's figure, so an error of the check can be split between the network and the tables.

At each corner or skewed point the script builds the op deck with the check's own `deck()`, so the node voltages, device currents, headroom and passives are printed as the check prints them. Lines added at the end of the control block print gm, gmb, gds, cgg, cgs, cgd, cdd, cdg, cgdol and cjd of every transistor through the check's `probe()` names, as magnitudes and to 15 digits. The p mode at fs sits in a null that turns on digits past ngspice's default of seven, so the default precision is not enough there. The cmrr bench then runs without mismatch, as in the check. The netlist is rendered from the record that is given, which for the committed record equals `cells/dda.spice` but for its first line. Each ngspice run uses one thread and its own folder under `build/study/RECORD/CORNER/`.

PSP's cgd and cdd are intrinsic only, and the tables add the gate-drain overlap to cgd and the overlap and the drain junction to cdd. The values from ngspice are stamped on the same terms.

| stamped | from ngspice |
|---|---|
| gm, gmb, gds | gm, gmb, gds |
| cgg, cgs, cdg | cgg, cgs, cdg |
| cgd | cgd + cgdol |
| cdd | cdd + cjd + cgdol |

The stamp in `mos()` then takes the source overlap as equal to cgd, as it does for the tables. The source junction is stamped in neither case. At the bench's 10 Hz a capacitance of 1 pF has an admittance of 63 pS against gds of about 10 uS on the inputs, so the capacitances hardly move any CMRR figure. At fs (run A below) the tables' cgd and cdd are 22 % to 56 % above ngspice's on every device of 3 to 73 fingers, within 0.2 % on the one-finger m14 and m15, and 9 % to 11 % below on m16, one finger 0.44 um wide.

The tables' prediction uses `check.small_signal` with the check's tables, so it is the figure that `ddasizer check` prints. A further column replaces the gm of the four inputs by ngspice's and keeps the tables' other values. The script also prints every device's table values against ngspice's in per cent, and the difference of gds between the two devices of each pair (m1 and m2, m4 and m3).

| option | meaning |
|---|---|
| `--record` | sizing record (default `designs/dda.json`), an older one written out with `git show COMMIT:designs/dda.json` |
| `--corners` | comma-separated corners or skewed points (default the seven corners of the specification) |
| `--tables` | folder of the gm/ID tables (default `build/gmid`) |
| `--benches` | folder holding `op.sp` and `cmrr.sp` (default `benches`) |
| `--runs` | folder of the runs (default `build/study`), one folder below it for each record |
| `--lookups` | predicts again with each lookup below and prints the largest CMRR error of each |

| lookup | along VDS | along 1/L, VSB and VGS |
|---|---|---|
| linear | straight line between the two grid drain voltages around VDS | linear |
| cubic | cubic through the four grid drain voltages nearest VDS | linear |
| log-cubic | the same cubic through the logarithm of each quantity | linear |
| pchip | the tables' own monotone cubic | linear |
| pchip-all | monotone cubic | linear in 1/L, monotone cubics along VGS and then VSB |

Every lookup serves every quantity, the drain current included, so the gate voltage that the check finds from the simulated current moves with it.

## Results

Every run below was made from `/work/main` on the tree of commit b446c51 with the tables of that code under `build/gmid`, also for the earlier record, on two cores (`taskset -c 0,1`). The earlier record is that of commit f7cfdf1, written out with `git show f7cfdf1:designs/dda.json > /tmp/study/dda_f7cfdf1.json`. `PYTHON` stands for `build/venv/bin/python doc/reports/studies/stamped_cmrr.py`, and each time is the wall time of the whole command.

| run | command | time |
|---|---|---|
| A | `PYTHON --corners fs` | 1.2 s |
| B | `PYTHON --record /tmp/study/dda_f7cfdf1.json --corners ff_hot` | 1.2 s |
| C | `PYTHON --record /tmp/study/dda_f7cfdf1.json --lookups` | 17.0 s |
| D | `PYTHON --corners fs --lookups` | 2.5 s |

| record | figure | ngspice's values | tables | cmrr bench | run |
|---|---|---|---|---|---|
| designs/dda.json | cmrr_p_db at fs | 132.71 dB | 106.25 dB | 132.73 dB | A |
| f7cfdf1 | cmrr_c_db at ff_hot | 83.10 dB | 82.48 dB | 83.10 dB | B |

With ngspice's own values the nodal model gives the bench's figure within 0.02 dB at the null of the p mode, and the same figure to both printed decimals at each of the 28 comparisons of the earlier record (run C). The network therefore holds the whole common-mode path at 10 Hz, and the errors of the check come from the tables. At fs on the committed record the tables hold gm of the four inputs 0.88 % to 0.91 % low and gds 1.08 % to 1.13 % low. The difference of gds between m1 and m2 comes out 1.4 % small. Taking the inputs' gm from ngspice and the rest from the tables gives 105.05 dB (run A), 1.20 dB further from the bench than the tables alone.

Largest CMRR error over the 28 comparisons (4 modes at 7 corners) of the earlier record, run C:

| lookup | largest error | at |
|---|---|---|
| linear | 3.95 dB | c mode, ff_hot |
| cubic | 5.11 dB | c mode, ss_hot |
| log-cubic | 2.97 dB | c mode, ss_hot |
| pchip | 0.66 dB | c mode, ss_hot |
| pchip-all | 1.06 dB | c mode, ff_hot |

At fs on the committed record (run D) the p mode is predicted at 108.45 dB with straight lines, 106.11 dB with the cubic, 106.25 dB with the cubic in the logarithm and with the monotone cubic, and 113.33 dB with monotone cubics along every axis but 1/L. The last holds the inputs' gm within 0.065 % of ngspice's.

### Benches before commit bd7c403

Commit bd7c403 set the benches' node sets and `reltol=1e-5`, and the p mode at fs moves with them. The same runs with the op and cmrr benches of commit e5935c1, the parent of bd7c403, written out with `mkdir -p /tmp/study/benches_e5935c1 && for f in op.sp cmrr.sp; do git show e5935c1:benches/$f > /tmp/study/benches_e5935c1/$f; done`, gave the figures below. `OLD` stands for `--benches /tmp/study/benches_e5935c1 --runs build/study/benches_e5935c1`.

| run | command | time |
|---|---|---|
| E | `PYTHON --corners fs OLD` | 1.6 s |
| F | `PYTHON --record /tmp/study/dda_f7cfdf1.json --lookups OLD` | 13.9 s |
| G | `PYTHON --corners fs --lookups OLD` | 3.1 s |

| record | figure | ngspice's values | tables | tables, inputs' gm from ngspice | cmrr bench | run |
|---|---|---|---|---|---|---|
| designs/dda.json | cmrr_p_db at fs | 124.21 dB | 106.97 dB | 104.45 dB | 124.22 dB | E |
| f7cfdf1 | cmrr_c_db at ff_hot | 83.00 dB | 82.38 dB | 81.11 dB | 83.00 dB | F |

Run F gave the largest errors over the 28 comparisons as 3.92 dB (linear, c mode at ff_hot), 5.11 dB (cubic), 2.97 dB (log-cubic), 0.66 dB (pchip) and 1.05 dB (pchip-all). Run G predicted the p mode at fs at 111.90 dB with pchip-all, 12.32 dB short of the bench, with the inputs' gm within 0.065 %.

### Against the figures quoted before

Before this script was kept, the README quoted figures of a study whose script was not committed. The table compares them with the runs above.

| quoted | here | run |
|---|---|---|
| p mode at fs, 124.2 dB simulated, 107.0 dB predicted | 132.73 dB and 106.25 dB with the present benches, 124.22 dB and 106.97 dB with those of e5935c1 | A, E |
| 124.2 dB with ngspice's values | 132.71 dB, and 124.21 dB with the benches of e5935c1 | A, E |
| c mode at ff_hot of f7cfdf1, 83.00 dB with ngspice's values, 83.0 dB simulated | 83.10 dB with the bench at 83.10 dB, and 83.00 dB with the bench at 83.00 dB with the benches of e5935c1 | B, F |
| straight lines 3.91 dB | 3.95 dB, and 3.92 dB with the benches of e5935c1 | C, F |
| four-point cubic 5.11 dB, in the logarithm 2.97 dB, pchip 0.66 dB | the same | C, F |
| inputs' gm 0.9 % low at fs | 0.88 % to 0.91 % | A |
| correcting that gm moves the prediction by 5.5 dB | ngspice's gm on the four inputs moves it by -1.20 dB, and by -2.52 dB with the benches of e5935c1 | A, E |
| monotone cubics along VSB and VGS, gm within 0.06 %, 111.9 dB | 0.065 % and 111.90 dB with the benches of e5935c1, 113.33 dB with the present benches | G, D |
| tables at the drawn finger widths, 103.2 dB | not run, as the tables are swept at 5 um only | |
| gds alone in its logarithm, 2.56 dB at ff_hot | not run | |
