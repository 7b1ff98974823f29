import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.rdb as rdb

from . import read as read_layout

RUNNER = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
RUNS = "build/drc/antenna"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (
    "Ant.a",
    "Ant.c",
    *(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"),
    *(f"Ant.{rule}_{via}" for via in VIAS for rule in "df"),
    "Ant.g",
    "Ant.h",
    "Ant.i",
)
SHAPES = ("polygon", "box", "path", "edge", "edge_pair")
FAILED = "Violations were detected"
# the deck has no count to bound, and a block takes a few seconds; the guard only ends a hung klayout
HUNG_S = 1800


class AntennaError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    count: int
    x_um: float
    y_um: float
    cell: str
    ratio: float | None


def runner():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set")
    script = Path(root) / RUNNER
    if not script.is_file():
        raise AntennaError(f"{script}: no such file, so the kit's DRC runner is missing")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on PATH")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    if shutil.which(python) is None:
        raise AntennaError(f"{python}: no such python for the kit's runner")
    return python, script


def top_cell(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: no such layout")
    if not path.name.lower().endswith(".gds"):
        raise AntennaError(f"{path}: the kit's runner takes a .gds file")
    # the cell lives only as long as its layout
    layout, cell = read_layout(path, top, AntennaError)
    return cell.name


def run(path, folder, top):
    """Run the kit's antenna deck alone on the GDS in folder; returns the report path and whether the runner saw violations."""
    python, script = runner()
    path, folder = Path(path).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{path.stem}_{top}_antenna.lyrdb"
    report.unlink(missing_ok=True)
    log = folder / "run.log"

    # the runner starts klayout through a shell, so a hung run is ended as a whole process group
    command = [python, str(script), f"--path={path}", f"--run_dir={folder}", f"--topcell={top}", "--antenna_only"]
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=HUNG_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise AntennaError(f"{folder}: the antenna run still ran after {HUNG_S} s, so it is taken as hung and was stopped") from None

    text = log.read_text(errors="replace")
    if code not in (0, 1) or (code == 1 and FAILED not in text):
        errors = [line for line in text.splitlines() if "ERROR" in line or "Error" in line]
        last = (errors or text.splitlines()[-1:] or ["no output"])[-1].strip()
        raise AntennaError(f"{folder}: the kit's runner failed with exit code {code}: {last}")
    if not report.is_file():
        raise AntennaError(f"{report}: the runner wrote no report")
    return report, code == 1


def ratio_tag(rule):
    """Name of the cumulative ratio that the deck attaches to an Ant.b, d, e or f marker."""
    match = re.fullmatch(r"Ant\.[bdef]_(Top)?(Metal|Via)(\d)", rule)
    if not match:
        return None
    top, kind, number = match.groups()
    letter = "m" if kind == "Metal" else "v"
    if top:
        return f"sum_{letter}1_t{letter}{number}"
    if number == "1":
        return "m1_ratio" if kind == "Metal" else "sum_v1"
    return f"sum_{letter}1_{letter}{number}"


def first_place(database, item):
    """Centre of the item's first shape in top-cell um, taken up the first reference of each cell."""
    shapes = [getattr(value, kind)() for value in item.each_value() for kind in SHAPES if getattr(value, f"is_{kind}")()]
    if not shapes:
        return None
    centre = shapes[0].bbox().center()

    cell = database.cell_by_id(item.cell_id())
    name = cell.qname()
    seen = set()
    while cell.name() != database.top_cell_name and cell.rdb_id() not in seen:
        seen.add(cell.rdb_id())
        references = list(cell.each_reference())
        if not references:
            break
        centre = references[0].trans * centre
        cell = database.cell_by_id(references[0].parent_cell_id)
    return centre, name


def read_report(report, top):
    """Violations by antenna rule from the runner's report; a report without every antenna rule is an error."""
    database = rdb.ReportDatabase("antenna")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise AntennaError(f"{report}: unreadable report ({error})") from None
    if database.top_cell_name != top:
        raise AntennaError(f"{report}: reports on {database.top_cell_name!r}, where {top!r} was run")

    # an empty report from a run that skipped the deck must not pass
    categories = {category.name(): category for category in database.each_category()}
    missing = [rule for rule in RULES if rule not in categories]
    if missing:
        raise AntennaError(f"{report}: {len(missing)} antenna rules did not run ({', '.join(missing[:4])}{', ...' if len(missing) > 4 else ''})")

    violations = []
    for name, category in categories.items():
        items = list(database.each_item_per_category(category.rdb_id()))
        if not items:
            continue
        place = first_place(database, items[0])
        if place is None:
            raise AntennaError(f"{report}: {name}: the first marker has no shape")
        tag = ratio_tag(name)
        ratio = None
        for value in items[0].each_value():
            if tag and value.tag_id and database.tag_name(value.tag_id) == tag and value.is_float():
                ratio = value.float()
        violations.append(Violation(name, len(items), place[0].x, place[0].y, place[1], ratio))
    counted = sum(violation.count for violation in violations)
    if counted != database.num_items():
        raise AntennaError(f"{report}: holds {database.num_items()} markers, of which {counted} are under an antenna rule")
    return violations


def check(path, folder=None, top=None):
    top = top_cell(path, top)
    folder = Path(folder) if folder else Path(RUNS) / Path(path).stem
    report, flagged = run(path, folder, top)
    violations = read_report(report, top)
    if flagged != bool(violations):
        raise AntennaError(f"{report}: holds {sum(violation.count for violation in violations)} markers, but the runner {'reported' if flagged else 'did not report'} violations")
    return report, top, violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ddasizer.drc.antenna", description="Run the kit's antenna deck on a GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--run-dir", help=f"folder for the runner's report and logs (default {RUNS}/NAME)")
    parser.add_argument("--top", help="top cell, when the layout has more than one")
    arguments = parser.parse_args(argv)

    try:
        report, top, violations = check(arguments.gds, arguments.run_dir, arguments.top)
    except AntennaError as error:
        print(f"ddasizer: antenna: {error}", file=sys.stderr)
        return 2
    except Exception:
        # a crash must read as undecided, never as the violation exit code that python gives a traceback
        traceback.print_exc()
        print("ddasizer: antenna: crashed, so the layout is not checked", file=sys.stderr)
        return 2

    if not violations:
        print(f"ddasizer: antenna: {top}: no violation of the {len(RULES)} antenna rules ({report})")
        return 0
    print(f"{'rule':<18} {'violations':>10} {'x (um)':>10} {'y (um)':>10} {'ratio':>9}  cell")
    for violation in violations:
        ratio = f"{violation.ratio:.1f}" if violation.ratio is not None else "-"
        print(f"{violation.rule:<18} {violation.count:>10} {violation.x_um:>10.3f} {violation.y_um:>10.3f} {ratio:>9}  {violation.cell}")
    total = sum(violation.count for violation in violations)
    print(f"ddasizer: antenna: {top}: {total} violations of {len(violations)} antenna rules ({report})", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
