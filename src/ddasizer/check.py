import json
import math
import os
import statistics
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sim
from .model import Stage, dc_gain, offset_sigma as pelgrom_sigma, unity_crossing
from .tables import PER_WIDTH, VGS, Table
from .topology import CELLS

# prediction tolerances
TOLERANCE = {"gain_db": ("dB", 3.0), "gbw_mhz": ("relative", 0.20), "pm_deg": ("deg", 8.0), "idd_ua": ("relative", 0.10), "vos_sigma_mv": ("relative", 0.25)}
SAMPLES = 50
# sigma(dVT) = A / sqrt(W L) of the kit's mismatch library, in V um
PELGROM = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
LOAD = 0.5e-12
NODES = ("da", "db", "tp", "tn", "out", "nc", "vcas", "pb", "ibias", "fb")


def transistors():
    return [(name, device.model) for name, device in CELLS["dda"].devices.items() if device.model.startswith("sg13_lv_")]


def deck(record, corner, netlist):
    rz, cc = record["devices"]["rz"], record["devices"]["cc"]
    mos = transistors()
    currents = "\n".join(f"let {name}_id = abs(@n.xdut.x{name}.n{model}[ids])" for name, model in mos)
    lets = "\n".join(
        f"let {node}_v = v(xdut.{node})" if node not in ("out", "ibias", "fb") else f"let {node}_v = v({node})" for node in NODES
    )
    return f"""dda operating point, passives and open-loop response for the prediction check
{sim.header(corner)}.include {Path(netlist).resolve()}
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}
ib vdd ibias dc 10u
vin vpp vref dc 0 ac 1
xdut vpp vref fb vref out ibias vdd 0 dda
lfb out fb 1e6
cfb fb vref 1
cl out 0 {LOAD:g}
vr rtop 0 dc 0.1
xrz rtop 0 0 rppd w={rz['w_um']:g}u l={rz['l_um']:g}u b=0
vc ctop 0 dc 0 ac 1
xcc ctop 0 cap_cmim w={cc['w_um']:g}u l={cc['l_um']:g}u
.control
set num_threads=1
op
{lets}
let vdd_v = v(vdd)
let idd_ua = -i(vdd)*1e6
let rz_ohm = 0.1/abs(i(vr))
{currents}
print {' '.join(f'{node}_v' for node in NODES)} vdd_v idd_ua rz_ohm
print {' '.join(f'{name}_id' for name, _ in mos)}
ac dec 40 1 1e10
let phase_deg = 180/pi*cph(v(out))
meas ac gain_db find vdb(out) at=10
meas ac unity_hz when vdb(out)=0 fall=1
meas ac phase_at_unity find phase_deg when vdb(out)=0 fall=1
let cc_im = imag(i(vc))
meas ac cc_current find cc_im at=1e6
let gbw_mhz = unity_hz/1e6
let pm_deg = 180 + phase_at_unity
let cc_f = abs(cc_current)/(2*pi*1e6)
print gbw_mhz pm_deg cc_f
.endc
.end
"""


def offset_deck(corner, netlist, seed):
    return f"""dda follower through vnp, one mismatch sample
{sim.header(corner, mismatch=True, seed=seed)}.include {Path(netlist).resolve()}
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}
ib vdd ibias dc 10u
xdut vref vref out vref out ibias vdd 0 dda
.control
set num_threads=1
op
let vos_mv = 1e3*(v(out) - v(vref))
print vos_mv
.endc
.end
"""


def offset_sigma(corner, netlist, runs_dir, samples=SAMPLES, workers=2):
    def one(seed):
        log = sim.run(offset_deck(corner, netlist, seed), Path(runs_dir) / f"{corner.name}_offset" / str(seed))
        return sim.figures(log, ["vos_mv"])["vos_mv"]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        values = list(pool.map(one, range(1, samples + 1)))
    if len(set(values)) < 2:
        raise sim.SimulationError(f"{corner.name}: the mismatch samples did not vary")
    return statistics.stdev(values)


def terminals(cell, name, voltages):
    drain, gate, source, body = (voltages[pin] for pin in cell.devices[name].pins)
    if cell.devices[name].model.endswith("pmos"):
        return source - gate, source - drain, body - source
    return gate - source, drain - source, source - body


def device(tables, record, cell, name, voltages, quantity, currents=None):
    """A quantity of one device from the tables; with currents, at the simulated current density (gm/ID style)."""
    size = record["devices"][name]
    table = tables[cell.devices[name].model]
    vgs, vds, vsb = terminals(cell, name, voltages)
    if currents is not None and quantity != "id":
        vgs = gate_for_current(table, size, currents[name], vds, vsb)
    value = table.look(quantity, size["l_um"], vgs, vds, vsb)
    return value * size["w_um"] if quantity in PER_WIDTH else value


def gate_for_current(table, size, current, vds, vsb):
    low, high = VGS[0], VGS[-1]
    density = current / size["w_um"]
    if not table.look("id", size["l_um"], low, vds, vsb) <= density <= table.look("id", size["l_um"], high, vds, vsb):
        raise ValueError(f"{density:g} A/um is outside the table's current range")
    for _ in range(40):
        middle = (low + high) / 2
        if table.look("id", size["l_um"], middle, vds, vsb) < density:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def predict(record, tables, voltages, currents, cc, rz):
    cell = CELLS["dda"]

    def q(name, quantity):
        return device(tables, record, cell, name, voltages, quantity, currents)

    # cascoded sink seen from the output
    sink = q("m12", "gds") * q("m10", "gds") / (q("m12", "gm") + q("m12", "gmb"))
    stage = Stage(
        gm1=q("m1", "gm"),
        cdg1=q("m1", "cdg"),
        g1=q("m1", "gds") + q("m4", "gds") + q("m8", "gds"),
        c1=q("m9", "cgg") - q("m9", "cgd") + q("m1", "cdd") + q("m4", "cdd") + q("m8", "cdd"),
        gm7=q("m7", "gm"),
        gdb=q("m7", "gm") + q("m7", "gds") + q("m2", "gds") + q("m3", "gds"),
        cdb=q("m7", "cgg") + q("m8", "cgg") + q("m7", "cdd") + q("m2", "cdd") + q("m3", "cdd"),
        gm9=q("m9", "gm"),
        cdg9=q("m9", "cdg"),
        g2=q("m9", "gds") + sink,
        c2=LOAD + q("m9", "cdd") + q("m12", "cdd"),
        cgd9=q("m9", "cgd"),
        cc=cc,
        rz=rz,
    )
    unity, margin = unity_crossing(stage)

    # Pelgrom budget of the four inputs and the mirror, with gm/ID at the simulated currents
    def pelgrom(name):
        size = record["devices"][name]
        return (PELGROM[cell.devices[name].model], size["w_um"], size["l_um"])

    ratio = {name: q(name, "gm") / currents[name] for name in ("m1", "m7")}
    sigma = pelgrom_sigma(pelgrom("m1"), pelgrom("m7"), ratio["m1"], ratio["m7"])
    # the supply current is predicted from the node voltages alone
    supply = sum(device(tables, record, cell, name, voltages, "id") for name in ("m7", "m8", "m9", "m14", "m15")) + record["bias"]["ibias_ua"] * 1e-6
    return {"gain_db": 20 * math.log10(dc_gain(stage)), "gbw_mhz": unity / 1e6, "pm_deg": margin, "idd_ua": supply * 1e6, "vos_sigma_mv": sigma * 1e3}


def compare(figure, predicted, simulated):
    kind, limit = TOLERANCE[figure]
    if kind == "relative":
        error = abs(predicted - simulated) / abs(simulated)
    else:
        error = abs(predicted - simulated)
    return error, error <= limit


def run(record, netlist, table_dir="build/gmid", runs_dir="build/check/runs", corners=None, samples=SAMPLES):
    rows = []
    for corner in corners or sim.corners():
        tables = {model: Table(Path(table_dir) / f"{model}_{corner.name}.npz") for model in ("sg13_lv_nmos", "sg13_lv_pmos")}
        log = sim.run(deck(record, corner, netlist), Path(runs_dir) / corner.name)
        mos = [name for name, _ in transistors()]
        names = [f"{node}_v" for node in NODES] + ["vdd_v", "idd_ua", "rz_ohm", "gbw_mhz", "pm_deg", "cc_f", "gain_db"] + [f"{name}_id" for name in mos]
        values = sim.figures(log, names)
        currents = {name: values[f"{name}_id"] for name in mos}
        voltages = {node: values[f"{node}_v"] for node in NODES}
        voltages.update({"vdd": values["vdd_v"], "vss": 0.0, "vpp": values["vdd_v"] / 2, "vpn": values["vdd_v"] / 2, "vnn": values["vdd_v"] / 2, "vnp": values["fb_v"], "z": values["da_v"]})
        predicted = predict(record, tables, voltages, currents, values["cc_f"], values["rz_ohm"])
        values["vos_sigma_mv"] = offset_sigma(corner, netlist, runs_dir, samples)
        for figure in TOLERANCE:
            error, good = compare(figure, predicted[figure], values[figure])
            rows.append({"corner": corner.name, "figure": figure, "predicted": predicted[figure], "simulated": values[figure], "error": error, "tolerance": TOLERANCE[figure], "pass": good})
    return rows


def report(rows, stream):
    print(f"{'corner':<8} {'figure':<12} {'predicted':>10} {'simulated':>10} {'error':>8} {'tolerance':>10}  verdict", file=stream)
    for row in rows:
        kind, limit = row["tolerance"]
        error = f"{100 * row['error']:.1f} %" if kind == "relative" else f"{row['error']:.2f}"
        tolerance = f"{100 * limit:.0f} %" if kind == "relative" else f"{limit:g} {kind}"
        verdict = "ok" if row["pass"] else "MISS"
        print(f"{row['corner']:<8} {row['figure']:<12} {row['predicted']:>10.3f} {row['simulated']:>10.3f} {error:>8} {tolerance:>10}  {verdict}", file=stream)


def save(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        json.dump(rows, stream, indent=1)
    os.replace(temporary, path)
