import io
from pathlib import Path

import pytest

from ddasizer import check, sim
from ddasizer.cli import main

# drain, gate, source and body of one device, with the drain well past vdsat so that a swapped sign shows
BIAS = {"sg13_lv_nmos": (0.4, 0.6, 0.0, 0.0), "sg13_lv_pmos": (0.85, 0.6, 1.2, 1.2)}


def tt():
    return next(corner for corner in sim.corners() if corner.name == "tt")


def one_device(model, folder, line=None):
    """The check's headroom figure of one device in a subcircuit at a fixed bias, beside its own vds and vdss and its node voltages."""
    drain, gate, source, body = BIAS[model]
    found = check.probe("xdut", "m1", model)
    deck = [
        "one device at a fixed bias",
        sim.header(tt()).rstrip(),
        ".subckt one d g s b",
        f"xm1 d g s b {model} w=0.44u l=2u ng=1",
        ".ends one",
        f"vd d 0 {drain:g}",
        f"vg g 0 {gate:g}",
        f"vs s 0 {source:g}",
        f"vb b 0 {body:g}",
        "xdut d g s b one",
        ".control",
        "op",
        line or check.headroom("xdut", "m1", model),
        f"let vds = {found}[vds]",
        f"let vdss = {found}[vdss]",
        "let drain_v = v(d)",
        "let source_v = v(s)",
        "print m1_headroom_mv vds vdss drain_v source_v",
        ".endc",
        ".end",
        "",
    ]
    return sim.figures(sim.run("\n".join(deck), folder), ["m1_headroom_mv", "vds", "vdss", "drain_v", "source_v"])


def by_hand(values):
    """VDS over vdsat in mV from the node voltages, taken positive for both polarities."""
    return 1e3 * (abs(values["drain_v"] - values["source_v"]) - abs(values["vdss"]))


@pytest.mark.parametrize("model", list(BIAS))
def test_headroom_is_vds_over_vdsat(tmp_path, model):
    values = one_device(model, tmp_path / model)
    assert values["m1_headroom_mv"] == pytest.approx(1e3 * (abs(values["vds"]) - abs(values["vdss"])), abs=0.1)
    assert values["m1_headroom_mv"] == pytest.approx(by_hand(values), abs=0.1)
    assert values["m1_headroom_mv"] > 50


def swapped(model):
    found = check.probe("xdut", "m1", model)
    return f"let m1_headroom_mv = 1e3*(abs({found}[vdss])-abs({found}[vds]))"


def signed(model):
    found = check.probe("xdut", "m1", model)
    return f"let m1_headroom_mv = 1e3*((v(d)-v(s))-abs({found}[vdss]))"


@pytest.mark.parametrize("model, wrong", [("sg13_lv_nmos", swapped), ("sg13_lv_pmos", swapped), ("sg13_lv_pmos", signed)])
def test_sign_errors_are_caught(tmp_path, model, wrong):
    values = one_device(model, tmp_path / model, wrong(model))
    assert abs(values["m1_headroom_mv"] - by_hand(values)) > 0.1


def test_op_deck_prints_every_saturated_device(record):
    text = check.deck(record, tt(), "cells/dda.spice")
    assert check.HEADROOM_FIGURES == tuple(f"m{number}_headroom_mv" for number in (1, 2, 3, 4, 5, 6, 8, 9, 10, 12, 13, 15))
    assert "print " + " ".join(check.HEADROOM_FIGURES) in text.splitlines()
    assert "let m9_headroom_mv = 1e3*(abs(@n.xdut.xm9.nsg13_lv_pmos[vds])-abs(@n.xdut.xm9.nsg13_lv_pmos[vdss]))" in text


def test_missing_headroom_figure_fails_the_check(tmp_path, capsys, monkeypatch):
    deck = check.deck
    printed = " ".join(check.HEADROOM_FIGURES)

    def without(*arguments, **options):
        return deck(*arguments, **options).replace(printed, printed.replace(" m12_headroom_mv", ""))

    monkeypatch.setattr(check, "deck", without)
    assert main(["check", "dda", "--tables", "tests/cases/gmid", "--out", str(tmp_path / "dda.json")]) == 1
    assert "no value for m12_headroom_mv" in capsys.readouterr().err
    assert not (tmp_path / "dda.json").exists()


def margin(point, device, simulated, predicted):
    error = abs(predicted - simulated)
    return {"corner": point, "figure": f"{device}_headroom_mv", "predicted": predicted, "simulated": simulated, "error": error, "tolerance": check.HEADROOM_TOLERANCE, "pass": error <= check.HEADROOM_TOLERANCE[1], "rule": simulated >= 50.0}


def test_headroom_table_names_the_least_device_and_the_rule():
    rows = [margin("tt", "m10", 98.7, 93.0), margin("tt", "m12", 213.6, 231.3), margin("sf_low_hot", "m12", 36.7, 40.0), margin("sf_low_hot", "m10", 123.0, 125.0)]
    stream = io.StringIO()
    check.margins(rows, stream)
    lines = stream.getvalue().splitlines()
    assert lines[2].split() == ["tt", "m10", "98.7", "93.0", "-5.7", "held", "MISS", "m12"]
    assert lines[3].split() == ["sf_low_hot", "m12", "36.7", "40.0", "+3.3", "below", "the", "rule", "ok"]
    assert lines[4] == "largest model error +17.7 mV, m12 at tt"


def test_list_takes_headroom_figures_of_saturated_devices_only(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text('[[miss]]\ncorner = "sf_low_hot"\nfigure = "m12_headroom_mv"\nreason = "narrow m16"\n')
    assert check.listed(path) == {("sf_low_hot", "m12_headroom_mv"): "narrow m16"}
    path.write_text('[[miss]]\ncorner = "sf_low_hot"\nfigure = "m16_headroom_mv"\nreason = "a diode"\n')
    with pytest.raises(check.ListError, match="is not a figure of the check"):
        check.listed(path)
