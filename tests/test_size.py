import json
import math
from pathlib import Path

import pytest

from ddasizer import record, size, spec
from ddasizer.cli import main
from ddasizer.spec import Row

LIMITS = Path("signoff/dda.limits.toml")
TEXT = LIMITS.read_text()


def row(low=None, high=None, unit="dB", name="gain_db", figure="ac.gain_db"):
    return Row(name, figure, low, high, unit, False, 0, "each")


@pytest.mark.parametrize(
    "limits, unit, value, margin",
    [
        ((50, None), "dB", 53.0, 1.0),
        ((50, None), "dB", 49.97, -0.01),
        ((55, None), "deg", 60.0, 1.0),
        ((55, None), "deg", 54.95, -0.01),
        ((50, None), "MHz", 55.0, 1.0),
        ((50, None), "MHz", 49.95, -0.01),
        ((None, 300), "uA", 270.0, 1.0),
        ((None, 300), "uA", 300.3, -0.01),
        ((None, 3), "mV", 2.7, 1.0),
        ((None, 3), "mV", 3.003, -0.01),
    ],
)
def test_margin_counts_in_the_margin_rule(limits, unit, value, margin):
    assert size.margin_of(row(*limits, unit=unit), value) == pytest.approx(margin, abs=1e-9)


def test_loss_on_extraction_makes_each_row_harder():
    assert size.derated("pm_deg", 70.0, "ff_cold") == pytest.approx(59.1)
    assert size.derated("pm_deg", 70.0, "ss_hot") == pytest.approx(65.1)
    # a point that the report does not hold takes the largest loss
    assert size.derated("pm_deg", 70.0, "nowhere") == pytest.approx(59.1)
    assert size.derated("idd_ua", 250.0, "tt") == pytest.approx(251.5)
    assert size.derated("gbw_mhz", 100.0, "ss_cold") == pytest.approx(96.8)


def test_mismatch_term_by_hand():
    # 60 dB without mismatch and 54 dB in the worst sample, 64 um2 of input gate
    term = size.mismatch_term(60.0, 54.0, 64.0)
    assert term == pytest.approx((10 ** -2.7 - 1e-3) * 8.0)
    # the same term at a quarter of the area doubles, so 60 dB falls to 20 log10 of 1e-3 + 2 (10^-2.7 - 1e-3)
    corrections = size.Corrections(mismatch={("tt", "d"): term})
    expected = corrections.expected("tt", "cmrr_d_db", 60.0, {"input_area_um2": 16.0})
    assert expected == pytest.approx(-20 * math.log10(1e-3 + 2 * (10 ** -2.7 - 1e-3)))
    # a sample better than the figure without mismatch adds nothing
    assert size.mismatch_term(60.0, 61.0, 64.0) == 0.0


def point(**figures):
    base = {"gain_db": 60.0, "gbw_mhz": 80.0, "pm_deg": 70.0, "idd_ua": 200.0, "cmrr_p_db": 70.0, "cmrr_n_db": 70.0, "cmrr_c_db": 70.0, "cmrr_d_db": 70.0, "vos_sys_mv": 1.0}
    return dict(base, **figures)


@pytest.fixture
def context():
    wanted = spec.load(LIMITS)
    found = size.Context(wanted, 0.5e-12, 10e-6, list(wanted.corners), {}, {})
    return found


@pytest.mark.parametrize("low_first", [True, False])
def test_judge_picks_the_least_corner_in_both_orders(context, low_first):
    figures = {corner.name: point() for corner in context.spec.corners}
    low, high = ("ss_hot", "ss_cold") if low_first else ("ss_cold", "ss_hot")
    figures[low]["gain_db"] = 51.0
    figures[high]["gain_db"] = 52.0
    rows = size.judged(context, figures)
    margin, where, value, met = rows["gain_db"]
    assert where == low
    assert value == pytest.approx(51.0 - size.EXTRACTION_LOSS["gain_db"][1][low])
    assert met


def test_judge_finds_a_limit_missed_after_the_loss(context):
    figures = {corner.name: point() for corner in context.spec.corners}
    figures["ff_cold"]["pm_deg"] = 65.0
    rows = size.judged(context, figures)
    assert rows["pm_deg"][1] == "ff_cold"
    assert not rows["pm_deg"][3]


def test_the_model_passes_give_the_same_record_twice(tmp_path):
    wanted = spec.load(LIMITS)
    texts = []
    for _ in range(2):
        found = size.context(wanted, 0.5e-12, 10e-6, "build/gmid")
        knobs, _ = size.search(size.first_cut(found), found, candidates=20)
        texts.append(record.dumps(size.record_of(knobs, found)))
    assert texts[0] == texts[1]
    record.check(json.loads(texts[0]), "sized")


def test_m13_fingers_are_as_wide_as_m11s(record):
    found = size.context(spec.load(LIMITS), 0.5e-12, 10e-6, "build/gmid")
    devices = size.record_of(record["sizing"]["knobs"], found)["devices"]
    assert devices["m13"]["ng"] == devices["m11"]["ng"] // 2
    assert devices["m13"]["w_um"] / devices["m13"]["ng"] == pytest.approx(devices["m11"]["w_um"] / devices["m11"]["ng"])


def test_search_moves_knobs_both_ways(context, monkeypatch):
    proposed = []

    def evaluate(knobs, context, corrections=None, point_names=None):
        proposed.append(knobs)
        return 0.0, None, None

    monkeypatch.setattr(size, "evaluate", evaluate)
    start = size.snapped({name: math.sqrt(low * high) for name, (low, high) in size.BOUNDS.items()})
    size.search(start, context, candidates=20)
    # no trial beats the start, so each one is a move from it
    moves = [math.log(trial[name] / start[name]) for trial in proposed[1:] for name in size.KNOBS]
    assert len(proposed) == 21
    assert min(moves) < 0 < max(moves)


def test_a_point_out_of_reach_ends_with_exit_3_and_keeps_the_record(tmp_path, capsys):
    fast = tmp_path / "fast.limits.toml"
    fast.write_text(TEXT.replace("min = 50\nunit = \"MHz\"", "min = 500\nunit = \"MHz\""))
    out = tmp_path / "dda.json"
    out.write_text("kept\n")
    code = main(["size", "dda", "--spec", str(fast), "--load", "0.5p", "--out", str(out), "--runs", str(tmp_path / "runs")])
    assert code == 3
    assert "can't meet gbw_mhz" in capsys.readouterr().err
    assert out.read_text() == "kept\n"


@pytest.mark.parametrize(
    "change, arguments, words",
    [
        (None, ["--spec", "absent.toml", "--load", "0.5p"], "absent.toml: no such specification file"),
        (("kit = \"ihp-sg13g2\"", "kit = \"nokit\""), ["--load", "0.5p"], "kit: 'nokit'"),
        (("figure = \"ac.gain_db\"", "figure = \"ac.nonsense_db\""), ["--load", "0.5p"], "figure: 'ac.nonsense_db'"),
        (("[[spec]]", "[[spec]"), ["--load", "0.5p"], "not valid TOML"),
        (None, [], "--load: missing"),
        (None, ["--load=-0.5p"], "--load: '-0.5p' is not a positive capacitance"),
    ],
)
def test_bad_specification_or_load_ends_with_exit_2(tmp_path, capsys, change, arguments, words):
    path = tmp_path / "dda.limits.toml"
    text = TEXT if change is None else TEXT.replace(*change, 1)
    path.write_text(text)
    if "--spec" not in arguments:
        arguments = ["--spec", str(path)] + arguments
    else:
        arguments = [str(tmp_path / argument) if argument == "absent.toml" else argument for argument in arguments]
    out = tmp_path / "dda.json"
    code = main(["size", "dda", *arguments, "--out", str(out), "--runs", str(tmp_path / "runs")])
    assert code == 2
    message = capsys.readouterr().err
    assert words in message
    assert not out.exists()


def fake_runs(monkeypatch, printed):
    """sim.run answers each deck with the lines that printed(folder) gives."""
    from ddasizer import sim

    def run(deck, folder):
        return printed(Path(folder))

    monkeypatch.setattr(sim, "run", run)


def mismatch_context(tmp_path):
    wanted = spec.load(LIMITS)
    found = size.Context(wanted, 0.5e-12, 10e-6, list(wanted.corners), {}, {})
    found.benches = "benches"
    return found


def samples(lines):
    """A fake mismatch run that prints lines(bench, seed) for each sample that its folder names."""

    def printed(folder):
        bench, first, last = folder.name.split("_")
        return "".join(f"{size.sim.MARK} {seed}\n" + lines(bench, seed) for seed in range(int(first), int(last) + 1))

    return printed


@pytest.mark.parametrize("low_seed", [1, 30])
def test_mismatch_pass_keeps_the_least_sample_in_both_orders(tmp_path, monkeypatch, record, low_seed):
    def lines(bench, seed):
        if bench == "offset":
            return f"vos_mv = {0.1 * (seed % 7)}\n"
        value = 54.0 if seed == low_seed else 60.0 + seed / 100
        return "".join(f"cmrr_{mode}_db = {value}\n" for mode in "pncd")

    fake_runs(monkeypatch, samples(lines))
    found = size.mismatch(record, mismatch_context(tmp_path), tmp_path / "runs", workers=2)
    assert found["ss_cold"]["cmrr_d_db"] == 54.0
    assert found["tt"]["vos_sigma_mv"] > 0


def test_mismatch_pass_fails_when_the_samples_do_not_vary(tmp_path, monkeypatch, record):
    fake_runs(monkeypatch, samples(lambda bench, seed: "vos_mv = 0.5\n" + "".join(f"cmrr_{mode}_db = 60\n" for mode in "pncd")))
    with pytest.raises(size.SizingError, match="did not vary"):
        size.mismatch(record, mismatch_context(tmp_path), tmp_path / "runs", workers=1)


def test_mismatch_pass_fails_on_a_missing_figure(tmp_path, monkeypatch, record):
    from ddasizer import sim

    fake_runs(monkeypatch, samples(lambda bench, seed: "vos_mv = 0.5\ncmrr_p_db = 60\n"))
    with pytest.raises(sim.SimulationError, match="no value for cmrr_n_db"):
        size.mismatch(record, mismatch_context(tmp_path), tmp_path / "runs", workers=1)


def test_verification_counts_runs_and_keeps_the_lesser_loop(tmp_path, monkeypatch, record):
    lines = {
        "ac": "gain_vnp_db = 55\ngbw_vnp_mhz = 60\npm_vnp_deg = 70\ngain_vpn_db = 56\ngbw_vpn_mhz = 58\npm_vpn_deg = 71\n",
        "op": "idd_ua = 250\n" + "".join(f"{device}_headroom_mv = 80\n" for device in size.operating.SATURATED),
        "offset": "vos_abs_mv = 1.5\n",
        "cmrr": "".join(f"cmrr_{mode}_db = 60\n" for mode in "pncd"),
    }
    fake_runs(monkeypatch, lambda folder: lines[folder.name])
    found = mismatch_context(tmp_path)
    found.points = list(found.spec.corners) + size.sim.stress_points(found.spec.corners)
    measured = size.verify(record, found, tmp_path / "round", 2, size.every_bench(found))
    assert measured["tt"]["gain_db"] == 55 and measured["tt"]["gbw_mhz"] == 58 and measured["tt"]["pm_deg"] == 70
    assert measured["tt"]["vos_sys_mv"] == 1.5
    assert "vos_sys_mv" not in measured["sf_low_hot"]
    assert found.runs["tt"] == 4 and found.runs["sf_low_hot"] == 3


def test_bias_comes_from_the_benches_and_must_agree(tmp_path):
    assert size.bench_bias("benches") == pytest.approx(10e-6)
    for bench in size.BENCHES:
        (tmp_path / f"{bench}.sp").write_text(Path(f"benches/{bench}.sp").read_text())
    cmrr = tmp_path / "cmrr.sp"
    cmrr.write_text(cmrr.read_text().replace("ibias=10u", "ibias=12u"))
    with pytest.raises(size.InputError, match="different bias currents"):
        size.bench_bias(tmp_path)
    cmrr.write_text(cmrr.read_text().replace(".param ibias=12u cload=0.5p", ".param cload=0.5p"))
    with pytest.raises(size.InputError, match="no .param ibias"):
        size.bench_bias(tmp_path)


def no_sizing(monkeypatch):
    def sized(*args, **kwargs):
        raise AssertionError("the sizing ran")

    monkeypatch.setattr(size, "run", sized)


@pytest.mark.parametrize("under", [False, True])
def test_out_that_is_a_folder_or_under_a_file_stops_before_any_pass(tmp_path, capsys, monkeypatch, under):
    no_sizing(monkeypatch)
    if under:
        (tmp_path / "file").write_text("kept\n")
        out, words = tmp_path / "file" / "dda.json", "can't be written"
    else:
        (tmp_path / "dda.json").mkdir()
        out, words = tmp_path / "dda.json", "is a folder"
    empty = tmp_path / "gmid"
    empty.mkdir()
    code = main(["size", "dda", "--load", "0.5p", "--out", str(out), "--tables", str(empty), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert f"ddasizer: size: {out}: {words}" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["dda.json" if not under else "file", "gmid"]


def test_empty_tables_folder_ends_with_exit_2(tmp_path, capsys):
    empty = tmp_path / "gmid"
    empty.mkdir()
    out = tmp_path / "dda.json"
    code = main(["size", "dda", "--load", "0.5p", "--out", str(out), "--tables", str(empty), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert f"ddasizer: size: {empty}/sg13_lv_nmos_tt.npz: no such table; run ddasizer tables" in capsys.readouterr().err
    assert not out.exists()


def test_missing_bench_ends_with_exit_2(tmp_path, capsys):
    out = tmp_path / "dda.json"
    code = main(["size", "dda", "--load", "0.5p", "--out", str(out), "--benches", str(tmp_path / "none"), "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert f"ddasizer: size: {tmp_path / 'none'}/ac.sp: no such bench" in capsys.readouterr().err
    assert not out.exists()


def test_op_bench_prints_the_headroom_of_every_saturated_device():
    from ddasizer import operating

    lines = size.bench_headroom("benches/op.sp")
    assert lines[-1] == "print " + " ".join(f"{name}_headroom_mv" for name in operating.SATURATED)
    assert "let m12_headroom_mv = 1e3*(abs(@n.xdut.xm12.nsg13_lv_nmos[vds])-abs(@n.xdut.xm12.nsg13_lv_nmos[vdss]))" in lines
    assert not any(line.startswith(("let m7_", "let m16_")) for line in lines)


@pytest.mark.parametrize("low, high", [("m10", "m12"), ("m12", "m10")])
def test_least_headroom_is_taken_in_either_order(low, high):
    from ddasizer import operating

    values = {f"{name}_headroom_mv": 90.0 for name in operating.SATURATED}
    values[f"{low}_headroom_mv"], values[f"{high}_headroom_mv"] = 49.9, 50.1
    found = size.simulated(dict(values, idd_ua=250.0))
    assert (found["headroom_mv"], found["headroom_device"]) == (49.9, low)
    assert not any(name.endswith("_headroom_mv") for name in found)


def test_missing_headroom_leaves_no_least():
    found = size.simulated({"idd_ua": 250.0, "m12_headroom_mv": 10.0})
    assert "headroom_mv" not in found
