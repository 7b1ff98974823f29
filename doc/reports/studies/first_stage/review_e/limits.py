# the study's limits sweep (inverter a, tails' vds and vdsat at each input) on any netlist, runs under build/study/review19e
import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[4]
spec = importlib.util.spec_from_file_location("study", HERE.parent / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
name, netlist, points = sys.argv[1], Path(sys.argv[2]).resolve(), sys.argv[3].split(",")
study.CANDIDATES[name] = netlist
corners = study.sim.corners(ROOT / "signoff/dda.limits.toml")
everything = {c.name: c for c in corners + study.sim.stress_points(corners)}
for point in points:
    study.limits(name, everything[point], ROOT / "build/study/review19e/limits")
