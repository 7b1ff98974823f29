import cmath
import math

import numpy as np
import pytest

from ddasizer import model, sim
from ddasizer.model.loop import common_mode
from ddasizer.tables import Table
from ddasizer.topology import Cell, nmos, pmos


def tt():
    return next(corner for corner in sim.corners() if corner.name == "tt")


def test_error_function_at_ten_w0_by_hand():
    # eq. 3-7 worked by hand for w0 = 2 pi 100 kHz, GB1 = GB2 = 2 pi 75 MHz: 1.0755 dB, -2.20 deg
    w0, gb = 2 * math.pi * 100e3, 2 * math.pi * 75e6
    error = model.error_function(10j * w0, w0, gb, gb)
    assert 20 * math.log10(abs(error)) == pytest.approx(1.0755, abs=0.005)
    assert math.degrees(cmath.phase(error)) == pytest.approx(-2.20, abs=0.02)
    halved = model.error_function(10j * w0, w0, gb / 2, gb)
    assert abs(20 * math.log10(abs(halved)) - 1.0755) > 0.5


def test_integrator_is_w0_over_s_at_low_frequency():
    w0, gb = 2 * math.pi * 100e3, 2 * math.pi * 75e6
    gain = model.integrator_gain(0.01j * w0, w0, gb, gb)
    assert abs(gain) == pytest.approx(100, rel=0.01)


def test_second_pole_by_hand():
    # 2 mS x 0.5 pF / (0.9 x 0.55 + 0.5 x 1.45) pF^2 = 8.197e8 rad/s, 130.5 MHz
    pole = model.second_pole(2e-3, 0.9e-12, 0.55e-12, 0.5e-12)
    assert pole / (2 * math.pi) == pytest.approx(130.5e6, rel=0.002)


def test_dc_gain_by_hand():
    # the diode node's conductance equals gm7, so both input halves reach da: 300 uS / 20 uS x 0.1 S / 20 uS = 75000
    stage = model.Stage(gm1=300e-6, g1=20e-6, gm7=1.0, gdb=1.0, gm9=0.1, g2=20e-6)
    assert model.dc_gain(stage) == pytest.approx(75000)


def test_first_stage_gain_never_above_its_bound():
    # input and mirror devices at the tt operating point of the record of commit 940c525, from the small tables
    nmos, pmos = (Table(f"tests/cases/gmid/{model_name}_tt.npz") for model_name in ("sg13_lv_nmos", "sg13_lv_pmos"))
    gm1, gds1 = (48 * nmos.look(name, 2, 0.273, 0.356, 0.327) for name in ("gm", "gds"))
    gm7, gds8 = 15 * pmos.look("gm", 0.5, 0.501, 0.501), 15 * pmos.look("gds", 0.5, 0.501, 0.518)
    stage = model.Stage(gm1=gm1, g1=2 * gds1 + gds8, gm7=gm7, gdb=gm7, gm9=2e-3, g2=3e-5)
    first = model.dc_gain(stage) / (stage.gm9 / stage.g2)
    assert first <= gm1 / (2 * gds1)
    assert 20 <= 20 * math.log10(first) <= 24


def test_cmrr_modes_follow_the_budget():
    c = model.cmrr_systematic("c", 10, 300e-6, 100e3, 0.1)
    assert c == pytest.approx(330)
    assert model.cmrr_systematic("p", 10, 300e-6, 100e3, 0.1) == pytest.approx(2 * c)
    assert model.cmrr_systematic("d", 10, 300e-6, 100e3, 0.1) == math.inf
    with pytest.raises(ValueError):
        model.cmrr_systematic("q", 10, 300e-6, 100e3, 0.1)


# reduced DDA of round values: the quad, tails whose gates sit at vss, the mirror, M9 and a sink
FIRST_STAGE = Cell(
    "first_stage",
    ("vpp", "vpn", "vnp", "vnn", "out", "vdd", "vss"),
    {
        "m1": nmos("da", "vpp", "tp"),
        "m2": nmos("db", "vpn", "tp"),
        "m3": nmos("db", "vnp", "tn"),
        "m4": nmos("da", "vnn", "tn"),
        "m5": nmos("tp", "vss", "vss"),
        "m6": nmos("tn", "vss", "vss"),
        "m7": pmos("db", "db", "vdd"),
        "m8": pmos("da", "db", "vdd"),
        "m9": pmos("out", "da", "vdd"),
        "m10": nmos("out", "vss", "vss"),
    },
)


def conductances(gm, gds, gmb=0.0):
    return dict(gm=gm, gmb=gmb, gds=gds, cgg=0.0, cgs=0.0, cgd=0.0, cdd=0.0, cdg=0.0)


def first_stage(gds_da, gds_db):
    inputs = {name: conductances(200e-6, gds_da if name in ("m1", "m4") else gds_db, 40e-6) for name in ("m1", "m2", "m3", "m4")}
    others = {"m5": conductances(0.0, 2e-6), "m6": conductances(0.0, 2e-6), "m7": conductances(100e-6, 1e-6), "m8": conductances(100e-6, 1e-6)}
    return inputs | others | {"m9": conductances(1e-3, 10e-6), "m10": conductances(1e-3, 10e-6)}


@pytest.mark.parametrize(
    "gds_da, gds_db, by_hand",
    [
        # gm1 = 200 uS, gmb = 40 uS (eta 0.2), tails of 2 uS, gm7 = gm8 = 100 uS, gds7 = gds8 = 1 uS.
        # g1 = 1 + 2 x 1.00 = 3 uS and A1 = 200 / 3 = 66.67. A common step of 1 V lifts both tails by
        # 1 / 1.2 = 0.8333 V, so they draw 2 x 2 uS x 0.8333 V = 3.333 uA more, half of it through db,
        # which falls by 1.667 uA / 100 uS = 16.67 mV and takes da along (mirror part). The inputs on da
        # draw 2 x 0.01 uS x 0.8333 V = 16.67 nA less than those on db, which lifts da by 16.67 nA / 3 uS
        # = 5.556 mV. da moves by -11.11 mV, so CMRR_c = 66.67 / 0.01111 = 6000, 75.56 dB.
        (1.00e-6, 0.99e-6, 75.56),
        # swapped: g1 = 2.98 uS and A1 = 67.11; the inputs on da now draw 16.67 nA more, which lowers da
        # by 16.67 nA / 2.98 uS = 5.593 mV more, to -22.26 mV, so CMRR_c = 67.11 / 0.02226 = 3015, 69.59 dB
        (0.99e-6, 1.00e-6, 69.59),
    ],
)
def test_cmrr_imbalance_by_hand(gds_da, gds_db, by_hand):
    g1 = 1e-6 + 2 * gds_da
    imbalance = 2 * (gds_da - gds_db) / 200e-6
    relation = {mode: 20 * math.log10(model.cmrr_systematic(mode, 200e-6 / g1, 100e-6, 1 / 2e-6, 0.2, imbalance)) for mode in "pnc"}
    assert relation["c"] == pytest.approx(by_hand, abs=0.01)
    assert relation["p"] == relation["n"] == pytest.approx(by_hand + 6.02, abs=0.01)

    # the hand calculation drops terms of order gds/gm and g_t/gm, about 1 % each
    network = common_mode(FIRST_STAGE, first_stage(gds_da, gds_db), {}, {}, 0.5e-12)
    assert network["c"] == pytest.approx(by_hand, abs=0.3)
    assert network["p"] == pytest.approx(network["c"] + 6.02, abs=0.01)
    assert network["n"] == pytest.approx(network["c"] + 6.02, abs=0.01)
    assert network["d"] > 150


def test_cmrr_modes_of_the_network_and_the_relation_agree():
    network = common_mode(FIRST_STAGE, first_stage(1e-6, 1e-6), {}, {}, 0.5e-12)
    assert sorted(network) == sorted("pncd")
    for mode in network:
        model.cmrr_systematic(mode, 200 / 3, 100e-6, 1 / 2e-6, 0.2)
    with pytest.raises(ValueError, match="unknown CMRR mode"):
        model.cmrr_systematic("pn", 200 / 3, 100e-6, 1 / 2e-6, 0.2, 1e-4)


def test_offset_budget_by_hand():
    # 4 inputs of 3.9 / sqrt(96) mV and 2 mirrors of 2.2 / sqrt(7.5) mV x 2 x 10 / 15
    sigma = model.offset_sigma((3.9e-3, 48, 2), (2.2e-3, 15, 0.5), 15, 10)
    by_hand = math.sqrt(4 * (3.9e-3 / math.sqrt(96)) ** 2 + 2 * (2.2e-3 / math.sqrt(7.5) * 2 * 10 / 15) ** 2)
    assert sigma == pytest.approx(by_hand)
    assert sigma == pytest.approx(1.711e-3, rel=0.002)


def test_resistor_outside_triode_refused():
    with pytest.raises(ValueError):
        model.grounded_resistance(1e-6, 0.3, 0.4)


def resistor_run(tmp_path, gates):
    sources = []
    for index, gate in enumerate(gates):
        sources += [
            f"vg{index} g{index} 0 {gate}",
            f"vx{index} d{index} 0 0.01",
            f"vm{index} s{index} 0 -0.01",
            f"vb{index} b{index} 0 -0.6",
            f"xm{index} d{index} g{index} s{index} b{index} sg13_lv_nmos w=0.15u l=10u ng=1",
        ]
    lets = [f"let r{index} = 0.01/abs(i(vx{index}))" for index in range(len(gates))]
    deck = "\n".join(["grounded resistor, drain and source driven to +vx and -vx", sim.header(tt()).rstrip(), *sources, ".control", "op", *lets, "print " + " ".join(f"r{index}" for index in range(len(gates))), ".endc", ".end", ""])
    log = sim.run(deck, tmp_path / "resistor")
    values = sim.figures(log, [f"r{index}" for index in range(len(gates))])
    return [values[f"r{index}"] for index in range(len(gates))]


def test_grounded_resistor_against_ngspice(tmp_path):
    # beta and VT from the slope of 1/R between two gate voltages, eq. 3-10 at a third
    low, high, probe = resistor_run(tmp_path, (0.9, 1.1, 1.2))
    beta = (1 / high - 1 / low) / 0.2 / 2
    vt = 1.1 - (1 / high) / (2 * beta)
    assert model.grounded_resistance(beta, 1.2, vt) == pytest.approx(probe, rel=0.15)


def pair_run(tmp_path):
    deck = f"""pair transfer, 20 uA tail
{sim.header(tt()).rstrip()}
vcm cm 0 0.9
vdp inp cm 0
edm inn cm inp cm -1
vd1 top d1 0
vd2 top d2 0
vtop top 0 1.2
xm1 d1 inp t 0 sg13_lv_nmos w=2u l=2u ng=1
xm2 d2 inn t 0 sg13_lv_nmos w=2u l=2u ng=1
it t 0 20u
.control
op
let gm0 = @n.xm1.nsg13_lv_nmos[gm]
let id0 = @n.xm1.nsg13_lv_nmos[ids]
print gm0 id0
dc vdp 0 0.6 0.001
wrdata pair.txt i(vd1) i(vd2)
.endc
.end
"""
    log = sim.run(deck, tmp_path / "pair")
    values = sim.figures(log, ["gm0", "id0"])
    data = np.loadtxt(tmp_path / "pair" / "pair.txt")
    return values["gm0"] ** 2 / (2 * values["id0"]), 2 * data[:, 0], data[:, 1] - data[:, 3]


def test_linear_range_against_pair_sweep(tmp_path):
    beta, dv, di = pair_run(tmp_path)
    ic = 20e-6
    edge = model.linear_range(ic, beta)
    reached = dv[np.argmax(np.abs(di) >= 0.95 * ic)]
    assert reached == pytest.approx(edge, rel=0.15)

    half = dv[np.argmin(np.abs(dv - edge / 2))]
    simulated = abs(di[np.argmin(np.abs(dv - edge / 2))])
    assert model.pair_current(half, ic, beta) == pytest.approx(simulated, rel=0.15)
    assert model.pair_current(2 * edge, ic, beta) == ic


def two_stage_loop(c_forward=0.0):
    # fb drives an inverting 1 mS stage into 100 kOhm || 1 pF, then a 10 mS stage into 100 Ohm || 1 pF on out
    network = model.Network(["fb", "a", "out"])
    network.transconductance("a", "vss", "fb", "vss", 1e-3)
    network.conductance("a", "vss", 1e-5)
    network.capacitance("a", "vss", 1e-12)
    network.transconductance("vss", "out", "a", "vss", 10e-3)
    network.conductance("out", "vss", 1e-2)
    network.capacitance("out", "vss", 1e-12)
    network.capacitance("fb", "vss", c_forward)
    return network


def test_two_pole_loop_by_hand():
    # T = 100 / (1 + s / 1e7) * 1 / (1 + s / 1e10): |T| = 1 where (1 + w^2 / 1e14)(1 + w^2 / 1e20) = 1e4,
    # which is w^2 = 9.9005e17, so w = 9.9501e8 rad/s (158.36 MHz), and PM = 180 - 89.424 - 5.682 = 84.894 deg
    gain, unity, margin = model.loop_figures(lambda f: model.tian_loop_gain(two_stage_loop(), f, "fb", "out"))
    assert gain == pytest.approx(40.0, abs=1e-3)
    assert unity == pytest.approx(158.36e6, rel=1e-3)
    assert margin == pytest.approx(84.894, abs=0.01)


def test_crossing_found_exactly_between_coarse_grid_points():
    # the same loop: w^2 solves w^4 / 1e34 + w^2 (1e-14 + 1e-20) + 1 - 1e4 = 0, and the crossing must not
    # depend on how coarse the grid is that brackets it
    a, b, c = 1e-34, 1e-14 + 1e-20, 1 - 1e4
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)) / (2 * math.pi)
    for per_decade in (5, 20, 100):
        _, unity, _ = model.loop_figures(lambda f: model.tian_loop_gain(two_stage_loop(), f, "fb", "out"), batched=True, per_decade=per_decade)
        assert unity == pytest.approx(exact, rel=1e-9)


def test_probe_sees_the_load_of_the_input():
    # 1 pF on fb loads out as much as 1 pF more on out, which moves the output pole to 5e9 rad/s;
    # (1 + w^2 / 1e14)(1 + w^2 / 2.5e19) = 1e4 gives w = 9.8121e8 rad/s and PM = 180 - 89.416 - 11.103 deg
    loaded = model.loop_figures(lambda f: model.tian_loop_gain(two_stage_loop(c_forward=1e-12), f, "fb", "out"))
    network = two_stage_loop()
    network.capacitance("out", "vss", 1e-12)
    moved = model.loop_figures(lambda f: model.tian_loop_gain(network, f, "fb", "out"))
    assert loaded == pytest.approx(moved, rel=1e-6)
    assert loaded[1] == pytest.approx(9.8121e8 / (2 * math.pi), rel=1e-4)
    assert loaded[2] == pytest.approx(79.481, abs=0.01)


def test_tian_probe_reads_a_single_pole_loop():
    network = model.Network(["fb", "out"])
    network.transconductance("out", "vss", "fb", "vss", 1e-3)
    network.conductance("out", "vss", 1e-5)
    network.capacitance("out", "vss", 1e-12)
    for frequency in (0.0, 1e6, 1e8):
        exact = 100 / (1 + 2j * math.pi * frequency * 1e-7)
        assert model.tian_loop_gain(network, frequency, "fb", "out") == pytest.approx(exact, rel=1e-9)
    # a loop with positive feedback reads a negative gain, 180 deg from the one above
    network.transconductance("out", "vss", "fb", "vss", -2e-3)
    assert model.tian_loop_gain(network, 0.0, "fb", "out") == pytest.approx(-100, rel=1e-9)


def test_transistor_stamp_by_hand():
    values = dict(gm=1e-3, gmb=2e-4, gds=1e-5, cgg=300e-15, cgs=220e-15, cgd=20e-15, cdd=50e-15, cdg=90e-15)
    network = model.Network(["d", "g", "s", "b"])
    model.mos(network, ("d", "g", "s", "b"), **values)
    # rows and columns d, g, s, b; gate: cgs and cgd plus the source overlap, cgd, cgg - cgs to the body
    g = [[1e-5, 1e-3, -1e-3 - 2e-4 - 1e-5, 2e-4], [0, 0, 0, 0], [-1e-5, -1e-3, 1e-3 + 2e-4 + 1e-5, -2e-4], [0, 0, 0, 0]]
    c = [
        [50e-15, -110e-15, 90e-15, -30e-15],
        [-20e-15, 340e-15, -240e-15, -80e-15],
        [0, -150e-15, 150e-15, 0],
        [-30e-15, -80e-15, 0, 110e-15],
    ]
    assert network.g == pytest.approx(np.array(g), abs=1e-12)
    assert network.c == pytest.approx(np.array(c), abs=1e-20)
    # the currents into the four pins add up to zero, and a common step moves none
    assert np.abs(network.c.sum(axis=0)).max() < 1e-20 and np.abs(network.c.sum(axis=1)).max() < 1e-20
    assert np.abs(network.g.sum(axis=0)).max() < 1e-12 and np.abs(network.g.sum(axis=1)).max() < 1e-12


def test_crossing_refuses_a_loop_without_one():
    with pytest.raises(ValueError, match="below 1"):
        model.loop_figures(lambda f: 0.5 / (1 + 1j * f / 1e3))
    with pytest.raises(ValueError, match="does not fall through 1"):
        model.loop_figures(lambda f: 1e3 / (1 + 1j * f / 1e12))
    with pytest.raises(ValueError, match="not finite"):
        model.loop_figures(lambda f: complex("nan"))


def test_follower_closes_only_through_an_input(record):
    from ddasizer.topology import CELLS

    with pytest.raises(ValueError, match="not an input"):
        model.follower(CELLS["dda"], {}, {}, {}, 0.5e-12, "out")
