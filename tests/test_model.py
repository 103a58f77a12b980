import math

import pytest

from embergap import model, model_bench
from embergap.measure import MeasureError

KIT_NF = 1.018
SATURATION = 2e-17
TEMP = 27.0


def ideal_cluster(units, emission=1.0, temp=TEMP):
    vt = model.thermal_voltage(temp)
    currents = [0.5e-6 * 1.5 ** step for step in range(10)]
    return model.Cluster(currents, [emission * vt * math.log(current / (units * SATURATION)) for current in currents])


def ideal_blocks(emission):
    return model.Blocks(TEMP, ideal_cluster(36, emission), ideal_cluster(288, emission),
                        r1=30.5e3, r3a=250e3, r3b=250e3, r4=119e3)


# delta VBE and VREF of an ideal pair

@pytest.mark.parametrize("emission", [1.0, KIT_NF])
def test_delta_vbe_of_ideal_pair(emission):
    solution = model.solve(ideal_blocks(emission))
    vt = model.thermal_voltage(TEMP)
    assert solution.q1_current == pytest.approx(solution.r1_current, rel=1e-6)
    assert solution.delta_vbe == pytest.approx(emission * vt * math.log(8), abs=2e-6)


def test_vref_keeps_the_emission_coefficient():
    blocks = ideal_blocks(KIT_NF)
    solution = model.solve(blocks)
    vt = model.thermal_voltage(TEMP)
    expected = blocks.r4 * (KIT_NF * vt * math.log(8) / blocks.r1 + solution.x1 / blocks.r3a)
    without_nf = blocks.r4 * (vt * math.log(8) / blocks.r1 + solution.x1 / blocks.r3a)
    assert solution.vref == pytest.approx(expected, abs=2e-6)
    # a model with VT ln 8 in place of NF VT ln 8 reads millivolts low
    assert expected - without_nf > 1.3e-3


def test_input_error_moves_vref_by_its_gain():
    blocks = ideal_blocks(KIT_NF)
    base = model.solve(blocks)
    moved = model.solve(model.with_offset(blocks, 1e-4))
    gain = model.input_error_gain(base)
    assert 4 < gain < 6
    assert (moved.vref - base.vref) / 1e-4 == pytest.approx(gain, rel=0.02)


# sigma sums

def test_sigma_sum_in_either_order():
    terms = {"q1": 2.2e-3, "amplifier": 1.4e-3, "sources": 1.0e-3, "resistors": 0.4e-3}
    forward = model.root_sum_square(terms.values())
    backward = model.root_sum_square(reversed(list(terms.values())))
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(math.sqrt(2.2 ** 2 + 1.4 ** 2 + 1.0 ** 2 + 0.4 ** 2) * 1e-3, rel=1e-12)


def test_cluster_sigma_falls_with_units():
    sigmas = model.Sigmas(unit_is=0.1, q1_units=36, q2_units=288, source_current=1e-3, amplifier_offset=3e-4)
    assert sigmas.q1_is == pytest.approx(0.1 / 6)
    assert sigmas.q2_is == pytest.approx(0.1 / math.sqrt(288))


def test_sigma_terms_of_ideal_core():
    sigmas = model.Sigmas(unit_is=0.1, q1_units=36, q2_units=288, source_current=1e-3, amplifier_offset=3e-4)
    terms = model.sigma_terms(ideal_blocks(KIT_NF), sigmas)
    assert set(terms) == {"q1", "q2", "m1", "m2", "m3", "amplifier", "r1", "r3a", "r3b", "r4"}
    # Q1's share: NF VT times its relative IS sigma, through the input error gain
    assert terms["q1"] == pytest.approx(terms["amplifier"] / 3e-4 * KIT_NF * model.thermal_voltage(TEMP)
                                        * math.log(1 + 0.1 / 6) / (0.1 / 6) * (0.1 / 6), rel=0.05)


# bench output

def write_sweep(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{value:.8e}" for value in row) + "\n"
                                                      for row in rows))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        model_bench.read_blocks(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    for index, current in enumerate(model_bench.LEG_CURRENTS):
        write_sweep(tmp_path / f"legs_{index}.dat", ["temp-sweep", "v(x1)", "v(x2)"],
                    [[27, current * 250e3, current * 250e3]])
    for index in range(len(model_bench.CLUSTER_CURRENTS)):
        (tmp_path / f"clusters_{index}.dat").write_text("temp-sweep v(x1) v(x2) v(xcore.e2) v(vref)\n27 0.6 garbled\n")
    with pytest.raises(MeasureError):
        model_bench.read_blocks(tmp_path)


def test_bench_reads_ideal_core(tmp_path):
    blocks = ideal_blocks(KIT_NF)
    for index, current in enumerate(model_bench.LEG_CURRENTS):
        write_sweep(tmp_path / f"legs_{index}.dat", ["temp-sweep", "v(x1)", "v(x2)"],
                    [[TEMP, current * blocks.r3a, current * blocks.r3b]])
    for index, current in enumerate(model_bench.CLUSTER_CURRENTS):
        x1 = model.bisect(lambda volts: volts / blocks.r3a + ideal_current(36, volts) - current, 0.3, 0.9)
        x2 = model.bisect(lambda volts: volts / blocks.r3b + r1_current(blocks, volts) - current, 0.3, 0.9)
        e2 = x2 - r1_current(blocks, x2) * blocks.r1
        write_sweep(tmp_path / f"clusters_{index}.dat",
                    ["temp-sweep", "v(x1)", "v(x2)", "v(xcore.e2)", "v(vref)"],
                    [[TEMP, x1, x2, e2, current * blocks.r4]])
    read = model_bench.read_blocks(tmp_path)[0]
    assert read.r1 == pytest.approx(blocks.r1, rel=1e-4)
    assert read.r4 == pytest.approx(blocks.r4, rel=1e-6)
    assert model.solve(read).vref == pytest.approx(model.solve(blocks).vref, abs=1e-4)


def ideal_current(units, volts):
    return units * SATURATION * math.exp(volts / (KIT_NF * model.thermal_voltage(TEMP)))


def r1_current(blocks, volts):
    return model.bisect(lambda current: ideal_current(288, volts - current * blocks.r1) - current,
                        0, volts / blocks.r1)
