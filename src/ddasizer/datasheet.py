import csv
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

from . import files
from .topology import CELLS

PORTS = {
    "vpp": ("input", "non-inverting input of the first pair"),
    "vpn": ("input", "inverting input of the first pair"),
    "vnp": ("input", "inverting input of the second pair"),
    "vnn": ("input", "non-inverting input of the second pair"),
    "out": ("output", "A ((vpp - vpn) - (vnp - vnn))"),
    "ibias": ("bias", "10 uA into the diode m11"),
    "vdd": ("supply", "1.08 V to 1.32 V"),
    "vss": ("supply", "ground"),
}
# Table 2 of The Design of CMOS DDA and DDA Differential Integrator (section 2-3), SPICE figures of the paper's own process
PAPER = [
    ("open-loop gain", "69.7 dB", "gain_db"),
    ("gain bandwidth", "1.6 MHz", "gbw_mhz"),
    ("phase margin", "89 deg", "pm_deg"),
    ("CMRR, p, n and d modes", "79.0 dB", "cmrr_d_db"),
    ("common-mode input range", "-2.7 V to +3.7 V", "cmir_low_v cmir_high_v"),
    ("slew rate, positive", "17.2 V/us", "slew_rise_vus"),
    ("slew rate, negative", "13.0 V/us", "slew_fall_vus"),
    ("dynamic range (inverter)", "-1.4 V to 1.4 V", "dyn_range_mv"),
    ("offset", "2 mV", "vos_sys_mv"),
    ("output swing", "-5.0 V to +4.0 V", "swing_low_v swing_high_v"),
    ("output resistance", "2.9 kOhm", "rout_ohm"),
    ("power", "2.7 mW", "idd_ua"),
]
PLOTS = ("bode", "offset", "layout")


class DatasheetError(Exception):
    pass


def rows_of(config):
    """The specification's rows, own rows included, in the order of the files."""
    rows = []
    for path in (Path(tomllib.loads(Path(config).read_text()).get("include", "")), Path(config)):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such configuration")
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows.append(row)
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff run first")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not signoff's values.csv (needs row, where, value, unit)")
        for line, entry in enumerate(reader, start=2):
            try:
                number = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {line}: {entry['value']!r} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{path}, line {line}: {entry['value']} is not a finite number")
            values.setdefault(entry["row"], []).append((entry["where"], number, entry["unit"]))
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff run first")
    try:
        report = json.loads(path.read_text())
        verdict, inputs = report["verdict"], report["inputs"]
        items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not signoff's report.json ({error})") from None
    return verdict, inputs, items


def summary(row, entries):
    """Worst value and its place, margin, least, greatest and count of one row."""
    numbers = [number for _, number, _ in entries]
    if "min" in row:
        worst = min(entries, key=lambda entry: entry[1])
        margin = worst[1] - row["min"]
    else:
        worst = max(entries, key=lambda entry: entry[1])
        margin = row["max"] - worst[1]
    return {"worst": worst[1], "where": worst[0], "margin": margin, "least": min(numbers), "greatest": max(numbers), "count": len(numbers)}


def number(value):
    return f"{value:.4g}"


def results_table(rows, values):
    lines = ["| row | about | limit | worst | at | margin | least | greatest | values | kind |", "|---|---|---|---|---|---|---|---|---|---|"]
    found = {}
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            raise DatasheetError(f"row {row['name']} has no figure in values.csv")
        if ("min" in row) == ("max" in row):
            raise DatasheetError(f"row {row['name']} needs exactly one of min and max for a datasheet")
        figures = summary(row, entries)
        figures["unit"] = row.get("unit", "")
        found[row["name"]] = figures
        limit = f"at least {number(row['min'])}" if "min" in row else f"at most {number(row['max'])}"
        unit = row.get("unit", "")
        kind = "stretch" if row.get("stretch") else "binding"
        lines.append(
            f"| {row['name']} | {row.get('about', '')} | {limit} {unit} | {number(figures['worst'])} | {figures['where']} | "
            f"{number(figures['margin'])} | {number(figures['least'])} | {number(figures['greatest'])} | {figures['count']} | {kind} |"
        )
    return lines, found


def loop_curves(run):
    """Frequency, gain and phase of the loop through vnp at each corner, as the ac bench wrote them."""
    curves = {}
    for folder in sorted((Path(run) / "spec" / "ac").glob("*")):
        data = folder / "loop_vnp.txt"
        if "_temp_" in folder.name or not data.is_file():
            continue
        frequency, gain, phase = [], [], []
        for line in data.read_text().splitlines():
            words = line.split()
            if len(words) != 4:
                raise DatasheetError(f"{data}: {line!r} is not a line of frequency, gain, frequency, phase")
            frequency.append(float(words[0]))
            gain.append(float(words[1]))
            phase.append(float(words[3]))
        curves[folder.name] = (frequency, gain, phase)
    if not curves:
        raise DatasheetError(f"{run}/spec/ac: no loop_vnp.txt at any corner")
    return curves


def offset_samples(run, corner):
    samples = []
    for log in sorted((Path(run) / "spec" / "offset").glob(f"{corner}_sample_*/run.log")):
        match = re.search(r"^vos_mv\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)
        if not match:
            raise DatasheetError(f"{log}: no vos_mv printed")
        samples.append(float(match.group(1)))
    if not samples:
        raise DatasheetError(f"{run}/spec/offset: no mismatch sample at {corner}")
    return samples


def plots(run, gds, found, folder, cell):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = {}
    curves = loop_curves(run)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for corner, (frequency, gain, phase) in curves.items():
        top.semilogx(frequency, gain, label=corner, linewidth=1)
        bottom.semilogx(frequency, phase, linewidth=1)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    written["bode"] = save(figure, folder / f"{cell}_bode.png", plt)

    corner = found["vos_sigma_mv"]["where"].split(",")[0]
    samples = offset_samples(run, corner)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(samples, bins=20)
    axis.set_xlabel(f"offset at {corner} (mV), {len(samples)} samples")
    axis.set_ylabel("samples")
    figure.tight_layout()
    written["offset"] = save(figure, folder / f"{cell}_offset.png", plt)

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise DatasheetError(f"{properties}: no layer properties, so the layout can't be drawn")
    view.load_layer_props(str(properties))
    view.zoom_fit()
    path = folder / f"{cell}_layout.png"
    written["layout"] = files.write(path, lambda temporary: view.save_image(str(temporary), 800, 800))
    return written


def save(figure, path, plt):
    # without time stamps, so the same run gives the same file
    out = files.write(path, lambda temporary: figure.savefig(temporary, format="png", dpi=100, metadata={"Software": None}))
    plt.close(figure)
    return out


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def render(cell, config, run, record, gds, folder, draw=True):
    rows = rows_of(config)
    values = read_values(Path(run) / "spec" / "values.csv")
    verdict, inputs, _ = read_report(Path(run) / "report.json")
    if verdict != "PASS":
        raise DatasheetError(f"{run}/report.json: verdict {verdict}, where a datasheet needs a run that ended with SIGNOFF PASS")
    layout = str(gds)
    if layout not in inputs or digest(gds) != inputs[layout]:
        raise DatasheetError(f"{gds}: not the layout that the run in {run} judged")
    table, found = results_table(rows, values)
    sizes = json.loads(Path(record).read_text())["devices"]
    if draw:
        plots(run, gds, found, Path(folder), cell)

    lines = [
        f"# {cell.upper()} datasheet",
        "",
        f"This file and its plots are generated by `ddasizer datasheet {cell}` from the run `signoff run {config}` that ended with SIGNOFF PASS "
        f"at commit {commit()}, on the layout with sha256 {inputs[layout][:16]} and the schematic with sha256 {inputs.get(f'cells/{cell}.spice', '')[:16]}. "
        "Every figure is taken after extraction with wire resistance at every corner of the specification, over the mismatch samples where a row has them. Do not edit it by hand.",
        "",
        "## Ports",
        "",
        "| port | kind | function |",
        "|---|---|---|",
        *(f"| {port} | {PORTS[port][0]} | {PORTS[port][1]} |" for port in CELLS[cell].ports),
        "",
        "## Results",
        "",
        "The worst value is the least for a row with a lower limit and the greatest for one with an upper limit, and the margin is its distance from the limit. Stretch rows gate nothing; those not met are listed in `signoff/pending`.",
        "",
        *table,
        "",
        "## Sizes",
        "",
        "| device | model | W (um) | L (um) | fingers |",
        "|---|---|---|---|---|",
        *(f"| {name} | {size['model']} | {size['w_um']:g} | {size['l_um']:g} | {size.get('ng', '')} |" for name, size in sizes.items()),
        "",
        "## Plots",
        "",
        f"![loop gain of the follower through vnp at each corner]({cell}_bode.png)",
        "",
        f"![offset over the mismatch samples at the worst corner]({cell}_offset.png)",
        "",
        f"![layout]({cell}_layout.png)",
        "",
        "## Against the paper",
        "",
        "Table 2 of The Design of CMOS DDA and DDA Differential Integrator (section 2-3) gives SPICE figures of the paper's DDA, not measurements. The paper names no process, and its output swing of -5.0 V to +4.0 V implies supplies of at least +-5 V; this DDA runs from 1.08 V to 1.32 V in IHP SG13G2.",
        "",
        "| figure | paper | this DDA, worst over the corners |",
        "|---|---|---|",
    ]
    for label, paper, names in PAPER:
        ours = []
        for name in names.split():
            if name not in found:
                ours.append(f"no row {name} in the specification")
            elif name == "idd_ua":
                ours.append(f"{number(found[name]['worst'] * 1.32e-3)} mW at 1.32 V")
            else:
                ours.append(f"{number(found[name]['worst'])} {found[name]['unit']} ({name})")
        lines.append(f"| {label} | {paper} | {', '.join(ours)} |")
    return "\n".join(lines) + "\n"


def results_of(text):
    return [line for line in text.splitlines() if line.startswith("| ") and line.count("|") == 11]


def write(cell, config, run, record, gds, out):
    text = render(cell, config, run, record, gds, Path(out).parent)
    return files.write_text(out, text)


def compare(cell, config, run, record, gds, committed):
    """Rows of the results table that differ between the committed datasheet and one rendered from the run."""
    committed = Path(committed)
    if not committed.is_file():
        raise DatasheetError(f"{committed}: no committed datasheet")
    fresh = results_of(render(cell, config, run, record, gds, committed.parent, draw=False))
    kept = results_of(committed.read_text())
    if not kept:
        raise DatasheetError(f"{committed}: no results table")
    return [(old, new) for old, new in zip(kept, fresh) if old != new] + [(line, None) for line in kept[len(fresh):]] + [(None, line) for line in fresh[len(kept):]]
