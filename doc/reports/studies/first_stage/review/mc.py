# mismatch samples on the project's benches, ten samples to an ngspice process, seeds 1 to N (or FIRST-LAST), of candidate C or the netlist given last
# usage: mc.py BENCH CORNERS SAMPLES [PARAMS|-] [NETLIST] [seeds], PARAMS as name=value,name=value (dcm=-0.05 or ibias=9e-06)
# seeds at the end prints the offset of every sample; a corner may be given as name:process:vdd:temp:res:cap
# rppd=mismatch among the params loads the kit's resistor section with mismatch too, which ddasizer.sim's header leaves out
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ddasizer import sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[4]
NETLIST = Path(sys.argv[5]).resolve() if len(sys.argv) > 5 and sys.argv[5].endswith(".spice") else HERE.parent / "candidate_c.spice"
bench, names = sys.argv[1], sys.argv[2].split(",")
first, _, last = sys.argv[3].rpartition("-")
seeds = range(int(first or 1), int(last) + 1)
extra = dict(word.split("=", 1) for word in sys.argv[4].split(",")) if len(sys.argv) > 4 and sys.argv[4] != "-" else {}
tag = "_".join(f"{k}{v}" for k, v in extra.items()) or "nominal"
resistors = extra.pop("rppd", None) == "mismatch"
params = {"ibias": "1e-05", "cload": "5e-13", **extra}
FIGURES = {
    "offset": ("vos_mv",),
    "cmrr": ("cmrr_p_db", "cmrr_n_db", "cmrr_c_db", "cmrr_d_db"),
    "inverter": ("dyn_range_a_mv", "dyn_range_b_mv", "gain_err_a_pct", "gain_err_b_pct"),
}
figures = FIGURES[bench]
corners = sim.corners(ROOT / "signoff/dda.limits.toml")
everything = {c.name: c for c in corners + sim.stress_points(corners)}
for word in [w for w in names if ":" in w]:
    n, p, v, t, r, c = word.split(":")
    everything[word] = everything[n] = sim.Corner(n, p, float(v), float(t), r, c)
names = [w.split(":")[0] for w in names]
jobs = [(name, chunk) for name in names for chunk in sim.chunks(seeds)]


def one(job):
    name, chunk = job
    corner = everything[name]
    deck = sim.bench_deck(ROOT / f"benches/{bench}.sp", corner, NETLIST, mismatch=True, params=params, seeds=chunk)
    if resistors:
        deck = deck.replace(f".lib cornerRES.lib res_{corner.res}\n", f".lib cornerRES.lib res_{corner.res}_mismatch\n")
    log = sim.run(deck, ROOT / "build/study/review19/mc" / NETLIST.stem / bench / tag / name / f"{chunk[0]}_{chunk[-1]}")
    return sim.sample_figures(log, chunk, figures)


with ThreadPoolExecutor(max_workers=4) as pool:
    printed = list(pool.map(one, jobs))
found = {}
for (name, _), rows in zip(jobs, printed):
    found.setdefault(name, []).extend(rows)
print(f"{bench} {NETLIST.stem} {tag}, {len(seeds)} samples, seeds {seeds[0]} to {seeds[-1]}")
for name, rows in found.items():
    if bench == "offset":
        values = [row["vos_mv"] for row in rows]
        print(f"  {name:12s} vos mean {statistics.mean(values):+.2f} mV sigma {statistics.stdev(values):.2f} mV")
    elif bench == "inverter":
        least = min(min(row["dyn_range_a_mv"], row["dyn_range_b_mv"]) for row in rows)
        most = max(max(abs(row["gain_err_a_pct"]), abs(row["gain_err_b_pct"])) for row in rows)
        print(f"  {name:12s} least dyn_range_mv {least:.0f}, largest gain_err_pct {most:.3f}")
    else:
        least = {f: min(row[f] for row in rows) for f in figures}
        print(f"  {name:12s} least " + ", ".join(f"{f[5]} {v:.1f}" for f, v in least.items()))
if bench == "offset" and sys.argv[-1] == "seeds":
    for name, rows in found.items():
        print(f"  {name} per seed: " + " ".join(f"{row['vos_mv']:+.3f}" for row in rows))
