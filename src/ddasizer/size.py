import math
import random
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import KIT, operating, passives, sim
from .check import HEADROOM_FIGURES, LOOPS, PELGROM, TOLERANCE, headroom_lines
from .model import follower, follower_figures, offset_sigma
from .model.loop import common_mode
from .slices import Slice
from .tables import LENGTHS, OutsideGrid, Table, TableError
from .topology import CELLS

CELL = CELLS["dda"]
MODES = ("p", "n", "c", "d")

# margin rule: 3 dB on dB rows, 5 deg on the phase margin, 10 % on MHz, uA and mV rows
MARGIN = {"dB": ("abs", 3.0), "deg": ("abs", 5.0), "MHz": ("rel", 0.10), "uA": ("rel", 0.10), "mV": ("rel", 0.10)}
HEADROOM_V = operating.HEADROOM_V

# loss on extraction of the signed-off cell, schematic minus RC-extracted, at each point of the report Loss on
# extraction; a gain where extraction raised the figure counts as none, and a CMRR loss is the largest of its mode
# where the schematic gave under 70 dB, because the loss near a null says nothing of the figures that bind
POINTS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs", "sf_low_cold", "sf_low_hot", "fs_low_cold", "fs_low_hot")
EXTRACTION_LOSS = {
    "gain_db": ("abs", dict(zip(POINTS, (0.42, 0.45, 0.75, 0.20, 0.35, 0.45, 0.39, 0.73, 0.39, 0.68, 0.37)))),
    "gbw_mhz": ("rel", dict(zip(POINTS, (0.0, 0.0, 0.032, 0.0, 0.004, 0.0, 0.0, 0.020, 0.0, 0.019, 0.0)))),
    "pm_deg": ("abs", dict(zip(POINTS, (7.8, 4.9, 10.7, 5.3, 10.9, 7.9, 7.8, 9.7, 5.0, 9.7, 5.0)))),
    "idd_ua": ("rel", 0.006),
    "cmrr_p_db": ("abs", 2.3),
    "cmrr_n_db": ("abs", 0.8),
    "cmrr_c_db": ("abs", 1.8),
    "cmrr_d_db": ("abs", 0.0),
}
# common-mode gain over the differential gain that mismatch adds in the worst of 30 samples, times the square root
# of the input gate area in um2; the largest over ss_hot, ss_cold and tt of the cell of commit f6ff7d8, whose inputs
# are 96 um2 (report CMRR without and with mismatch), until a mismatch pass measures the sized cell's own
MISMATCH_PRIOR = {"p": 4.5e-3, "n": 5.3e-3, "c": 3.7e-3, "d": 8.4e-3}

# rules of the first cut
FINGER_UM = 5.0
L_FAST = 0.35
L_CASCODE = 0.5
L_SINK = 4.0
L_BIAS_PMOS = 1.0
VCAS_LENGTHS = (0.5, 1.0, 2.0, 4.0, 10.0)
GM_ID_SOURCE = 16.0
GM_ID_INPUT = 17.0
GM_ID_CASCODE = 16.0
GM_ID_BIAS_PMOS = 10.0
GM_ID_OUTPUT = 12.0
FIRST_STAGE_SHARE = 0.30
OFFSET_SHARE_INPUTS = 0.7
RZ_WIDTH_UM = 1.0

# the search
KNOBS = ("w_in", "l_in", "i_tail", "l_tail", "w_mirror", "i_sink", "ratio9", "cc_um", "rz_um", "w_vcas", "l_vcas", "gm_id_bias")
BOUNDS = {
    "w_in": (4.0, 400.0), "l_in": (0.5, 10.0), "i_tail": (5e-6, 100e-6), "l_tail": (1.0, 10.0), "w_mirror": (2.0, 200.0),
    "i_sink": (20e-6, 400e-6), "ratio9": (0.7, 1.6), "cc_um": (5.0, 75.0), "rz_um": (1.0, 60.0), "w_vcas": (0.3, 40.0), "gm_id_bias": (8.0, 22.0), "l_vcas": (0.5, 10.0),
}
SEED = 1
SOFTNESS = 0.3
# how far a search after ngspice may move each knob, in the logarithm
TRUST = 0.2
LENGTH_KNOBS = ("l_in", "l_tail", "l_vcas")
# the loop's frequency grid, which only brackets the crossing; false position then finds it
PER_DECADE = 5
CANDIDATES = 400
RUNS_PER_CORNER = 10
MISMATCH_PASSES = 2


class SizingError(Exception):
    pass


class InputError(Exception):
    """A table, a table of passives or a bench that is missing or garbled."""


class Unmet(Exception):
    """The specification can't be met; each line names a row and its best figure."""

    def __init__(self, lines):
        super().__init__("\n".join(lines))
        self.lines = lines


@dataclass
class Context:
    spec: object
    load: float
    ibias: float
    points: list
    tables: dict
    passive: dict
    benches: str = "benches"
    runs: dict = field(default_factory=dict)
    mismatch_samples: int = 0
    slices: dict = field(default_factory=dict)


def context(spec, load, ibias, table_dir):
    points = list(spec.corners) + sim.stress_points(spec.corners)
    tables, passive = {}, {}
    try:
        for point in points:
            tables[point.name] = {model: Table(Path(table_dir) / f"{model}_{point.name}.npz") for model in PELGROM}
            passive[point.name] = passives.load(table_dir, point.name)
    except (TableError, passives.PassiveError) as error:
        raise InputError(error) from None
    return Context(spec, load, ibias, points, tables, passive)


def fingers(width, multiple=1, most=100):
    """Gate count near the tables' finger width, in the layout's multiples."""
    count = max(multiple, multiple * round(width / FINGER_UM / multiple))
    while width / count > 10.0:
        count += multiple
    return min(count, most - most % multiple)


def grid(value, step):
    return round(round(value / step) * step, 6)


def device(model, width, length, multiple=1, count=None):
    length = grid(length, 0.01)
    count = count or fingers(width, multiple)
    finger = grid(width / count, 0.005)
    return {"model": model, "w_um": round(finger * count, 4), "l_um": length, "ng": count}


def context_slice(context, point, model, length):
    key = (str(context.tables[point][model].path), length)
    if key not in context.slices:
        context.slices[key] = Slice(context.tables[point][model], length)
    return context.slices[key]


def width_for(context, model, length, current, gm_id, point="tt"):
    """Width that runs current at a given gm/ID, from the table at the typical corner."""
    cut = context_slice(context, point, model, length)
    line_id = cut.curve("id", 0.3)
    line_gm = cut.curve("gm", 0.3)
    ratio = line_gm / np.maximum(line_id, 1e-30)
    usable = np.nonzero(ratio <= gm_id)[0]
    index = usable[0] if len(usable) else len(ratio) - 1
    return current / line_id[index]


def record_of(knobs, context):
    """Sizing record from the knobs of the search and the rules of the first cut."""
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    ibias = context.ibias
    reference = device(nmos, width_for(context, nmos, knobs["l_tail"], ibias, knobs["gm_id_bias"]), knobs["l_tail"], 2)
    finger11 = reference["w_um"] / reference["ng"]
    tail_width = reference["w_um"] * knobs["i_tail"] / ibias
    vb = context_slice(context, "tt", nmos, reference["l_um"]).diode(ibias / reference["w_um"])
    sink_width = knobs["i_sink"] / context_slice(context, "tt", nmos, L_SINK).look("id", vb, 0.2)
    mirror = device(pmos, knobs["w_mirror"], L_FAST, 4)
    m9_width = mirror["w_um"] * (knobs["i_sink"] / knobs["i_tail"]) / knobs["ratio9"]
    cascode = width_for(context, nmos, L_CASCODE, knobs["i_sink"], GM_ID_CASCODE)
    pmos_bias = width_for(context, pmos, L_BIAS_PMOS, ibias / 2, GM_ID_BIAS_PMOS)
    side = grid(knobs["cc_um"], 0.01)
    devices = {}
    for name in ("m1", "m2", "m3", "m4"):
        devices[name] = device(nmos, knobs["w_in"], knobs["l_in"], 4)
    for name in ("m5", "m6"):
        devices[name] = device(nmos, tail_width, knobs["l_tail"], 4)
    devices["m7"], devices["m8"] = dict(mirror), dict(mirror)
    devices["m9"] = device(pmos, m9_width, L_FAST, 2)
    devices["m10"] = device(nmos, sink_width, L_SINK)
    devices["m11"] = reference
    devices["m12"] = device(nmos, cascode, L_CASCODE)
    devices["m13"] = {"model": nmos, "w_um": round(finger11 * (reference["ng"] // 2), 4), "l_um": reference["l_um"], "ng": reference["ng"] // 2}
    devices["m14"] = device(pmos, pmos_bias, L_BIAS_PMOS)
    devices["m15"] = dict(devices["m14"])
    devices["m16"] = device(nmos, knobs["w_vcas"], knobs["l_vcas"])
    devices["cc"] = {"model": "cap_cmim", "w_um": side, "l_um": side}
    devices["rz"] = {"model": "rppd", "w_um": RZ_WIDTH_UM, "l_um": grid(knobs["rz_um"], 0.01)}
    return {"cell": "dda", "kit": KIT, "bias": {"ibias_ua": round(ibias * 1e6, 6)}, "devices": {name: devices[name] for name in CELL.devices}}


def first_cut(context):
    """Knobs from the gm/ID tables and the rows: the current split, the input area, Cc from GBW at the slowest corner."""
    spec = context.spec
    rows = {row.sized: row for row in spec.binding()}
    ibias = context.ibias
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    slow = slowest(context.spec.corners)

    # current: what the supply row leaves after the bias branches, split between the stages
    budget = rows["idd_ua"].high * 1e-6 / (1 + MARGIN["uA"][1]) - 2 * ibias if "idd_ua" in rows else 20 * ibias
    i_tail = FIRST_STAGE_SHARE * budget / 2
    i_sink = budget - 2 * i_tail

    # input area from the offset row, gm/ID from the GBW row at the slowest corner
    target = rows["vos_sigma_mv"].high * 1e-3 / (1 + MARGIN["mV"][1]) if "vos_sigma_mv" in rows else 3e-3
    area = (2 * PELGROM[nmos] / (OFFSET_SHARE_INPUTS * target)) ** 2
    l_in = 1.0
    for length in (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0):
        l_in = length
        if width_for(context, nmos, length, i_tail / 2, GM_ID_INPUT) * length >= area:
            break
    w_in = max(width_for(context, nmos, l_in, i_tail / 2, GM_ID_INPUT), area / l_in)
    w_mirror = width_for(context, pmos, L_FAST, i_tail, GM_ID_SOURCE - 4)

    gbw = rows["gbw_mhz"].low * 1e6 * (1 + MARGIN["MHz"][1]) if "gbw_mhz" in rows else 10e6
    cut = Slice(context.tables[slow][nmos], l_in)
    gm_in = cut.look("gm", cut.gate(i_tail / 2 / w_in, 0.3, 0.2), 0.3, 0.2) * w_in
    cc = gm_in / (2 * math.pi * gbw)
    side = math.sqrt(cc / context.passive[slow]["cmim_f_um2"])
    gm9 = i_sink * GM_ID_OUTPUT
    rz = (cc + context.load) / (gm9 * cc)
    rz_um = max(1.0, (rz - context.passive["tt"]["rppd_ohm_end"]) * RZ_WIDTH_UM / context.passive["tt"]["rppd_ohm_sq"])
    knobs = {"gm_id_bias": GM_ID_SOURCE, "w_vcas": 1.0, "l_vcas": 4.0, "w_in": w_in, "l_in": l_in, "i_tail": i_tail, "l_tail": 4.0, "w_mirror": w_mirror, "i_sink": i_sink, "ratio9": 1.0, "cc_um": side, "rz_um": rz_um}
    knobs = snapped({name: min(max(value, BOUNDS[name][0]), BOUNDS[name][1]) for name, value in knobs.items()})

    # the cascode gate's diode: its length and width that leave the sink and its cascode the most headroom at every point
    def least_headroom(shape):
        length, width = shape
        record = record_of(dict(knobs, l_vcas=length, w_vcas=width), context)
        try:
            found = [operating.solve(record, context.tables[point.name], point.vdd, operating.slices(record, context.tables[point.name], context.slices)) for point in context.points]
        except (operating.NoOperatingPoint, OutsideGrid):
            return -math.inf
        return min(min(point.headroom()[name] for name in ("m10", "m12")) for point in found)

    shapes = [(length, width) for length in VCAS_LENGTHS for width in spread("w_vcas", 25)]
    knobs["l_vcas"], knobs["w_vcas"] = max(shapes, key=least_headroom)

    # M9's density against the mirror's: where the worst mode at the worst point is best, within the headroom rule
    def rejected(ratio):
        record = record_of(dict(knobs, ratio9=ratio), context)
        least = math.inf
        for point in context.points:
            try:
                found = rejection(record, context, point)
            except (operating.NoOperatingPoint, OutsideGrid):
                return -math.inf
            modes = [Corrections().expected(point.name, f"cmrr_{mode}_db", found[f"cmrr_{mode}_db"], found) for mode in MODES]
            least = min(least, min(modes) + min(0.0, found["headroom_mv"] - 1e3 * HEADROOM_V))
        return least

    knobs["ratio9"] = max(spread("ratio9", 17), key=rejected)
    return knobs


def spread(name, count):
    low, high = BOUNDS[name]
    return [low * (high / low) ** (step / (count - 1)) for step in range(count)]


def circuit(record, context, point):
    """The operating point at one point, with every transistor's small-signal values and the compensation."""
    tables = context.tables[point.name]
    cut = operating.slices(record, tables, context.slices)
    op = operating.solve(record, tables, point.vdd, cut)
    return op, operating.small_signal(record, cut, op), *compensation(record, context, point)


def rejection(record, context, point):
    """Systematic CMRR of each mode and the least headroom at one point, without the loop figures."""
    op, mos, capacitors, resistors = circuit(record, context, point)
    found = {f"cmrr_{mode}_db": value for mode, value in common_mode(CELL, mos, capacitors, resistors, context.load).items()}
    found["headroom_mv"] = 1e3 * min(op.headroom().values())
    found["input_area_um2"] = record["devices"]["m1"]["w_um"] * record["devices"]["m1"]["l_um"]
    return found


def compensation(record, context, point):
    passive = context.passive[point.name]
    cc, rz = record["devices"]["cc"], record["devices"]["rz"]
    return {"cc": passives.capacitance(passive, cc["w_um"], cc["l_um"])}, {"rz": passives.resistance(passive, rz["w_um"], rz["l_um"])}


def slowest(corners):
    """The hottest corner at the lowest supply, slow transistors first, where gm is least and Cc largest."""
    return min(corners, key=lambda corner: (corner.vdd, -corner.temp, corner.process != "ss")).name


def predict(record, context, point_names=None):
    """The model's figures at each point, from the tables alone."""
    figures = {}
    for point in context.points:
        if point_names is not None and point.name not in point_names:
            continue
        figures[point.name] = predict_point(record, context, point)
    return figures


def predict_point(record, context, point):
    op, mos, capacitors, resistors = circuit(record, context, point)
    found = {"headroom_mv": 1e3 * min(op.headroom().values()), "headroom_device": min(op.headroom(), key=op.headroom().get)}
    for loop in LOOPS:
        gain, unity, margin = follower_figures(follower(CELL, mos, capacitors, resistors, context.load, loop), loop, per_decade=PER_DECADE)
        found[f"gain_{loop}_db"], found[f"gbw_{loop}_mhz"], found[f"pm_{loop}_deg"] = gain, unity / 1e6, margin
    for key in ("gain", "gbw", "pm"):
        unit = {"gain": "db", "gbw": "mhz", "pm": "deg"}[key]
        found[f"{key}_{unit}"] = min(found[f"{key}_{loop}_{unit}"] for loop in LOOPS)
    found.update({f"cmrr_{mode}_db": value for mode, value in common_mode(CELL, mos, capacitors, resistors, context.load).items()})
    found["idd_ua"] = 1e6 * (sum(op.currents[name] for name in ("m7", "m8", "m9", "m14", "m15")) + context.ibias)
    found["vos_sys_mv"] = abs(1e3 * op.offset)
    found["input_area_um2"] = record["devices"]["m1"]["w_um"] * record["devices"]["m1"]["l_um"]

    def pelgrom(name):
        size = record["devices"][name]
        return (PELGROM[size["model"]], size["w_um"], size["l_um"])

    ratio = {name: mos[name]["gm"] / op.currents[name] for name in ("m1", "m7")}
    found["vos_sigma_mv"] = 1e3 * offset_sigma(pelgrom("m1"), pelgrom("m7"), ratio["m1"], ratio["m7"])
    return found


def margin_of(row, value):
    """How far a figure clears its row, in units of the margin rule: 1 is the margin met, 0 the limit."""
    kind, size = MARGIN.get(row.unit, ("abs", 1.0))
    limit = row.low if row.low is not None else row.high
    step = size if kind == "abs" else size * abs(limit)
    if row.low is not None and row.high is not None:
        return min((value - row.low) / step, (row.high - value) / step)
    return (value - row.low) / step if row.low is not None else (row.high - value) / step


def derated(figure, value, point):
    """A figure moved by the loss on extraction at its point to the side where its row is harder.

    A point that the report does not hold takes the largest loss of the figure.
    """
    kind, amount = EXTRACTION_LOSS.get(figure, ("abs", 0.0))
    if isinstance(amount, dict):
        amount = amount.get(point, max(amount.values()))
    lower_is_worse = not figure.startswith(("idd", "vos"))
    shift = amount if kind == "abs" else amount * abs(value)
    return value - shift if lower_is_worse else value + shift


@dataclass
class Corrections:
    """What ngspice measured against the model: shifts by point and figure, and the mismatch term of each CMRR mode by corner."""

    shift: dict = field(default_factory=dict)
    mismatch: dict = field(default_factory=dict)

    def expected(self, point, figure, value, found):
        """The model's figure shifted by what ngspice measured; a CMRR with its mismatch term added."""
        value += self.shift.get((point, figure), 0.0)
        if figure.startswith("cmrr_"):
            mode = figure.split("_")[1]
            added = self.mismatch.get((point, mode), MISMATCH_PRIOR[mode]) / math.sqrt(found["input_area_um2"])
            value = -20 * math.log10(10 ** (-value / 20) + added)
        return value


def mismatch_term(systematic_db, least_db, area_um2):
    """The common-mode gain (over the differential gain) that mismatch adds in the worst sample, scaled to 1 um2 of input gate."""
    return max(10 ** (-least_db / 20) - 10 ** (-systematic_db / 20), 0.0) * math.sqrt(area_um2)


def score(context, figures, corrections=None):
    """The least margin over every binding row at every point, with the headroom rule as a row of its own.

    A row past its limit counts four times its shortfall, so that the search meets every limit before it trades margins.
    """
    return min(margin for margin, _, _ in terms(context, figures, corrections))


def soft_score(context, figures, corrections=None):
    """A smooth least margin, which also rewards the rows next to the least one, so the search does not stall where two rows meet."""
    margins = np.array([margin for margin, _, _ in terms(context, figures, corrections)])
    least = margins.min()
    return float(least - SOFTNESS * math.log(np.exp(-(margins - least) / SOFTNESS).sum()))


def terms(context, figures, corrections=None):
    """Each row's weighted margin at each point, with the row's name and the point."""
    corrections = corrections or Corrections()
    corners = {corner.name for corner in context.spec.corners}
    found_terms = []
    for point, found in figures.items():
        # the headroom rule counts in steps of 10 mV
        found_terms.append((weighted((found["headroom_mv"] - 1e3 * HEADROOM_V) / 10.0), "headroom", point))
        # the skewed points hold each row's limit, the corners its margin too
        credit = 0.0 if point in corners else 1.0
        for row in context.spec.binding():
            value = corrections.expected(point, row.sized, found[row.sized], found)
            found_terms.append((weighted(margin_of(row, derated(row.sized, value, point)) + credit), row.name, point))
    return found_terms


def weighted(margin):
    return margin if margin >= 0 else 4 * margin


def evaluate(knobs, context, corrections=None, point_names=None):
    record = record_of(knobs, context)
    try:
        figures = predict(record, context, point_names)
    except (operating.NoOperatingPoint, OutsideGrid, ValueError):
        return -math.inf, record, None
    return soft_score(context, figures, corrections), record, figures


def snapped(knobs):
    """Knobs with the gate lengths on the tables' axis, where the model needs no interpolation in L."""
    moved = dict(knobs)
    for name in LENGTH_KNOBS:
        moved[name] = min(LENGTHS, key=lambda length: abs(math.log(length / knobs[name])))
    return moved


def search(start, context, corrections=None, candidates=CANDIDATES, seed=SEED, radius=None):
    """Seeded local search in the logarithm of every knob; the least margin is maximised.

    A candidate is first scored at the points that bind the best so far, and only one that
    beats it there is scored at every point. With a radius, no knob leaves that distance
    in the logarithm from its start, where the shifts that ngspice measured still hold.
    """
    generator = random.Random(seed)
    best = snapped(start)
    best_score, _, figures = evaluate(best, context, corrections)
    binding = least_points(context, figures, corrections)
    step = 0.25 if radius is None else radius / 3
    low_end = {name: BOUNDS[name][0] if radius is None else max(BOUNDS[name][0], start[name] * math.exp(-radius)) for name in KNOBS}
    high_end = {name: BOUNDS[name][1] if radius is None else min(BOUNDS[name][1], start[name] * math.exp(radius)) for name in KNOBS}
    for _ in range(candidates):
        trial = dict(best)
        # a move of one knob now and then, so that a length can cross to its next value alone
        moving = KNOBS if generator.random() < 0.5 else generator.sample(KNOBS, generator.randint(1, 3))
        for name in moving:
            moved = best[name] * math.exp(generator.gauss(0.0, step))
            trial[name] = min(max(moved, low_end[name]), high_end[name])
        trial = snapped(trial)
        trial_score, _, _ = evaluate(trial, context, corrections, binding)
        if trial_score > best_score:
            trial_score, _, trial_figures = evaluate(trial, context, corrections)
        if trial_score > best_score:
            best, best_score = trial, trial_score
            binding = least_points(context, trial_figures, corrections)
            step = min(step * 1.2, 0.4)
        else:
            step = max(step * 0.96, 0.01)
    return best, best_score


def least_points(context, figures, corrections, count=4):
    if figures is None:
        return None
    ranked = sorted(figures, key=lambda point: score(context, {point: figures[point]}, corrections))
    return set(ranked[:count])


# verification with the project's benches
BENCHES = {
    "ac": ("gain_vnp_db", "gbw_vnp_mhz", "pm_vnp_deg", "gain_vpn_db", "gbw_vpn_mhz", "pm_vpn_deg"),
    "op": ("idd_ua",) + HEADROOM_FIGURES,
    "offset": ("vos_abs_mv",),
    "cmrr": ("cmrr_p_db", "cmrr_n_db", "cmrr_c_db", "cmrr_d_db"),
}


def simulated(values):
    """Row figures from what the benches printed; each loop is judged, so the lesser one counts."""
    found = dict(values)
    if "vos_abs_mv" in found:
        found["vos_sys_mv"] = found.pop("vos_abs_mv")
    if all(figure in values for figure in HEADROOM_FIGURES):
        least = min(HEADROOM_FIGURES, key=values.get)
        found["headroom_mv"], found["headroom_device"] = values[least], least.split("_")[0]
        for figure in HEADROOM_FIGURES:
            found.pop(figure)
    if all(f"gain_{loop}_db" in values for loop in LOOPS):
        for key, unit in (("gain", "db"), ("gbw", "mhz"), ("pm", "deg")):
            found[f"{key}_{unit}"] = min(values[f"{key}_{loop}_{unit}"] for loop in LOOPS)
    return found


def write_netlist(record, folder):
    from . import netlist

    path = Path(folder) / "dda.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.render(record, source="the sizer's candidate"))
    return path


def bench_params(context):
    return {"ibias": f"{context.ibias:g}", "cload": f"{context.load:g}"}


def verify(record, context, folder, workers, benches):
    """Benches on the schematic at every point, each named by the point it runs at; returns the figures by point."""
    netlist = write_netlist(record, folder)
    jobs = [(point, bench) for point in context.points for bench in benches(point)]

    def one(job):
        point, bench = job
        path = Path(context.benches) / f"{bench}.sp"
        deck = sim.bench_deck(path, point, netlist, bench_headroom(path) if bench == "op" else (), params=bench_params(context))
        return sim.figures(sim.run(deck, Path(folder) / point.name / bench), BENCHES[bench])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        printed = list(pool.map(one, jobs))
    values = {point.name: {} for point in context.points}
    for (point, bench), found in zip(jobs, printed):
        values[point.name].update(found)
        context.runs[point.name] = context.runs.get(point.name, 0) + 1
    return {name: simulated(found) for name, found in values.items()}


def bench_headroom(path):
    """Lines that print VDS over vdsat of every saturated device of the bench's one cell."""
    found = sim.instances(sim.read_bench(path), CELL)
    if len(found) != 1:
        raise SizingError(f"{path}: {len(found)} instances of {CELL.name}, where the headroom is read from one")
    name, _ = found[0]
    return headroom_lines(name)


def every_bench(context):
    """All four benches at a corner; no offset bench at a skewed point, where the systematic offset is no row of the sizer's."""
    corners = {corner.name for corner in context.spec.corners}
    return lambda point: tuple(BENCHES) if point.name in corners else ("ac", "op", "cmrr")


def after_mismatch(context):
    """The benches that the mismatch pass does not run: ac and op at a corner, and cmrr too at a skewed point."""
    corners = {corner.name for corner in context.spec.corners}
    return lambda point: ("ac", "op") if point.name in corners else ("ac", "op", "cmrr")


def mismatch(record, context, folder, workers):
    """The mismatch rows at the specification's own sample counts: offset sigma and the least CMRR of each mode."""
    netlist = write_netlist(record, folder)
    counts = {}
    for row in context.spec.binding():
        if row.samples:
            bench = row.figure.split(".")[0]
            counts[bench] = max(counts.get(bench, 0), row.samples)
    jobs = [(corner, bench, seeds) for corner in context.spec.corners for bench, count in sorted(counts.items()) for seeds in sim.chunks(range(1, count + 1))]

    def one(job):
        corner, bench, seeds = job
        deck = sim.bench_deck(Path(context.benches) / f"{bench}.sp", corner, netlist, mismatch=True, params=bench_params(context), seeds=seeds)
        names = ("vos_mv",) if bench == "offset" else BENCHES[bench]
        log = sim.run(deck, Path(folder) / corner.name / f"{bench}_{seeds[0]}_{seeds[-1]}")
        return sim.sample_figures(log, seeds, names)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        printed = list(pool.map(one, jobs))
    context.mismatch_samples += sum(len(seeds) for _, _, seeds in jobs)
    found = {}
    for (corner, bench, _), samples in zip(jobs, printed):
        entry = found.setdefault(corner.name, {})
        for values in samples:
            for name, value in values.items():
                entry.setdefault(name, []).append(value)
    results = {}
    for corner, entry in found.items():
        results[corner] = {}
        if "vos_mv" in entry:
            if len(set(entry["vos_mv"])) < 2:
                raise SizingError(f"{corner}: the offset samples did not vary")
            results[corner]["vos_sigma_mv"] = float(np.std(entry["vos_mv"], ddof=1))
        for mode in MODES:
            if f"cmrr_{mode}_db" in entry:
                results[corner][f"cmrr_{mode}_db"] = min(entry[f"cmrr_{mode}_db"])
    return results


def judged(context, figures, mismatched=None):
    """Margin of every binding row where it is least, from schematic figures derated by the loss on extraction.

    At the corners a row is held with its margin, so 1 is the margin met; at the skewed points only its
    limit, so a margin there counts one more. A row with mismatch samples is judged on them at the
    corners once they exist, and on the figure without mismatch before and at the skewed points.
    Returns the least of each row as (margin, point, derated figure, whether the limit is met there).
    """
    corners = {corner.name for corner in context.spec.corners}
    rows = {}
    for row in context.spec.binding():
        worst = None
        for point in context.points:
            if row.samples and mismatched is not None and point.name in corners:
                value = mismatched[point.name][row.sized]
            elif row.sized == "vos_sigma_mv":
                continue
            else:
                value = figures[point.name][row.sized]
            value = derated(row.sized, value, point.name)
            margin = margin_of(row, value)
            counted = margin if point.name in corners else margin + 1
            if worst is None or counted < worst[0]:
                worst = (counted, point.name, value, margin >= 0)
        if worst is not None:
            rows[row.name] = worst
    return rows


def headroom_misses(figures):
    return {point: found["headroom_mv"] for point, found in figures.items() if found["headroom_mv"] < 1e3 * HEADROOM_V}


# the check's figure that holds the tolerance of each row figure; the loops share theirs
TOLERANCE_OF = {"gain_db": "gain_vnp_db", "gbw_mhz": "gbw_vnp_mhz", "pm_deg": "pm_vnp_deg"}


def out_of_reach(context, figures):
    """Rows that the model misses by more than the check's tolerance at some corner, with the figure there."""
    lines = []
    for row in context.spec.binding():
        key = TOLERANCE_OF.get(row.sized, row.sized)
        if key not in TOLERANCE:
            continue
        kind, size = TOLERANCE[key]
        for corner in context.spec.corners:
            value = figures[corner.name][row.sized]
            limit = row.low if row.low is not None else row.high
            slack = size * abs(limit) if kind == "relative" else size
            if (row.low is not None and value < row.low - slack) or (row.high is not None and value > row.high + slack):
                lines.append(unmet_line(row, corner.name, value, "model"))
                break
    return lines


def unmet_line(row, corner, value, source):
    bound = f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"
    return f"{row.name}: {value:.2f} {row.unit} at {corner} ({source}), where the row asks {bound}"


def errors(predicted, measured, names):
    return {(point, name): measured[point][name] - predicted[point][name] for point in measured for name in names if name in measured[point]}


def run(spec, load, table_dir="build/gmid", benches="benches", runs_dir="build/size/runs", workers=2, stream=None, candidates=CANDIDATES, command="ddasizer size dda"):
    """Size the DDA to a specification; returns the record, or raises Unmet with a line for each row it can't meet."""
    say = (lambda text: print(text, file=stream, flush=True)) if stream else (lambda text: None)
    ibias = bench_bias(benches)
    context_ = context(spec, load, ibias, table_dir)
    context_.benches = benches
    timings = {}

    started = time.perf_counter()
    knobs = first_cut(context_)
    timings["first_cut_s"] = time.perf_counter() - started
    started = time.perf_counter()
    knobs, model_score = search(knobs, context_, candidates=candidates)
    record = record_of(knobs, context_)
    predicted = predict(record, context_)
    timings["search_s"] = time.perf_counter() - started
    say(f"size: first cut {timings['first_cut_s']:.2f} s, search {timings['search_s']:.2f} s over {candidates} candidates, least margin {model_score:.2f}")
    hopeless = out_of_reach(context_, predicted)
    if hopeless:
        raise Unmet(hopeless)

    # verification rounds on the schematic, the model shifted by what ngspice measured
    corrections = Corrections()
    rounds = 0
    while True:
        started = time.perf_counter()
        measured = verify(record, context_, Path(runs_dir) / f"round{rounds + 1}", workers, every_bench(context_))
        rounds += 1
        timings[f"round{rounds}_s"] = time.perf_counter() - started
        rows = judged(context_, measured)
        least = min(margin for margin, _, _, _ in rows.values())
        say(f"size: round {rounds} on the schematic, {timings[f'round{rounds}_s']:.1f} s, least margin {least:.2f} ({min(rows, key=lambda name: rows[name][0])})")
        # another round must leave room for ac and op after a mismatch pass
        if least >= 1 or max(context_.runs.values()) + len(BENCHES) + 2 > RUNS_PER_CORNER:
            break
        corrections = Corrections(errors(predict(record, context_), measured, ROW_FIGURES))
        knobs, expected = search(knobs, context_, corrections, candidates=candidates, seed=SEED + rounds, radius=TRUST)
        record = record_of(knobs, context_)
        say(f"size: search again with the model shifted to round {rounds}, least margin {expected:.2f}")

    # mismatch rows last, at the specification's sample counts
    mismatched = None
    for number in range(1, MISMATCH_PASSES + 1):
        started = time.perf_counter()
        mismatched = mismatch(record, context_, Path(runs_dir) / f"mismatch{number}", workers)
        timings[f"mismatch{number}_s"] = time.perf_counter() - started
        rows = judged(context_, measured, mismatched)
        least = min(margin for margin, _, _, _ in rows.values())
        say(f"size: mismatch pass {number}, {context_.mismatch_samples} samples, {timings[f'mismatch{number}_s']:.1f} s, least margin {least:.2f} ({min(rows, key=lambda name: rows[name][0])})")
        if least >= 1 or number == MISMATCH_PASSES:
            break
        # the model now carries what mismatch cost at each corner, and the figures that set the loop are run again
        area = record["devices"]["m1"]["w_um"] * record["devices"]["m1"]["l_um"]
        model = predict(record, context_)
        corrections = Corrections(errors(model, measured, ROW_FIGURES))
        for corner, found in mismatched.items():
            for name, value in found.items():
                if name.startswith("cmrr_"):
                    corrections.mismatch[(corner, name.split("_")[1])] = mismatch_term(measured[corner][name], value, area)
                else:
                    corrections.shift[(corner, name)] = value - model[corner][name]
        knobs, expected = search(knobs, context_, corrections, candidates=candidates, seed=SEED + 10 + number, radius=TRUST)
        record = record_of(knobs, context_)
        say(f"size: search again with the mismatch of pass {number}, least margin {expected:.2f}")
        measured = verify(record, context_, Path(runs_dir) / f"recheck{number}", workers, after_mismatch(context_))

    rows = judged(context_, measured, mismatched)
    misses = [unmet_line(row, rows[row.name][1], rows[row.name][2], "ngspice, derated") for row in context_.spec.binding() if row.name in rows and not rows[row.name][3]]
    predicted = predict(record, context_)
    headroom = headroom_misses(predicted)
    if misses:
        raise Unmet(misses)
    record["source"] = f"written by {command}; edit the specification, not this file"
    record["sizing"] = {
        "load_pf": round(load * 1e12, 6),
        "knobs": {name: round(value, 9) for name, value in knobs.items()},
        "predicted": rounded(predicted),
        "simulated": rounded(measured),
        "mismatch": rounded(mismatched or {}),
        "margins": {name: {"margin": round(margin, 3), "point": point, "figure": round(value, 3)} for name, (margin, point, value, _) in rows.items()},
        "headroom_mv_below_rule": {point: round(value, 1) for point, value in headroom.items()},
        "headroom_mv_below_rule_ngspice": {point: round(found["headroom_mv"], 1) for point, found in measured.items() if found["headroom_mv"] < 1e3 * HEADROOM_V},
        "ngspice_runs": {"deterministic": dict(context_.runs), "mismatch_samples": context_.mismatch_samples},
    }
    say(f"size: ngspice runs per corner {' '.join(f'{point} {count}' for point, count in context_.runs.items())}, mismatch samples {context_.mismatch_samples}")
    return record, timings


ROW_FIGURES = ("gain_db", "gbw_mhz", "pm_deg", "idd_ua", "vos_sys_mv", "cmrr_p_db", "cmrr_n_db", "cmrr_c_db", "cmrr_d_db")


def rounded(figures):
    return {point: {name: round(value, 3) if isinstance(value, float) else value for name, value in found.items()} for point, found in figures.items()}


def bench_bias(benches):
    """The bias current that the benches feed into ibias, from their own .param line."""
    values = set()
    for bench in BENCHES:
        try:
            text = sim.read_bench(Path(benches) / f"{bench}.sp")
        except sim.SimulationError as error:
            raise InputError(str(error)) from None
        found = sim.parameters(text).get("ibias")
        if found is None:
            raise InputError(f"{Path(benches) / bench}.sp: no .param ibias")
        values.add(sim.value(found))
    if len(values) != 1:
        raise InputError(f"{benches}: the benches feed different bias currents")
    return values.pop()
