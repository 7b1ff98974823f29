import argparse
import math
import sys
from pathlib import Path

from . import files, netlist
from .record import LIMITS, RecordError, load
from .topology import CELLS


class Refused(Exception):
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ddasizer", description="sizing tool for IHP SG13G2 analog blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    write_netlist = commands.add_parser("netlist", help="write a cell's SPICE netlist from its sizing record")
    write_netlist.add_argument("cell", choices=sorted(CELLS))
    write_netlist.add_argument("--record", help="sizing record (default designs/CELL.json)")
    write_netlist.add_argument("--out", help="netlist to write (default cells/CELL.spice)")

    write_layout = commands.add_parser("layout", help="write a cell's GDS from its sizing record")
    write_layout.add_argument("cell", choices=sorted(CELLS))
    write_layout.add_argument("--record", help="sizing record (default designs/CELL.json)")
    write_layout.add_argument("--out", help="GDS to write (default build/gds/CELL.gds)")

    build_tables = commands.add_parser("tables", help="sweep the kit's MOS devices with ngspice into gm/ID tables")
    build_tables.add_argument("--corners", help="comma-separated corner names (default every corner of the specification, and sf and fs at the lowest supply and both temperature extremes)")
    build_tables.add_argument("--lengths", help="comma-separated gate lengths in um (default the full axis)")
    build_tables.add_argument("--vsb", help="comma-separated source-bulk voltages (default the full axis)")
    build_tables.add_argument("--out", default="build/gmid", help="folder of the tables")
    build_tables.add_argument("--workers", type=int, default=2, help="ngspice processes at a time")
    build_tables.add_argument("--force", action="store_true", help="replace tables that hold more lengths or biases than the sweep")

    check_cell = commands.add_parser("check", help="compare the model's predictions with ngspice at every corner")
    check_cell.add_argument("cell", choices=sorted(CELLS))
    check_cell.add_argument("--record", help="sizing record (default designs/CELL.json)")
    check_cell.add_argument("--netlist", help="netlist to simulate (default cells/CELL.spice)")
    check_cell.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    check_cell.add_argument("--benches", default="benches", help="folder of the ac, op and offset benches")
    check_cell.add_argument("--out", help="comparisons to write (default build/check/CELL.json)")
    check_cell.add_argument("--listed", help="known misses, each with its reason, that are printed and do not fail the check")

    size_cell = commands.add_parser("size", help="size a cell to its specification with the model and ngspice")
    size_cell.add_argument("cell", choices=sorted(CELLS))
    size_cell.add_argument("--spec", help="specification (default signoff/CELL.limits.toml)")
    size_cell.add_argument("--load", help="load capacitance on out, for example 0.5p")
    size_cell.add_argument("--out", help="sizing record to write (default build/size/CELL.json)")
    size_cell.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    size_cell.add_argument("--benches", default="benches", help="folder of the ac, op, offset and cmrr benches")
    size_cell.add_argument("--runs", default="build/size/runs", help="folder of the ngspice runs")
    size_cell.add_argument("--workers", type=int, default=2, help="ngspice processes at a time")

    centroid_cell = commands.add_parser("centroid", help="compare the gate centroids of the matched pairs on the GDS")
    centroid_cell.add_argument("cell", choices=sorted(CELLS))
    centroid_cell.add_argument("--gds", help="layout to read (default build/gds/CELL.gds)")

    datasheet = commands.add_parser("datasheet", help="write a cell's datasheet and plots from a whole signoff run")
    datasheet.add_argument("cell", choices=sorted(CELLS))
    datasheet.add_argument("--config", help="signoff configuration (default signoff/CELL.toml)")
    datasheet.add_argument("--run", help="the run's folder (default build/signoff/CELL)")
    datasheet.add_argument("--record", help="sizing record (default designs/CELL.json)")
    datasheet.add_argument("--gds", help="the layout that the run judged (default build/gds/CELL.gds)")
    datasheet.add_argument("--out", help="datasheet to write (default doc/datasheets/CELL.md)")
    datasheet.add_argument("--check", action="store_true", help="write nothing; fail when a figure of the results table differs from the committed datasheet")

    arguments = parser.parse_args(argv)
    if arguments.command == "datasheet":
        return datasheet_command(arguments)
    if arguments.command == "tables":
        return tables_command(arguments)
    if arguments.command == "centroid":
        return centroid_command(arguments)
    if arguments.command == "size":
        return size_command(arguments)
    record_path = arguments.record or f"designs/{arguments.cell}.json"
    try:
        record = load(record_path)
    except RecordError as error:
        print(f"ddasizer: {error}", file=sys.stderr)
        return 2
    if record["cell"] != arguments.cell:
        print(f"ddasizer: {record_path}: cell: {record['cell']!r}, where {arguments.cell!r} was asked for", file=sys.stderr)
        return 2

    if arguments.command == "check":
        return check_command(arguments, record)
    try:
        out = write_cell(arguments, record, record_path)
    except (Refused, files.OutputError) as error:
        print(f"ddasizer: {error}", file=sys.stderr)
        return 2
    print(f"ddasizer: wrote {out}")
    return 0


def datasheet_command(arguments):
    from . import datasheet

    cell = arguments.cell
    sources = (
        arguments.config or f"signoff/{cell}.toml",
        arguments.run or f"build/signoff/{cell}",
        arguments.record or f"designs/{cell}.json",
        arguments.gds or f"build/gds/{cell}.gds",
    )
    out = arguments.out or f"doc/datasheets/{cell}.md"
    try:
        if arguments.check:
            differences = datasheet.compare(cell, *sources, out)
        else:
            written = datasheet.write(cell, *sources, out)
    except (datasheet.DatasheetError, files.OutputError, OSError, ValueError) as error:
        print(f"ddasizer: datasheet: {error}", file=sys.stderr)
        return 2
    if arguments.check:
        for old, new in differences:
            print(f"ddasizer: datasheet: committed  {old}\n                     from the run {new}", file=sys.stderr)
        if differences:
            print(f"ddasizer: datasheet: {len(differences)} rows of {out} differ from the run; regenerate it with ddasizer datasheet {cell}", file=sys.stderr)
            return 1
        print(f"ddasizer: datasheet: every row of {out} matches the run")
        return 0
    print(f"ddasizer: wrote {written}")
    return 0


def write_cell(arguments, record, record_path):
    if arguments.command == "netlist":
        return netlist.write(netlist.render(record, source=record_path), arguments.out or f"cells/{arguments.cell}.spice")
    from . import layout

    try:
        return layout.write(record, arguments.out or f"build/gds/{arguments.cell}.gds")
    except layout.KitError as error:
        raise Refused(error) from None
    except layout.LayoutError as error:
        raise Refused(f"{record_path}: {error}") from None


def try_output(path):
    """Fail now, before a long run, when path is a folder or no file can be written where it lies."""
    path = Path(path)
    if path.is_dir():
        raise files.OutputError(f"{path}: is a folder, where a file was asked for")
    files.writable(path.parent, named=path)


def axis(option, text, low, high):
    """The sorted values of a comma-separated option, each finite, within low to high and named once."""
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise Refused(f"{option}: {text!r} is not a list of numbers") from None
    for value in values:
        if not (math.isfinite(value) and low <= value <= high):
            raise Refused(f"{option}: {value:g} is not a number from {low:g} to {high:g}")
    if len(set(values)) != len(values):
        raise Refused(f"{option}: {text!r} names a value twice")
    return tuple(sorted(values))


def tables_command(arguments):
    from . import passives, sim, tables

    try:
        if arguments.workers < 1:
            raise Refused(f"--workers: {arguments.workers} is not a count of processes (at least 1)")
        # lengths within the kit's, and body biases within the highest supply that the tables sweep
        lengths = axis("--lengths", arguments.lengths, *LIMITS["sg13_lv_nmos"]["l_um"]) if arguments.lengths else tables.LENGTHS
        vsb = axis("--vsb", arguments.vsb, 0.0, max(tables.VDS)) if arguments.vsb else tables.VSB
        corners = sim.corners()
        corners += sim.stress_points(corners)
        if arguments.corners:
            wanted = arguments.corners.split(",")
            unknown = sorted(set(wanted) - {corner.name for corner in corners})
            if unknown:
                raise Refused(f"unknown corner {' '.join(unknown)}")
            corners = [corner for corner in corners if corner.name in wanted]
        written = tables.build(corners, out_dir=arguments.out, runs_dir=f"{arguments.out}/runs", workers=arguments.workers, lengths=lengths, vsb=vsb, force=arguments.force)
        written += passives.build(corners, out_dir=arguments.out, runs_dir=f"{arguments.out}/runs")
    except (Refused, tables.FullerTable, files.OutputError) as error:
        print(f"ddasizer: {error}", file=sys.stderr)
        return 2
    except (sim.SimulationError, tables.TableError, passives.PassiveError) as error:
        print(f"ddasizer: {error}", file=sys.stderr)
        return 1
    print(f"ddasizer: wrote {len(written)} tables in {arguments.out}")
    return 0


def size_command(arguments):
    from . import passives, record, sim, size, spec, tables

    out = Path(arguments.out or f"build/size/{arguments.cell}.json")
    try:
        if arguments.workers < 1:
            raise Refused(f"--workers: {arguments.workers} is not a count of processes (at least 1)")
        wanted = spec.load(arguments.spec or f"signoff/{arguments.cell}.limits.toml")
        load = spec.load_farads(arguments.load)
        try_output(out)
        files.writable(arguments.runs)
        command = f"ddasizer size {arguments.cell} --spec {wanted.path} --load {arguments.load}"
        sized, _ = size.run(wanted, load, table_dir=arguments.tables, benches=arguments.benches, runs_dir=arguments.runs, workers=arguments.workers, stream=sys.stdout, command=command)
        record.check(sized, out)
        files.write_text(out, record.dumps(sized))
    except (Refused, spec.SpecError, files.OutputError, record.RecordError, size.InputError) as error:
        print(f"ddasizer: size: {error}", file=sys.stderr)
        return 2
    except size.Unmet as unmet:
        for line in unmet.lines:
            print(f"ddasizer: size: can't meet {line}", file=sys.stderr)
        print(f"ddasizer: size: the specification can't be met; {out} was not written", file=sys.stderr)
        return 3
    except (sim.SimulationError, tables.TableError, passives.PassiveError, size.SizingError) as error:
        print(f"ddasizer: size: {error}", file=sys.stderr)
        return 1
    print(f"ddasizer: wrote {out}")
    return 0


def centroid_command(arguments):
    from . import centroid

    path = arguments.gds or f"build/gds/{arguments.cell}.gds"
    try:
        centroids = centroid.gate_centroids(path)
        rows = centroid.compare(centroids, centroid.PAIRS + centroid.DEVICE_PAIRS)
    except centroid.CentroidError as error:
        print(f"ddasizer: centroid: {error}", file=sys.stderr)
        return 1
    print(f"{'gates':<6} {'x (um)':>10} {'y (um)':>10} {'gate (um2)':>11}")
    for name in centroid.GROUPS:
        x, y, area = centroids[name]
        print(f"{name:<6} {x:>10.4f} {y:>10.4f} {area:>11.2f}")
    for row in rows:
        verdict = "ok" if row["pass"] else "MISS"
        print(f"{row['pair']:<8} apart by {1000 * row['distance_um']:.1f} nm (at most {1000 * centroid.TOLERANCE_UM:.0f} nm)  {verdict}")
    if not all(row["pass"] for row in rows):
        print("ddasizer: centroid: matched pairs do not share a centroid", file=sys.stderr)
        return 1
    return 0


def check_command(arguments, record):
    from . import check, operating, sim, tables

    netlist = arguments.netlist or f"cells/{arguments.cell}.spice"
    out = Path(arguments.out or f"build/check/{arguments.cell}.json")
    try:
        try_output(out)
        known = check.listed(arguments.listed) if arguments.listed else {}
        rows = check.run(record, netlist, table_dir=arguments.tables, benches=arguments.benches)
        failed = check.verdicts(rows, known)
        check.report(rows, sys.stdout)
        check.save(rows, out)
    except (files.OutputError, check.ListError) as error:
        print(f"ddasizer: check: {error}", file=sys.stderr)
        return 2
    except (sim.SimulationError, tables.TableError, operating.NoOperatingPoint, ValueError) as error:
        print(f"ddasizer: check: {error}", file=sys.stderr)
        return 1
    for (corner, figure), reason in known.items():
        print(f"ddasizer: check: listed miss {corner} {figure}: {reason}")
    if failed:
        print(f"ddasizer: check: {len(failed)} predictions outside their tolerance or listed misses now within it", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
