import math
import re
import tomllib
from pathlib import Path

import pytest

LIMITS = [Path("signoff/dda.limits.toml")]
CONFIG = Path("signoff/dda.toml")


def figures_wanted():
    wanted = {}
    for path in LIMITS + [CONFIG]:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bench, name = row["figure"].split(".")
            wanted.setdefault(bench, set()).add(name)
    return wanted


def decks():
    return {bench["name"]: Path(bench["deck"]) for bench in tomllib.loads(CONFIG.read_text())["bench"]}


def printed(text):
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["print"]:
            names.update(words[1:])
        elif words[:1] == ["meas"] and len(words) > 2:
            names.add(words[2])
    return names


def missing(deck_text, names):
    return sorted(set(names) - printed(deck_text))


BENCHES = ["ac", "op", "offset", "cmrr", "tran", "range", "inverter", "shifter", "rout", "psrr", "noise"]


@pytest.mark.parametrize("bench", BENCHES)
def test_deck_prints_every_figure_of_its_rows(bench):
    wanted = figures_wanted()[bench]
    path = decks()[bench]
    assert not missing(path.read_text(), wanted), path


def test_every_bench_of_a_row_has_a_deck():
    wanted = figures_wanted()
    known = decks()
    built = {bench for bench in wanted if bench in known}
    # dda.area_um2 is the cell's, not a bench's
    assert set(BENCHES) == built == set(wanted) - {"dda"}
    for bench in built:
        assert known[bench].is_file()


def test_deck_starts_with_a_title_and_reads_vdd():
    for path in decks().values():
        text = path.read_text()
        assert not text.startswith(("*", ".", " ")), path
        assert re.search(r"^vdd vdd 0 (dc )?\{vdd\}( ac 1)?$", text, re.M), path


def test_dropped_print_is_found():
    text = Path("benches/cmrr.sp").read_text().replace(" cmrr_d_db cmrr_n_db\n", " cmrr_n_db\n")
    assert missing(text, ["cmrr_d_db", "cmrr_c_db"]) == ["cmrr_d_db"]
    assert missing("", ["gain_db"]) == ["gain_db"]


def test_closed_follower_at_the_crossover_matches_the_phase_margin(tmp_path):
    # at the crossover |t| = 1, so |1 + t| = 2 sin(pm / 2) and the follower's gain there is 1 / (2 sin(pm / 2))
    from ddasizer import sim

    # ff_cold, where the phase margin row binds
    corner = next(corner for corner in sim.corners() if corner.name == "ff_cold")
    loop = sim.figures(sim.run(sim.bench_deck("benches/ac.sp", corner, "cells/dda.spice"), tmp_path / "ac"), ["gbw_vnp_mhz", "pm_vnp_deg"])
    crossover = loop["gbw_vnp_mhz"] * 1e6
    measure = [f"meas ac closed_db find vdb(out) at={crossover:.6g}", "print closed_db"]
    closed = sim.figures(sim.run(sim.bench_deck("tests/cases/follower.sp", corner, "cells/dda.spice", measure), tmp_path / "follower"), ["closed_db"])
    expected = -20 * math.log10(2 * math.sin(math.radians(loop["pm_vnp_deg"] / 2)))
    assert closed["closed_db"] == pytest.approx(expected, abs=0.3)


def test_cmrr_common_mode_follows_dcm(tmp_path):
    # signoff writes the parameters of a row's point after the deck, so the deck's own dcm=0 must give way to them
    from ddasizer import sim

    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    text = sim.bench_deck("benches/cmrr.sp", tt, "cells/dda.spice", ["op", "let vcm_v = v(vref)", "print vcm_v"])
    for dcm, expected in ((None, 0.6), (0.05, 0.65), (-0.05, 0.55)):
        deck = text if dcm is None else text.replace("\n.end\n", f"\n.param dcm={dcm}\n.end\n")
        log = sim.run(deck, tmp_path / str(dcm))
        assert sim.figures(log, ["vcm_v"])["vcm_v"] == pytest.approx(expected, abs=1e-6)


def test_cmrr_sum_and_difference_of_the_port_steps_match_the_steps_driven_together(tmp_path):
    # the bench takes the c and d modes from the p and n steps of one operating point; here all four
    # inputs are stepped together and then with the n port in opposition, as one analysis each
    from ddasizer import sim

    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    together = [
        "alter @vpp[acmag] = 1",
        "alter @vpn[acmag] = 1",
        "ac lin 1 10 10",
        "let together_c_db = 20*log10(ac1.adiff/mag(v(out)))",
        "print together_c_db",
        "alter @vnp[acphase] = 180",
        "alter @vnn[acphase] = 180",
        "ac lin 1 10 10",
        "let together_d_db = 20*log10(ac1.adiff/mag(v(out)))",
        "print together_d_db",
    ]
    log = sim.run(sim.bench_deck("benches/cmrr.sp", tt, "cells/dda.spice", together), tmp_path)
    found = sim.figures(log, ["cmrr_c_db", "cmrr_d_db", "together_c_db", "together_d_db"])
    assert found["cmrr_c_db"] == pytest.approx(found["together_c_db"], abs=0.01)
    assert found["cmrr_d_db"] == pytest.approx(found["together_d_db"], abs=0.01)
    # the two modes differ by far more than the tolerance, so a swapped sum and difference is seen
    assert abs(found["cmrr_c_db"] - found["cmrr_d_db"]) > 0.1


# the hand figures below are worked at tt on the schematic from the device values that ngspice prints at the operating point
BOLTZMANN = 1.380649e-23


def at_tt(bench, lines, names, folder):
    from ddasizer import sim

    tt = next(corner for corner in sim.corners() if corner.name == "tt")
    return sim.figures(sim.run(sim.bench_deck(bench, tt, "cells/dda.spice", lines), folder), names)


def device(instance, name, quantity):
    model = "nsg13_lv_pmos" if name in ("m7", "m8", "m9", "m14", "m15") else "nsg13_lv_nmos"
    return f"@n.x{instance}.x{name}.{model}[{quantity}]"


def probe(instance, values):
    # values are (name, device, quantity); each is printed after an operating point
    lines = ["op"]
    for name, part, quantity in values:
        lines += [f"let {name} = {device(instance, part, quantity)}", f"print {name}"]
    return lines


def test_slew_against_the_tail_current_over_cc(record, tmp_path):
    from ddasizer import passives

    values = [("tail_a", "m5", "ids"), ("sink_a", "m10", "ids")]
    found = at_tt("benches/tran.sp", probe("a", values), ["slew_rise_vnn_vus", "slew_fall_vnn_vus", "tail_a", "sink_a"], tmp_path)
    table = passives.load("build/gmid", "tt")
    side = record["devices"]["cc"]["w_um"]
    cc = table["cmim_f_um2"] * side**2 + table["cmim_f_um"] * 4 * side
    # rising, the first stage charges Cc with the whole tail current; falling, the sink must also discharge the load
    rise = found["tail_a"] / cc / 1e6
    fall = min(rise, found["sink_a"] / (cc + 0.5e-12) / 1e6)
    assert 0.7 < found["slew_rise_vnn_vus"] / rise < 1.3
    assert 0.7 < found["slew_fall_vnn_vus"] / fall < 1.3


def test_output_resistance_against_ro9_over_the_loop_gain(tmp_path):
    values = [("gds9", "m9", "gds"), ("gds10", "m10", "gds"), ("gds12", "m12", "gds"), ("gm12", "m12", "gm"), ("gmb12", "m12", "gmb")]
    found = at_tt("benches/rout.sp", probe("a", values), ["rout_vnp_ohm", *(name for name, _, _ in values)], tmp_path / "rout")
    gain = at_tt("benches/ac.sp", [], ["gain_vnp_db"], tmp_path / "ac")["gain_vnp_db"]
    sink = found["gds12"] * found["gds10"] / (found["gm12"] + found["gmb12"] + found["gds12"] + found["gds10"])
    # below the crossover the open-loop output impedance and the loop gain fall with the same pole
    hand = 1 / (found["gds9"] + sink) / 10 ** (gain / 20)
    assert 0.7 < found["rout_vnp_ohm"] / hand < 1.4


def test_noise_against_the_thermal_noise_of_the_inputs_and_the_mirror(tmp_path):
    # at 10 MHz the flicker noise has faded; the bench's 1 MHz figure must lie above the thermal floor
    values = [(f"gm{index}", f"m{index}", "gm") for index in (1, 2, 3, 4, 7, 8)]
    lines = probe("a", values) + ["noise v(outa) vina lin 1 10meg 10meg", "let floor_nv = 1e9*noise3.inoise_spectrum", "print floor_nv"]
    found = at_tt("benches/noise.sp", lines, ["noise_vnn_nv", "floor_nv", *(name for name, _, _ in values)], tmp_path)
    temperature = 300.15
    gamma = 2 / 3
    inputs = sum(1 / found[f"gm{index}"] for index in (1, 2, 3, 4))
    gm_in = 4 / inputs
    mirror = (found["gm7"] + found["gm8"]) / gm_in**2
    hand = math.sqrt(4 * BOLTZMANN * temperature * gamma * (inputs + mirror)) * 1e9
    assert 0.8 < found["floor_nv"] / hand < 1.6
    assert found["noise_vnn_nv"] > hand


def test_inverter_gain_error_against_the_open_loop_gain(tmp_path):
    found = at_tt("benches/inverter.sp", [], ["gain_err_a_pct", "gain_err_b_pct"], tmp_path / "inverter")
    gain = 10 ** (at_tt("benches/ac.sp", [], ["gain_vnp_db"], tmp_path / "ac")["gain_vnp_db"] / 20)
    hand = 100 / (1 + gain)
    for name in ("gain_err_a_pct", "gain_err_b_pct"):
        assert 0.6 < found[name] / hand < 1.6


def test_range_edges_where_the_gain_from_device_values_has_fallen_6_db(tmp_path):
    # a1 a2 from gm and gds at VDD/2 and at each edge that the bench found: the drop must be the bench's 6 dB
    edges = at_tt("benches/range.sp", [], ["cmir_low_first_v", "cmir_high_first_v", "swing_low_v", "swing_high_v", "gain_mid_first_db"], tmp_path / "range")

    def gain_db(instance, level):
        def q(name, quantity):
            return device(instance, name, quantity)

        sink = f"{q('m12', 'gds')}*{q('m10', 'gds')}/({q('m12', 'gm')} + {q('m12', 'gmb')} + {q('m12', 'gds')} + {q('m10', 'gds')})"
        return [
            f"alter vcm dc = {level}",
            f"alter vsc dc = supply/2 - {level}",
            "op",
            f"let first = {q('m1', 'gm')}/({q('m1', 'gds')} + {q('m4', 'gds')} + {q('m8', 'gds')})",
            f"let second = {q('m9', 'gm')}/({q('m9', 'gds')} + {sink})",
            "let hand_db = db(first*second)",
            "print hand_db",
        ]

    points = [("a", "supply/2"), ("a", edges["cmir_low_first_v"]), ("a", edges["cmir_high_first_v"]), ("c", "supply/2"), ("c", edges["swing_low_v"]), ("c", edges["swing_high_v"])]
    hand = []
    for index, (instance, level) in enumerate(points):
        hand.append(at_tt("benches/range.sp", ["setplot const", *gain_db(instance, level)], ["hand_db"], tmp_path / f"point{index}")["hand_db"])
    assert hand[0] == pytest.approx(edges["gain_mid_first_db"], abs=1.0)
    for mid, edge in ((0, 1), (0, 2), (3, 4), (3, 5)):
        assert hand[mid] - hand[edge] == pytest.approx(6.0, abs=1.5)
