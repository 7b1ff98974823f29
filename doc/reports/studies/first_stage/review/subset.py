# sigma of the offset over the first 30 and all 100 samples of a run of mc.py, read back from its logs
import statistics
import sys
from pathlib import Path

from ddasizer import sim

base = Path(sys.argv[1])
for corner in sys.argv[2].split(","):
    values = {}
    for folder in sorted((base / corner).iterdir()):
        first, last = map(int, folder.name.split("_"))
        rows = sim.sample_figures((folder / "run.log").read_text(), range(first, last + 1), ["vos_mv"])
        values.update({seed: row["vos_mv"] for seed, row in zip(range(first, last + 1), rows)})
    ordered = [values[s] for s in sorted(values)]
    print(f"{corner}: sigma seeds 1-30 {statistics.stdev(ordered[:30]):.2f} mV, 1-100 {statistics.stdev(ordered):.2f} mV")
