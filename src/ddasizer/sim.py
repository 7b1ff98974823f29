import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = "signoff/dda.limits.toml"
# ngspice is bounded by counts: each analysis has a fixed number of points and each point at most
# these newton iterations; the wall-clock guard only ends a hung process, far above any real run
ITERATIONS = ".option itl1=100 itl2=50 itl4=10"
HUNG_S = 3600
# mismatch samples that one ngspice process runs, each drawn afresh by setseed and mc_source
SAMPLES_PER_RUN = 10
MARK = "mismatch sample"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(limits=LIMITS):
    path = Path(limits)
    if not path.is_file():
        raise SimulationError(f"{path}: no such limits file, so the corners are unknown")
    rows = tomllib.loads(path.read_text()).get("corner", [])
    if not rows:
        raise SimulationError(f"{path}: names no corner")
    return [Corner(row["name"], row["process"], row["vdd"], row["temp"], row.get("res", "typ"), row.get("cap", "typ")) for row in rows]


def stress_points(corners):
    """Skewed corners at the lowest supply and at both temperature extremes, where the headroom rule is also held."""
    low = min(corner.vdd for corner in corners)
    temps = (("cold", min(corner.temp for corner in corners)), ("hot", max(corner.temp for corner in corners)))
    found = []
    for corner in corners:
        if corner.process in ("sf", "fs"):
            found += [Corner(f"{corner.name}_low_{label}", corner.process, low, temp, corner.res, corner.cap) for label, temp in temps]
    return found


def header(corner, mismatch=False, seed=None):
    mos = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    lines = [f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib res_{corner.res}", f".lib cornerCAP.lib cap_{corner.cap}"]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ITERATIONS]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def environment():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"{spiceinit}: no such file")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    return spiceinit, dict(os.environ, PDK="ihp-sg13g2")


def run(deck, folder):
    """Run one ngspice deck in its own folder; returns the text it printed."""
    spiceinit, env = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=HUNG_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice still ran after {HUNG_S} s, so it is taken as hung and was stopped") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error:)", line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{folder}: ngspice failed: {(errors or log.splitlines()[-1:] or ['no output'])[0].strip()}")
    return log


def figures(log, names):
    """Values printed as 'name = number'; a name that was not printed is an error."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
        if not match:
            raise SimulationError(f"ngspice printed no value for {name}")
        found[name] = float(match.group(1))
    return found


def sample_figures(log, seeds, names):
    """The figures of each sample of a deck that ran several, in the order of seeds; a sample not run is an error."""
    parts = re.split(rf"^{MARK} (\d+)\s*$", log, flags=re.M)
    found = [int(number) for number in parts[1::2]]
    if found != list(seeds):
        raise SimulationError(f"ngspice ran the mismatch samples {found}, where {list(seeds)} were asked for")
    return [figures(text, names) for text in parts[2::2]]


def chunks(seeds, size=SAMPLES_PER_RUN):
    seeds = list(seeds)
    return [tuple(seeds[index : index + size]) for index in range(0, len(seeds), size)]


def read_bench(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such bench")
    return path.read_text()


def bench_deck(path, corner, netlist, lines=(), mismatch=False, seed=None, elements=(), params=None, seeds=None):
    """A bench deck with the corner and the netlist after its title line, extra elements ahead of its .control block and extra lines at the end of it.

    params are written after the bench's own .param lines, which they override. With seeds, the control block
    runs once for each mismatch sample, after a line that names it (sample_figures splits the log there).
    """
    if seeds is not None and (seed is not None or not mismatch):
        # mc_source reads the deck again, so an .option seed in it would draw the same sample each time
        raise SimulationError("several mismatch samples need mismatch and no seed of their own")
    path = Path(path)
    title, *body = read_bench(path).splitlines()
    if not title.strip() or title.lstrip().startswith(("*", ".", "+")):
        raise SimulationError(f"{path}: the first line must be the title of the deck")
    words = [line.strip().lower() for line in body]
    if words.count(".control") != 1 or words.count(".endc") != 1 or words.index(".endc") < words.index(".control"):
        raise SimulationError(f"{path}: needs exactly one .control block")
    start, end = words.index(".control"), words.index(".endc")
    if not Path(netlist).is_file():
        raise SimulationError(f"{netlist}: no such netlist")
    top = [title, header(corner, mismatch, seed).rstrip(), f".include {Path(netlist).resolve()}"]
    steps = [*body[start + 1 : end], *lines]
    if seeds is None:
        control = [body[start], "set num_threads=1", *steps]
    else:
        # setseed before mc_source draws what .option seed draws in a fresh process, and destroy all
        # restarts the plot names (ac1, op1) that a bench's own lines refer to
        control = [body[start], "set num_threads=1"]
        for number in seeds:
            control += ["destroy all", f"setseed {number}", "mc_source", f"echo {MARK} {number}", *steps]
    overrides = [".param " + " ".join(f"{name}={number}" for name, number in params.items())] if params else []
    return "\n".join(top + body[:start] + list(elements) + overrides + control + body[end:]) + "\n"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    """A SPICE number with its scale suffix (0.5p, 10u, 2meg); units after the suffix are ignored."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(text):
    """Element lines of a deck with their continuations joined, in lower case, without the title, comments and the .control block."""
    joined = []
    control = False
    for line in text.lower().splitlines()[1:]:
        line = line.split(";")[0].rstrip()
        word = line.strip().split(" ")[0]
        if word in (".control", ".endc"):
            control = word == ".control"
            continue
        if control or not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return [line.split() for line in joined]


def instances(text, cell):
    """Instances of a subcircuit in a deck, each as its name and its nets by port."""
    found = []
    for words in statements(text):
        if words[0].startswith("x") and words[-1] == cell.name:
            nets = words[1:-1]
            if len(nets) != len(cell.ports):
                raise SimulationError(f"{words[0]}: {len(nets)} nets for the {len(cell.ports)} ports of {cell.name}")
            found.append((words[0], dict(zip(cell.ports, nets))))
    return found


def parameters(text):
    """Values of the deck's .param lines by name; a later line overrides an earlier one, as in ngspice."""
    found = {}
    for words in statements(text):
        if words[0] == ".param":
            for name, number in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[1:])):
                found[name] = number
    return found


def capacitance_to_ground(text, net):
    """Sum of the capacitors from net to node 0 in a deck, a {name} value taken from the deck's .param lines."""
    total = 0.0
    known = parameters(text)
    for words in statements(text):
        if words[0].startswith("c") and sorted(words[1:3]) == sorted((net, "0")):
            if len(words) < 4:
                raise SimulationError(f"{words[0]}: no value")
            written = words[3]
            if written.startswith("{") and written.endswith("}"):
                name = written[1:-1].strip()
                if name not in known:
                    raise SimulationError(f"{words[0]}: {written} names no .param of the deck")
                written = known[name]
            total += value(written)
    return total
