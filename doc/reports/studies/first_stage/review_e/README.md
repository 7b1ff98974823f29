# Review of candidate E

These scripts and netlists reproduce the figures of the review of candidate E (design review, section Review of candidate E, G1 to G7). The mismatch runs use `review/mc.py`, which now takes a range of seeds (`101-200`), a corner written out as `name:process:vdd:temp:res:cap`, and `seeds` as its last word to print the offset of every sample. The other benches run through `review/review.py`. Every script finds the repository from its own path and runs from the repository's root, and the ngspice runs go to `build/study/review19e/` (those of `mc.py` to `build/study/review19/mc/`). The netlists are E with one change each, named in their first line.

| file | what it runs |
|---|---|
| `loop_gain.py` | the product of loop gain and frequency from the ac bench's `loop_vnp.txt`, at 0.1 MHz to 20 MHz, against the unity-gain crossing |
| `settle.py`, `settle.sp` | both unity-gain followers after a step about VDD/2, the time to 1 % and 0.1 % and the overshoot of each edge |
| `tails.py` | the inverter swept with the source nodes, the mid-stack node and the tails' currents printed |
| `limits.py` | the study's limits sweep (inverter a, the input devices' VDS and vdsat at each input) on any netlist |
| `hand_tail.py` | the current of a 10 um NMOS at low VDS against its value at 0.2 V, ss_cold, from the gm/ID tables |
| `e_cs30f.spice`, `e_cs100f.spice`, `e_cs300f.spice` | E with 30 fF, 100 fF or 300 fF from each of s1 to s4 to ground |
| `e_r45.spice`, `e_r55.spice`, `e_r66.spice` | E with rp and rn of 45 um, 55 um or 66 um |
| `e_rmm0.spice`, `e_rcmm0.spice`, `e_rpnmm0.spice` | E with rppd mismatch off (`mm_ok=0`) on rp, rn and rc, on rc alone, or on rp and rn alone (the last added for the study's third iteration) |

## Findings and their runs

Each command below was run again from the repository's root on the tree of commit 8f1afd3 and printed the figure beside it. `PY` stands for `taskset -c 2-5 build/venv/bin/python`, `S` for `doc/reports/studies/first_stage`, `R` for `S/review_e` and `E` for `S/candidate_e.spice`. The kit's MOS mismatch is drawn in every mismatch run, and rppd mismatch where `rppd=mismatch` is given.

| finding | command | figure |
|---|---|---|
| G1, headroom at the passive crossings | `PY S/review/review.py --candidates e=E --corners ss_cold_bcs:ss:1.08:-40:bcs:bcs,ss_high_cold_bcs:ss:1.32:-40:bcs:bcs,sf_low_cold_bcs:sf:1.08:-40:bcs:bcs,ss_hot_bcs:ss:1.08:125:bcs:bcs,ss_cold_typ:ss:1.08:-40:typ:typ --benches op --runs build/study/review19e/crossings --workers 4` | m24 21 mV, m23 24, m40 27 (ss, 1.08 V, -40 C, bcs); m23 36 (ss, 1.32 V, -40 C, bcs); m23, m24 39 (sf, 1.08 V, -40 C, bcs); m24 40 (ss, 1.08 V, 125 C, bcs); m24 37 (ss_cold, typical passives) |
| G2, offset with rppd mismatch at ss_cold | `PY S/review/mc.py offset ss_cold 101-200 rppd=mismatch E` | 2.86 mV over seeds 101 to 200 (2.61 mV over 1 to 100, design note) |
| G2, rppd mismatch off on rp, rn and rc | `PY S/review/mc.py offset ss_cold 100 rppd=mismatch R/e_rmm0.spice` | 2.30 mV, the MOS-only figure of the design note |
| G3, capacitance on s1 to s4 | `PY S/review/review.py --candidates e_cs30f=R/e_cs30f.spice,e_cs100f=R/e_cs100f.spice,e_cs300f=R/e_cs300f.spice --corners ff_hot,ff_cold,ss_hot,tt --benches ac --runs build/study/review19e/cs --workers 4` | 30 fF: GBW 103.5 MHz at ff_cold, PM 67.5 deg at ff_hot; 100 fF: GBW 150.0 MHz at ff_cold, PM 64.3 deg (ff_cold), 63.3 deg (ff_hot); 300 fF: PM 14.0 deg (ff_cold), 24.7 deg (ff_hot), 40.6 deg (ss_hot) |
| G4, loop gain below the crossing | `PY R/loop_gain.py build/study/review19e/all e tt,ss_hot,ff_hot,ss_cold`, on the ac runs of the review's first run (below) | tt 54.0 MHz at 0.1 MHz, 48.4 at 2 MHz, 43.8 at 3 MHz, 35.7 at 5 MHz, crossing 74.2 MHz; ss_hot 40.8, 30.0 at 3 MHz, 25.4 at 5 MHz, crossing 55.1 MHz |
| G5, settling | `PY R/settle.py E tt 0.01,0.4` | 10 mV: 1 % in 94.7 ns, 0.1 % in 195.9 ns, 3.0 % overshoot; 0.4 V: 14.3 % overshoot rising, 0.1 % in 201.3 ns |
| G5, the same at ss_cold | `PY R/settle.py E ss_cold 0.01,0.4` (review's run, not run again) | 0.4 V: 61.2 % overshoot rising, 57.5 % falling, 0.1 % in 606.3 ns |
| G6, the tails at the range's end | `PY R/tails.py E ss_cold` | at 120 mV of input s3 sits at 112.4 mV, the upper tail device m6b has 84.7 mV of VDS against a vdsat of 103.8 mV and carries 10.33 uA against 10.96 uA at -120 mV |
| G6, tail current at low VDS | `PY R/hand_tail.py` | 0.948 of the current at 0.2 V is left at 110 mV for E's density (gm/ID 28.3), 0.940 at an eighth of it (gm/ID 38.1) |
| G6, the range with shorter R | `PY S/review/review.py --candidates e_r55=R/e_r55.spice --corners ss_cold,sf_low_cold,tt,ff_hot --benches op,ac,inverter --runs build/study/review19e/r --workers 4` | 204 mV at ss_cold, 188 mV at sf_low_cold, 198 mV at tt, PM 51.8 deg at ff_hot |
| G6, the inverter's sweep | `PY R/limits.py e E ss_cold` | dyn_range_mv 124 mV on both sides |
| G7, m38 against m40 | hand calculation in the review: gm/ID about 25, 24 x 20 um, 0.63 % for the pair, times 1.8 uA and 14.7 kOhm | about 0.17 mV |

The review's first run, whose ac folders `loop_gain.py` reads, is `PY S/review/review.py --candidates e=E --corners ALL --benches op,ac,inverter,shifter,offset,cmrr,psrr --operating --runs build/study/review19e/all --workers 4`, with `ALL` the 7 corners and the 4 skewed points. It was not run again from here. Every run above took under 6 s on four cores, and `settle.py` 14 s for two steps at one point. Not run again from here: the settling at ss_hot and ff_hot, `e_r45`, `e_r66` and `e_rcmm0`, the CMRR runs with rppd mismatch, the offset at the other six corners with rppd mismatch, and the runs at 9 uA and 11 uA.
