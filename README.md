# amr-dda-sizer

amr-dda-sizer sizes analog blocks for the IHP SG13G2 process with its 1.2 V core devices. Its first block is the CMOS differential difference amplifier (DDA) of The Design of CMOS DDA and DDA Differential Integrator (Section II). The sizer turns a specification into a sizing record, which holds every device size, the bias current, Cc and Rz. The tool writes the SPICE netlist and the layout of a cell from that one record, so that LVS compares two independent renderings of it. The committed record `designs/dda.json` is the sizer's output for `signoff/dda.limits.toml` and a 0.5 pF load.

| command | reads | writes |
|---|---|---|
| `ddasizer size dda --spec SPEC --load 0.5p` | the specification, the tables, `benches/` | `build/size/dda.json` (`--out` for another) |
| `ddasizer netlist dda` | `designs/dda.json` | `cells/dda.spice` |
| `ddasizer layout dda` | `designs/dda.json` | `build/gds/dda.gds` |
| `ddasizer tables` | ngspice, the kit's MOS models and passives | `build/gmid/DEVICE_CORNER.npz`, `build/gmid/passives_CORNER.json` |
| `ddasizer check dda` | `designs/dda.json`, `cells/dda.spice`, the tables | `build/check/dda.json` (`--out` for another) |
| `ddasizer centroid dda` | `build/gds/dda.gds` | nothing (prints the gate centroids of the matched pairs) |
| `ddasizer datasheet dda` | `build/signoff/dda/report.json` and `spec/values.csv` of a whole `signoff run`, `designs/dda.json`, `build/gds/dda.gds` | `doc/datasheets/dda.md` with `dda_bode.png`, `dda_offset.png` and `dda_layout.png` beside it (`--check` writes nothing and compares) |

A record that is missing, unreadable or garbled, names an unknown device or kit, gives a name that is not a string, lacks a field, or holds a size that is not positive or lies outside the kit's range for its device (below) stops either command with exit code 2 and a message that names the file and the field. Nothing is written then, and a layout is refused before any drawing.

| device | size | least | most | from |
|---|---|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | L | 0.13 um | 10 um | the kit's PCell parameters nmos_minL, nmos_maxL and the pmos ones |
| | W of one finger (w_um / ng) | 0.15 um | 10 um | nmos_minW, nmos_maxW and the pmos ones |
| | ng | 1 | 100 | nmos_maxNG, pmos_maxNG |
| cap_cmim | each side | 1.14 um | 1000 um | SG13G2 Layout Rules, MIM.a; cmim_maxLW |
| | area | 1.3 um2 | 5625 um2 | MIM.f, MIM.g |
| rppd | W, L | 0.5 um | 1000 um | rppd_minW, rppd_minL, rppd_maxW, rppd_maxL |

`tests/test_record.py` compares this table with the kit's PCell parameters under `$PDK_ROOT`.

Every file that the tool writes (netlist, GDS, tables, check results) is written through a temporary file beside it, renamed into place and left readable by all (mode 0644), so a failed write keeps the old file and leaves no temporary behind. An output path that is a folder, lies under a file or can't be written stops the command with exit code 2 and a message that names the path. `size` and `check` try their output file, and `tables` its folder, before any simulation. A layout without the kit (`PDK_ROOT` unset, or no ihp-sg13g2 under it) stops with exit code 2 and a message that names `PDK_ROOT`.

## Use

```
make        # installs the package in build/venv, builds the tables, sizes the DDA into designs/dda.json, writes its netlist and layout, prints the ac figures at tt
make test   # the tables, unit tests, the prediction check, the sizer against the committed record, every netlist and layout from source, the centroid check, signoff run on every design, the pending list
```

Both commands set up a fresh clone by themselves. They need Python 3.11 with `venv`, and the packages of `pyproject.toml` (numpy, scipy, klayout and pytest) come from PyPI. `.ci/run` installs what CI needs and calls `make test`.

`make test` runs its stages in the order below, prints the time of each and stops at the first that fails. The times are those of `git clone . /tmp/x && cd /tmp/x && HOME=EMPTY taskset -c 0,1 bash .ci/run` at commit f9e7f24, on two cores of this machine with nothing else on them; the run took 43 min 7 s and ended green. They are a benchmark, not a test.

| stage | time on 2 cores |
|---|---|
| install | 19 s |
| tables | 136 s |
| unit | 114 s |
| check | 35 s |
| size | 278 s |
| cases | 344 s |
| layouts, centroid, rules | 5 s |
| signoff | 1654 s, of which spec 1531 s and faults 123 s |
| datasheets | 0 s |

The DDA is the only design so far, and its share is the whole 43 min, against the 30 min that would leave the integrator and the BOR room within CI's 60. Sign-off runs each of its 1857 mismatch samples in an ngspice process of its own, and on the extracted cell (262 transistors, 1864 resistors) a process spends about 0.6 s reading and expanding the netlist before its first analysis, about 1100 s of the 3060 s of processor time of the spec stage. The benches' node sets and the cmrr bench's three analyses cut the spec stage from 2987 s at commit 2365595 to 1531 s. The two sizings (the DDA, and the 1 pF point whose listed miss is held) took 10.4 min, of which the four mismatch passes took 4.3 min and the six searches on the model about 4 min. A search takes 23 s instead of 42 s since commit 28b1009, with the same records.

## Layout

The layout generator draws its own MOS finger rows, taps, guard rings and vias with klayout.db. The rule values that it draws to are read from the kit's techparams by the rule names of the SG13G2 Layout Rules (Gat_c, pSD_c, Cnt_a, Cnt_b1, Cnt_c, Cnt_f, M1_c1, Mn_a, Mn_b, Mn_d, V1_a, V1_b, V1_c1, TV1_a, TV1_c), and a test finds each name, with the value that the generator reads, in the kit's DRC deck. The rule document itself is a PDF, which could not be read on this machine, so the names were checked against the deck's rule texts, which quote it by section. Only the MIM capacitor (cmim) and the zero resistor (rppd) are the kit's PCells. The same record always gives the same GDS, byte for byte, because the GDS is written without time stamps.

Each row is one or more active areas of fingers. The diffusion strips are contacted on Metal1, and every gate net of a row has a Metal1 bar above or below the row, on the first level that is free. Every net of a row has one horizontal Metal3 track across it, and each strip and bar drops a Metal2 stub to the track of its net. The tracks are spread over the height of the active area where it has room, and keep at least 0.3 um apart. The router joins the tracks of each net with a vertical Metal2 spine to the right of its column, so Metal2 runs vertically and Metal3 horizontally everywhere outside the devices.

The cell has two columns. The left one holds the NMOS current sources and the bias, with its spines between the columns, and the right one holds the signal path, with its spines at the right edge. The tails stand beside the quad at the bottom, and the sink rows that fit below the top of the quad's ring stand above the tails. Above both columns runs a channel where each net of both columns (tp, tn, vss, vdd and out, from the bottom) crosses on Metal3 from its left spine to its right one. The upper parts start above the channel. The cascode row and the bias PMOS are placed, in that order, on whichever upper part is shorter at that point. Cc stands over the upper sink rows, against the right edge of the left column.

| block | column | devices | drawn as |
|---|---|---|---|
| tails | left, bottom | m5, m6 | rows of two two-finger units of each device (five rows for 20 fingers each) in the orders m5 m6 m6 m5 and m6 m5 m5 m6, a dummy finger at each row end |
| sink | left | m10 | rows as wide as the widest of the tails, bias and cascode rows (six rows for its 73 fingers), over substrate taps |
| bias row | left, upper | m13 with m11 | one active area over a substrate tap |
| cascode row | shorter upper part | m12, m16 | two active areas over a substrate tap, tracks in the order out, vss, nc, ibias, vcas |
| bias PMOS | shorter upper part | m14 with m15 | one active area over a well tap, in its own N-well |
| input quad | right, bottom | m1 to m4 | four rows of two-finger units between two dummy rows, in a P+ ring tied to vss |
| zero resistor | right, upper | rz | rppd, with the landing of the top plate's strap beside it |
| mirror | right, upper | m7, m8 | two rows, m7 m8 over m8 m7, with two dummy fingers at each row end, in an N+ ring tied to vdd |
| output row | right, upper | m9 | one active area with two dummy fingers at each end, tracks in the order out, vdd, da |
| compensation | over the left column | cc | cmim; the bottom plate (out) reaches the left out spine on a Metal5 tab at a height that no track of the column takes, and a TopMetal1 strap joins the top plate (z) to the landing beside rz |

The mirror and the output row share one N-well and are centred in it. Rows 1 and 4 of the quad hold m1 and m2, and rows 2 and 3 hold m3 and m4. Row 4 is row 1 reversed and row 3 is row 2 reversed, so the four devices share one centroid. In each quad row the tracks run, from the bottom, the gate of the device whose drain is db, the gate of the device on da, da, the source and db, so that no input gate runs beside db. A dummy finger has its gate, source and drain on the source net of its row, so LVS drops it.

The spines of each column run from the left in the order vcas, pb, nc, ibias, tn, tp, vnn, vnp, vpn, vpp, vss, db, vdd, da, z, out, taking the nets of the column only. db lies between the two supplies, away from the inputs and from da, and pb and vcas are at the far end from out. The pins are on the right column's spines, but for ibias, which only the left column carries. A spine with one track still keeps the minimum Metal2 area. The report DDA attempts gives the area and the sign-off figures of each floorplan.

| port | spine | direction |
|---|---|---|
| vpp, vpn | Metal2, 0.2 um | input, first pair |
| vnp, vnn | Metal2, 0.2 um | input, second pair |
| out | Metal2, 0.4 um | output |
| ibias | Metal2, 0.2 um | bias current into the diode m11 |
| vdd, vss | Metal2, 1 um | supplies |

Every port has a pin shape (10/2) inside its spine and a text (10/25) on it.

`ddasizer centroid dda` reads the GDS alone. It extracts the wiring from GatPoly to Metal3 with KLayout, names each net by the port text on its spine, and takes the area-weighted centroid of the gates (GatPoly over Activ) on vpp, vpn, vnp and vnn. It finds m7, m8, m5 and m6 by their wiring: the mirror gates are on db, m7 has a diffusion on db and m8 one on da, and the tail gates are on ibias beside a diffusion on tp (m5) or tn (m6). The pairs vpp and vpn, vnp and vnn, vpp and vnp, m7 and m8, and m5 and m6 must each lie within 50 nm of each other, and a missing or unreadable layout or a group without gates fails. On the layout of commit 14283eb `ddasizer centroid dda` prints every pair 0.0 nm apart.

### Rules that signoff does not check

`signoff` runs the kit's DRC deck without its antenna rules, and the specification asks for the LU.b distance and the wide-line spaces to be measured by the project's own scripts as well. `make rules` runs the three checks below on every layout, and `make test` includes it. Each reads the GDS alone (its single top cell, or the one named with `--top`), prints one line for each rule with the worst figure and where it lies, and ends with exit code 0 when every rule holds, 1 on any violation and 2 when it can't decide (a missing or garbled GDS, no top cell or several, a missing kit or runner, an unread report or a crash).

| command | rule |
|---|---|
| `python -m ddasizer.drc.lu_b GDS` | LU.b: every point of N+ active outside an N-well lies within 20 um of a substrate tie |
| `python -m ddasizer.drc.wide_space GDS` | 0.22 um beside Metal1 wider than 0.3 um at any run; 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um; 0.6 um on Metal1 to Metal5 where width and run both pass 10 um; 5 um beside TopMetal2 wider than 5 um over a run above 50 um |
| `python -m ddasizer.drc.antenna GDS` | the kit's antenna deck (`run_drc.py --antenna_only`), in `build/drc/antenna/NAME` |

The LU.b script takes N+ active as Activ outside pSD and nSD.block, and a tie as Activ under pSD, both outside NWell and PWell.block, as the kit's deck derives them. It grows the ties until they cover every point of the N+ area, with a 1024-sided polygon at each convex corner of a tie, and bisects the growth down to 0.2 nm, so it gives the largest distance from any point of N+ to its nearest tie (the kit's deck only flags an N+ shape that no tie grown in 0.5 um steps reaches). N+ without any tie fails. The wide part of a metal line is what survives sizing down by half the width and up again, as in the kit's deck. Spaces are measured only from its drawn edges, and on Metal1, whose rule in the specification names no run, they are Euclidean, so a corner counts. A space exactly at its limit passes. The antenna script runs the kit's runner, reads the report database that it writes, and requires all 31 antenna rules of the deck to be in the report, so a run that skipped the deck is not taken as clean. It lists each violated rule with its count, the first place and the area ratio there.

On the layout of commit 14283eb `make rules` printed a worst LU.b distance of 10.090 um at (83.310, 10.530), in the middle of the quad's ring, a least space of 0.300 um beside a wide line on Metal2 and on Metal3 with no wide part on Metal1 or TopMetal2, and no violation of the 31 antenna rules.

The tests write small layouts with `tests/cases/lu_b_layouts.py`, `tests/cases/wide_space_layouts.py` and `tests/cases/antenna_layouts.py`: a case just inside and just outside each limit (19.99 um and 20.01 um to a tie, 0.219 um and 0.221 um on Metal1, runs of 0.99 um and 1.01 um), the wide line or the far tie on either side, and layouts whose figure was worked out from the drawn coordinates: an L-shaped N+ area whose corner (14, 4) lies sqrt(250) = 15.811 um from a tie at (-1, -1), a Metal2 space of 0.270 um beside a 0.6 um line, and a gate of 0.1 um2 with a Metal1 strap of 0.3 um2 and a 0.5 um Metal2 line, whose ratio is 199.5 at 39.3 um of line (passes) and 200.5 at 39.5 um (flagged, against the kit's limit of 200).

The kit's PCell library prints a warning that the Python package psutil is missing each time a PCell is drawn. The warning has no effect on the layout.

## Tables and model

`ddasizer tables` sweeps sg13_lv_nmos and sg13_lv_pmos (W = 5 um, one finger) at every corner of the specification and at the four skewed points (sf and fs at the lowest supply of the corners, at its coldest and hottest temperature). One ngspice process with one thread runs the VGS sweep at each VDS for one device, corner, L and VSB, in its own folder under `build/gmid/runs`, and `--workers` processes run at a time (two by default, every core in `make`). The count of finished sweeps is printed on stderr. On a terminal it is redrawn in place, and elsewhere (a CI log, for example) a line with the count and the elapsed seconds is printed at each tenth of the sweeps. One more run at each point measures a cap_cmim of two sizes and an rppd of two lengths, and `build/gmid/passives_CORNER.json` keeps the MIM capacitance per um2 and per um of edge, the rppd sheet and end resistance, and the rppd body capacitance per um of length and in its heads. Each table holds id, gm, gds, gmb, cgg, cgs, cgd, cdd, cdg, vth and vdsat, the currents and capacitances per um of width. The kit's cgd and cdd are intrinsic only, so the gate-drain overlap is added to cgd and the overlap and drain junction to cdd. Lookups interpolate linearly in 1/L, VSB and VGS. Along VDS they follow a monotone cubic (pchip) through the grid's drain voltages, whose slopes at the grid points are worked out once for each table. Past the knee gds falls steeply with VDS, and a straight line between two drain voltages got the difference of gds between two input devices 18 mV apart about 5 % wrong, which was enough to move a CMRR near a null by 4 dB (below). A point outside the grid raises `OutsideGrid`. A sweep that fails or comes back short stops the build, and no table is written then. A file that is not an npz archive, or one without every axis and quantity, is refused as not a table.

`--lengths` and `--vsb` cut the sweep to fewer points. Each value must be a number within the kit's gate lengths (0.13 um to 10 um) or within 0 V to 1.32 V, the highest supply that the tables sweep, and named once; `--workers` must be at least 1. A bad option stops the command with exit code 2 before any sweep. A sweep never replaces a table that holds a length or a bias that the sweep lacks: the command stops with exit code 2 and names the table, and `--out` writes the cut elsewhere, or `--force` replaces it.

Every ngspice run of the tool is bounded by counts: each analysis has a fixed number of points, and the deck's header sets the iteration limits of each point (`.option itl1=100 itl2=50 itl4=10`, ngspice's defaults written out). A run still going after 3600 s is taken as hung, stopped, and fails with that message. The runs of the tool take seconds: `ddasizer tables --corners ss_cold --lengths 10 --vsb 0.8 --workers 1` ran its two sweeps in 1.8 s, and the op and ac decks of the check took 0.3 s and 0.4 s at ss_cold.

| axis | points |
|---|---|
| L (um) | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10 |
| VGS (V) | 0 to 1.32 in 10 mV steps |
| VDS (V) | 0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.9, 1.2, 1.32 |
| VSB (V) | 0, 0.2, 0.4, 0.6, 0.8 |

The model in `src/ddasizer/model/` codes the relations of The Design of CMOS DDA and DDA Differential Integrator (eq. 2-3 to 2-5 and 3-4 to 3-10), a two-stage small-signal model of the DDA, and a nodal model of the whole cell. The nodal model stamps every transistor from its gm, gmb, gds, cgg, cgs, cgd, cdd and cdg, Cc and Rz with the body capacitance of Rz split between its ends, and the load, and it solves the unity-gain follower closed from out to one input with the other three at ac ground. Its loop gain is read with the same two runs of a Tian probe as the ac bench, so that the input's own capacitance loads out as it does in the bench. The diode node therefore carries both input drains on it, the mirror gates and the gate-drain capacitance of the fed-back input, and the drain charge of each input device follows its gate. The same stamps give the CMRR of each mode as the cmrr bench defines it: every input is held at its source, the differential gain of the p port is divided by the gain of the mode's common step at the bench's 10 Hz, and the imbalance between the first-stage output and the diode node enters through each input device's own gm, gds and gmb at its own VDS. The relation `cmrr_systematic` carries the same imbalance as a term of its own (2 (gds on da - gds on db) / gm1). Unit tests work a two-pole loop and a loaded input by hand, stamp one transistor by hand, and work the c mode of a reduced first stage by hand with the two gds in both orders.

`ddasizer check dda` builds its decks from `benches/`: it reads the load of each follower from `benches/ac.sp` and the load and frequency of `benches/cmrr.sp`, runs `benches/op.sp` with the node voltages, the device currents and the passives measured beside it, runs the cmrr bench without mismatch, and runs `benches/offset.sp` for the mismatch samples. It looks up each device in the tables at its simulated current density, and compares the predicted gain, GBW and phase margin of the loops through vnp and through vpn with the ac bench, and the CMRR of each mode with the cmrr bench, at every corner. The offset sigma is the Pelgrom budget of the four inputs and the mirror against 50 mismatch samples of the follower at each corner, and the supply current is predicted from the node voltages alone. It prints every comparison with its tolerance and the largest error of each figure, and it exits with 1 on any miss, on a failed simulation, on a bench that is missing or has no single follower per loop, or on a missing table.

`--listed tests/cases/check_misses.toml` names the comparisons that are known to miss, each with its cause. They are printed as listed misses and do not fail the check, and a listed comparison that falls within its tolerance fails it, so that the list stays true. `make test` and the doubled_cc fault pass the list. The run `ddasizer check dda --listed tests/cases/check_misses.toml` on the sized record of commit bd17b2e gave the errors below.

| figure | tolerance | largest error | at |
|---|---|---|---|
| gain_vnp_db, gain_vpn_db | 3 dB | 0.04 dB, predicted low | ss_cold |
| gbw_vnp_mhz, gbw_vpn_mhz | 20 % | 5.3 %, predicted low | ff_cold |
| pm_vnp_deg, pm_vpn_deg | 8 deg | 3.91 deg, predicted low | ss_cold |
| idd_ua | 10 % | 0.3 %, predicted low | ff_hot |
| vos_sigma_mv | 25 % | 9.6 %, predicted low | ss_cold |
| cmrr_p_db | 3 dB | 17.25 dB, predicted low (listed miss); 0.47 dB at tt otherwise | fs |
| cmrr_n_db | 3 dB | 0.55 dB, predicted low | ff_hot |
| cmrr_c_db | 3 dB | 0.52 dB, predicted high | ff_hot |
| cmrr_d_db | 3 dB | 0.60 dB, predicted low | ff_cold |

The one miss is the p mode at fs, a deep null where the simulation gives 124.2 dB and the model 107.0 dB, 69 dB above the row. There the two parts of the common-mode gain cancel almost whole, and the residue turns on differences far below what the tables hold. A study run (a script outside the tool, not committed) stamped ngspice's own gm, gmb, gds and capacitances of every device, read at the op bench's operating point, into the same nodal model and got 124.2 dB, so the network is complete and the error lies in the tables. They hold gm of the input devices 0.9 % low at fs, and correcting that alone moves the prediction by 5.5 dB. Tables swept at the inputs' drawn finger width (5.365 um) and the mirror's (4.195 um) instead of 5 um left the inputs' gm 0.84 % low and gave 103.2 dB, so the finger width is not the cause. The 0.9 % comes from the straight lines along VSB, whose grid steps 0.2 V past the inputs' 0.334 V. The same study with monotone cubics along VSB and VGS as well held the inputs' gm within 0.06 % and predicted 111.9 dB, still 12.3 dB short. The comparison stays a listed miss. That lookup was not taken here. It changes every record again, and the tables of every drawn finger width that the repairs of the sizer ask for are the place for it.

The miss of the previous record, the c mode at ff_hot with 83.0 dB simulated, was predicted 3.92 dB low with straight lines along VDS. The same study run gave 83.00 dB there with ngspice's own device values. The tables' gds of the four inputs were each 0.7 % low, which cancels, but the difference of gds between m1 (VDS 0.508 V) and m2 (0.526 V) came out 4.5 % smaller than in ngspice, because gds falls faster near 0.5 V than the straight line from 0.5 V to 0.6 V says. Three ways of interpolating along VDS were tried in the same study on that record, with the op bench's operating points at all 7 corners (largest CMRR error over the 28 comparisons): a cubic through the four nearest drain voltages overshot near the knee (5.11 dB, the c mode at ss_hot), the same cubic in the logarithm gave 2.97 dB, and the monotone cubic gave 0.66 dB. An earlier trial, gds interpolated in its logarithm, gave 2.56 dB for the c mode at ff_hot. The monotone cubic was taken in the tables and the sizer's slices alike, and the sizer was run again with it (section Sizing).

The op deck of the check also prints VDS over vdsat of every saturated device in mV (`m12_headroom_mv`, for example), from PSP's own vds and vdss taken as magnitudes, and it runs at the skewed points as well. The check compares each device with the model's operating point from the tables within 10 mV, a fifth of the rule, because every device off vcas came within 2.9 mV of ngspice at all 11 points. At each point it prints the device with the least headroom in ngspice, the model's figure and error (model minus ngspice) on it, and whether it holds the rule. A device below the rule in ngspice is a figure of the design and does not fail the check. In the run `ddasizer check dda --listed tests/cases/check_misses.toml` on commit bd7c403 with this comparison, m10, m12 and m15 missed at every point but ff_hot and fs_low_hot (m10 was 9.9 mV off at ff_cold), by up to 41.3 mV (m15 at ss_cold), and these 26 comparisons are listed misses. All three hang on vcas, the VGS of the diode m16, which is drawn 0.44 um wide and needs 21.8 mV more at tt and 43.2 mV more at ss_cold than a 5 um device at the same current density. In the same run m12 kept 38.5 mV at ss_hot, 36.7 mV at sf_low_hot and 46.0 mV at fs_low_hot, where the model gave 61.5 mV, 53.8 mV and 50.8 mV.

The check runs on the schematic netlist, so the wiring is not in the model.

## Sizing

`ddasizer size dda --spec signoff/dda.limits.toml --load 0.5p` reads the corners and every row with a min or max from the specification, the load from `--load`, and the bias current from the `.param ibias` line of the benches. It holds each binding row at every corner, and the same rows at sf and fs at the lowest supply of the corners and at both of their temperature extremes (the skewed points). Stretch rows are not sized. A row on a figure that the sizer does not know, or a binding row on one that it does not predict, a missing or garbled specification, bench, gm/ID table or table of passives, a kit other than ihp-sg13g2, and a missing, negative or absurd load stop it with exit code 2 and a message that names the file and the field.

The sizer works in three passes.

1. The first cut takes the current that the supply row leaves after the bias branches, gives 30 % of it to the two tails, sizes the inputs for the offset row with the Pelgrom budget and for gm/ID of 17, sets Cc from the GBW row at the slowest corner and Rz from the second stage's gm, and scans the shape of the cascode-gate diode (m16) for the most headroom of the sink and its cascode, and M9's current density against the mirror's for the best CMRR of the worst mode.
2. A seeded local search on the model moves twelve knobs in their logarithm (input W and L, tail current and length, mirror W, sink current, M9's density against the mirror's, Cc, Rz, the shape of m16 and the gm/ID of the current sources). Lengths stay on the tables' axis. Each candidate is scored by a smooth least margin over every row at every point, a row past its limit counting four times its shortfall, and the headroom rule counts as a row of its own.
3. Verification runs the project's own benches (`ac`, `op`, `offset`, `cmrr`) on the schematic at every corner and skewed point (the offset bench at the corners only), with the bias and the load written once as parameters. Each figure is derated by the loss on extraction that the report Loss on extraction measured on the previous signed-off cell at the same point. The model is then shifted by what ngspice measured at each point, and the search runs again within a factor of 1.22 of each knob. The mismatch rows come last, at the specification's sample counts (100 offset and 30 CMRR samples at each of the 7 corners, 910 runs). The mismatch term of each CMRR mode that a pass measures is carried into the model, scaled with the input area as Pelgrom's law scales it, and after one more search ac and op run again at every point, with cmrr at the skewed points, before the second pass.

The model is the operating point of the follower solved from the gm/ID tables (`src/ddasizer/operating.py`), the nodal model of the loops through vnp and vpn, the nodal common-mode model of each CMRR mode, the Pelgrom budget and the supply current. Its operating point carries the imbalance of the first stage: M9's VSG sets the first-stage output, M8's current at that VSD sets what the inputs must supply, and the loop moves vnp until they do, which is the systematic offset. The headroom rule (VDS at least vdsat + 50 mV for every device but the diodes) is held at every corner and skewed point, and the input devices on the first-stage output have their VDS from VDD - VSG(M9). The rows and the margin rule come from the specification and the plan's section Verification; the only figures taken from the previous cell are the loss on extraction and the first estimate of the mismatch term.

The sizer stops when every binding row holds with its margin, or when its budget of 10 deterministic runs a corner and two mismatch passes is spent. A row that misses its limit after the budget, or that the model misses by more than its prediction tolerance, ends the run with exit code 3, a line for each such row with its best figure, and no record written. Otherwise it writes the record with the sizes, the bias, a sizing block (the knobs, the model's figures and the ngspice figures at every point, the least figure of each mismatch row, each row's least margin in units of the margin rule, any headroom below the rule, and the ngspice runs), and a source field that names the command. The same specification gives the same record byte for byte: `make size` runs the sizer and compares its output with the committed record.

The op bench of every verification round also prints VDS over vdsat of every saturated device, as the check's does, and the record keeps the least of them at each point with its device (`headroom_mv` and `headroom_device` in the ngspice figures) and every point below the rule (`headroom_mv_below_rule_ngspice`). The sizer does not hold the rule on these figures, because the committed record misses it: m12 keeps 38.5 mV at ss_hot, 36.7 mV at sf_low_hot and 46.0 mV at fs_low_hot (the record of commit b86a8ef, written by `make size`), where the model gave 61.5 mV, 53.8 mV and 50.8 mV. The model's error comes from m16, drawn 0.44 um wide against the tables' 5 um (section Tables and model). A sizer that drew every finger within 4.5 um to 5.5 um, with the current of the vcas branch as a thirteenth knob, was tried and not taken: its first cut could find no length and current of a one-finger m16 that left m12 more than 1.5 mV at fs_low_hot and 11.0 mV at sf_low_hot while m10 kept its own at the cold points, against 50 mV. With out at VDD/2 the two headrooms add up to VDD/2 - vdsat10 - vdsat12, so vcas only splits them, and the VGS of a diode at another length and current density than m12 moves across temperature otherwise than VGS12 + vdsat10 does: the hot points starve m12 and the cold ones m10. The rule needs a bias whose vcas tracks VGS12 plus VDS10 (a replica of m12 over a device in the sink's place), which is a change of the cell's topology, and it stays open until then.

The run `taskset -c 2-7 ddasizer size dda --spec signoff/dda.limits.toml --load 0.5p --workers 6 --out /tmp/size_bench/dda.json` at commit b23e74c, which wrote a file equal to the committed record byte for byte, took 2 min 38 s on six cores of this machine while a CI run had the other two.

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

The sizer prints the mismatch runs as a running count, so its line after the second pass says 1820. Each corner took its 10 deterministic runs and each skewed point 9, as the offset bench runs only at the corners. The record's ngspice figures are those of the final sizes: the loop figures and the current from the last runs, and at the corners the CMRR and offset from the last mismatch pass. A search on the model took 22 s, against the plan's budget of 10 s for the model passes (42 s before commit 28b1009), because each of the 400 candidates solves the operating point and both loops at the four points that bind the best so far, and at all 11 points when it beats it.

The sizer was also run on points of our own in `tests/cases/`.

| specification | load | result |
|---|---|---|
| `dda_1pf.limits.toml`: the rows of the specification with GBW at least 30 MHz | 1 pF (`--load 1p`) | exit code 3 after both mismatch passes: cmrr_d_db 54.79 dB at ss_hot, derated, against 55 (a listed miss, `tests/cases/dda_1pf.misses`); `make cases` sizes it again and fails unless it ends with exactly that line |
| `dda_low.limits.toml`: supply current at most 130 uA, GBW at least 25 MHz, the other rows as the specification's | 0.5 pF | exit code 3 after both mismatch passes: cmrr_p_db 51.98 dB and cmrr_c_db 51.76 dB at ss_hot, cmrr_d_db 49.87 dB at ss_cold, each derated (a miss, listed here; with straight lines along VDS it missed only cmrr_d_db, with 53.58 dB) |
| `dda_60ua.limits.toml`: supply current at most 60 uA, GBW at least 8 MHz | 0.5 pF | exit code 3: idd_ua 60.66 uA at ff_hot, vos_sigma_mv 3.03 mV at ss_hot, cmrr_p_db 54.74 dB and cmrr_c_db 54.29 dB at ff_hot, cmrr_d_db 53.26 dB at ss_cold, each derated |
| `dda_200ua.limits.toml`: supply current at most 200 uA, GBW at least 30 MHz | 0.5 pF | sized, least margin 0.02 (cmrr_c_db) |
| `dda_600ua.limits.toml`: supply current at most 600 uA, GBW at least 55 MHz | 0.5 pF | exit code 3: cmrr_p_db 53.68 dB and cmrr_d_db 54.15 dB at ss_hot, derated |
| `dda_fast.limits.toml`: 500 MHz at 300 uA | 0.5 pF | exit code 3 after the model passes, with seven rows that the model misses past its tolerance (GBW 334.6 MHz at tt); `tests/test_size.py` runs an equal point and checks that an existing record is left untouched |

The three points across a decade of current were each sized once, by the sizer of commit c938b40, and are not run in CI. At 60 uA the first cut spends what the supply row leaves after the 20 uA of the two bias branches, and the search then finds too little current for the other rows, so the supply row itself is missed by 1 %. A first cut that took the current of each branch from the rows instead (the tails from the input gm that GBW needs with Cc against the load, the sink from the phase margin and both from the slew rows, with the supply row held only as a limit) was tried and not taken. It left the 60 uA point 11.7 uA under its supply row but missed its CMRR rows (cmrr_d_db 50.69 dB at ss_cold), lost the 200 uA point (GBW 27.16 MHz, cmrr_d_db 49.86 dB), and lost the DDA itself (GBW 47.29 MHz and cmrr_d_db 52.98 dB at ss_hot). The budget that the old first cut fills gives the inputs two to four times the area that the offset row asks, and the CMRR rows under mismatch live on that area, which the search after a mismatch pass can move by only 1.22 times a knob. The repair needs the input area sized from the CMRR rows with mismatch as well, and a first attempt at that lengthened the inputs to 3 um to 4 um and cost about 20 deg of the model's phase margin. The bias current also stays at the benches' 10 uA, because sign-off runs the benches as they are written.

The 1 pF point was met up to commit e5935c1 with a least margin of 0.49 on the d mode, and `signoff run tests/cases/dda_1pf.toml --only spec` at commit bd17b2e held that record on the schematic at the 7 corners (least figures gain 56.6 dB, GBW 33.7 MHz and CMRR d 56.5 dB at ss_hot, PM 69.2 deg at ff_cold, 263 uA at ff_hot, offset sigma 1.74 mV at ss_hot). With the benches' node sets and tighter tolerance (commit bd7c403) round 2 ended with a least margin of 0.65 on the supply current, where it had ended with 0.61 on the phase margin, the search after the first mismatch pass took another path, and the point now misses its d mode by 0.21 dB. Its search after that pass already expected a least margin of -0.05, where the old one expected -0.12 and then measured 0.49, so the point sits at the edge of what two mismatch passes can reach, and the old pass was not a margin. The record of commit bd17b2e and its configuration were removed with the point's pass. Before the lookup along VDS changed, the same check of the low-power point with its CMRR rows at 50 dB, run once outside CI, met every row with CMRR d 52.7 dB at ss_cold as its least figure; it was not run again.

## Results

The benches are plain ngspice decks in `benches/`, fed from `{vdd}` with every input at VDD/2. Each writes the bias current and the load once, as `.param ibias=10u cload=0.5p`, and a later `.param` line overrides them, as the sizer's decks and signoff's corner parameters do.

| bench | circuit | figures |
|---|---|---|
| ac | two unity-gain followers, one closed through vnp and one through vpn (the two inputs whose drains sit on the mirror's diode node), each with a Tian probe between out and the input | gain_db, gbw_mhz, pm_deg, printed once for each loop; also gain_vnp_db, gbw_vnp_mhz, pm_vnp_deg and the same for vpn |
| op | unity-gain follower through vnp | idd_ua, with the bias current |
| offset | unity-gain follower through vnp | vos_mv, vos_abs_mv |
| cmrr | open loop, closed at DC, one ac source on each input; the parameter dcm moves the common mode off VDD/2 | cmrr_p_db, cmrr_n_db, cmrr_c_db, cmrr_d_db |
| tran | two unity-gain followers, a 0.4 V step about VDD/2 on vnn with the loop through vnp, and on vpp with the loop through vpn | slew_rise_vus, slew_fall_vus from 20 % to 80 % of each edge, once for each follower |
| range | open loop, closed at DC: the first pair at a common mode cm with out at VDD/2, the second pair at cm with out held at VDD/2 by a source in the loop, and every input at VDD/2 with out moved to cm; cm steps 40 mV at a time from VDD/2 down and then up until each circuit's gain, read at 10 Hz, has fallen 6 dB | cmir_low_v, cmir_high_v for each pair and swing_low_v, swing_high_v, each where the gain has fallen 6 dB from its value at VDD/2, interpolated between the last two steps |
| inverter | the paper's inverter (vpp and vnn at VDD/2, the input on vpn, the loop through vnp), and the same with the loop through vpn and the input on vnp; input swept 2 mV at a time over VDD/2 +- 0.3 V | gain_err_pct from the slope at VDD/2, dyn_range_mv, the largest amplitude within which every input keeps the error, less its value at VDD/2, under 1 % of its amplitude |
| shifter | the paper's shifter (input on vnn, loop through vnp, 100 mV across the first pair about VDD/2), and the same with the input on vpp, the loop through vpn and the shift across the second pair | shift_err_mv, the error of the shift with the input at VDD/2, offset included |
| rout | the two followers of ac, a 1 A ac current into out at 100 kHz | rout_ohm |
| psrr | the two followers of ac, 1 V ac on VDD at 1 kHz; vref and the bias current carry no ripple | psrr_db, the output ripple below the supply's, which is the ripple referred to the input at a gain of one |
| noise | the two followers of tran, the input on vnn and on vpp | noise_nv, the input-referred density at 1 MHz |

Every bench that holds two circuits prints each row's figure once for each, so the row judges both loops and both pairs.

Every bench but tran and range starts the operating point with a `.nodeset` of each follower's output at the level that the follower holds it (vref, or vref plus the shift), and every bench but tran solves it to `reltol=1e-5`. From zero volts ngspice's first Newton iteration failed on nearly every run after extraction and fell back to gmin stepping, about 295 iterations of 2.5 ms each. From the node set it converges directly on most runs, and an offset run after extraction fell from 1.6 s to 1.0 s. The two starts need not end on the same solution: on one run they ended 9.8 uV apart on the first-stage output, within the tolerance of the Newton iteration. Twelve cmrr runs of signoff's folders at commit 2365595, each run from both starts, differed by up to 0.7 % of a CMRR figure at the default reltol of 1e-3 (0.5 dB on the c mode at ss_hot, VDD/2 + 50 mV) and by 2.2 % on a p mode near a null. At 1e-5, ten of the twelve agreed within 0.005 %, and two n modes still differed by 0.27 % (97.36 dB against 97.61 dB at ff_hot, VDD/2 + 50 mV) and 0.63 % (fs, VDD/2 - 50 mV). The tighter tolerance cost no time. The cmrr bench runs three ac analyses at one operating point (the differential step of the p port, the common step of the p port and that of the n port) and takes the c mode as the sum of the two common steps and the d mode as their difference. Each analysis repeats the operating point, so five analyses cost five of them, and a cmrr run after extraction fell from 4.9 s to about 1.4 s with the node set. `tests/test_benches.py` drives all four inputs together, and then the n port in opposition, at tt on the schematic and holds both modes to the bench's sum and difference within 0.01 dB. A range edge that the sweep does not reach is printed as the end of the sweep (0 V or the supply), and a dynamic range that holds over the whole sweep as 300 mV, so the figure is never better than what was measured.

The Tian probe is a zero-volt source between out and the fed-back input and a zero-ampere current source into that input. One ac run drives the source and one the current source, and the loop gain is -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)). `tests/test_benches.py` compares the bench's phase margin with a second simulation at ff_cold, the follower through vnp driven on vpn (`tests/cases/follower.sp`): at the loop's crossover its gain must be 1/(2 sin(PM/2)) within 0.3 dB.

`tests/test_benches.py` also compares each new kind of figure at tt on the schematic with a hand figure worked from the device values that ngspice prints at the operating point. The bench figures below were printed by `signoff sim signoff/dda.toml BENCH --corner tt --schematic` at commit a89223e, the 10 MHz noise and the device values by the tests' own runs:

| figure | bench | hand | test bound |
|---|---|---|---|
| slew_rise_vus | 46.7 V/us | tail current over Cc, 34.9 uA / 0.666 pF = 52.4 V/us | 0.7 to 1.3 times |
| slew_fall_vus | 42.4 V/us | the lesser of the above and the sink current over Cc plus the load | 0.7 to 1.3 times |
| rout_ohm | 36.8 Ohm | 1 / (gds9 + the cascoded sink's conductance) over the DC loop gain, 34.2 kOhm / 832 = 41 Ohm | 0.7 to 1.4 times |
| noise_nv | 18.3 nV/rtHz at 10 MHz, 23.2 at 1 MHz | 4kT (2/3) (sum of 1/gm of the four inputs + (gm7 + gm8) / gm_in^2), 14.6 nV/rtHz; the 1 MHz figure must exceed it | 0.8 to 1.6 times |
| gain_err_pct | 0.089 % | 100 / (1 + A0), 0.12 % | 0.6 to 1.6 times |
| cmir and swing edges | 0.194 V, 0.978 V (first pair), 0.247 V, 0.915 V (out) | the gain gm1 / (gds1 + gds4 + gds8) times gm9 / (gds9 + the sink's conductance) at each edge, 6.0 dB below its value at VDD/2 | 6 dB +- 1.5 dB |

The headroom relations of the architecture do not place the 6 dB edges: the tail leaves saturation at VGS1 + vdsat5 = 0.43 V, but the first stage's gain hardly depends on its current in weak inversion, so the gain falls 6 dB only at 0.19 V; and the output moves 0.14 V inside VDD - vdsat9 before ro9 has fallen by half. The edges are therefore checked by the gain that the device values give there. The inverter's slope also carries the d-mode rejection of the two pairs, which is why it lies below 1 / (1 + A0).

The run `signoff run signoff/dda.toml` on the sized record with the layout of commit 14283eb gave the figures below after extraction with wire resistance, with drc, lvs, pex and the three planted faults passing, and ended with SIGNOFF PASS (28 of 28 spec items). The head draws the same GDS byte for byte. Offset is taken over 100 mismatch samples and CMRR over 30 at each corner. The ac figures are the least of the two loops. The rows at sf and fs, 1.08 V, -40 C and 125 C, the CMRR rows at VDD/2 - 50 mV and + 50 mV and the margin rows are the project's own.

| figure | worst value | at | limit | with its margin |
|---|---|---|---|---|
| gain_db | 55.3 dB | ss_hot | at least 50 | 53, met |
| gbw_mhz | 51.6 MHz | ss_hot | at least 50 | 55, not met (stretch row) |
| pm_deg | 64.6 deg | ff_cold | at least 55 | 60, met |
| idd_ua | 282 uA | ff_hot | at most 300 | 270, not met (stretch row) |
| vos_sigma_mv | 1.80 mV | ss_hot | at most 3 | 2.7, met |
| cmrr_p_db | 61.6 dB | ss_cold | at least 55 | 58, met |
| cmrr_n_db | 59.6 dB | ss_cold | at least 55 | 58, met |
| cmrr_c_db | 59.6 dB | ss_cold | at least 55 | 58, met |
| cmrr_d_db | 56.3 dB | ss_hot | at least 55 | 58, not met (stretch row) |
| gain_db at sf and fs, 1.08 V | 55.2 dB | fs, 125 C | at least 50 | |
| gbw_mhz at sf and fs, 1.08 V | 56.3 MHz | sf, 125 C | at least 50 | |
| pm_deg at sf and fs, 1.08 V | 70.6 deg | sf, -40 C | at least 55 | |
| vos_sigma_mv at sf and fs, 1.08 V | 1.81 mV | sf, 125 C | at most 3 | |
| cmrr_d_db at sf and fs, 1.08 V | 56.9 dB | fs, 125 C | at least 55 (the least of the four modes) | |
| cmrr_p_db at VDD/2 +- 50 mV | 60.0 dB | ss_cold, - 50 mV | at least 55 | |
| cmrr_n_db at VDD/2 +- 50 mV | 57.8 dB | ss_cold, - 50 mV | at least 55 | |
| cmrr_c_db at VDD/2 +- 50 mV | 57.7 dB | ss_cold, - 50 mV | at least 55 | |
| cmrr_d_db at VDD/2 +- 50 mV | 55.3 dB | ss_hot, - 50 mV | at least 55 | |
| vos_sys_mv | 2.40 mV | ss_hot | at most 2 (stretch, open) | |
| area_um2 | 10550 um2 | | at most 5000 (stretch, open) | |

The stretch rows of the new benches were measured by the run `signoff run signoff/dda.toml` at commit a89223e (SIGNOFF PASS, every figure above unchanged in its first three digits), which wrote `doc/datasheets/dda.md`:

| figure | worst value | at | limit | state |
|---|---|---|---|---|
| slew_rise_vus | 47.1 V/us | ss_hot | at least 25 | met |
| slew_fall_vus | 31.0 V/us | ss_cold | at least 25 | met |
| cmir_low_v | 0.295 V | ss_cold | at most 0.5 | met |
| cmir_high_v | 0.807 V | ss_hot | at least 1.0 | open |
| swing_low_v | 0.347 V | ff_hot | at most 0.15 | open |
| swing_high_v | 0.799 V | ss_hot | at least 1.05 | open |
| dyn_range_mv | 28 mV | ss_cold | at least 200 | open |
| inv_gain_err_pct | 0.119 % | ss_hot | at most 1 | met |
| shift_err_mv | 5.37 mV | ss_cold | at most 3 | open |
| rout_ohm | 56.6 Ohm | ss_hot | at most 200 | met |
| psrr_db | 49.4 dB | ss_hot | at least 50 | open |
| noise_nv | 31.7 nV/rtHz | ss_hot | at most 40 | met |

The open rows stand in `signoff/pending` with these figures. The common-mode range, the inverter's dynamic range and the shifter's error are the weaknesses of the first stage that the plan's rival first stage takes up; the swing is lost to the output stage's own output resistance well inside its saturation limits.

The margin rule asks each binding row to hold with 3 dB, 5 deg or 10 % at its worst corner after extraction. Six of the nine margin rows are met and gate CI. The other three (GBW, supply current and the d mode) are stretch rows of `signoff/dda.toml` and stand in `signoff/pending` with their best figures. The sizer stopped at its budget with the d mode 0.13 margins over its limit. The four CMRR rows at VDD/2 +- 50 mV are met by this record and gate CI, although the sizer does not hold them, and the d mode holds its row by only 0.3 dB. Extraction cost this cell less phase margin than the sizer assumed: 67.4 deg on the schematic against 64.6 deg after extraction at ff_cold, where the cell of the first sized record lost 10.9 deg. The figures of the earlier one-column layout of the same record (commit bd17b2e) are in the report DDA attempts, section Floorplan.

The CMRR rows rely on M9 running at a higher current density than the mirror (1.26 times in the sizer's terms), which cancels most of the systematic common-mode gain and costs the systematic offset. The sized cell differs from the record that was tuned on the benches (report DDA attempts): its inputs are 42.92/1.5 um against 48/2 um, its tails 98/6 um mirrored from a 28.59/6 um diode, its mirror 33.56/0.35 um, M9 126.49/0.35 um, and its sink 362.4/4 um in fingers of about 5 um, so the tables' finger width fits every device. In the model every saturated device keeps at least 50.0 mV over vdsat at every corner and skewed point, the least being the sink at ss_cold and its cascode at fs, 1.08 V and 125 C (50.8 mV).

The sizer's first record (commit f7cfdf1, straight lines along VDS) passed the same run with 23 spec items, when the rows at VDD/2 +- 50 mV and the p-mode margin row were still stretch rows: GBW 51.9 MHz, 287 uA, CMRR p 57.0 dB and d 55.8 dB at ss_cold, and d 53.9 dB at VDD/2 - 50 mV.

## Datasheet

`ddasizer datasheet dda` writes `doc/datasheets/dda.md` from a whole run of `signoff run signoff/dda.toml` that ended with SIGNOFF PASS. It takes every row of the specification and of the configuration, binding and stretch, with its limit, its worst value and where, its margin and the spread of its values over corners and samples, from `spec/values.csv`, and the verdict from `report.json`. It adds the ports, the sizes of the record, the loop gain and phase of the follower through vnp at every corner (written by the ac bench into `loop_vnp.txt` in each run's folder), the histogram of the offset samples at the corner of the worst offset sigma, a picture of the GDS, and a table against the figures of the reference paper. The datasheet names the commit and the sha256 of the layout and schematic that the run judged, and a layout whose sha256 differs from the run's is refused. A missing or garbled `values.csv` or `report.json`, a run that did not pass, or a row without a figure stops the command with exit code 2, and nothing is written. The datasheet and its plots are generated files and say so.

`make test` runs `ddasizer datasheet dda --check` after CI's own sign-off run. It renders the results table from that run and fails when any row differs from the committed datasheet; the plots are not compared.

## Sign-off

The project is signed off by `signoff`, a command that the project needs on the machine but does not contain. It runs DRC and LVS on the kit's decks, extracts the layout and simulates the benches of `benches/` on the extracted netlist at every corner of the specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its best figure.

| design | configuration | specification |
|---|---|---|
| dda | `signoff/dda.toml` | `signoff/dda.limits.toml` |

The specification files and the first pending list are copies of a locked set and are never edited. The pending list only loses rows as they are met, and every row says why it is open.

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project. The copy must then fail the command named in its `[[fault]]` entry. The commands set `PYTHONPATH=src`, because the copy's virtual environment still points at the original sources.

| fault | patch | caught by |
|---|---|---|
| beta_half | drops the factor of 2 from beta in eq. 3-10 and in the linear range | the model tests against ngspice (`tests/test_model.py`) |
| centroid_break | the placer puts m1 and m2 in the order m1 m1 m2 m2 in rows 1 and 4 | `ddasizer centroid dda` on the rebuilt GDS |
| doubled_cc | the netlist writer draws Cc twice as long as the record | `ddasizer check dda --listed tests/cases/check_misses.toml` on the rebuilt netlist (GBW about 45 % low) |

## Known misses

What the project knows to fall short, each held by a list or a run so that it stays true, and each with its best figure. The rows of the specification that are not met stand in `signoff/pending` instead.

| miss | held by | best figure | why it stays |
|---|---|---|---|
| the model's CMRR of the p mode at fs | `tests/cases/check_misses.toml`, `make check` | 107.0 dB predicted against 124.2 dB in ngspice, 17.25 dB off against 3 dB, 69 dB above the row | a deep null that turns on differences below the tables' resolution; three lookups tried (section Tables and model) |
| the model's headroom of m10, m12 and m15 | `tests/cases/check_misses.toml`, `make check` | up to 41.3 mV off (m15 at ss_cold) against 10 mV | vcas is the VGS of m16, drawn 0.44 um wide against the tables' 5 um |
| the headroom rule in ngspice | the record's `headroom_mv_below_rule_ngspice`, written by `make size` | m12 keeps 36.7 mV at sf_low_hot, 38.5 mV at ss_hot and 46.0 mV at fs_low_hot, against 50 mV | the cascode bias needs a replica of m12 (section Sizing) |
| the 1 pF point of our own | `tests/cases/dda_1pf.misses`, `make cases` | cmrr_d_db 54.79 dB at ss_hot, derated, against 55 | two mismatch passes do not reach it (section Sizing) |
| the points at 60 uA and 600 uA of our own | runs outside CI, section Sizing | idd_ua 60.66 uA at ff_hot against 60; cmrr_p_db 53.68 dB at ss_hot against 55 | the first cut fills the supply row's budget, and a first cut from the rows lost the DDA itself (section Sizing) |
| the low-power point of our own | a run outside CI, section Sizing | cmrr_d_db 49.87 dB at ss_cold, derated, against 55 | at 130 uA the sizer takes the p, c and d modes only to 49.9 dB to 52.0 dB; CI holds the 1 pF point instead |
| CI's time for the DDA | the stage times above | 43 min on 2 cores against 30 min | sign-off simulates 1857 mismatch samples after extraction, one process each |
| the model passes | the sizer's printed times | 23 s a search against the plan's 10 s | every candidate solves the operating point and both loops at four points and, when it beats the best, at all 11 |

## Folders

| folder | contents |
|---|---|
| `src/ddasizer/` | record loader with the kit's size limits, specification reader, cell topologies, netlist writer, layout generator and router, gm/ID and passive tables, operating point, model, sizer, prediction check, datasheet writer, output writer, command line; `drc/` holds the LU.b, wide-line space and antenna checks |
| `designs/` | sizing records |
| `cells/` | netlists written from the records |
| `benches/` | ngspice testbenches |
| `signoff/` | configurations, specification, pending list |
| `tests/` | unit tests, with inputs written here in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, reports, and the generated datasheets in `doc/datasheets/` |
