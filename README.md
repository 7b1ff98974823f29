# amr-dda-sizer

amr-dda-sizer sizes analog blocks for the IHP SG13G2 process with its 1.2 V core devices. Its first block is the CMOS differential difference amplifier (DDA) of The Design of CMOS DDA and DDA Differential Integrator (Section II). The sizer turns a specification into a sizing record, which holds every device size, the bias current, Cc and Rz. The tool writes the SPICE netlist and the layout of a cell from that one record, so that LVS compares two independent renderings of it. The committed record `designs/dda.json` is the sizer's output for `signoff/dda.limits.toml` and a 0.5 pF load.

| command | reads | writes | exit code other than 0 |
|---|---|---|---|
| `ddasizer size dda --spec SPEC --load 0.5p` | the specification, the tables, `benches/` | `build/size/dda.json` (`--out` for another) | 1 on a failed simulation, 2 on a refused input or output, 3 when a row misses after the budget |
| `ddasizer netlist dda` | `designs/dda.json` | `cells/dda.spice` | 2 on a refused record or output |
| `ddasizer layout dda` | `designs/dda.json`, the kit's PCells | `build/gds/dda.gds` | 2 on a refused record or output, or without the kit |
| `ddasizer tables` | ngspice, the kit's MOS models and passives | `build/gmid/DEVICE_CORNER.npz`, `build/gmid/passives_CORNER.json` | 1 on a failed or short sweep, 2 on a bad option or output |
| `ddasizer check dda` | `designs/dda.json`, `cells/dda.spice`, the tables | `build/check/dda.json` (`--out` for another) | 1 on a miss or a failed simulation, 2 on a refused record, list or output |
| `ddasizer centroid dda` | `build/gds/dda.gds` | nothing (prints the gate centroids of the matched pairs) | 1 on a pair more than 50 nm apart or an unreadable layout |
| `ddasizer datasheet dda` | `build/signoff/dda/report.json` and `spec/values.csv` of a whole `signoff run`, `designs/dda.json`, `build/gds/dda.gds` | `doc/datasheets/dda.md` with `dda_bode.png`, `dda_offset.png` and `dda_layout.png` beside it (`--check` writes nothing and compares) | 1 when `--check` finds a row that differs, 2 on a refused run or output |

A record that is missing, unreadable or garbled, names an unknown device or kit, gives a name that is not a string, lacks a field, or holds a size that is not positive or lies outside the kit's range for its device (below) is refused with exit code 2 and a message that names the file and the field. Nothing is written then, and a layout is refused before any drawing. `tests/test_record.py` compares the limits that the record loader holds with the kit's PCell parameters under `$PDK_ROOT`. Every file that the tool writes is written through a temporary file beside it, renamed into place and left readable by all (mode 0644), so a failed write keeps the old file and leaves no temporary behind. An output path that is a folder, lies under a file or can't be written is refused with exit code 2 and a message that names the path. `size` and `check` try their output file, and `tables` its folder, before any simulation. A layout without the kit (`PDK_ROOT` unset, or no ihp-sg13g2 under it) is refused with a message that names `PDK_ROOT`.

| device | size | least | most | from |
|---|---|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | L | 0.13 um | 10 um | the kit's PCell parameters nmos_minL, nmos_maxL and the pmos ones |
| | W of one finger (w_um / ng) | 0.15 um | 10 um | nmos_minW, nmos_maxW and the pmos ones |
| | ng | 1 | 100 | nmos_maxNG, pmos_maxNG |
| cap_cmim | each side | 1.14 um | 1000 um | SG13G2 Layout Rules MIM.a, cmim_maxLW |
| | area | 1.3 um2 | 5625 um2 | MIM.f, MIM.g |
| rppd | W, L | 0.5 um | 1000 um | rppd_minW, rppd_minL, rppd_maxW, rppd_maxL |

## Use

```
make        # installs the package in build/venv, builds the tables, sizes the DDA into designs/dda.json, writes its netlist and layout, prints the ac figures at tt
make test   # runs the stages below
```

Both commands set up a fresh clone by themselves. They need Python 3.11 with `venv`, and the packages of `pyproject.toml` (numpy, scipy, klayout, matplotlib and pytest) come from PyPI. `.ci/run` installs what CI needs and calls `make test`. `make test` runs its stages in the order below, prints the time of each and stops at the first that fails. The times are a benchmark, not a test. They come from the run `git clone . /tmp/x && cd /tmp/x && HOME=EMPTY taskset -c 0,1 bash .ci/run` at commit 943794c on two cores of this machine, which took 32 min 18 s and ended green while studies ran on the other six cores. The same run at commit f9e7f24, with nothing else on the machine, took 43 min 7 s, before the sizer and the check ran ten mismatch samples to an ngspice process. The report CI time gives where the time of sign-off and of the sizer goes, and what the benches' node sets and tolerance changed.

| stage | runs | time on 2 cores |
|---|---|---|
| install | the package in `build/venv` | 20 s |
| tables | `ddasizer tables` | 119 s |
| unit | pytest | 89 s |
| check | `ddasizer check dda --listed tests/cases/check_misses.toml` | 13 s |
| size | the sizer on the specification, compared byte for byte with `designs/dda.json` | 90 s |
| cases | the 1 pF point of our own, which must end with its listed miss | 128 s |
| layouts, centroid, rules | every layout from its record, `ddasizer centroid`, `make rules` | 5 s |
| signoff | `signoff run` on every design, then the pending list | 1471 s, of which spec 1421 s and faults 50 s |
| datasheets | `ddasizer datasheet dda --check` | 0 s |

## Layout

The layout generator draws its own MOS finger rows, taps, guard rings and vias with klayout.db. Only the MIM capacitor (cmim) and the zero resistor (rppd) are the kit's PCells. The rule values that it draws to are read from the kit's techparams by the rule names of the SG13G2 Layout Rules (Gat_c, pSD_c, Cnt_a, Cnt_b1, Cnt_c, Cnt_f, M1_c1, Mn_a, Mn_b, Mn_d, V1_a, V1_b, V1_c1, TV1_a, TV1_c), and a test finds each name, with the value that the generator reads, in the kit's DRC deck. The rule document itself is a PDF that could not be read on this machine, so the names were matched against the deck's rule texts, which quote it by section. The same record always gives the same GDS byte for byte, because the GDS is written without time stamps. The kit's PCell library prints a warning that the Python package psutil is missing each time a PCell is drawn, and the warning has no effect on the layout. Each row is one or more active areas of fingers. The diffusion strips are contacted on Metal1, and every gate net of a row has a Metal1 bar above or below the row, on the first level that is free. Every net of a row has one horizontal Metal3 track across it, spread over the height of the active area where it has room and at least 0.3 um from the next, and each strip and bar drops a Metal2 stub to the track of its net. The router joins the tracks of each net with a vertical Metal2 spine to the right of its column, so Metal2 runs vertically and Metal3 horizontally everywhere outside the devices.

The cell has two columns. The left one holds the NMOS current sources (tails, sink and cascode) and the bias, with its spines between the columns, and the right one holds the signal path (input quad, mirror, output row and zero resistor), with its spines at the right edge. Above the tails and the quad runs a channel where each net of both columns (tp, tn, vss, vdd and out, from the bottom) crosses on Metal3 from its left spine to its right one, and Cc stands over the upper sink rows. The four inputs share one centroid in a quad of four rows, and the mirror and the tails are drawn in interleaved rows with dummy fingers at the ends. The report DDA layout gives the placement and drawing of every block.

The spines of each column run from the left in the order vcas, pb, nc, ibias, tn, tp, vnn, vnp, vpn, vpp, vss, db, vdd, da, z, out, taking the nets of the column only, so db lies between the two supplies, away from the inputs and from da, and pb and vcas lie at the far end from out. A spine with one track still keeps the minimum Metal2 area. The pins are on the right column's spines, except ibias, which only the left column carries. Every port has a pin shape (10/2) inside its spine and a text (10/25) on it. The report DDA attempts gives the area and the sign-off figures of each floorplan that was drawn.

| port | spine | direction |
|---|---|---|
| vpp, vpn | Metal2, 0.2 um | input, first pair |
| vnp, vnn | Metal2, 0.2 um | input, second pair |
| out | Metal2, 0.4 um | output |
| ibias | Metal2, 0.2 um | bias current into the diode m11 |
| vdd, vss | Metal2, 1 um | supplies |

`ddasizer centroid dda` reads the GDS alone. It extracts the wiring from GatPoly to Metal3 with KLayout, names each net by the port text on its spine, and takes the area-weighted centroid of the gates (GatPoly over Activ) on vpp, vpn, vnp and vnn. It finds m7, m8, m5 and m6 by their wiring. The mirror gates are on db, m7 has a diffusion on db and m8 one on da, and the tail gates are on ibias beside a diffusion on tp (m5) or tn (m6). The pairs vpp and vpn, vnp and vnn, vpp and vnp, m7 and m8, and m5 and m6 must each lie within 50 nm of each other, and a missing or unreadable layout or a group without gates fails. On the layout of commit 14283eb `ddasizer centroid dda` prints every pair 0.0 nm apart.

### Rules that signoff does not check

`signoff` runs the kit's DRC deck without its antenna rules, and the specification asks for the LU.b distance and the wide-line spaces to be measured by the project's own scripts as well. `make rules` runs the three checks below on every layout. Each reads the GDS alone (its single top cell, or the one named with `--top`), prints one line for each rule with the worst figure and where it lies, and ends with exit code 0 when every rule holds, 1 on any violation and 2 when it can't decide (a missing or garbled GDS, no top cell or several, a missing kit or runner, an unread report or a crash). On the layout of commit 14283eb `make rules` printed a worst LU.b distance of 10.090 um at (83.310, 10.530), in the middle of the quad's ring, a least space of 0.300 um beside a wide line on Metal2 and on Metal3 with no wide part on Metal1 or TopMetal2, and no violation of the 31 antenna rules. The report DDA layout gives how each script measures its rule and the layouts that its tests draw.

| command | rule |
|---|---|
| `python -m ddasizer.drc.lu_b GDS` | LU.b, every point of N+ active outside an N-well lies within 20 um of a substrate tie |
| `python -m ddasizer.drc.wide_space GDS` | a space of 0.22 um beside Metal1 wider than 0.3 um at any run, 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um on Metal1 to Metal5 where width and run both pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um |
| `python -m ddasizer.drc.antenna GDS` | the kit's antenna deck (`run_drc.py --antenna_only`), in `build/drc/antenna/NAME` |

## Tables and model

`ddasizer tables` sweeps sg13_lv_nmos and sg13_lv_pmos (W = 5 um, one finger) at every corner of the specification and at the four skewed points (sf and fs at the lowest supply of the corners, at its coldest and hottest temperature). One ngspice process with one thread runs the VGS sweep at each VDS for one device, corner, L and VSB, in its own folder under `build/gmid/runs`, and `--workers` processes run at a time (two by default, every core in `make`). The count of finished sweeps is printed on stderr, redrawn in place on a terminal and elsewhere (a CI log, for example) printed with the elapsed seconds at each tenth of the sweeps. One more run at each point measures a cap_cmim of two sizes and an rppd of two lengths, and `build/gmid/passives_CORNER.json` keeps the MIM capacitance per um2 and per um of edge, the rppd sheet and end resistance, and the rppd body capacitance per um of length and in its heads. Each table holds id, gm, gds, gmb, cgg, cgs, cgd, cdd, cdg, vth and vdsat, the currents and capacitances per um of width. The kit's cgd and cdd are intrinsic only, so the gate-drain overlap is added to cgd and the overlap and drain junction to cdd. Lookups interpolate linearly in 1/L, VSB and VGS, and along VDS they follow a monotone cubic (pchip) whose slopes at the grid points are worked out once for each table. A point outside the grid raises `OutsideGrid`. A sweep that fails or comes back short stops the build, and no table is written then. A file that is not an npz archive, or one without every axis and quantity, is refused as not a table. `--lengths` and `--vsb` cut the sweep to fewer points. Each value must be a number within the kit's gate lengths (0.13 um to 10 um) or within 0 V to 1.32 V, the highest supply that the tables sweep, and named once, and `--workers` must be at least 1. A bad option is refused with exit code 2 before any sweep. A sweep never replaces a table that holds a length or a bias that the sweep lacks. The command then stops with exit code 2 and names the table, and `--out` writes the cut elsewhere, or `--force` replaces it. Every ngspice run of the tool is bounded by counts, with a fixed number of points in each analysis and the iteration limits of each point in the deck's header (`.option itl1=100 itl2=50 itl4=10`, ngspice's defaults written out). A run still going after 3600 s is taken as hung, stopped, and fails with that message.

| axis | points |
|---|---|
| L (um) | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10 |
| VGS (V) | 0 to 1.32 in 10 mV steps |
| VDS (V) | 0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.9, 1.2, 1.32 |
| VSB (V) | 0, 0.2, 0.4, 0.6, 0.8 |

The model in `src/ddasizer/model/` codes the relations of The Design of CMOS DDA and DDA Differential Integrator (eq. 2-3 to 2-5 and 3-4 to 3-10), a two-stage small-signal model of the DDA, and a nodal model of the whole cell. The nodal model stamps every transistor from its gm, gmb, gds, cgg, cgs, cgd, cdd and cdg, Cc and Rz with the body capacitance of Rz split between its ends, and the load. It solves the unity-gain follower closed from out to one input with the other three at ac ground, and reads its loop gain with the same two runs of a Tian probe as the ac bench, so that the input's own capacitance loads out as it does in the bench. The diode node therefore carries both input drains, the mirror gates and the gate-drain capacitance of the fed-back input, and the drain charge of each input device follows its gate. The same stamps give the CMRR of each mode as the cmrr bench defines it. Every input is held at its source, the differential gain of the p port is divided by the gain of the mode's common step at the bench's 10 Hz, and the imbalance between the first-stage output and the diode node enters through each input device's own gm, gds and gmb at its own VDS. The relation `cmrr_systematic` carries that imbalance as a term of its own (2 (gds on da - gds on db) / gm1). Unit tests work a two-pole loop and a loaded input by hand, stamp one transistor by hand, and work the c mode of a reduced first stage by hand with the two gds in both orders.

`ddasizer check dda` builds its decks from `benches/` and runs them on the schematic netlist at every corner, so the wiring is not in the model. It reads the load of each follower from `benches/ac.sp` and the load and frequency of `benches/cmrr.sp`, runs `benches/op.sp` with the node voltages, the device currents and the passives measured beside it, runs the cmrr bench without mismatch, and runs `benches/offset.sp` for 50 mismatch samples of the follower at each corner. It looks up each device in the tables at its simulated current density and compares the predicted gain, GBW and phase margin of both loops, the CMRR of each mode, the Pelgrom offset sigma of the four inputs and the mirror, and the supply current predicted from the node voltages alone. It holds gain and each CMRR within 3 dB, GBW within 20 %, phase margin within 8 deg, the supply current within 10 % and the offset sigma within 25 %, and it prints every comparison with its tolerance and the largest error of each figure. It exits with 1 on any miss, on a failed simulation, on a bench that is missing or has no single follower per loop, or on a missing table. `--listed tests/cases/check_misses.toml` names the comparisons that are known to miss, each with its cause, which are printed as listed misses and do not fail the check. A listed comparison that falls within its tolerance fails it, so that the list stays true. The run `make check` at commit 02b45c5 held every comparison but the p mode at fs, a deep null where the simulation gives 132.73 dB and the model 106.25 dB, and the headroom of the devices on vcas (below). The report Tables and model gives the largest error of each figure in that run, the study of the null and the lookups tried along VDS and VSB.

The op deck of the check also prints VDS over vdsat of every saturated device in mV (`m12_headroom_mv`, for example), from PSP's own vds and vdss taken as magnitudes, at the corners and the skewed points. The check holds the model's figure for each device within 10 mV of it, a fifth of the rule, because every device off vcas came within 2.9 mV of ngspice at all 11 points. It prints at each point the device with the least headroom in ngspice, the model's figure and error (model minus ngspice) on it, and whether it holds the rule. A device below the rule in ngspice is a figure of the design and does not fail the check. In the run `ddasizer check dda --listed tests/cases/check_misses.toml` at commit bd7c403 m10, m12 and m15 missed at every point but ff_hot and fs_low_hot (m10 by 9.9 mV at ff_cold) by up to 41.3 mV (m15 at ss_cold). These 26 comparisons are listed misses. All three hang on vcas, the VGS of the diode m16, which is drawn 0.44 um wide and needs 21.8 mV more at tt and 43.2 mV more at ss_cold than a 5 um device at the same current density.

## Sizing

`ddasizer size dda --spec signoff/dda.limits.toml --load 0.5p` reads the corners and every row with a min or max from the specification, the load from `--load`, and the bias current from the `.param ibias` line of the benches. It holds each binding row at every corner and at the skewed points. Stretch rows are not sized. A row on a figure that the sizer does not know, or a binding row on one that it does not predict, a missing or garbled specification, bench, gm/ID table or table of passives, a kit other than ihp-sg13g2, and a missing, negative or absurd load are refused with exit code 2 and a message that names the file and the field. The sizer works in three passes.

1. The first cut takes the current that the supply row leaves after the bias branches, gives 30 % of it to the two tails, sizes the inputs for the offset row with the Pelgrom budget and for gm/ID of 17, sets Cc from the GBW row at the slowest corner and Rz from the second stage's gm, and scans the shape of the cascode-gate diode (m16) for the most headroom of the sink and its cascode, and M9's current density against the mirror's for the best CMRR of the worst mode.
2. A seeded local search on the model moves twelve knobs in their logarithm (input W and L, tail current and length, mirror W, sink current, M9's density against the mirror's, Cc, Rz, the shape of m16 and the gm/ID of the current sources). Lengths stay on the tables' axis. Each candidate is scored by a smooth least margin over every row at every point, a row past its limit counting four times its shortfall, and the headroom rule counts as a row of its own.
3. Verification runs the benches `ac`, `op`, `offset` and `cmrr` on the schematic at every corner and skewed point (the offset bench at the corners only), with the bias and the load written once as parameters. Each figure is derated by the loss on extraction that the report Loss on extraction measured on the previous signed-off cell at the same point. The model is then shifted by what ngspice measured at each point, and the search runs again within a factor of 1.22 of each knob. The mismatch rows come last, at the specification's sample counts (100 offset and 30 CMRR samples at each of the 7 corners, 910 samples, ten to an ngspice process). The mismatch term of each CMRR mode that a pass measures is carried into the model, scaled with the input area as Pelgrom's law scales it, and after one more search ac and op run again at every point, with cmrr at the skewed points, before the second pass.

The model is the operating point of the follower solved from the gm/ID tables (`src/ddasizer/operating.py`), the nodal model of the loops through vnp and vpn, the nodal common-mode model of each CMRR mode, the Pelgrom budget and the supply current. Its operating point carries the imbalance of the first stage. M9's VSG sets the first-stage output, M8's current at that VSD sets what the inputs must supply, and the loop moves vnp until they do, which is the systematic offset. The headroom rule (VDS at least vdsat + 50 mV for every device but the diodes) is held at every corner and skewed point, with the VDS of the input devices on the first-stage output taken from VDD - VSG(M9). The rows and the margin rule come from the specification and the plan's section Verification, and the only figures taken from the previous cell are the loss on extraction and the first estimate of the mismatch term.

The sizer stops when every binding row holds with its margin, or when its budget of 10 deterministic runs a corner and two mismatch passes is spent. A row that misses its limit after the budget, or that the model misses by more than its prediction tolerance, ends the run with exit code 3, a line for each such row with its best figure, and no record written. Otherwise it writes the record with the sizes, the bias, a sizing block (the knobs, the model's figures and the ngspice figures at every point, the least figure of each mismatch row, each row's least margin in units of the margin rule, any headroom below the rule, and the ngspice runs), and a source field that names the command. The record's ngspice figures are those of the final sizes, the loop figures and the current from the last runs and, at the corners, the CMRR and offset from the last mismatch pass. The same specification gives the same record byte for byte, and `make size` compares the sizer's output with the committed record.

The op bench of every verification round prints VDS over vdsat of every saturated device, as the check's does, and the record keeps the least at each point with its device (`headroom_mv` and `headroom_device`) and every point below the rule (`headroom_mv_below_rule_ngspice`). In the model every saturated device keeps at least 50.0 mV at every corner and skewed point, the least being the sink at ss_cold and its cascode at fs, 1.08 V and 125 C (50.8 mV). The sizer does not hold the rule on the ngspice figures, because the committed record misses it there. In ngspice m12 keeps only 38.5 mV at ss_hot, 36.7 mV at sf_low_hot and 46.0 mV at fs_low_hot (the record of commit b86a8ef, written by `make size`). The rule needs a cascode bias whose vcas tracks VGS12 plus VDS10, and the report Sizing gives why and the finger range tried for m16. The same report gives the points of our own in `tests/cases/` that the sizer was run on, the history of the 1 pF point that `make cases` holds, and the first cut from the rows that was tried and not taken.

## Benches

The benches are plain ngspice decks in `benches/`, fed from `{vdd}` with every input at VDD/2. Each writes the bias current and the load once, as `.param ibias=10u cload=0.5p`, and a later `.param` line overrides them, as the sizer's decks and signoff's corner parameters do. Every bench that holds two circuits prints each row's figure once for each, so the row judges both loops and both pairs.

| bench | circuit | figures |
|---|---|---|
| ac | two unity-gain followers, one closed through vnp and one through vpn (the two inputs whose drains sit on the mirror's diode node), each with a Tian probe between out and the input | gain_db, gbw_mhz, pm_deg, printed once for each loop, and gain_vnp_db, gbw_vnp_mhz, pm_vnp_deg and the same for vpn |
| op | unity-gain follower through vnp | idd_ua, with the bias current |
| offset | unity-gain follower through vnp | vos_mv, vos_abs_mv |
| cmrr | open loop, closed at DC, one ac source on each input, and the parameter dcm moves the common mode off VDD/2 | cmrr_p_db, cmrr_n_db, cmrr_c_db, cmrr_d_db |
| tran | two unity-gain followers, a 0.4 V step about VDD/2 on vnn with the loop through vnp, and on vpp with the loop through vpn | slew_rise_vus, slew_fall_vus from 20 % to 80 % of each edge, once for each follower |
| range | open loop, closed at DC, with the first pair at a common mode cm with out at VDD/2, the second pair at cm with out held at VDD/2 by a source in the loop, and every input at VDD/2 with out moved to cm, and cm stepped 40 mV at a time from VDD/2 down and then up until each circuit's gain, read at 10 Hz, has fallen 6 dB | cmir_low_v, cmir_high_v for each pair and swing_low_v, swing_high_v, each where the gain has fallen 6 dB from its value at VDD/2, interpolated between the last two steps |
| inverter | the paper's inverter (vpp and vnn at VDD/2, the input on vpn, the loop through vnp), and the same with the loop through vpn and the input on vnp, with the input swept 2 mV at a time over VDD/2 +- 0.3 V | gain_err_pct from the slope at VDD/2, dyn_range_mv, the largest amplitude within which every input keeps the error, less its value at VDD/2, under 1 % of its amplitude |
| shifter | the paper's shifter (input on vnn, loop through vnp, 100 mV across the first pair about VDD/2), and the same with the input on vpp, the loop through vpn and the shift across the second pair | shift_err_mv, the error of the shift with the input at VDD/2, offset included |
| rout | the two followers of ac, a 1 A ac current into out at 100 kHz | rout_ohm |
| psrr | the two followers of ac, 1 V ac on VDD at 1 kHz, with no ripple on vref or the bias current | psrr_db, the output ripple below the supply's, which is the ripple referred to the input at a gain of one |
| noise | the two followers of tran, the input on vnn and on vpp | noise_nv, the input-referred density at 1 MHz |

Every bench but tran and range starts the operating point with a `.nodeset` of each follower's output at the level that the follower holds it (vref, or vref plus the shift), and every bench but tran solves it to `reltol=1e-5`. The cmrr bench runs three ac analyses at one operating point (the differential step of the p port, the common step of the p port and that of the n port) and takes the c mode as the sum of the two common steps and the d mode as their difference. `tests/test_benches.py` drives all four inputs together, and then the n port in opposition, at tt on the schematic, and holds both modes to the bench's sum and difference within 0.01 dB. A range edge that the sweep does not reach is printed as the end of the sweep (0 V or the supply), and a dynamic range that holds over the whole sweep as 300 mV, so the figure is never better than what was measured. The Tian probe is a zero-volt source between out and the fed-back input and a zero-ampere current source into that input. One ac run drives the source and one the current source, and the loop gain is -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)). `tests/test_benches.py` compares the bench's phase margin with a second simulation at ff_cold, the follower through vnp driven on vpn (`tests/cases/follower.sp`), whose gain at the loop's crossover must be 1/(2 sin(PM/2)) within 0.3 dB. The report Bench checks gives the figures of the newer benches against hand figures from ngspice's device values, as the same tests hold them.

## Results

The run `signoff run signoff/dda.toml` on the sized record with the layout of commit 14283eb gave the figures below after extraction with wire resistance, with drc, lvs, pex and the three planted faults passing, and ended with SIGNOFF PASS (28 of 28 spec items). The head draws the same GDS byte for byte. The stretch rows of the newer benches (slew_rise_vus to noise_nv) were measured by the run `signoff run signoff/dda.toml` at commit a89223e, which ended with SIGNOFF PASS with every other figure unchanged in its first three digits. The datasheet `doc/datasheets/dda.md`, generated from the run at commit bd7c403, shows each figure below with the same first three digits. Offset is taken over 100 mismatch samples and CMRR over 30 at each corner, and the ac figures are the least of the two loops. The margin row of a figure asks for 3 dB, 5 deg or 10 % past its limit at its worst corner after extraction. The rows at sf and fs, 1.08 V, -40 C and 125 C, the CMRR rows at VDD/2 - 50 mV and + 50 mV and the margin rows are the project's own.

| figure | limit | worst at the corners | margin row | worst at sf and fs, 1.08 V, -40 C and 125 C | worst at VDD/2 +- 50 mV |
|---|---|---|---|---|---|
| gain_db | at least 50 | 55.3 dB, ss_hot | 53, met | 55.2 dB, fs, 125 C | |
| gbw_mhz | at least 50 | 51.6 MHz, ss_hot | 55, not met (stretch row) | 56.3 MHz, sf, 125 C | |
| pm_deg | at least 55 | 64.6 deg, ff_cold | 60, met | 70.6 deg, sf, -40 C | |
| idd_ua | at most 300 | 282 uA, ff_hot | 270, not met (stretch row) | | |
| vos_sigma_mv | at most 3 | 1.80 mV, ss_hot | 2.7, met | 1.81 mV, sf, 125 C | |
| cmrr_p_db | at least 55 | 61.6 dB, ss_cold | 58, met | | 60.0 dB, ss_cold, - 50 mV |
| cmrr_n_db | at least 55 | 59.6 dB, ss_cold | 58, met | | 57.8 dB, ss_cold, - 50 mV |
| cmrr_c_db | at least 55 | 59.6 dB, ss_cold | 58, met | | 57.7 dB, ss_cold, - 50 mV |
| cmrr_d_db | at least 55 | 56.3 dB, ss_hot | 58, not met (stretch row) | 56.9 dB, fs, 125 C (the least of the four modes) | 55.3 dB, ss_hot, - 50 mV |
| vos_sys_mv | at most 2 (stretch) | 2.40 mV, ss_hot, open | | | |
| area_um2 | at most 5000 (stretch) | 10550 um2, open | | | |
| slew_rise_vus | at least 25 (stretch) | 47.1 V/us, ss_hot, met | | | |
| slew_fall_vus | at least 25 (stretch) | 31.0 V/us, ss_cold, met | | | |
| cmir_low_v | at most 0.5 (stretch) | 0.295 V, ss_cold, met | | | |
| cmir_high_v | at least 1.0 (stretch) | 0.807 V, ss_hot, open | | | |
| swing_low_v | at most 0.15 (stretch) | 0.347 V, ff_hot, open | | | |
| swing_high_v | at least 1.05 (stretch) | 0.799 V, ss_hot, open | | | |
| dyn_range_mv | at least 200 (stretch) | 28 mV, ss_cold, open | | | |
| inv_gain_err_pct | at most 1 (stretch) | 0.119 %, ss_hot, met | | | |
| shift_err_mv | at most 3 (stretch) | 5.37 mV, ss_cold, open | | | |
| rout_ohm | at most 200 (stretch) | 56.6 Ohm, ss_hot, met | | | |
| psrr_db | at least 50 (stretch) | 49.4 dB, ss_hot, open | | | |
| noise_nv | at most 40 (stretch) | 31.7 nV/rtHz, ss_hot, met | | | |

The own rows with ibias at 9 uA and 11 uA, measured by the run `signoff run signoff/dda.toml` at commit 6307647 (SIGNOFF PASS, 34 of 34 spec items), hold the gain (54.9 dB at ss_hot, 11 uA), the phase margin (64.3 deg at ff_cold, 9 uA) and the four CMRR modes over 30 samples at ss_hot and ss_cold (least 56.1 dB, the d mode at ss_hot, 11 uA). GBW (47.7 MHz at ss_hot, 9 uA) and the supply (309.7 uA at ff_hot, 11 uA) miss and are stretch rows, because the sizer does not size for the bias tolerance yet.

The open rows stand in `signoff/pending` with these figures. The common-mode range, the inverter's dynamic range and the shifter's error are the weaknesses of the first stage that the plan's rival first stage takes up. The design note DDA first stage for the paper's uses (`doc/first_stage.md`) sets out the candidates of the study `doc/reports/studies/first_stage/`, degenerated split-tail pairs into a folded cascode, and two reviews found the first short of the binding CMRR and offset rows and the second of a one-pole loop and of headroom with bcs passives (design review, sections Review of the first stage and Review of candidate E). The report Crossings runs the cell at the crossings of the ranges that CI leaves out, where every binding row holds. The swing is lost to the output stage's own output resistance well inside its saturation limits. Six of the nine margin rows are met and gate CI. The other three (GBW, supply current and the d mode) are stretch rows of `signoff/dda.toml` and stand in `signoff/pending` with their best figures, because the sizer stopped at its budget with the d mode 0.13 margins over its limit. The four CMRR rows at VDD/2 +- 50 mV are met by this record and gate CI, although the sizer does not hold them, and the d mode holds its row by only 0.3 dB.

The CMRR rows rely on M9 running at a higher current density than the mirror (1.26 times in the sizer's terms), which cancels most of the systematic common-mode gain and costs the systematic offset. The record's inputs are 42.92/1.5 um, its tails 98/6 um mirrored from a 28.59/6 um diode, its mirror 33.56/0.35 um, M9 126.49/0.35 um, and its sink 362.4/4 um in fingers of about 5 um. The report DDA attempts gives the records tuned on the benches before the sizer, the figures of the sizer's first record and the floorplans of this one, and the reports CMRR without and with mismatch and Loss on extraction give the common-mode gain of the earlier cells and what extraction cost each cell.

## Sign-off

The project is signed off by `signoff`, a command that the project needs on the machine but does not contain. It runs DRC and LVS on the kit's decks, extracts the layout and simulates the benches of `benches/` on the extracted netlist at every corner of the specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its best figure. The DDA is signed off by `signoff run signoff/dda.toml` against the specification `signoff/dda.limits.toml`. The specification files and the first pending list are copies of a locked set and are never edited. The pending list only loses rows as they are met, and every row says why it is open. Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the copy must then fail the command named in its `[[fault]]` entry. The commands set `PYTHONPATH=src`, because the copy's virtual environment still points at the original sources.

| fault | patch | caught by |
|---|---|---|
| beta_half | drops the factor of 2 from beta in eq. 3-10 and in the linear range | the model tests against ngspice (`tests/test_model.py`) |
| centroid_break | the placer puts m1 and m2 in the order m1 m1 m2 m2 in rows 1 and 4 | `ddasizer centroid dda` on the rebuilt GDS |
| doubled_cc | the netlist writer draws Cc twice as long as the record | `ddasizer check dda --listed tests/cases/check_misses.toml` on the rebuilt netlist (GBW about 45 % low) |

`ddasizer datasheet dda` writes `doc/datasheets/dda.md` from a whole run of `signoff run signoff/dda.toml` that ended with SIGNOFF PASS. It takes every row of the specification and of the configuration, binding and stretch, with its limit, its worst value and where, its margin and the spread of its values over corners and samples, from `spec/values.csv`, and the verdict from `report.json`. It adds the ports, the sizes of the record, the loop gain and phase of the follower through vnp at every corner (written by the ac bench into `loop_vnp.txt` in each run's folder), the histogram of the offset samples at the corner of the worst offset sigma, a picture of the GDS, and a table against the figures of the reference paper. The datasheet names the commit and the sha256 of the layout and schematic that the run judged, and a layout whose sha256 differs from the run's is refused. A missing or garbled `values.csv` or `report.json`, a run that did not pass, or a row without a figure stops the command with exit code 2, and nothing is written. The datasheet and its plots are generated files and say so. `make test` runs `ddasizer datasheet dda --check` after CI's own sign-off run. It renders the results table from that run and fails when any row differs from the committed datasheet. The plots are not compared.

## Known misses

Each miss below is held by a list or a run so that it stays true, and each has its best figure. The rows of the specification that are not met stand in `signoff/pending` instead.

| miss | held by | best figure | why it stays |
|---|---|---|---|
| the model's CMRR of the p mode at fs | `tests/cases/check_misses.toml`, `make check` | 106.25 dB predicted against 132.73 dB in ngspice, 26.48 dB off against 3 dB, 78 dB above the row (`make check` at commit 02b45c5) | a deep null that turns on differences below the tables' resolution, where three lookups were tried (report Tables and model) |
| the model's headroom of m10, m12 and m15 | `tests/cases/check_misses.toml`, `make check` | up to 41.3 mV off (m15 at ss_cold) against 10 mV | vcas is the VGS of m16, drawn 0.44 um wide against the tables' 5 um |
| the headroom rule in ngspice | the record's `headroom_mv_below_rule_ngspice`, written by `make size` | m12 keeps 36.7 mV at sf_low_hot, 38.5 mV at ss_hot and 46.0 mV at fs_low_hot, against 50 mV | the cascode bias needs a replica of m12 (report Sizing) |
| the 1 pF point of our own | `tests/cases/dda_1pf.misses`, `make cases` | cmrr_d_db 54.79 dB at ss_hot, derated, against 55 | two mismatch passes do not reach it (report Sizing) |
| the points at 60 uA and 600 uA of our own | runs outside CI (report Sizing) | idd_ua 60.66 uA at ff_hot against 60, and cmrr_p_db 53.68 dB at ss_hot against 55 | the first cut fills the supply row's budget, and a first cut from the rows lost the DDA itself (report Sizing) |
| the low-power point of our own | a run outside CI (report Sizing) | cmrr_d_db 49.87 dB at ss_cold, derated, against 55 | at 130 uA the sizer takes the p, c and d modes only to 49.9 dB to 52.0 dB, and CI holds the 1 pF point instead |
| CI's time for the DDA | the stage times (section Use) | 32 min 18 s on 2 cores against 30 min | sign-off simulates 1977 mismatch samples after extraction, one process each (report CI time) |
| the model passes | the sizer's printed times | 22.2 s a search (`ddasizer size` at commit b23e74c) against the plan's 10 s | every candidate solves the operating point and both loops at four points and, when it beats the best, at all 11 (report CI time) |

## Folders

| folder | contents |
|---|---|
| `src/ddasizer/` | record loader with the kit's size limits, specification reader, cell topologies, netlist writer, layout generator and router, gm/ID and passive tables, operating point, model, sizer, prediction check, datasheet writer, output writer, command line, and in `drc/` the LU.b, wide-line space and antenna checks |
| `designs/` | sizing records |
| `cells/` | netlists written from the records |
| `benches/` | ngspice testbenches |
| `signoff/` | configurations, specification, pending list |
| `tests/` | unit tests, with inputs written here in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, reports in `doc/reports/` with the scripts of their studies in `doc/reports/studies/`, and the generated datasheets in `doc/datasheets/` |
