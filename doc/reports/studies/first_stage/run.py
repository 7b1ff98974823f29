import argparse
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ddasizer import sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
CANDIDATES = {
    "a": ROOT / "cells" / "dda.spice",
    "b": HERE / "candidate_b.spice",
    "c": HERE / "candidate_c.spice",
    "c_tails": HERE / "candidate_c_tails.spice",
    "c_wide": HERE / "candidate_c_wide.spice",
    "c_matched": HERE / "candidate_c_matched.spice",
    "c_matched_cc": HERE / "candidate_c_matched_cc.spice",
    "c_miller": HERE / "candidate_c_miller.spice",
}
# candidate c with ideal tails, and with each input's body on its source, to split the causes of its error
DIAGNOSTICS = {
    "ideal_tails": HERE / "diagnostic_ideal_tails.spice",
    "body": HERE / "diagnostic_body.spice",
}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BENCHES = ("inverter", "shifter", "range", "ac", "op", "cmrr")
BENCH_OF = {"inverter": ("dyn_range_mv", "gain_err_pct"), "shifter": ("shift_err_mv",), "range": ("cmir_low_v", "cmir_high_v", "swing_low_v", "swing_high_v")}
BENCH_OF.update(ac=("gain_db", "gbw_mhz", "pm_vnp_deg", "pm_vpn_deg"), op=("idd_ua",), cmrr=("cmrr_p_db", "cmrr_n_db", "cmrr_c_db", "cmrr_d_db"))
BENCH_OF.update(psrr=("psrr_db",), tran=("slew_rise_vus", "slew_fall_vus"), rout=("rout_ohm",), noise=("noise_nv",))
# ngspice's last resort for an operating point; a figure from such a run is marked in the table
FALLBACK = "Transient op started"
PARAMS = {"ibias": "1e-05", "cload": "5e-13"}
INPUT_PORTS = ("vpp", "vpn", "vnp", "vnn")
NUMBER = sim.NUMBER

# every figure of a bench that prints it once for each circuit is judged at its worst
WORST = {
    "dyn_range_mv": min,
    "gain_err_pct": max,
    "shift_err_mv": max,
    "cmir_low_v": max,
    "cmir_high_v": min,
    "psrr_db": min,
    "slew_rise_vus": min,
    "slew_fall_vus": min,
    "rout_ohm": max,
    "noise_nv": max,
}
ONCE = {
    "inverter": ("dyn_range_a_mv", "dyn_range_b_mv", "gain_err_a_pct", "gain_err_b_pct"),
    "shifter": ("shift_err_a_mv", "shift_err_b_mv"),
    "range": ("swing_low_v", "swing_high_v", "gain_mid_first_db", "gain_mid_second_db", "gain_mid_out_db"),
    "ac": ("gain_vnp_db", "gbw_vnp_mhz", "pm_vnp_deg", "gain_vpn_db", "gbw_vpn_mhz", "pm_vpn_deg"),
    "op": ("idd_ua",),
    "cmrr": ("cmrr_p_db", "cmrr_n_db", "cmrr_c_db", "cmrr_d_db"),
    "psrr": (),
    "tran": (),
    "rout": (),
    "noise": (),
}
COLUMNS = (
    ("dyn_range_mv", "dyn mV", "{:.0f}"),
    ("gain_err_pct", "gain err %", "{:.3f}"),
    ("shift_err_mv", "shift err mV", "{:.2f}"),
    ("cmir_low_v", "cmir low V", "{:.3f}"),
    ("cmir_high_v", "cmir high V", "{:.3f}"),
    ("swing_low_v", "swing low V", "{:.3f}"),
    ("swing_high_v", "swing high V", "{:.3f}"),
    ("gain_db", "gain dB", "{:.1f}"),
    ("gbw_mhz", "GBW MHz", "{:.1f}"),
    ("pm_vnp_deg", "PM vnp deg", "{:.1f}"),
    ("pm_vpn_deg", "PM vpn deg", "{:.1f}"),
    ("idd_ua", "IDD uA", "{:.1f}"),
    ("cmrr_p_db", "CMRR p dB", "{:.1f}"),
    ("cmrr_n_db", "CMRR n dB", "{:.1f}"),
    ("cmrr_c_db", "CMRR c dB", "{:.1f}"),
    ("cmrr_d_db", "CMRR d dB", "{:.1f}"),
    ("psrr_db", "PSRR dB", "{:.1f}"),
    ("slew_rise_vus", "slew rise V/us", "{:.1f}"),
    ("slew_fall_vus", "slew fall V/us", "{:.1f}"),
    ("rout_ohm", "rout Ohm", "{:.1f}"),
    ("noise_nv", "noise nV/rtHz", "{:.1f}"),
)


def devices(netlist):
    """Transistors of the cell as name, model and the nets of drain, gate, source and body."""
    found = []
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if words and words[0].startswith("xm") and len(words) >= 6 and words[5].startswith("sg13_lv_"):
            found.append((words[0], words[5], dict(zip(("d", "g", "s", "b"), words[1:5]))))
    return found


def probe(instance, device, model):
    return f"@n.{instance}.{device}.n{model}"


def op_lines(netlist, instance="xdut"):
    """Current, VDS, vdsat and headroom of every transistor, and the voltage of every inner node."""
    lines, names = [], []
    for device, model, nets in devices(netlist):
        found = probe(instance, device, model)
        short = device[1:]
        lines += [
            f"let {short}_id_ua = 1e6*abs({found}[ids])",
            f"let {short}_vds_mv = 1e3*abs({found}[vds])",
            f"let {short}_vdsat_mv = 1e3*abs({found}[vdss])",
            f"let {short}_gm_us = 1e6*{found}[gm]",
        ]
        names += [f"{short}_id_ua", f"{short}_vds_mv", f"{short}_vdsat_mv", f"{short}_gm_us"]
        if nets["d"] != nets["g"]:
            lines.append(f"let {short}_headroom_mv = 1e3*(abs({found}[vds])-abs({found}[vdss]))")
            names.append(f"{short}_headroom_mv")
    ports = {"vpp", "vpn", "vnp", "vnn", "out", "ibias", "vdd", "vss"}
    inner = sorted({net for _, _, nets in devices(netlist) for net in nets.values()} - ports)
    for node in inner:
        lines.append(f"let node_{node}_v = v({instance}.{node})")
        names.append(f"node_{node}_v")
    return lines + [f"print {name}" for name in names]


def values(log):
    """Every 'name = number' line that ngspice printed, each name with all its values in order."""
    found = {}
    for name, number in re.findall(rf"^(\w+)\s*=\s*({NUMBER})\s*$", log, re.M):
        found.setdefault(name, []).append(float(number))
    return found


def one(candidate, corner, bench, runs):
    netlist = CANDIDATES[candidate]
    lines = op_lines(netlist) if bench == "op" else ()
    deck = sim.bench_deck(ROOT / "benches" / f"{bench}.sp", corner, netlist, lines, params=PARAMS)
    log = sim.run(deck, runs / candidate / corner.name / bench)
    printed = values(log)
    found = {"fallback": [bench] if FALLBACK in log else []}
    for name in ONCE[bench]:
        if name not in printed:
            raise sim.SimulationError(f"{candidate} {corner.name} {bench}: ngspice printed no value for {name}")
        found[name] = printed[name][0]
    for name, pick in WORST.items():
        if name in printed:
            found[name] = pick(printed[name])
    if bench == "ac":
        found["gain_db"] = min(found["gain_vnp_db"], found["gain_vpn_db"])
        found["gbw_mhz"] = min(found["gbw_vnp_mhz"], found["gbw_vpn_mhz"])
    if bench == "op":
        found.update({name: numbers[0] for name, numbers in printed.items() if name.endswith(("_id_ua", "_vds_mv", "_vdsat_mv", "_gm_us", "_headroom_mv")) or name.startswith("node_")})
    return found


def table(results, candidates, corners):
    columns = [column for column in COLUMNS if any(column[0] in found for runs_of in results.values() for found in runs_of.values())]
    head = ["cand", "corner"] + [label for _, label, _ in columns]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for candidate in candidates:
        for corner in corners:
            found = results[candidate][corner]
            marked = {name for bench in found["fallback"] for name in BENCH_OF[bench]}
            cells = [candidate.upper(), corner] + [(form.format(found[name]) + (" *" if name in marked else "")) if name in found else "-" for name, _, form in columns]
            rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def headroom(results, candidates, corner):
    rows = []
    for candidate in candidates:
        found = results[candidate][corner]
        pairs = sorted((value, name.removesuffix("_headroom_mv")) for name, value in found.items() if name.endswith("_headroom_mv"))
        rows.append(f"{candidate.upper()} {corner}: " + ", ".join(f"{name} {value:.0f}" for value, name in pairs))
    return "\n".join(rows)


def operating(results, candidate, corner):
    found = results[candidate][corner]
    rows = []
    for device, _, _ in devices(CANDIDATES[candidate]):
        short = device[1:]
        if f"{short}_id_ua" in found:
            head = found.get(f"{short}_headroom_mv")
            rows.append(
                f"{short:>5} id {found[f'{short}_id_ua']:8.2f} uA  vds {found[f'{short}_vds_mv']:6.0f} mV  vdsat {found[f'{short}_vdsat_mv']:5.0f} mV  "
                + f"gm {found[f'{short}_gm_us']:7.1f} uS  " + ("diode" if head is None else f"headroom {head:5.0f} mV")
            )
    nodes = sorted((name[5:-2], value) for name, value in found.items() if name.startswith("node_"))
    rows.append("nodes: " + ", ".join(f"{node} {value:.3f}" for node, value in nodes))
    return "\n".join(rows)


def limits(candidate, corner, runs, step=0.01):
    """The paper's inverter swept again with the input devices' currents and the tails' VDS and vdsat printed at each step."""
    netlist = CANDIDATES[candidate]
    found = devices(netlist)
    inputs = [(device, model, nets) for device, model, nets in found if nets["g"] in INPUT_PORTS]
    sources = {nets["s"] for _, _, nets in inputs}
    tails = [(device, model, nets) for device, model, nets in found if nets["d"] in sources and nets["s"] == "vss"]
    quantities = [f"{probe('xa', device, model)}[{name}]" for device, model, _ in inputs for name in ("ids", "vds", "vdss")]
    quantities += [f"{probe('xa', device, model)}[{name}]" for device, model, _ in tails for name in ("ids", "vds", "vdss")]
    lines = ["destroy all", "save v(in) v(outa) " + " ".join(quantities), f"dc vin -0.3 0.3 {step:g}", "wrdata limits.txt v(in) v(outa) " + " ".join(quantities)]
    deck = sim.bench_deck(ROOT / "benches" / "inverter.sp", corner, netlist, lines, params=PARAMS)
    folder = runs / candidate / corner.name / "limits"
    log = sim.run(deck, folder)
    inverter = values(log)
    data = [[float(word) for word in line.split()] for line in (folder / "limits.txt").read_text().splitlines() if line.strip() and not line.lstrip()[0].isalpha()]
    names = [f"{device[1:]} {label}" for device, _, _ in inputs for label in ("id uA", "vds mV", "vdsat mV")] + [f"{device[1:]} {label}" for device, _, _ in tails for label in ("id uA", "vds mV", "vdsat mV")]
    print(f"candidate {candidate.upper()} at {corner.name}: dyn_range_a_mv {inverter['dyn_range_a_mv'][0]:.0f}, dyn_range_b_mv {inverter['dyn_range_b_mv'][0]:.0f}")
    print("vin mV  error %  " + "  ".join(names))
    print("(error less its value at VDD/2, in per cent of the input amplitude)")
    # wrdata writes the sweep value before every vector
    errors = [row[3] - (corner.vdd - row[1]) for row in data]
    centre = errors[len(errors) // 2]
    scale = [1e6, 1e3, 1e3] * (len(inputs) + len(tails))
    for row, error in zip(data, errors):
        vin, rest = row[0], row[5::2]
        share = "" if abs(vin) < 1e-9 else f"{100 * (error - centre) / abs(vin):+8.3f}"
        printed = "  ".join(f"{abs(value) * factor:7.2f}" for value, factor in zip(rest, scale))
        print(f"{1e3 * vin:6.0f}  {share:>8}  {printed}")


def offset(candidate, corner, samples, runs, workers):
    """Offset of the follower through vnp over mismatch samples, seeds 1 to samples, MOS mismatch only as the project's header draws it."""

    def sample(seed):
        deck = sim.bench_deck(ROOT / "benches" / "offset.sp", corner, CANDIDATES[candidate], mismatch=True, seed=seed, params=PARAMS)
        return values(sim.run(deck, runs / candidate / corner.name / "offset" / str(seed)))["vos_mv"][0]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(sample, range(1, samples + 1)))
    print(f"{candidate.upper()} {corner.name}: vos mean {statistics.mean(found):+.2f} mV, sigma {statistics.stdev(found):.2f} mV over {samples} samples")


def areas(candidate):
    """Sums of W L over the transistors, the MIM capacitors and the rppd resistors of a netlist, in um2."""
    found = {"sg13_lv": 0.0, "cap_cmim": 0.0, "rppd": 0.0}
    for line in CANDIDATES[candidate].read_text().lower().splitlines():
        width, length = re.search(r"\bw=([\d.]+)u", line), re.search(r"\bl=([\d.]+)u", line)
        kind = next((kind for kind in found if kind in line), None)
        if width and length and kind:
            found[kind] += float(width.group(1)) * float(length.group(1))
    print(f"{candidate.upper()}: gate {found['sg13_lv']:.0f} um2, mim {found['cap_cmim']:.0f} um2, rppd {found['rppd']:.0f} um2")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--candidates", default=",".join(CANDIDATES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", default=str(ROOT / "build" / "study" / "first_stage"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--operating", action="store_true", help="print every device's operating point in the op bench")
    parser.add_argument("--limits", metavar="CANDIDATE", help="sweep the paper's inverter of one candidate with its pair currents and tail VDS")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--offset", type=int, metavar="SAMPLES", help="run only the offset bench with mismatch, seeds 1 to SAMPLES")
    parser.add_argument("--areas", action="store_true", help="print the drawn areas of each candidate and run nothing")
    arguments = parser.parse_args()

    everything = {corner.name: corner for corner in sim.corners(ROOT / "signoff" / "dda.limits.toml")}
    corners = arguments.corners.split(",")
    runs = Path(arguments.runs)
    candidates = []
    for word in arguments.candidates.split(",") + ([arguments.limits] if arguments.limits else []):
        # a scratch variant is given as name=netlist
        if "=" in word:
            word, path = word.split("=", 1)
            CANDIDATES[word] = Path(path).resolve()
        elif word in DIAGNOSTICS:
            CANDIDATES[word] = DIAGNOSTICS[word]
        elif word not in CANDIDATES:
            parser.error(f"{word}: no such candidate")
        candidates.append(word)
    if arguments.areas:
        for candidate in candidates:
            areas(candidate)
        return 0
    if arguments.offset:
        for candidate in candidates:
            for name in corners:
                offset(candidate, everything[name], arguments.offset, runs, arguments.workers)
        return 0
    if arguments.limits:
        for name in corners:
            limits(candidates[-1], everything[name], runs)
        return 0

    jobs = [(candidate, corner, bench) for candidate in candidates for corner in corners for bench in arguments.benches.split(",")]
    start = time.time()
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        printed = list(pool.map(lambda job: one(job[0], everything[job[1]], job[2], runs), jobs))
    results = {candidate: {corner: {} for corner in corners} for candidate in candidates}
    for (candidate, corner, _), found in zip(jobs, printed):
        fallback = results[candidate][corner].get("fallback", []) + found.pop("fallback")
        results[candidate][corner].update(found, fallback=fallback)

    print(table(results, candidates, corners))
    if any(found["fallback"] for runs_of in results.values() for found in runs_of.values()):
        print("* the bench's operating point needed ngspice's transient op at one of its steps")
    print()
    if "op" in arguments.benches:
        print("headroom of every saturated device in the op bench, VDS - vdsat in mV, least first")
        for corner in corners:
            print(headroom(results, candidates, corner))
    if arguments.operating:
        for candidate in candidates:
            for corner in corners:
                print(f"\n{candidate.upper()} at {corner}")
                print(operating(results, candidate, corner))
    print(f"\n{len(jobs)} runs in {time.time() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
