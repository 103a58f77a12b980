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


def write_x1_sweeps(path, x1, gates):
    """A sources deck's gate sweep with X1 swept from OFF_START to x1 inside each gate step."""
    volts = [model_bench.OFF_START + step * (x1 - model_bench.OFF_START) / model_bench.OFF_STEPS
             for step in range(model_bench.OFF_STEPS + 1)]
    rows = [[at, -1e-6 * (1.1 - gate) - at * 1e-6, -2e-6, -3e-6, gate, at] for gate in gates for at in volts]
    write_sweep(path, ["v-sweep", "i(vx1)", "i(vx2)", "i(vout)", "v(gate)", "v(x1)"], rows)


def test_gate_sweep_keeps_the_rows_at_x1(tmp_path):
    gates = [1.02 - model_bench.GATE_STEP * point for point in range(model_bench.GATE_POINTS)]
    write_x1_sweeps(tmp_path / "on.dat", 0.4886, gates)
    gate, current, *_ = model_bench.sweep_by_gate(tmp_path / "on.dat", 0.4886)
    assert gate == pytest.approx(sorted(gates))
    assert current == pytest.approx([-1e-6 * (1.1 - volts) - 0.4886e-6 for volts in sorted(gates)])


def test_gate_sweep_short_of_x1_fails(tmp_path):
    gates = [1.02 - model_bench.GATE_STEP * point for point in range(model_bench.GATE_POINTS)]
    write_x1_sweeps(tmp_path / "on.dat", 0.52, gates)
    with pytest.raises(MeasureError):
        model_bench.sweep_by_gate(tmp_path / "on.dat", 0.4886)
    with pytest.raises(MeasureError):
        model_bench.off_point(tmp_path / "on.dat", 0.4886)


def ideal_current(units, volts):
    return units * SATURATION * math.exp(volts / (KIT_NF * model.thermal_voltage(TEMP)))


def r1_current(blocks, volts):
    return model.bisect(lambda current: ideal_current(288, volts - current * blocks.r1) - current,
                        0, volts / blocks.r1)


# noise integration

FREQUENCIES = [10 * 10 ** (point / 20) for point in range(81)]


def test_rms_of_white_noise():
    assert model.rms(FREQUENCIES, [100e-9] * len(FREQUENCIES)) == pytest.approx(100e-9 * math.sqrt(1e5 - 10), rel=1e-9)


def test_rms_of_flicker_noise():
    # density squared 1e-12 / f over four decades
    density = [math.sqrt(1e-12 / frequency) for frequency in FREQUENCIES]
    assert model.rms(FREQUENCIES, density) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-9)


def test_rms_of_single_pole():
    pole = 1e3
    density = [50e-9 / math.sqrt(1 + (frequency / pole) ** 2) for frequency in FREQUENCIES]
    exact = 50e-9 * math.sqrt(pole * (math.atan(1e5 / pole) - math.atan(10 / pole)))
    assert model.rms(FREQUENCIES, density) == pytest.approx(exact, rel=5e-3)


@pytest.mark.parametrize("density", [[1e-9] * 80, [1e-9] * 80 + [math.nan], [1e-9] * 80 + [-1e-9]])
def test_garbled_density_fails(density):
    with pytest.raises(model.ModelError):
        model.rms(FREQUENCIES, density)


def test_falling_frequencies_fail():
    with pytest.raises(model.ModelError):
        model.rms(list(reversed(FREQUENCIES)), [1e-9] * len(FREQUENCIES))


def white_parts(**densities):
    values = {"amplifier": 0.0, "source": 0.0, "segment": 0.0, "q1": 0.0, "q2": 0.0, **densities}
    flat = {name: [value] * len(FREQUENCIES) for name, value in values.items()}
    return model.NoiseParts(FREQUENCIES, flat["amplifier"], flat["source"], 5e-6,
                            {name: flat["segment"] for name in model.RESISTORS},
                            {name: 0.01 for name in model.RESISTORS}, {name: 2.4e3 for name in model.RESISTORS},
                            flat["q1"], flat["q2"])


def test_amplifier_noise_goes_through_the_offset_gain():
    blocks = ideal_blocks(KIT_NF)
    terms = model.noise_terms(blocks, white_parts(amplifier=20e-9), 36, 288)
    gain = model.input_error_gain(model.solve(blocks))
    assert terms["amplifier"][0] == pytest.approx(gain * 20e-9, rel=0.02)
    assert all(value == 0 for name, values in terms.items() if name != "amplifier" for value in values)


def test_cluster_noise_falls_with_units():
    blocks = ideal_blocks(KIT_NF)
    terms = model.noise_terms(blocks, white_parts(q1=1e-6), 36, 288)
    solution = model.solve(blocks)
    relative_is = 1e-6 / blocks.q1.emission_voltage(solution.q1_current) / 6
    assert terms["q1"][0] == pytest.approx(abs(model.sensitivities(blocks)["q1"]) * relative_is, rel=1e-6)
    assert model.total_density(terms)[0] == pytest.approx(terms["q1"][0], rel=1e-12)


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_noise_parts(tmp_path, {"r1": 1e-6})


# eg_core's sizes from its netlist

SCHEMATIC = """.subckt eg_core VDD VSS GATE X1 X2 VREF EN ENB CLAMP
XM1 X1 GATE VDD VDD sg13_lv_pmos w=80u l=10u ng=8 m=1
XM2 X2 GATE VDD VDD sg13_lv_pmos w=80u l=10u ng=8 m=1
XQ1[0] X1 X1 VSS VSS npn13G2 Nx=1 selft=0
XQ2[0] E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XR4[0] VREF r4n[0] VSS rppd w=1u l=9.4u m=1 b=0
XR4[1] r4n[0] VSS VSS rppd w=1u l=9.4u m=1 b=0
.ends
"""

EXTRACTED = ".subckt eg_core VDD VSS GATE X1 X2 VREF EN ENB CLAMP\n" + "".join(
    f"X{finger} X1 GATE VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u\n+ w=10u l=10u pre_layout=0\n"
    for finger in range(8)) + """X20 x1 x1 VSS VSS npn13g2 nx=1 selft=0
X21 e2 e2 VSS VSS npn13g2 nx=1 selft=0
X22 VREF net_1 VSS rppd l=9.4u w=1u b=0
X23 net_1 net_2 VSS rppd l=9.4u w=1u b=0
X24 net_2 VSS VSS rppd l=9.4u w=1u b=0
X25 net_2 VSS VSS rppd l=9.4u w=1u b=0
.ends eg_core
"""


def test_sizes_from_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    devices = model_bench.core_devices(tmp_path / "cells.spice")
    assert model_bench.source_devices(devices) == [{"w": "80u", "l": "10u", "ng": "8", "m": "1"}]
    assert model_bench.segment_size(devices) == ("1u", "9.4u", "0")
    assert model_bench.count_units(devices) == (1, 1)


def test_sizes_from_extracted_fingers(tmp_path):
    # eight fingers of M1 and a segment network beside R4's chain
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    devices = model_bench.core_devices(tmp_path / "cells.spice")
    fingers = model_bench.source_devices(devices)
    assert len(fingers) == 8 and all(finger["w"] == "10u" and finger["l"] == "10u" for finger in fingers)
    assert model_bench.segment_size(devices) == ("1u", "9.4u", "0")


def test_missing_sizes_fail(tmp_path):
    (tmp_path / "other.spice").write_text(SCHEMATIC.replace("XM1 X1", "XM1 X3").replace("w=1u l=9.4u m=1 b=0\n.ends",
                                                                                       "w=2u l=9.4u m=1 b=0\n.ends"))
    devices = model_bench.core_devices(tmp_path / "other.spice")
    with pytest.raises(MeasureError):
        model_bench.source_devices(devices)
    with pytest.raises(MeasureError):
        model_bench.segment_size(devices)
    with pytest.raises(MeasureError):
        model_bench.core_devices(tmp_path / "missing.spice")
    (tmp_path / "empty.spice").write_text(".subckt eg_amp A B\n.ends\n")
    with pytest.raises(MeasureError):
        model_bench.core_devices(tmp_path / "empty.spice")
