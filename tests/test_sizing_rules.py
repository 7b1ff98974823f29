import dataclasses
import json
from pathlib import Path

import pytest

from ddasizer import sim, size, spec

LIMITS = "signoff/dda.limits.toml"


@pytest.fixture(scope="module")
def wanted():
    return spec.load(LIMITS)


@pytest.fixture(scope="module")
def context(wanted):
    return size.context(wanted, 0.5e-12, 10e-6, "build/gmid")


def test_first_cut_gives_the_inputs_the_pelgrom_area(wanted):
    # an offset row of 0.5 mV leaves 0.5 / 1.1 = 0.4545 mV with its margin, 0.7 of it to the inputs, and four inputs
    # of 3.9 mV um / sqrt(W L) give 2 x 3.9 / sqrt(W L), so W L = (7.8 / (0.7 x 0.4545))^2 = 600.9 um2; the gm/ID
    # width of 17 at 4 um, the longest length of the cut, reaches only 223 um2, so the area sets the width
    rows = tuple(dataclasses.replace(row, high=0.5) if row.sized == "vos_sigma_mv" else row for row in wanted.rows)
    strict = dataclasses.replace(wanted, rows=rows)
    knobs = size.first_cut(size.context(strict, 0.5e-12, 10e-6, "build/gmid"))
    assert knobs["l_in"] == 4.0
    assert knobs["w_in"] * knobs["l_in"] == pytest.approx(600.9, rel=1e-3)


@pytest.mark.parametrize(
    "point, derated",
    [
        # the larger loss of the two loops at each skewed point (report Loss on extraction), to 0.1 deg
        ("sf_low_cold", 70.0 - 9.7),
        ("sf_low_hot", 70.0 - 5.0),
        ("fs_low_cold", 70.0 - 9.7),
        ("fs_low_hot", 70.0 - 5.0),
    ],
)
def test_phase_margin_at_a_skewed_point_loses_the_reported_loss(point, derated):
    assert size.derated("pm_deg", 70.0, point) == pytest.approx(derated)


def test_rejection_scan_takes_the_input_gate_area(context, record):
    # m1 of the committed record: 42.92 um x 1.5 um = 64.38 um2
    tt = next(point for point in context.points if point.name == "tt")
    assert size.rejection(record, context, tt)["input_area_um2"] == pytest.approx(64.38)
    assert size.predict_point(record, context, tt)["input_area_um2"] == pytest.approx(64.38)


def test_budget_of_ten_runs_a_corner_and_two_mismatch_passes(tmp_path, monkeypatch, wanted, record):
    # every figure meets its row short of the margin, so the sizer runs until its budget is spent: two rounds of
    # the four benches, then ac and op after the first mismatch pass, 4 + 4 + 2 = 10 runs at a corner and
    # 3 + 3 + 3 = 9 at a skewed point, which has no offset bench; two passes of 100 offset and 30 cmrr samples
    # at the 7 corners are 1820 mismatch samples
    lines = {
        "ac": "".join(f"gain_{loop}_db = 52\ngbw_{loop}_mhz = 52\npm_{loop}_deg = 70\n" for loop in ("vnp", "vpn")),
        "op": "idd_ua = 250\n" + "".join(f"{device}_headroom_mv = 80\n" for device in size.operating.SATURATED),
        "offset": "vos_abs_mv = 1\n",
        "cmrr": "".join(f"cmrr_{mode}_db = 60\n" for mode in "pncd"),
    }

    def printed(deck, folder):
        bench, _, seeds = Path(folder).name.partition("_")
        if not seeds:
            return lines[bench]
        first, last = (int(seed) for seed in seeds.split("_"))
        sample = (lambda seed: f"vos_mv = {0.1 * (seed % 7)}\n") if bench == "offset" else (lambda seed: lines[bench])
        return "".join(f"{sim.MARK} {seed}\n" + sample(seed) for seed in range(first, last + 1))

    figures = {"gain_db": 52.0, "gbw_mhz": 52.0, "pm_deg": 70.0, "idd_ua": 250.0, "vos_sigma_mv": 1.0, "vos_sys_mv": 1.0, "headroom_mv": 80.0}
    figures |= {f"cmrr_{mode}_db": 60.0 for mode in "pncd"}
    monkeypatch.setattr(sim, "run", printed)
    monkeypatch.setattr(size, "first_cut", lambda context: {})
    monkeypatch.setattr(size, "search", lambda knobs, context, *arguments, **options: (knobs, 0.0))
    monkeypatch.setattr(size, "record_of", lambda knobs, context: json.loads(json.dumps(record)))
    monkeypatch.setattr(size, "predict", lambda record, context, names=None: {point.name: dict(figures) for point in context.points})

    sized, _ = size.run(wanted, 0.5e-12, runs_dir=tmp_path / "runs")
    runs = sized["sizing"]["ngspice_runs"]
    corners = {corner.name for corner in wanted.corners}
    assert {point: count for point, count in runs["deterministic"].items() if point in corners} == dict.fromkeys(corners, 10)
    assert {point: count for point, count in runs["deterministic"].items() if point not in corners} == {point.name: 9 for point in sim.stress_points(wanted.corners)}
    assert runs["mismatch_samples"] == 1820
