# amr-dda-sizer

amr-dda-sizer sizes analog blocks for the IHP SG13G2 process with its 1.2 V core devices. Its first block is the CMOS differential difference amplifier (DDA) of The Design of CMOS DDA and DDA Differential Integrator (Section II). A sizing record holds every device size, the bias current, Cc and Rz. The tool writes the SPICE netlist and the layout of a cell from that one record, so that LVS compares two independent renderings of it.

| command | reads | writes |
|---|---|---|
| `ddasizer netlist dda` | `designs/dda.json` | `cells/dda.spice` |
| `ddasizer layout dda` | `designs/dda.json` | `build/gds/dda.gds` |
| `ddasizer tables` | ngspice, the kit's MOS models | `build/gmid/DEVICE_CORNER.npz` |
| `ddasizer check dda` | `designs/dda.json`, `cells/dda.spice`, the tables | `build/check/dda.json` |
| `ddasizer centroid dda` | `build/gds/dda.gds` | nothing (prints the gate centroids of the inputs) |

A record that is missing, garbled, names an unknown device or kit, lacks a field or holds a size that is not positive stops either command with exit code 2 and a message that names the file and the field. Nothing is written then.

## Use

```
make        # installs the package in build/venv, writes the netlist and the layout, prints the ac figures at tt
make test   # unit tests, the gm/ID tables and the prediction check, every netlist and layout from source, the centroid check, signoff run on every design, the pending list
```

Both commands set up a fresh clone by themselves. They need Python 3.11 with `venv`, and the packages of `pyproject.toml` (numpy, scipy, klayout and pytest) come from PyPI. `.ci/run` installs what CI needs and calls `make test`.

## Layout

The layout generator draws its own MOS finger rows, taps, guard rings and vias with klayout.db, from a rule table that cites the SG13G2 Layout Rules by section. Only the MIM capacitor (cmim) and the zero resistor (rppd) are the kit's PCells. The same record always gives the same GDS, byte for byte, because the GDS is written without time stamps.

Each row is one or more active areas of fingers. The diffusion strips are contacted on Metal1, and every gate net of a row has a Metal1 bar above or below the row, on the first level that is free. Every net of a row has one horizontal Metal3 track across it, and each strip and bar drops a Metal2 stub to the track of its net. The router then joins the tracks of each net with a vertical Metal2 spine to the right of the rows, so Metal2 runs vertically and Metal3 horizontally everywhere outside the devices.

| block, from the bottom | devices | drawn as |
|---|---|---|
| bias row | m12, m13 with m11, m16 | three active areas over a substrate tap |
| sink | m10 | two rows of half the fingers each, over substrate taps |
| tails | m5, m6 | four rows of one two-finger unit of each, in the orders m5 m6, m6 m5, m6 m5, m5 m6, a dummy finger at each row end |
| input quad | m1 to m4 | four rows of two-finger units between two dummy rows, in a P+ ring tied to vss |
| mirror | m7, m8 | one row in the order m7 m8 m8 m7 with end dummies, in an N+ ring tied to vdd |
| output row | m9, m14 with m15 | two active areas over a well tap |
| compensation | cc, rz | cmim with a TopMetal1 strap from the top plate, rppd beside it |

Rows 1 and 4 of the quad hold m1 and m2, and rows 2 and 3 hold m3 and m4. Row 4 is row 1 reversed and row 3 is row 2 reversed, so the four devices share one centroid. In each quad row the source track lies between the two drain tracks. The spines of da and db are kept apart, with vdd between them. A first draft ran them side by side over the whole height, and there da and db coupled by 46 fF and the phase margin at ff_cold was 54.8 deg after extraction. With the spines apart and the quad next to its mirror the same sizing gave 58.6 deg. A dummy finger has its gate, source and drain on the source net of its row, so LVS drops it.

| port | spine | direction |
|---|---|---|
| vpp, vpn | Metal2, 0.2 um | input, first pair |
| vnp, vnn | Metal2, 0.2 um | input, second pair |
| out | Metal2, 0.4 um | output |
| ibias | Metal2, 0.2 um | bias current into the diode m11 |
| vdd, vss | Metal2, 1 um | supplies |

Every port has a pin shape (10/2) inside its spine and a text (10/25) on it.

`ddasizer centroid dda` reads the GDS alone. It extracts the wiring from GatPoly to Metal3 with KLayout, names each net by the port text on its spine, and takes the area-weighted centroid of the gates (GatPoly over Activ) on vpp, vpn, vnp and vnn. The pairs vpp and vpn, vnp and vnn, and vpp and vnp must lie within 50 nm of each other, and a missing or unreadable layout or an input net without gates fails. On the current layout all four centroids coincide, each over 96 um2 of gate.

The kit's PCell library prints a warning that the Python package psutil is missing each time a PCell is drawn. The warning has no effect on the layout.

## Tables and model

`ddasizer tables` sweeps sg13_lv_nmos and sg13_lv_pmos (W = 5 um, one finger) at every corner of the specification. One ngspice process with one thread runs the VGS sweep at each VDS for one device, corner, L and VSB, in its own folder under `build/gmid/runs`, and two processes run at a time. Each table holds id, gm, gds, gmb, cgg, cgs, cgd, cdd, cdg, vth and vdsat, the currents and capacitances per um of width. The kit's cgd and cdd are intrinsic only, so the gate-drain overlap is added to cgd and the overlap and drain junction to cdd. Lookups interpolate linearly in 1/L, VSB, VDS and VGS, and a point outside the grid raises `OutsideGrid`. A sweep that fails or comes back short stops the build, and no table is written then.

| axis | points |
|---|---|
| L (um) | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10 |
| VGS (V) | 0 to 1.32 in 10 mV steps |
| VDS (V) | 0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.32 |
| VSB (V) | 0, 0.2, 0.4, 0.6, 0.8 |

The model in `src/ddasizer/model/` codes the relations of The Design of CMOS DDA and DDA Differential Integrator (eq. 2-3 to 2-5 and 3-4 to 3-10) and the two-stage small-signal model of the DDA. The small-signal model solves the first-stage node and the output with Cc, Rz and the gate-drain capacitance of M9, and it takes the mirror as a pole on the diode node. The drain charge of an input device follows its gate, which gives a right-half-plane zero near 2.5 times the input devices' fT (about 300 MHz at tt with 2 um inputs). A first version without that term put the phase margin 13 deg to 23 deg too high.

`ddasizer check dda` simulates the committed netlist at every corner, reads the node voltages and device currents, looks up each device in the tables at its simulated current density, and compares the model's figures with the ngspice ac run. The offset sigma is the Pelgrom budget of the four inputs and the mirror against 50 mismatch samples of the follower at each corner. It prints every comparison with its tolerance, and it exits with 1 on any miss, on a failed simulation or on a missing table. The supply current is predicted from the node voltages alone. The run `ddasizer check dda` gave the errors below.

| figure | tolerance | largest error | at |
|---|---|---|---|
| gain_db | 3 dB | 1.96 dB | ff_hot |
| gbw_mhz | 20 % | 5.1 % | ss_cold |
| pm_deg | 8 deg | 5.83 deg, predicted high | ff_cold |
| idd_ua | 10 % | 0.3 % | ff_hot |
| vos_sigma_mv | 25 % | 9.8 %, predicted low | ss_hot |

The model's phase margin is 3 deg to 6 deg higher than ngspice at every corner, so a sizer that uses it must keep that much in hand. Its offset sigma is about 9 % low, as the budget leaves out the current-factor and length terms. CMRR is not predicted yet (signoff/pending).

## Results

The benches are plain ngspice decks in `benches/`, fed from `{vdd}` with every input at VDD/2 and 0.5 pF on the output.

| bench | circuit | figures |
|---|---|---|
| ac | open loop, closed at DC through an inductor | gain_db, gbw_mhz, pm_deg |
| op | unity-gain follower through vnp | idd_ua, with the bias current |
| offset | unity-gain follower through vnp | vos_mv, vos_abs_mv |
| cmrr | open loop, closed at DC, one ac source on each input | cmrr_p_db, cmrr_n_db, cmrr_c_db, cmrr_d_db |

The run `signoff run signoff/dda.toml` gave the figures below after extraction, with drc, lvs and pex passing. Offset is taken over 100 mismatch samples and CMRR over 30 at each corner. The rows at sf and fs, 1.08 V, -40 C and 125 C are the project's own.

| figure | worst value | at | limit |
|---|---|---|---|
| gain_db | 53.7 dB | ss_hot | at least 50 |
| gbw_mhz | 53.2 MHz | ss_hot | at least 50 |
| pm_deg | 61.4 deg | ff_cold | at least 55 |
| idd_ua | 266 uA | ff_hot | at most 300 |
| vos_sigma_mv | 1.57 mV | ff_hot | at most 3 |
| cmrr_p_db | 62.2 dB | ff_hot | at least 55 |
| cmrr_n_db | 60.6 dB | ss_cold | at least 55 |
| cmrr_c_db | 58.5 dB | ff_hot | at least 55 |
| cmrr_d_db | 58.4 dB | ss_hot | at least 55 |
| cmrr_c_db at sf and fs, 1.08 V | 55.8 dB | fs, 125 C | at least 55 |
| vos_sys_mv | 2.35 mV | ss_hot | at most 2 (stretch, open) |
| area_um2 | 9101 um2 | | at most 5000 (stretch, open) |

The CMRR rows rely on M9 running at a higher current density than the mirror, which cancels most of the systematic common-mode gain and costs the systematic offset. The reports CMRR without and with mismatch and DDA attempts give the runs.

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
| doubled_cc | the netlist writer draws Cc twice as long as the record | `ddasizer check dda` on the rebuilt netlist (GBW about 45 % low) |

## Folders

| folder | contents |
|---|---|
| `src/ddasizer/` | record loader, cell topologies, netlist writer, layout generator and router, gm/ID tables, model, prediction check, command line |
| `designs/` | sizing records |
| `cells/` | netlists written from the records |
| `benches/` | ngspice testbenches |
| `signoff/` | configurations, specification, pending list |
| `tests/` | unit tests, with inputs written here in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review and reports |
