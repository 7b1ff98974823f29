import json
from pathlib import Path

from . import files, sim

# two shapes of each device, so that area and edge terms can be told apart
CMIM_SHAPES = ((10.0, 10.0), (30.0, 30.0))
RPPD_SHAPES = ((1.0, 5.0), (1.0, 20.0))
PROBE_V, PROBE_HZ = 0.1, 1e6
FIELDS = ("cmim_f_um2", "cmim_f_um", "rppd_ohm_sq", "rppd_ohm_end", "rppd_body_f_um", "rppd_body_f_end")


class PassiveError(Exception):
    pass


def deck(corner):
    lines = [f"{corner.name} passives", sim.header(corner).rstrip()]
    for index, (w, l) in enumerate(CMIM_SHAPES):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 cap_cmim w={w:g}u l={l:g}u"]
    for index, (w, l) in enumerate(RPPD_SHAPES):
        lines += [f"vr{index} r{index} 0 dc {PROBE_V:g}", f"xr{index} r{index} 0 0 rppd w={w:g}u l={l:g}u b=0"]
        lines += [f"vb{index} b{index} 0 dc 0 ac 1", f"xb{index} b{index} b{index} 0 rppd w={w:g}u l={l:g}u b=0"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let r{index}_ohm = {PROBE_V:g}/abs(i(vr{index}))" for index in range(len(RPPD_SHAPES))]
    lines += ["print " + " ".join(f"r{index}_ohm" for index in range(len(RPPD_SHAPES)))]
    lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    lines += [f"let c{index}_f = abs(imag(i(vc{index})))/(2*pi*{PROBE_HZ:g})" for index in range(len(CMIM_SHAPES))]
    lines += [f"let b{index}_f = abs(imag(i(vb{index})))/(2*pi*{PROBE_HZ:g})" for index in range(len(RPPD_SHAPES))]
    lines += ["print " + " ".join([f"c{index}_f" for index in range(len(CMIM_SHAPES))] + [f"b{index}_f" for index in range(len(RPPD_SHAPES))])]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(corner, folder):
    names = [f"r{index}_ohm" for index in range(len(RPPD_SHAPES))] + [f"c{index}_f" for index in range(len(CMIM_SHAPES))]
    names += [f"b{index}_f" for index in range(len(RPPD_SHAPES))]
    values = sim.figures(sim.run(deck(corner), folder), names)

    # capacitance = area term + edge term, resistance = squares + both ends
    (w0, l0), (w1, l1) = CMIM_SHAPES
    edge = (values["c1_f"] * w0 * l0 - values["c0_f"] * w1 * l1) / (2 * (w1 + l1) * w0 * l0 - 2 * (w0 + l0) * w1 * l1)
    area = (values["c0_f"] - edge * 2 * (w0 + l0)) / (w0 * l0)
    (rw0, rl0), (rw1, rl1) = RPPD_SHAPES
    sheet = (values["r1_ohm"] - values["r0_ohm"]) / (rl1 / rw1 - rl0 / rw0)
    end = values["r0_ohm"] - sheet * rl0 / rw0
    # the body has a part along the length and one in the contact heads, both at the shapes' width
    body = (values["b1_f"] - values["b0_f"]) / (rl1 - rl0)
    heads = values["b0_f"] - body * rl0
    return {"cmim_f_um2": area, "cmim_f_um": edge, "rppd_ohm_sq": sheet, "rppd_ohm_end": end, "rppd_body_f_um": body, "rppd_body_f_end": heads}


def path(folder, corner_name):
    return Path(folder) / f"passives_{corner_name}.json"


def build(corners, out_dir="build/gmid", runs_dir="build/gmid/runs"):
    written = []
    for corner in corners:
        values = measure(corner, Path(runs_dir) / f"passives_{corner.name}")
        written.append(files.write_text(path(out_dir, corner.name), json.dumps(values, indent=1, sort_keys=True) + "\n"))
    return written


def load(folder, corner_name):
    file = path(folder, corner_name)
    if not file.is_file():
        raise PassiveError(f"{file}: no such table of passives; run ddasizer tables")
    try:
        values = json.loads(file.read_text())
    except (OSError, ValueError) as error:
        raise PassiveError(f"{file}: not a table of passives ({error})") from None
    if not isinstance(values, dict) or any(not isinstance(values.get(name), float) for name in FIELDS):
        raise PassiveError(f"{file}: not a table of passives (needs {' '.join(FIELDS)})")
    return values


def capacitance(values, w_um, l_um):
    return values["cmim_f_um2"] * w_um * l_um + values["cmim_f_um"] * 2 * (w_um + l_um)


def resistance(values, w_um, l_um):
    """Resistance and body capacitance of an rppd; the body is fitted at the shapes' width and scaled with it."""
    width = RPPD_SHAPES[0][0]
    return values["rppd_ohm_sq"] * l_um / w_um + values["rppd_ohm_end"], (values["rppd_body_f_um"] * l_um + values["rppd_body_f_end"]) * w_um / width
