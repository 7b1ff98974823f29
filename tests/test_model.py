import cmath
import math

import numpy as np
import pytest

from ddasizer import model, sim
from ddasizer.tables import Table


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


def test_single_pole_stage_crosses_at_gm_over_cc():
    # with far second poles and Rz = 1/gm9 the crossing is gm1 / (2 pi Cc), with about 90 deg of margin
    stage = model.Stage(gm1=300e-6, cdg1=0.0, g1=20e-6, c1=1e-15, gm7=1.0, gdb=1.0, cdb=1e-18, gm9=0.1, cdg9=0.0, g2=20e-6, c2=1e-15, cgd9=0.0, cc=0.5e-12, rz=10.0)
    unity, margin = model.unity_crossing(stage)
    assert unity == pytest.approx(300e-6 / (2 * math.pi * 0.5e-12), rel=0.02)
    assert margin == pytest.approx(90, abs=3)
    assert 20 * math.log10(model.dc_gain(stage)) == pytest.approx(20 * math.log10(300e-6 / 20e-6 * 0.1 / 20e-6), abs=0.01)


def test_first_stage_gain_never_above_its_bound():
    # input and mirror devices at the tt operating point of the current record, from the small tables
    nmos, pmos = (Table(f"tests/cases/gmid/{model_name}_tt.npz") for model_name in ("sg13_lv_nmos", "sg13_lv_pmos"))
    gm1, gds1 = (48 * nmos.look(name, 2, 0.273, 0.356, 0.327) for name in ("gm", "gds"))
    gm7, gds8 = 15 * pmos.look("gm", 0.5, 0.501, 0.501), 15 * pmos.look("gds", 0.5, 0.501, 0.518)
    stage = model.Stage(gm1=gm1, cdg1=0.0, g1=2 * gds1 + gds8, c1=0.3e-12, gm7=gm7, gdb=gm7, cdb=0.2e-12, gm9=2e-3, cdg9=0.0, g2=3e-5, c2=0.6e-12, cgd9=4e-14, cc=0.55e-12, rz=2.6e3)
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
