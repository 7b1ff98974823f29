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
