# CI time

The DDA is the only design so far, and its share of `make test` is held against 30 min on two cores, which would leave the integrator and the BOR room within CI's 60 min. The run `git clone . /tmp/x && cd /tmp/x && HOME=EMPTY taskset -c 0,1 bash .ci/run` at commit f9e7f24, on two cores of this machine with nothing else on them, took 43 min 7 s and ended green. The same run at commit 943794c, with ten mismatch samples to an ngspice process in the sizer and the check (section Mismatch samples in one process) and the own rows at ibias 9 uA and 11 uA added to sign-off, took 32 min 18 s and ended green, while studies ran on the other six cores. The README, section Use, gives the time of each stage of that run. Its stages took 20 s (install), 119 s (tables), 89 s (unit), 13 s (check), 90 s (size), 128 s (cases), 5 s (layouts, centroid and rules) and 1471 s (sign-off, of which spec 1421 s and faults 50 s), against 19 s, 136 s, 114 s, 35 s, 278 s, 344 s, 5 s and 1654 s at commit f9e7f24. The DDA's share is the whole run.

## Where sign-off's time goes

Sign-off took 1654 s of the run at commit f9e7f24, of which the spec stage took 1531 s and the faults 123 s. It runs each of its 1857 mismatch samples (1977 since the rows at ibias 9 uA and 11 uA) in an ngspice process of its own. On the extracted cell (262 transistors, 1864 resistors) a process spends about 0.6 s reading and expanding the netlist before its first analysis, which makes about 1100 s of the 3060 s of processor time of the spec stage.

The benches' node sets and the cmrr bench's three analyses (commit bd7c403) cut the spec stage from 2987 s at commit 2365595 to the 1531 s above.

## Node sets and tolerance

Every bench but tran and range starts the operating point with a `.nodeset` of each follower's output at the level that the follower holds it, and every bench but tran solves it to `reltol=1e-5`. From zero volts ngspice's first Newton iteration failed on nearly every run after extraction and fell back to gmin stepping, about 295 iterations of 2.5 ms each. From the node set it converges directly on most runs, and an offset run after extraction fell from 1.6 s to 1.0 s.

The two starts need not end on the same solution. On one run they ended 9.8 uV apart on the first-stage output, within the tolerance of the Newton iteration. Twelve cmrr runs of signoff's folders at commit 2365595 were each run from both starts.

| reltol | difference of a CMRR figure between the two starts |
|---|---|
| 1e-3 (ngspice's default) | up to 0.7 % (0.5 dB on the c mode at ss_hot, VDD/2 + 50 mV), and 2.2 % on a p mode near a null |
| 1e-5 | within 0.005 % on ten of the twelve runs, 0.27 % (97.36 dB against 97.61 dB, the n mode at ff_hot, VDD/2 + 50 mV) and 0.63 % (the n mode at fs, VDD/2 - 50 mV) on the other two |

The tighter tolerance cost no time.

## Three analyses of the cmrr bench

The cmrr bench had run one ac analysis for each of its five steps, and each analysis repeats the operating point, so five analyses cost five of them. It now runs three at one operating point (the differential step of the p port, the common step of the p port and that of the n port) and takes the c mode as the sum of the two common steps and the d mode as their difference. A cmrr run after extraction fell from 4.9 s to about 1.4 s with the node set.

## The sizer's time

The two sizings of that run (the DDA, and the 1 pF point whose listed miss is held) took 10.4 min, of which the four mismatch passes took 4.3 min and the six searches on the model about 4 min. A search takes 23 s instead of 42 s since commit 28b1009, with the same records, because the loop crossing is found by false position on log |T| between the grid points that bracket it, so the sizer's grid needs only 5 points a decade.

The run `taskset -c 2-7 ddasizer size dda --spec signoff/dda.limits.toml --load 0.5p --workers 6 --out /tmp/size_bench/dda.json` at commit b23e74c wrote a file equal to the committed record byte for byte, and took 2 min 38 s on six cores of this machine while a CI run had the other two.

| pass | time | ngspice runs | least margin after it |
|---|---|---|---|
| first cut | 8.7 s | none | |
| search, 400 candidates | 22.2 s | none | -1.98 (model, a shortfall counting four times) |
| round 1 on the schematic | 1.4 s | 40 | -0.45 (idd_ua) |
| search again, the model shifted | | none | -0.76 (model) |
| round 2 on the schematic | 1.6 s | 40 | 0.06 (gbw_mhz) |
| mismatch pass 1 | 24.6 s | 910 | -0.32 (cmrr_d_db) |
| search again with the mismatch, then ac and op at the corners and ac, op and cmrr at the skewed points | | 26 | -0.47 (model) |
| mismatch pass 2 | 27.0 s | 910 | 0.13 (cmrr_d_db) |

The sizer printed the mismatch runs as a running count, so its line after the second pass said 1820. Each corner took its 10 deterministic runs and each skewed point 9, as the offset bench runs only at the corners. A search on the model took 22 s against the plan's budget of 10 s for the model passes, because each of the 400 candidates solves the operating point and both loops at the four points that bind the best so far, and at all 11 points when it beats it.

## Mismatch samples in one process

From commit abf3e68 the sizer's mismatch passes and the check's offset samples run ten samples to an ngspice process. Each sample starts with `destroy all`, `setseed N` and `mc_source`, which re-reads the deck and draws its mismatch again, and the bench's control lines then run as they are. `setseed N` before `mc_source` draws the same sample as `.option seed=N` in a process of its own, and `destroy all` restarts the plot names that the cmrr bench reads (ac1, ac2). `tests/test_check.py` runs the offset bench at tt and the cmrr bench at ss_hot for seeds 1 to 3 both ways and holds every figure equal. A process spends about 0.15 s starting ngspice and reading the kit's models and the schematic, and each further sample about 0.03 s on the offset bench.

The run `taskset -c 0-5 ddasizer size dda --spec signoff/dda.limits.toml --load 0.5p --workers 6 --out build/size/dda.json` at commit abf3e68 wrote the committed record with the same sizes byte for byte, and took 1 min 31 s on six cores while the other two were idle. Its mismatch passes took 6.7 s and 7.0 s, against 24.6 s and 27.0 s in the table above, and the record now counts 1820 mismatch samples under `mismatch_samples`. Sign-off itself still runs one ngspice process for each sample.

## Runs of the tool

Single runs of the tool take seconds. `ddasizer tables --corners ss_cold --lengths 10 --vsb 0.8 --workers 1` ran its two sweeps in 1.8 s, and the op and ac decks of the check took 0.3 s and 0.4 s at ss_cold.
