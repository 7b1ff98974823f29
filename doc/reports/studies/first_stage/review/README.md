# Review of the first-stage design note

These scripts and netlists reproduce the figures of the review of candidate C (the design note DDA first stage for the paper's uses, at commit 1c3acec). The second iteration of the study uses `review.py`, `mc.py` and `poles.py` for candidate E, and added the inverter bench and the rppd switch to `mc.py` and the probe netlist to `poles.py`. Every script finds the repository from its own path and runs from the repository's root. The ngspice runs go to `build/study/review19/`. The netlists are C and A with one change each, named in their first line.

| file | what it runs |
|---|---|
| `review.py` | the study's benches (`run.py` one folder up) at any corner or skewed point, at any ibias, with the follower's offset bench added |
| `mc.py` | mismatch samples of the offset, cmrr or inverter bench, ten to an ngspice process, four at a time, seeds 1 to N or FIRST-LAST, on C or a netlist given last; `rppd=mismatch` among its parameters draws rppd mismatch as well, a corner may be written out as `name:process:vdd:temp:res:cap`, and `seeds` as the last word prints the offset of every sample |
| `subset.py` | the offset sigma over seeds 1 to 30 and 1 to 100, read back from the logs of `mc.py` |
| `inject.py`, `c_inject.spice` | the follower's offset with 0.1 uA injected at a fold node, the mirror output or a tail, against none |
| `budget.py` | the offset budget of each current-source pair from the referrals of `inject.py` and the op currents |
| `poles.py`, `poles.sp`, `c_probe.spice` | the fold pole (fa into m19) and the mirror pole (db into m22), of C or of a probe netlist given last |
| `hand1.py`, `hand2.py`, `hand3.py` | hand figures from the gm/ID tables for F8, F1 and F5 |

## Findings and their runs

Each command below was run from the repository's root on the tree of commit 1c3acec, one corner each, and printed the figure beside it. `PY` stands for `taskset -c 2-5 build/venv/bin/python` and `R` for `doc/reports/studies/first_stage/review`. The kit's MOS mismatch is drawn, and no rppd mismatch (the header of `ddasizer.sim` loads `res_wcs` and the like without `_mismatch`).

| finding | command | figure |
|---|---|---|
| F1, CMRR with mismatch | `PY R/mc.py cmrr ss_cold 30` | least of 30 samples at ss_cold: c 40.3, p 46.4, n 45.3, d 58.0 dB |
| F1, the mirror error behind it | `PY R/hand2.py` | 0.39 % of mirror error for 58 dB at ss_cold, 3.01 % behind 40.3 dB, 0.27 % behind the 61.2 dB without mismatch |
| F2, referral of each source | `PY R/inject.py tt` | fold nodes 14.02 kOhm, mirror output 14.64 kOhm, tails 10.81 kOhm |
| F2, budget per source | `PY R/budget.py` | I / Gm at tt: PMOS sources 0.526 V, mirror bottoms 0.180 V, tails 0.136 V; sigma(dI/I) at most 0.20 % on the PMOS sources at ss_hot |
| F2, mirror bottoms alone | `PY R/mc.py offset ss_cold 100 - R/c_bottoms.spice` | 4.09 mV at ss_cold |
| F3, larger load devices over 100 samples | `PY R/mc.py offset ss_cold 100 - doc/reports/studies/first_stage/candidate_c_matched.spice` | 3.31 mV at ss_cold |
| F3, 30 against 100 samples | `PY R/subset.py build/study/review19/mc/candidate_c_matched/offset/nominal ss_cold` | 2.76 mV over seeds 1 to 30, 3.31 mV over 1 to 100 |
| F4, phase margin at ff_hot | `PY R/review.py --corners ff_hot --benches op,ac,offset,shifter --workers 4` | 57.2 deg on both loops, GBW 71.5 MHz |
| F4, fold and mirror poles | `PY R/poles.py ff_hot` | fold pole 226 MHz, mirror pole 477 MHz |
| F5, m21 in triode | the same `review.py` run at ff_hot | m21 -66 mV |
| F5, the stack inside VGS23 | `PY R/hand3.py` | a bottom VGS of 0.57 V (gm/ID 5.0) at ss_hot and 0.78 V (gm/ID 2.1) at ff_hot would hold the rule |
| F5, F6, rc and M9 | `PY R/review.py --candidates c_m9_16=R/c_m9_16.25.spice,c_rc25=R/c_rc25.spice --corners ss_hot` | M9 16.25 um: m22 -76 mV; rc 25 um: m23 22 mV, m21 46 mV |
| F6, headroom at ff_hot | the same `review.py` run at ff_hot | m17 15, m18 20, m23 42 mV |
| F7, shift error and systematic offset | the same `review.py` run at ff_hot | shift_err_mv 4.14 mV, vos +4.16 mV |
| F8, the arithmetic at ss_cold | `PY R/hand1.py` | at 0.34 V of gate m3's source sits at 57.8 mV with 3.64 uA and 27.2 mV with 11.70 uA |
| F8, tails of their own with shorter R | `PY R/review.py --candidates ct_r65=R/ct_r65.spice --corners ss_cold --benches inverter` | dyn_range_mv 220 mV at ss_cold |
| F9, supply at 11 uA | `PY R/review.py --corners ff_hot --ibias 1.1e-05` | 317.5 uA at ff_hot |
| F10, A with ideal tails | `PY R/review.py --candidates a_ideal=R/a_ideal_tails.spice --corners tt --benches inverter` | 126 mV at tt |

Every mismatch run above took under 11 s in all on four cores, and every other run under 2 s. The 11 points of the review, the ibias runs at 9 uA, the other netlists (`c_r*`, `ct_r*`, `c_rc20`, `c_m9_32.5`, `c_m9_130`, `c_sources`) and the timing of F10 were not run again from here.
