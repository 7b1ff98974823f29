# amr-dda-sizer

amr-dda-sizer sizes analog blocks for the IHP SG13G2 process with its 1.2 V core devices. Its first block is the CMOS differential difference amplifier (DDA) of The Design of CMOS DDA and DDA Differential Integrator (Section II). A sizing record holds every device size, the bias current, Cc and Rz. The tool writes the SPICE netlist and the layout of a cell from that one record, so that LVS compares two independent renderings of it.

| command | reads | writes |
|---|---|---|
| `ddasizer netlist dda` | `designs/dda.json` | `cells/dda.spice` |
| `ddasizer layout dda` | `designs/dda.json` | `build/gds/dda.gds` |

A record that is missing, garbled, names an unknown device or kit, lacks a field or holds a size that is not positive stops either command with exit code 2 and a message that names the file and the field. Nothing is written then.

## Use

```
make        # installs the package in build/venv, writes the netlist and the layout, prints the ac figures at tt
make test   # unit tests, every netlist and layout from source, signoff run on every design, the pending list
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

Every port has a pin shape (10/2) inside its spine and a text (10/25) on it. The kit's PCell library prints a warning that the Python package psutil is missing each time a PCell is drawn. The warning has no effect on the layout.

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

## Folders

| folder | contents |
|---|---|
| `src/ddasizer/` | record loader, cell topologies, netlist writer, layout generator and router, command line |
| `designs/` | sizing records |
| `cells/` | netlists written from the records |
| `benches/` | ngspice testbenches |
| `signoff/` | configurations, specification, pending list |
| `tests/` | unit tests, with inputs written here in `tests/cases/` |
| `doc/` | design review and reports |
