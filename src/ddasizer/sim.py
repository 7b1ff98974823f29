import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = "signoff/dda.limits.toml"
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


def header(corner, mismatch=False, seed=None):
    mos = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    lines = [f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib res_{corner.res}", f".lib cornerCAP.lib cap_{corner.cap}"]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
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


def run(deck, folder, timeout=120):
    """Run one ngspice deck in its own folder; returns the text it printed."""
    spiceinit, env = environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {timeout} s") from None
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
