import bisect
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from . import files, sim

LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10)
VGS = tuple(round(0.01 * step, 2) for step in range(133))
VDS = (0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.9, 1.2, 1.32)
VSB = (0, 0.2, 0.4, 0.6, 0.8)
WIDTH_UM = 5.0
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# names of the PSP operating-point parameters; its cgd and cdd are intrinsic only, so the
# gate-drain overlap and the drain junction are swept too and added to them
QUANTITIES = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdd": "cdd", "cdg": "cdg", "vth": "vth", "vdsat": "vdss"}
SWEPT = dict(QUANTITIES, cgdol="cgdol", cjd="cjd")
PER_WIDTH = {"id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg"}


class TableError(Exception):
    pass


class OutsideGrid(TableError):
    pass


class FullerTable(TableError):
    pass


@dataclass(frozen=True)
class Job:
    device: str
    corner: sim.Corner
    length: float
    vsb: float
    vds: tuple = VDS
    vgs_step: float = 0.01
    vgs_points: int = len(VGS)


def plan(corners, devices=DEVICES, lengths=LENGTHS, vsb=VSB):
    return [Job(device, corner, length, bias) for device in devices for corner in corners for length in lengths for bias in vsb]


def deck(job):
    # a pmos is driven with every terminal voltage negated, so one table layout serves both
    sign = -1 if job.device.endswith("pmos") else 1
    params = " ".join(f"@n.xm1.n{job.device}[{name}]" for name in SWEPT.values())
    stop = sign * job.vgs_step * (job.vgs_points - 1)
    return "\n".join(
        [
            f"{job.device} sweep, L {job.length:g} um, VSB {job.vsb:g} V",
            sim.header(job.corner).rstrip(),
            "vg g 0 0",
            "vd d 0 0",
            f"vb b 0 {-sign * job.vsb:g}",
            f"xm1 d g 0 b {job.device} w={WIDTH_UM:g}u l={job.length:g}u ng=1",
            ".control",
            "set num_threads=1",
            "set appendwrite",
            "set wr_singlescale",
            f"save {params}",
            f"foreach vds {' '.join(f'{sign * value:g}' for value in job.vds)}",
            "  alter vd dc = $vds",
            f"  dc vg 0 {stop:g} {sign * job.vgs_step:g}",
            f"  wrdata sweep.txt {params}",
            "end",
            ".endc",
            ".end",
            "",
        ]
    )


def run_job(job, folder):
    sweep = Path(folder) / "sweep.txt"
    if sweep.exists():
        sweep.unlink()
    sim.run(deck(job), folder)
    return read_sweep(sweep, job)


def read_sweep(sweep, job):
    if not sweep.is_file():
        raise TableError(f"{sweep}: ngspice wrote no sweep")
    try:
        data = np.loadtxt(sweep, ndmin=2)
    except ValueError as error:
        raise TableError(f"{sweep}: unreadable sweep ({error})") from None
    rows, columns = len(job.vds) * job.vgs_points, 1 + len(SWEPT)
    if data.shape != (rows, columns) or not np.all(np.isfinite(data)):
        raise TableError(f"{sweep}: {data.shape[0]} rows of {data.shape[1]} columns, where {rows} of {columns} were expected")
    swept = dict(zip(SWEPT, np.abs(data[:, 1:]).T))
    swept["cgd"] = swept["cgd"] + swept["cgdol"]
    swept["cdd"] = swept["cdd"] + swept["cjd"] + swept["cgdol"]
    values = np.stack([swept[name] for name in QUANTITIES], axis=-1)
    return values.reshape(len(job.vds), job.vgs_points, len(QUANTITIES))


def build(corners, out_dir="build/gmid", runs_dir="build/gmid/runs", workers=2, devices=DEVICES, lengths=LENGTHS, vsb=VSB, runner=None, progress=sys.stderr, force=False):
    """Sweep and write one table for each device and corner; a sweep of fewer lengths or biases never replaces a fuller table unless forced."""
    runner = runner or run_job
    paths = {(device, corner): Path(out_dir) / f"{device}_{corner.name}.npz" for device in devices for corner in corners}
    if not force:
        for path in paths.values():
            keep_fuller(path, lengths, vsb)
    files.writable(out_dir)
    files.writable(runs_dir)
    jobs = plan(corners, devices, lengths, vsb)
    results = {}

    def work(job):
        folder = Path(runs_dir) / f"{job.device}_{job.corner.name}_l{job.length:g}_vsb{job.vsb:g}"
        return job, runner(job, folder)

    shown = Progress(progress, len(jobs)) if progress else None
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for count, (job, values) in enumerate(pool.map(work, jobs), start=1):
            results[job] = values
            if shown:
                shown.step(count)

    written = []
    for device in devices:
        for corner in corners:
            cube = np.stack([np.stack([results[Job(device, corner, length, bias)] for bias in vsb]) for length in lengths])
            arrays = {name: cube[..., index] / (WIDTH_UM if name in PER_WIDTH else 1.0) for index, name in enumerate(QUANTITIES)}
            written.append(save(paths[device, corner], arrays, lengths, vsb, corner))
    return written


class Progress:
    """Count of finished sweeps, redrawn in place on a terminal; elsewhere a line with the elapsed time at each tenth of the sweeps."""

    def __init__(self, stream, total):
        self.stream = stream
        self.total = total
        self.terminal = getattr(stream, "isatty", lambda: False)()
        self.started = time.perf_counter()
        self.tenths = 0

    def step(self, count):
        if self.terminal:
            print(f"\rtables: {count}/{self.total} sweeps", end="\n" if count == self.total else "", file=self.stream, flush=True)
            return
        tenths = 10 * count // self.total
        if tenths > self.tenths:
            self.tenths = tenths
            print(f"tables: {count}/{self.total} sweeps, {time.perf_counter() - self.started:.1f} s", file=self.stream, flush=True)


def keep_fuller(path, lengths, vsb):
    if not path.is_file():
        return
    try:
        with np.load(path) as data:
            held = data["length"], data["vsb"]
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        # not a table, so there is nothing in it to keep
        return
    for axis, swept in zip(held, (lengths, vsb)):
        if {round(float(value), 6) for value in axis} - {round(float(value), 6) for value in swept}:
            raise FullerTable(
                f"{path}: holds {len(held[0])} lengths and {len(held[1])} biases, and a sweep of {len(lengths)} lengths and {len(vsb)} biases would replace it;"
                " write the sweep elsewhere with --out, or pass --force"
            )


def save(path, arrays, lengths, vsb, corner):
    def fill(temporary):
        np.savez_compressed(
            temporary,
            length=np.array(lengths, float),
            vsb=np.array(vsb, float),
            vds=np.array(VDS, float),
            vgs=np.array(VGS, float),
            corner=np.array(corner.name),
            temp=np.array(corner.temp),
            **{name: value.astype(np.float32) for name, value in arrays.items()},
        )

    return files.write(path, fill)


def weights(axis, value, label, path):
    """Index of the grid cell that holds value and the fraction across it."""
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise OutsideGrid(f"{path}: {label} = {value:g} is outside the table")
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def drain_slopes(vds, values, axis):
    """Slopes along VDS at the grid's drain voltages of the monotone cubic (pchip) through values."""
    return PchipInterpolator(vds, values, axis=axis).derivative()(vds)


def hermite(fraction):
    """Weights of the two end values and the two end slopes (times the step) of a cubic Hermite segment."""
    t = np.asarray(fraction, float)
    return 2 * t**3 - 3 * t**2 + 1, -2 * t**3 + 3 * t**2, t**3 - 2 * t**2 + t, t**3 - t**2


class Table:
    """gm/ID table of one device at one corner.

    Lookups are linear in 1/L, VSB and VGS, and follow a monotone cubic (pchip)
    along VDS, where gds falls steeply past the knee and a straight line gets
    the difference of gds between two devices a few mV apart wrong.
    """

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table; run ddasizer tables")
        if not zipfile.is_zipfile(path):
            raise TableError(f"{path}: not a table (not an npz archive)")
        try:
            with np.load(path) as data:
                missing = [name for name in ("length", "vsb", "vds", "vgs", "corner", *QUANTITIES) if name not in data.files]
                if missing:
                    raise TableError(f"{path}: not a complete table (no array {missing[0]})")
                self.length = data["length"]
                self.axes = (1 / self.length[::-1], data["vsb"], data["vds"], data["vgs"])
                self.values = {name: data[name][::-1].astype(float) for name in QUANTITIES}
                self.corner = str(data["corner"])
        except (KeyError, ValueError, OSError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a complete table ({error})") from None
        self.path = path
        self._slopes = {}
        self._interpolators = {}

    def slopes(self, name, row=None):
        """VDS slopes of a quantity at the grid's drain voltages, at one gate length of the grid (row) or at all."""
        rows = range(len(self.length)) if row is None else (row,)
        for index in rows:
            if (name, index) not in self._slopes:
                self._slopes[name, index] = drain_slopes(self.axes[2], self.values[name][index], axis=1)
        if row is not None:
            return self._slopes[name, row]
        return np.stack([self._slopes[name, index] for index in rows])

    def look(self, name, length, vgs, vds, vsb=0.0):
        if name not in self.values:
            raise TableError(f"{self.path}: no quantity {name}")
        point = (1 / length, vsb, vds, vgs)
        for axis, value, label in zip(self.axes, point, ("1/L", "VSB", "VDS", "VGS")):
            if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
                shown = 1 / value if label == "1/L" else value
                raise OutsideGrid(f"{self.path}: {label if label != '1/L' else 'L'} = {shown:g} is outside the table")
        if name not in self._interpolators:
            self._interpolators[name] = tuple(RegularGridInterpolator(self.axes, cube) for cube in (self.values[name], self.slopes(name)))

        # the two drain voltages of the grid around vds, each blended linearly in the other axes
        drains = self.axes[2]
        low, fraction = weights(drains, vds, "VDS", self.path)
        step = drains[low + 1] - drains[low]
        ends = [(1 / length, vsb, drains[low + side], vgs) for side in (0, 1)]
        values, slopes = (interpolator(ends) for interpolator in self._interpolators[name])
        first, second, first_slope, second_slope = hermite(fraction)
        return float(first * values[0] + second * values[1] + step * (first_slope * slopes[0] + second_slope * slopes[1]))
