import argparse
import sys
from pathlib import Path

from . import netlist
from .record import RecordError, load
from .topology import CELLS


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

    arguments = parser.parse_args(argv)
    record_path = arguments.record or f"designs/{arguments.cell}.json"
    try:
        record = load(record_path)
    except RecordError as error:
        print(f"ddasizer: {error}", file=sys.stderr)
        return 2
    if record["cell"] != arguments.cell:
        print(f"ddasizer: {record_path}: cell: {record['cell']!r}, where {arguments.cell!r} was asked for", file=sys.stderr)
        return 2

    if arguments.command == "netlist":
        out = Path(arguments.out or f"cells/{arguments.cell}.spice")
        netlist.write(netlist.render(record, source=record_path), out)
    else:
        from . import layout

        out = Path(arguments.out or f"build/gds/{arguments.cell}.gds")
        try:
            layout.write(record, out)
        except layout.LayoutError as error:
            print(f"ddasizer: {record_path}: {error}", file=sys.stderr)
            return 2
    print(f"ddasizer: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
