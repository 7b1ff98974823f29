import argparse
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from ddasizer import check, netlist, record as records, sim, tables
from ddasizer.model.loop import MODES, common_mode
from ddasizer.operating import SMALL_SIGNAL

# PSP's cgd and cdd are intrinsic only, so the overlap and the drain junction are read as well
# and added as the tables add them
READ = SMALL_SIGNAL + ("cgdol", "cjd")
LOOKUPS = ("linear", "cubic", "log-cubic", "pchip", "pchip-all")
INPUTS = ("m1", "m2", "m3", "m4")
# the two devices of each pair, the one on da first
PAIRS = (("m1", "m2"), ("m4", "m3"))


class Lookup(tables.Table):
    """A table looked up along VDS by another interpolation, or by monotone cubics along VSB and VGS as well.

    linear, cubic and log-cubic are linear in 1/L, VSB and VGS at the grid's drain voltages, and take a
    straight line between the two around VDS, or a cubic through the four nearest, in the value or in its
    logarithm. pchip is the table's own lookup. pchip-all is linear in 1/L, then takes monotone cubics
    along VGS, VSB and VDS in that order.
    """

    def __init__(self, path, method):
        super().__init__(path)
        self.method = method
        self._grids = {}

    def look(self, name, length, vgs, vds, vsb=0.0):
        if self.method == "pchip":
            return super().look(name, length, vgs, vds, vsb)
        point = (1 / length, vsb, vds, vgs)
        for axis, value, label in zip(self.axes, point, ("1/L", "VSB", "VDS", "VGS")):
            tables.weights(axis, value, label, self.path)
        if self.method == "pchip-all":
            return self.monotone(name, *point)

        drains = self.axes[2]
        if self.method == "linear":
            low, _ = tables.weights(drains, vds, "VDS", self.path)
            picks = [low, low + 1]
        else:
            picks = sorted(np.argsort(np.abs(drains - vds), kind="stable")[:4])
        if name not in self._grids:
            self._grids[name] = RegularGridInterpolator(self.axes, self.values[name])
        values = self._grids[name]([(1 / length, vsb, drains[index], vgs) for index in picks])
        if self.method == "log-cubic":
            if np.any(values <= 0):
                raise ValueError(f"{self.path}: {name} is not positive at the drain voltages around {vds:g} V")
            return float(np.exp(lagrange(drains[picks], np.log(values), vds)))
        return float(lagrange(drains[picks], values, vds))

    def monotone(self, name, inverse, vsb, vds, vgs):
        row, fraction = tables.weights(self.axes[0], inverse, "1/L", self.path)
        gates = self.axes[3]
        gate, _ = tables.weights(gates, vgs, "VGS", self.path)
        # the slopes of a pchip segment hang on one point either side, so a window of six gives the whole axis's
        window = slice(max(gate - 2, 0), min(gate + 4, len(gates)))
        cube = self.values[name]
        blended = (1 - fraction) * cube[row, :, :, window] + fraction * cube[row + 1, :, :, window]
        along_gate = PchipInterpolator(gates[window], blended, axis=2)(vgs)
        along_body = PchipInterpolator(self.axes[1], along_gate, axis=0)(vsb)
        return float(PchipInterpolator(self.axes[2], along_body)(vds))


def lagrange(points, values, at):
    total = 0.0
    for index, (point, value) in enumerate(zip(points, values)):
        others = np.delete(points, index)
        total += value * np.prod((at - others) / (point - others))
    return total


def point_named(name):
    corners = sim.corners()
    known = {corner.name: corner for corner in corners + sim.stress_points(corners)}
    if name not in known:
        raise SystemExit(f"stamped_cmrr: unknown corner or skewed point {name} (known: {' '.join(known)})")
    return known[name]


def op_deck(record, corner, cell_netlist, benches):
    """The check's op deck, with every transistor's small-signal values printed after the operating point."""
    bench = benches / "op.sp"
    (instance, _), = sim.instances(sim.read_bench(bench), check.CELL)
    lines = []
    for name, model in check.transistors():
        found = check.probe(instance, name, model)
        lines += [f"let {name}_{quantity} = abs({found}[{quantity}])" for quantity in READ]
        lines.append("print " + " ".join(f"{name}_{quantity}" for quantity in READ))
    text = check.deck(record, corner, cell_netlist, bench).splitlines()
    # ngspice prints seven digits, which moves the p mode's null at fs by about 1 dB, so the device values
    # are printed to 15 after the check's own prints, which keep theirs
    at = text.index(".endc")
    return "\n".join(text[:at] + ["set numdgt=15"] + lines + text[at:]) + "\n"


def stamped(values, name):
    found = {quantity: values[f"{name}_{quantity}"] for quantity in SMALL_SIGNAL}
    found["cgd"] += values[f"{name}_cgdol"]
    found["cdd"] += values[f"{name}_cjd"] + values[f"{name}_cgdol"]
    return found


def simulate(record, corner, cell_netlist, benches, runs):
    mos = [name for name, _ in check.transistors()]
    names = [f"{node}_v" for node in check.NODES] + [f"{name}_id" for name in mos]
    names += [f"{name}_{quantity}" for name in mos for quantity in READ]
    names += [f"{name}_f" for name in check.passives("cap_cmim")] + [f"{name}_{unit}" for name in check.passives("rppd") for unit in ("ohm", "body_f")]
    values = sim.figures(sim.run(op_deck(record, corner, cell_netlist, benches), runs / corner.name / "op"), names)
    bench = sim.bench_deck(benches / "cmrr.sp", corner, cell_netlist)
    simulated = sim.figures(sim.run(bench, runs / corner.name / "cmrr"), check.CMRR_FIGURES)

    voltages = {node: values[f"{node}_v"] for node in check.NODES if node != "fb"}
    voltages["vss"] = 0.0
    currents = {name: values[f"{name}_id"] for name in mos}
    passives = ({name: values[f"{name}_f"] for name in check.passives("cap_cmim")}, {name: (values[f"{name}_ohm"], values[f"{name}_body_f"]) for name in check.passives("rppd")})
    ngspice = {name: stamped(values, name) for name in mos}
    return voltages, currents, passives, ngspice, {mode: simulated[f"cmrr_{mode}_db"] for mode in MODES}


def from_tables(found, record, voltages, currents):
    return {name: check.small_signal(found, record, name, voltages, currents[name]) for name, _ in check.transistors()}


def percent(value, reference):
    return 100 * (value - reference) / reference


def print_corner(corner, modes, devices):
    print(f"\n{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C): CMRR in dB")
    print(f"{'mode':<5} {'ngspice values':>15} {'tables':>10} {'tables, inputs gm from ngspice':>31} {'cmrr bench':>11}")
    for mode in MODES:
        print(f"{mode:<5} {modes['ngspice'][mode]:>15.2f} {modes['tables'][mode]:>10.2f} {modes['inputs gm'][mode]:>31.2f} {modes['bench'][mode]:>11.2f}")

    ngspice, table = devices
    print("tables against ngspice (%)")
    print(f"{'device':<7} " + " ".join(f"{quantity:>7}" for quantity in SMALL_SIGNAL))
    for name in ngspice:
        print(f"{name:<7} " + " ".join(f"{percent(table[name][quantity], ngspice[name][quantity]):>+7.2f}" for quantity in SMALL_SIGNAL))
    for on_da, on_db in PAIRS:
        apart = {source: found[on_da]["gds"] - found[on_db]["gds"] for source, found in (("ngspice", ngspice), ("tables", table))}
        print(f"gds {on_da} - gds {on_db}: ngspice {1e9 * apart['ngspice']:+.4f} nS, tables {1e9 * apart['tables']:+.4f} nS ({percent(apart['tables'], apart['ngspice']):+.1f} %)")


def main():
    parser = argparse.ArgumentParser(description="CMRR of the nodal model with ngspice's own device values against the tables and the cmrr bench")
    parser.add_argument("--record", default="designs/dda.json")
    parser.add_argument("--corners", help="comma-separated corners or skewed points (default the specification's corners)")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--benches", default="benches")
    parser.add_argument("--runs", default="build/study", help="folder of the netlist and the ngspice runs, one below it for each record")
    parser.add_argument("--lookups", action="store_true", help=f"predict again with each lookup ({', '.join(LOOKUPS)}) and print the largest CMRR error of each")
    arguments = parser.parse_args()
    started = time.perf_counter()

    record_path = Path(arguments.record)
    record = records.load(record_path)
    benches = Path(arguments.benches)
    runs = Path(arguments.runs) / record_path.stem
    runs.mkdir(parents=True, exist_ok=True)
    cell_netlist = netlist.write(netlist.render(record, source=str(record_path)), runs / f"{record['cell']}.spice")
    load, frequency = check.cmrr_setup(benches / "cmrr.sp")
    points = [point_named(name) for name in arguments.corners.split(",")] if arguments.corners else sim.corners()
    print(f"record {record_path}, tables {arguments.tables}, runs {runs}, cmrr bench load {1e12 * load:g} pF at {frequency:g} Hz")

    errors = {method: [] for method in LOOKUPS}
    for corner in points:
        voltages, currents, passives, ngspice, bench = simulate(record, corner, cell_netlist, benches, runs)
        table = from_tables(check.tables_at(arguments.tables, corner), record, voltages, currents)
        corrected = {name: dict(values, gm=ngspice[name]["gm"]) if name in INPUTS else values for name, values in table.items()}
        modes = {
            "ngspice": common_mode(check.CELL, ngspice, *passives, load, frequency),
            "tables": common_mode(check.CELL, table, *passives, load, frequency),
            "inputs gm": common_mode(check.CELL, corrected, *passives, load, frequency),
            "bench": bench,
        }
        print_corner(corner, modes, (ngspice, table))

        if arguments.lookups:
            print(f"{'lookup':<10} " + " ".join(f"{mode:>8}" for mode in MODES) + "  largest error (dB)  inputs gm against ngspice (%)")
            for method in LOOKUPS:
                found = {model: Lookup(Path(arguments.tables) / f"{model}_{corner.name}.npz", method) for model in tables.DEVICES}
                looked = from_tables(found, record, voltages, currents)
                predicted = common_mode(check.CELL, looked, *passives, load, frequency)
                errors[method] += [(abs(predicted[mode] - bench[mode]), corner.name, mode) for mode in MODES]
                gm = [percent(looked[name]["gm"], ngspice[name]["gm"]) for name in INPUTS]
                worst = max(abs(predicted[mode] - bench[mode]) for mode in MODES)
                print(f"{method:<10} " + " ".join(f"{predicted[mode]:>8.2f}" for mode in MODES) + f"  {worst:>18.2f}  {min(gm):+.3f} to {max(gm):+.3f}")

    if arguments.lookups:
        print(f"\nlargest CMRR error of each lookup over {len(errors['pchip'])} comparisons")
        for method, found in errors.items():
            error, corner, mode = max(found)
            print(f"{method:<10} {error:6.2f} dB  ({mode} mode at {corner})")
    print(f"\ntook {time.perf_counter() - started:.1f} s")


if __name__ == "__main__":
    main()
