import argparse
import importlib.util
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[4]
spec = importlib.util.spec_from_file_location("study", HERE.parent / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
sim = study.sim
# the study's parser knows no offset bench; the follower's offset without mismatch
study.ONCE["offset"] = ("vos_mv",)
study.BENCH_OF["offset"] = ("vos_mv",)
study.COLUMNS = study.COLUMNS + (("vos_mv", "vos mV", "{:+.2f}"),)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--candidates", default="c")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", default="op")
    parser.add_argument("--ibias", default="1e-05")
    parser.add_argument("--runs", default=str(ROOT / "build" / "study" / "review19" / "review"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--operating", action="store_true")
    parser.add_argument("--extra", default="", help="more bench parameters, as name=value,name=value")
    arguments = parser.parse_args()

    corners = sim.corners(ROOT / "signoff" / "dda.limits.toml")
    everything = {corner.name: corner for corner in corners + sim.stress_points(corners)}
    study.PARAMS = {"ibias": arguments.ibias, "cload": "5e-13", **dict(word.split("=", 1) for word in arguments.extra.split(",") if word)}
    candidates = []
    for word in arguments.candidates.split(","):
        if "=" in word:
            word, path = word.split("=", 1)
            study.CANDIDATES[word] = Path(path).resolve()
        elif word in study.DIAGNOSTICS:
            study.CANDIDATES[word] = study.DIAGNOSTICS[word]
        candidates.append(word)
    names = []
    for word in arguments.corners.split(","):
        # a point of our own as name:process:vdd:temp:res:cap
        if ":" in word:
            name, process, vdd, temp, res, cap = word.split(":")
            everything[name] = sim.Corner(name, process, float(vdd), float(temp), res, cap)
            word = name
        names.append(word)
    runs = Path(arguments.runs)
    jobs = [(c, n, b) for c in candidates for n in names for b in arguments.benches.split(",")]
    start = time.time()
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        printed = list(pool.map(lambda job: study.one(job[0], everything[job[1]], job[2], runs), jobs))
    results = {c: {n: {} for n in names} for c in candidates}
    for (c, n, _), found in zip(jobs, printed):
        fallback = results[c][n].get("fallback", []) + found.pop("fallback")
        results[c][n].update(found, fallback=fallback)
    print(f"ibias {arguments.ibias} {arguments.extra}")
    print(study.table(results, candidates, names))
    if "op" in arguments.benches:
        print("\nheadroom, VDS - vdsat in mV, least first")
        for n in names:
            print(study.headroom(results, candidates, n))
    if arguments.operating:
        for c in candidates:
            for n in names:
                print(f"\n{c.upper()} at {n}")
                print(study.operating(results, c, n))
    print(f"\n{len(jobs)} runs in {time.time() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
