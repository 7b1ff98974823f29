# offset budget of candidate e by current-source pair
import importlib.util
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
spec = importlib.util.spec_from_file_location("study", HERE / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
sim = study.sim
NETLIST = HERE / "candidate_e.spice"
INJECT = HERE / "candidate_e_inject.spice"
RUNS = ROOT / "build" / "study" / "first_stage2" / "budget"
PARAMS = {"ibias": "1e-05", "cload": "5e-13"}
STEP = 1e-7
# the kit's one-sigma mismatch of one device (sg13g2_moslv_mismatch.lib): delvto and factuo over sqrt(W L), and dl
KIT = {"nmos": (3.9e-3, 0.005, 2e-9), "pmos": (2.2e-3, 0.0033, 2e-9)}
# pair: devices, the node where its error current lands, and whether the pair is counted twice (four tails, two pairs of inputs)
PAIRS = (
    ("pmos sources m17, m18", ("m17",), "dfa", 1),
    ("mirror bottoms m23, m24", ("m23",), "dq2", 1),
    ("tails m5a, m5b and m6a, m6b", ("m5a", "m5c"), "ds1", 2),
)


def sizes(device):
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0] == f"x{device}":
            size = dict(word.split("=") for word in words[6:])
            return float(size["w"][:-1]) * 1e-6, float(size["l"][:-1]) * 1e-6, "pmos" if "pmos" in words[5] else "nmos"
    raise SystemExit(f"{device}: not in {NETLIST}")


def pair_sigma(devices, gm_id):
    # a stack of devices with one gate counts as one device of their summed length
    width, _, kind = sizes(devices[0])
    length = sum(sizes(device)[1] for device in devices)
    delvto, factuo, dl = KIT[kind]
    area = width * length * 1e12
    one = math.sqrt((gm_id * delvto / math.sqrt(area)) ** 2 + (factuo / math.sqrt(area)) ** 2 + (dl / length) ** 2)
    return math.sqrt(2) * one


def main():
    corners = sim.corners(ROOT / "signoff" / "dda.limits.toml")
    everything = {corner.name: corner for corner in corners + sim.stress_points(corners)}
    study.CANDIDATES["e"] = NETLIST
    for name in sys.argv[1].split(","):
        corner = everything[name]
        found = study.one("e", corner, "op", RUNS / name)
        offsets = {}
        for node in ("none", "dfa", "dq2", "ds1"):
            params = dict(PARAMS, **({node: f"{STEP:g}"} if node != "none" else {}))
            deck = sim.bench_deck(ROOT / "benches" / "offset.sp", corner, INJECT, params=params)
            offsets[node] = sim.figures(sim.run(deck, RUNS / name / node), ["vos_mv"])["vos_mv"]
        rows, total = [], 0.0
        for label, devices, node, count in PAIRS:
            refer = abs(offsets[node] - offsets["none"]) * 1e-3 / STEP
            current = found[f"{devices[0]}_id_ua"] * 1e-6
            gm_id = found[f"{devices[0]}_gm_us"] / found[f"{devices[0]}_id_ua"]
            sigma = pair_sigma(devices, gm_id)
            share = sigma * current * refer * 1e3 * math.sqrt(count)
            total += share ** 2
            rows.append(f"{label}: {current * 1e6:.1f} uA x {refer / 1e3:.2f} kOhm, sigma(dI/I) {100 * sigma:.2f} %, {share:.2f} mV")
        # the four inputs' own mismatch, vt alone, two pairs in the follower's loop
        width, length, _ = sizes("m1")
        own = math.sqrt(2) * math.sqrt(2) * KIT["nmos"][0] / math.sqrt(width * length * 1e12) * 1e3
        total += own ** 2
        rows.append(f"inputs m1 to m4: {own:.2f} mV")
        print(f"{name}: " + "; ".join(rows) + f"; sum {math.sqrt(total):.2f} mV")


if __name__ == "__main__":
    main()
