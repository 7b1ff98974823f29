import json
import re
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import files, sim
from .model import follower, follower_figures, offset_sigma as pelgrom_sigma
from .model.loop import INPUTS, MODES, common_mode
from .operating import HEADROOM_V, SATURATED, SMALL_SIGNAL, NoOperatingPoint, solve, terminals
from .tables import PER_WIDTH, VGS, Table
from .topology import CELLS

# prediction tolerances
TOLERANCE = {
    "gain_vnp_db": ("dB", 3.0),
    "gbw_vnp_mhz": ("relative", 0.20),
    "pm_vnp_deg": ("deg", 8.0),
    "gain_vpn_db": ("dB", 3.0),
    "gbw_vpn_mhz": ("relative", 0.20),
    "pm_vpn_deg": ("deg", 8.0),
    "idd_ua": ("relative", 0.10),
    "vos_sigma_mv": ("relative", 0.25),
    "cmrr_p_db": ("dB", 3.0),
    "cmrr_n_db": ("dB", 3.0),
    "cmrr_c_db": ("dB", 3.0),
    "cmrr_d_db": ("dB", 3.0),
}
LOOPS = ("vnp", "vpn")
LOOP_FIGURES = tuple(f"{figure}_{loop}_{unit}" for loop in LOOPS for figure, unit in (("gain", "db"), ("gbw", "mhz"), ("pm", "deg")))
CMRR_FIGURES = tuple(f"cmrr_{mode}_db" for mode in MODES)
SAMPLES = 50
# sigma(dVT) = A / sqrt(W L) of the kit's mismatch library, in V um
PELGROM = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
CELL = CELLS["dda"]
# every node of the cell, and fb for the input that the op bench feeds back to
NODES = tuple(dict.fromkeys(pin for device in CELL.devices.values() for pin in device.pins if pin != "vss")) + ("fb",)
# the passives are measured apart from the netlist at 0.1 V and 1 MHz
PROBE_V, PROBE_HZ = 0.1, 1e6
HEADROOM_FIGURES = tuple(f"{name}_headroom_mv" for name in SATURATED)
# off vcas, whose diode m16 is far narrower than the tables' 5 um, the model's headroom came within 2.9 mV
# of ngspice on every device at every point, and 10 mV, a fifth of the rule, leaves that room three times over
HEADROOM_TOLERANCE = ("mV", 10.0)


def transistors():
    return [(name, device.model) for name, device in CELL.devices.items() if device.model.startswith("sg13_lv_")]


def probe(instance, device, model):
    return f"@n.{instance}.x{device}.n{model}"


def headroom(instance, device, model):
    """The let line of a device's VDS over its vdsat in mV, from PSP's own vds and vdss.

    Both are taken as magnitudes, so that a pmos reads as an nmos does and as the tables hold it.
    """
    found = probe(instance, device, model)
    return f"let {device}_headroom_mv = 1e3*(abs({found}[vds])-abs({found}[vdss]))"


def headroom_lines(instance):
    """The let lines of every saturated device's headroom in one instance of the cell, and their print line."""
    models = dict(transistors())
    return [headroom(instance, device, models[device]) for device in SATURATED] + ["print " + " ".join(HEADROOM_FIGURES)]


def passives(model):
    return [name for name, device in CELL.devices.items() if device.model == model]


def fed_back(name, ports):
    """The input that a follower feeds back to, the one whose net differs from the other three."""
    nets = [ports[port] for port in INPUTS]
    odd = [port for port in INPUTS if nets.count(ports[port]) == 1]
    if len(odd) != 1 or len(set(nets)) != 2:
        raise sim.SimulationError(f"{name}: no single input is fed back ({' '.join(nets)})")
    return odd[0]


def loop_loads(path):
    """Capacitance on out of each follower of the ac bench, by the input it feeds back to."""
    text = sim.read_bench(path)
    loads = {}
    for name, ports in sim.instances(text, CELL):
        loop = fed_back(name, ports)
        if loop in loads:
            raise sim.SimulationError(f"{path}: two followers through {loop}")
        loads[loop] = sim.capacitance_to_ground(text, ports["out"])
    if sorted(loads) != sorted(LOOPS):
        raise sim.SimulationError(f"{path}: followers through {' '.join(sorted(loads)) or 'no input'}, where {' '.join(LOOPS)} are checked")
    return loads


def cmrr_setup(path):
    """Capacitance on out and the ac frequency of the cmrr bench, which drives each input from its own source."""
    text = sim.read_bench(path)
    found = sim.instances(text, CELL)
    if len(found) != 1:
        raise sim.SimulationError(f"{path}: {len(found)} instances of {CELL.name}, where the cmrr bench needs one")
    name, ports = found[0]
    if len({ports[port] for port in INPUTS}) != len(INPUTS):
        raise sim.SimulationError(f"{path}: {name} shares a net between its inputs ({' '.join(ports[port] for port in INPUTS)})")

    sweeps = re.findall(r"^\s*ac\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M | re.I)
    points = {(kind.lower(), sim.value(count), sim.value(start), sim.value(stop)) for kind, count, start, stop in sweeps}
    if len(points) != 1 or any(kind != "lin" or count != 1 or start != stop for kind, count, start, stop in points):
        raise sim.SimulationError(f"{path}: needs every ac analysis at one and the same frequency")
    (_, _, frequency, _), = points
    return sim.capacitance_to_ground(text, ports["out"]), frequency


def deck(record, corner, netlist, bench="benches/op.sp"):
    """The op bench with the node voltages, device currents and headroom printed, and the record's passives measured beside it."""
    found = sim.instances(sim.read_bench(bench), CELL)
    if len(found) != 1:
        raise sim.SimulationError(f"{bench}: {len(found)} instances of {CELL.name}, where the operating point needs one")
    name, ports = found[0]
    feedback = fed_back(name, ports)

    def voltage(node):
        node = feedback if node == "fb" else node
        if node not in ports:
            return f"v({name}.{node})"
        return "0" if ports[node] == "0" else f"v({ports[node]})"

    mos = transistors()
    elements = []
    for device in passives("rppd"):
        size = record["devices"][device]
        shape = f"rppd w={size['w_um']:g}u l={size['l_um']:g}u b=0"
        elements += [f"v{device}dc {device}dc 0 dc {PROBE_V:g}", f"x{device}dc {device}dc 0 0 {shape}", f"v{device}ac {device}ac 0 dc 0 ac 1", f"x{device}ac {device}ac {device}ac 0 {shape}"]
    for device in passives("cap_cmim"):
        size = record["devices"][device]
        elements += [f"v{device}ac {device}ac 0 dc 0 ac 1", f"x{device}ac {device}ac 0 cap_cmim w={size['w_um']:g}u l={size['l_um']:g}u"]
    lines = [f"let {node}_v = {voltage(node)}" for node in NODES]
    lines += [f"let {device}_id = abs({probe(name, device, model)}[ids])" for device, model in mos]
    lines += [f"let {device}_ohm = {PROBE_V:g}/abs(i(v{device}dc))" for device in passives("rppd")]
    lines += ["print " + " ".join(f"{node}_v" for node in NODES), "print " + " ".join(f"{device}_id" for device, _ in mos)]
    lines += headroom_lines(name)
    lines += ["print " + " ".join(f"{device}_ohm" for device in passives("rppd"))]
    lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    lines += [f"let {device}_f = abs(imag(i(v{device}ac)))/(2*pi*{PROBE_HZ:g})" for device in passives("cap_cmim")]
    lines += [f"let {device}_body_f = abs(imag(i(v{device}ac)))/(2*pi*{PROBE_HZ:g})" for device in passives("rppd")]
    lines += ["print " + " ".join([f"{device}_f" for device in passives("cap_cmim")] + [f"{device}_body_f" for device in passives("rppd")])]
    return sim.bench_deck(bench, corner, netlist, lines, elements=elements)


def offset_sigma(corner, netlist, runs_dir, samples=SAMPLES, workers=2, bench="benches/offset.sp"):
    def one(seeds):
        text = sim.bench_deck(bench, corner, netlist, mismatch=True, seeds=seeds)
        log = sim.run(text, Path(runs_dir) / corner.name / "offset" / f"{seeds[0]}_{seeds[-1]}")
        return [found["vos_mv"] for found in sim.sample_figures(log, seeds, ["vos_mv"])]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        values = [value for chunk in pool.map(one, sim.chunks(range(1, samples + 1))) for value in chunk]
    if len(set(values)) < 2:
        raise sim.SimulationError(f"{corner.name}: the mismatch samples did not vary")
    return statistics.stdev(values)


def device(tables, record, cell, name, voltages, quantity):
    size = record["devices"][name]
    table = tables[cell.devices[name].model]
    value = table.look(quantity, size["l_um"], *terminals(name, voltages, cell))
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


def small_signal(tables, record, name, voltages, current):
    """gm, gmb, gds and the capacitances of one device in SI units, looked up at its simulated current density."""
    size = record["devices"][name]
    table = tables[CELL.devices[name].model]
    _, vds, vsb = terminals(name, voltages)
    vgs = gate_for_current(table, size, current, vds, vsb)
    return {quantity: table.look(quantity, size["l_um"], vgs, vds, vsb) * (size["w_um"] if quantity in PER_WIDTH else 1.0) for quantity in SMALL_SIGNAL}


def predict(record, tables, voltages, currents, values, loads, cmrr):
    mos = {name: small_signal(tables, record, name, voltages, currents[name]) for name, _ in transistors()}
    capacitors = {name: values[f"{name}_f"] for name in passives("cap_cmim")}
    resistors = {name: (values[f"{name}_ohm"], values[f"{name}_body_f"]) for name in passives("rppd")}
    predicted = {}
    for loop in LOOPS:
        network = follower(CELL, mos, capacitors, resistors, loads[loop], loop)
        gain, unity, margin = follower_figures(network, loop)
        predicted.update({f"gain_{loop}_db": gain, f"gbw_{loop}_mhz": unity / 1e6, f"pm_{loop}_deg": margin})
    load, frequency = cmrr
    modes = common_mode(CELL, mos, capacitors, resistors, load, frequency)
    predicted.update({f"cmrr_{mode}_db": value for mode, value in modes.items()})

    # Pelgrom budget of the four inputs and the mirror, with gm/ID at the simulated currents
    def pelgrom(name):
        size = record["devices"][name]
        return (PELGROM[CELL.devices[name].model], size["w_um"], size["l_um"])

    ratio = {name: mos[name]["gm"] / currents[name] for name in ("m1", "m7")}
    predicted["vos_sigma_mv"] = 1e3 * pelgrom_sigma(pelgrom("m1"), pelgrom("m7"), ratio["m1"], ratio["m7"])
    # the supply current is predicted from the node voltages alone
    supply = sum(device(tables, record, CELL, name, voltages, "id") for name in ("m7", "m8", "m9", "m14", "m15")) + record["bias"]["ibias_ua"] * 1e-6
    predicted["idd_ua"] = supply * 1e6
    return predicted


def compare(figure, predicted, simulated):
    kind, limit = TOLERANCE[figure]
    if kind == "relative":
        error = abs(predicted - simulated) / abs(simulated)
    else:
        error = abs(predicted - simulated)
    return error, error <= limit


def run(record, netlist, table_dir="build/gmid", runs_dir="build/check/runs", corners=None, samples=SAMPLES, benches="benches"):
    benches = Path(benches)
    loads = loop_loads(benches / "ac.sp")
    cmrr = cmrr_setup(benches / "cmrr.sp")
    corners = corners or sim.corners()
    mos = [name for name, _ in transistors()]
    names = [f"{node}_v" for node in NODES] + ["idd_ua"] + [f"{name}_id" for name in mos] + list(HEADROOM_FIGURES)
    names += [f"{name}_f" for name in passives("cap_cmim")] + [f"{name}_{unit}" for name in passives("rppd") for unit in ("ohm", "body_f")]
    rows, margins = [], []
    for corner in corners:
        tables = tables_at(table_dir, corner)
        values = sim.figures(sim.run(deck(record, corner, netlist, benches / "op.sp"), Path(runs_dir) / corner.name / "op"), names)
        margins += headroom_rows(record, tables, corner, values)
        ac = sim.bench_deck(benches / "ac.sp", corner, netlist)
        values.update(sim.figures(sim.run(ac, Path(runs_dir) / corner.name / "ac"), LOOP_FIGURES))
        common = sim.bench_deck(benches / "cmrr.sp", corner, netlist)
        values.update(sim.figures(sim.run(common, Path(runs_dir) / corner.name / "cmrr"), CMRR_FIGURES))
        voltages = {node: values[f"{node}_v"] for node in NODES if node != "fb"}
        voltages["vss"] = 0.0
        currents = {name: values[f"{name}_id"] for name in mos}
        predicted = predict(record, tables, voltages, currents, values, loads, cmrr)
        values["vos_sigma_mv"] = offset_sigma(corner, netlist, runs_dir, samples, bench=benches / "offset.sp")
        for figure in TOLERANCE:
            error, good = compare(figure, predicted[figure], values[figure])
            rows.append({"corner": corner.name, "figure": figure, "predicted": predicted[figure], "simulated": values[figure], "error": error, "tolerance": TOLERANCE[figure], "pass": good})

    # the skewed points hold the headroom rule too, so the op deck runs there as well
    for point in sim.stress_points(corners):
        values = sim.figures(sim.run(deck(record, point, netlist, benches / "op.sp"), Path(runs_dir) / point.name / "op"), HEADROOM_FIGURES)
        margins += headroom_rows(record, tables_at(table_dir, point), point, values)
    return rows + margins


def tables_at(table_dir, corner):
    return {model: Table(Path(table_dir) / f"{model}_{corner.name}.npz") for model in ("sg13_lv_nmos", "sg13_lv_pmos")}


def headroom_rows(record, tables, corner, values):
    """ngspice's headroom of every saturated device at one point against the model's operating point, solved from the tables alone."""
    try:
        model = solve(record, tables, corner.vdd).headroom()
    except NoOperatingPoint as error:
        raise NoOperatingPoint(f"{corner.name}: the model finds no operating point ({error})") from None
    limit = HEADROOM_TOLERANCE[1]
    rows = []
    for name, figure in zip(SATURATED, HEADROOM_FIGURES):
        predicted, simulated = 1e3 * float(model[name]), values[figure]
        error = abs(predicted - simulated)
        rows.append({"corner": corner.name, "figure": figure, "predicted": predicted, "simulated": simulated, "error": error, "tolerance": HEADROOM_TOLERANCE, "pass": error <= limit, "rule": simulated >= 1e3 * HEADROOM_V})
    return rows


class ListError(Exception):
    pass


def listed(path):
    """The known misses of a list file, as {(corner, figure): reason}; a missing or garbled list fails."""
    path = Path(path)
    if not path.is_file():
        raise ListError(f"{path}: no such list of known misses")
    try:
        entries = tomllib.loads(path.read_text()).get("miss", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ListError(f"{path}: not a list of known misses ({error})") from None
    found = {}
    for index, entry in enumerate(entries if isinstance(entries, list) else [None]):
        if not isinstance(entry, dict) or set(entry) != {"corner", "figure", "reason"}:
            raise ListError(f"{path}: miss[{index}]: needs exactly corner, figure and reason")
        if entry["figure"] not in TOLERANCE and entry["figure"] not in HEADROOM_FIGURES:
            raise ListError(f"{path}: miss[{index}].figure: {entry['figure']!r} is not a figure of the check")
        if not str(entry["reason"]).strip():
            raise ListError(f"{path}: miss[{index}].reason: empty")
        found[(entry["corner"], entry["figure"])] = entry["reason"]
    return found


def verdicts(rows, known):
    """Each row's verdict: ok, MISS, a listed miss, or a listed miss that now passes, which fails too so the list stays true."""
    for row in rows:
        key = (row["corner"], row["figure"])
        if key in known:
            row["verdict"] = "listed miss" if not row["pass"] else "LISTED, NOW WITHIN"
        else:
            row["verdict"] = "ok" if row["pass"] else "MISS"
    unknown = set(known) - {(row["corner"], row["figure"]) for row in rows}
    if unknown:
        raise ListError(f"a listed miss names no comparison of the run: {' '.join(f'{corner} {figure}' for corner, figure in sorted(unknown))}")
    return [row for row in rows if row["verdict"] in ("MISS", "LISTED, NOW WITHIN")]


def report(rows, stream):
    headroom = [row for row in rows if row["figure"] in HEADROOM_FIGURES]
    comparisons = [row for row in rows if row["figure"] not in HEADROOM_FIGURES]
    print(f"{'corner':<8} {'figure':<12} {'predicted':>10} {'simulated':>10} {'error':>8} {'tolerance':>10}  verdict", file=stream)
    for row in comparisons:
        print(f"{row['corner']:<8} {row['figure']:<12} {row['predicted']:>10.3f} {row['simulated']:>10.3f} {shown(row['error'], row['tolerance']):>8} {shown(row['tolerance'][1], row['tolerance']):>10}  {verdict(row)}", file=stream)
    print(file=stream)
    print(f"{'figure':<12} {'largest error':>13}  {'at':<8} predicted", file=stream)
    for figure, row in worst(comparisons).items():
        side = "high" if row["predicted"] > row["simulated"] else "low"
        print(f"{figure:<12} {shown(row['error'], row['tolerance']):>13}  {row['corner']:<8} {side}", file=stream)
    if headroom:
        print(file=stream)
        margins(headroom, stream)


def verdict(row):
    return row.get("verdict", "ok" if row["pass"] else "MISS")


def margins(rows, stream):
    """Least headroom in ngspice at each point, with the model's figure of the same device and the verdict of every device there."""
    print(f"headroom (mV): the device with the least in ngspice, the model's error on it (model - ngspice, within {HEADROOM_TOLERANCE[1]:g} mV on every device) and the rule of {1e3 * HEADROOM_V:g} mV", file=stream)
    print(f"{'point':<12} {'device':<7} {'ngspice':>8} {'model':>8} {'error':>8}  {'rule':<15} verdict", file=stream)
    for point in dict.fromkeys(row["corner"] for row in rows):
        found = [row for row in rows if row["corner"] == point]
        least = min(found, key=lambda row: row["simulated"])
        others = ", ".join(f"{verdict(row)} {transistor(row)}" for row in found if verdict(row) != "ok")
        rule = "held" if least["rule"] else "below the rule"
        print(f"{point:<12} {transistor(least):<7} {least['simulated']:>8.1f} {least['predicted']:>8.1f} {least['predicted'] - least['simulated']:>+8.1f}  {rule:<15} {others or 'ok'}", file=stream)
    largest = max(rows, key=lambda row: row["error"])
    print(f"largest model error {largest['predicted'] - largest['simulated']:+.1f} mV, {transistor(largest)} at {largest['corner']}", file=stream)


def transistor(row):
    return row["figure"].removesuffix("_headroom_mv")


def shown(number, tolerance):
    kind = tolerance[0]
    return f"{100 * number:.1f} %" if kind == "relative" else f"{number:.2f} {kind}"


def worst(rows):
    """The row of the largest error of each figure; the first corner wins a tie."""
    largest = {}
    for row in rows:
        if row["figure"] not in largest or row["error"] > largest[row["figure"]]["error"]:
            largest[row["figure"]] = row
    return largest


def save(rows, path):
    return files.write_text(path, json.dumps(rows, indent=1))
