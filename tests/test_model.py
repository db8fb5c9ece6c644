import math

import numpy as np
import pytest

from shelter import model
from shelter.decode import decode
from shelter.spectrum import sndr_db

CLOCKS = 16384
CYCLES = 17
SINE = {"clocks": CLOCKS, "cycles": CYCLES, "amplitude": 0.5}
DC = {"clocks": 256, "lead_clocks": 0, "amplitude": 0.0, "level": 0.25}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def mutated(tmp_path, *changes):
    """The model compiled with its text changed, as a slip in its equations would."""
    source = model.MODEL_SOURCE.read_text()
    for old, new in changes:
        assert source.count(old) == 1, f"{old!r} is not in the model once"
        source = source.replace(old, new)
    copy = tmp_path / "mutated.sv"
    copy.write_text(source)
    original, model.MODEL_SOURCE = model.MODEL_SOURCE, copy
    try:
        return model.compile_model(tmp_path)
    finally:
        model.MODEL_SOURCE = original


def run(program, tmp_path, **parameters):
    return model.run_model(program, tmp_path / "record.txt", parameters)


def equation_error(record, b2=0.25):
    """Largest gap between y and z^-2 u + 2 (1 - z^-1)^2 e2, with e2 = v2 - x2/b2."""
    e2 = record["v2"] - record["x2"] / b2
    expected = record["u"][:-2] + 2 * (e2[2:] - 2 * e2[1:-1] + e2[:-2])
    return np.abs(record["y"][2:] - expected).max()


def signal_power(amplitude):
    return amplitude ** 2 / 2


# EQUATIONS

def test_ideal_model_follows_the_equations_sample_for_sample(program, tmp_path):
    record = run(program, tmp_path, **SINE)
    assert equation_error(record) < 1e-6
    assert set(np.unique(record["y"])) <= {-5, -3, -1, 1, 3, 5}


def test_reversed_stage2_input_breaks_the_equations(tmp_path):
    program = mutated(tmp_path, ("(a2 * (x1", "(-a2 * (x1"), ("- d2 * v1", "+ d2 * v1"))
    record = run(program, tmp_path, **SINE)
    assert equation_error(record) > 0.1
    assert sndr_db(record["y"]) < 60


def test_ideal_sndr_at_minus_6_dbfs(program, tmp_path):
    assert 80 < sndr_db(run(program, tmp_path, **SINE)["y"]) < 92


# DC AND GAIN

def test_dc_decode_follows_the_input(program, tmp_path):
    assert decode(run(program, tmp_path, **DC)["y"]) == pytest.approx(0.25, abs=2e-3)
    assert decode(run(program, tmp_path, **{**DC, "level": -0.5})["y"]) == pytest.approx(
        -0.5, abs=2e-3)


def test_input_gain_is_a1_over_b1(program, tmp_path):
    assert decode(run(program, tmp_path, **DC, a1=0.125)["y"]) == pytest.approx(0.125, abs=3e-3)


def test_doubled_input_gain_moves_the_decode(tmp_path):
    program = mutated(tmp_path, ("a1 * (u + offset1", "2.0 * a1 * (u + offset1"))
    assert decode(run(program, tmp_path, **DC)["y"]) == pytest.approx(0.5, abs=5e-3)


def test_ota_offset_adds_and_comparator_offset_does_not(program, tmp_path):
    assert decode(run(program, tmp_path, **DC, offset1=0.01)["y"]) == pytest.approx(
        0.26, abs=2e-3)
    assert decode(run(program, tmp_path, **DC, offset1=-0.01)["y"]) == pytest.approx(
        0.24, abs=2e-3)
    assert decode(run(program, tmp_path, **DC, threshold1=0.05)["y"]) == pytest.approx(
        0.25, abs=2e-3)


def test_finite_gain_leaks_the_first_stage_error(program, tmp_path):
    ideal = sndr_db(run(program, tmp_path, **SINE)["y"])
    assert sndr_db(run(program, tmp_path, **SINE, gain1=30.0)["y"]) < ideal - 6
    assert sndr_db(run(program, tmp_path, **SINE, gain2=30.0)["y"]) < ideal - 3


# NOISE

def expected_sndr(program, tmp_path, noise_power):
    """SNDR with an in-band noise power added to the ideal run's own."""
    ideal = sndr_db(run(program, tmp_path, **SINE)["y"])
    quantization = signal_power(0.5) / 10 ** (ideal / 10)
    return 10 * math.log10(signal_power(0.5) / (quantization + noise_power))


def test_white_input_noise_sets_the_floor(program, tmp_path):
    sigma = 2e-3
    band = 2 * 10e3 / 2.56e6
    expected = expected_sndr(program, tmp_path, sigma ** 2 * band)
    measured = sndr_db(run(program, tmp_path, **SINE, noise1=sigma)["y"])
    assert measured == pytest.approx(expected, abs=1.0)


def test_missing_white_noise_source_is_seen(tmp_path):
    program = mutated(tmp_path, (" + noise1 * gaussian(KTC1)", ""))
    measured = sndr_db(run(program, tmp_path, **SINE, noise1=2e-3)["y"])
    assert measured > 75


def test_flicker_noise_follows_k_over_f(program, tmp_path):
    k = 1e-8
    # From the third bin (DC and the window's skirt are left out) to the band edge.
    lowest = 3 * 2.56e6 / CLOCKS
    expected = expected_sndr(program, tmp_path, k * math.log(10e3 / lowest))
    measured = sndr_db(run(program, tmp_path, **SINE, flicker1=k)["y"])
    assert measured == pytest.approx(expected, abs=2.0)


def test_stage2_noise_is_shaped_once(program, tmp_path):
    # Noise at the x1 sampling reaches y as 2 (a2/b2) (1 - z^-1) n2, and first-order shaping
    # leaves (pi^2/3) (2 fB/fs)^3 of its power in band.
    sigma = 0.05
    band = 2 * 10e3 / 2.56e6
    expected = expected_sndr(program, tmp_path, (2 * 2 * sigma) ** 2 * math.pi ** 2 / 3 * band ** 3)
    measured = sndr_db(run(program, tmp_path, **SINE, noise2=sigma)["y"])
    assert measured == pytest.approx(expected, abs=1.5)


# PARAMETERS FROM THE BLOCKS

MEASURED = {
    "ota1_gain_db": 60.0, "ota2_gain_db": 40.0, "ota1_loop_mhz": 10.0, "ota2_loop_mhz": 5.0,
    "ota1_white_nv": 10.0, "ota1_flicker_k": 1e-12, "ota1_offset_mv": 2.0,
    "ota2_offset_mv": -3.0, "comparator1_offset_mv": 5.0, "comparator2_offset_mv": -7.0,
    "cs1_pf": 0.5, "cs2_pf": 0.25,
    "fit_b1": 0.25, "fit_a2": 0.5, "fit_d2": 0.125, "fit_b2": 0.25,
}


def test_noise_and_settling_formulas():
    assert model.sampled_noise_v2(0.5, 300.0) == pytest.approx(3.31356e-8, rel=1e-4)
    assert model.ota_noise_v2(10.0, 10.0) == pytest.approx(1e-16 * math.pi / 2 * 1e7)
    assert model.settling_error(10.0, 190.0) == pytest.approx(math.exp(-2 * math.pi * 1.9))
    assert model.closed_loop_transfer(1000.0, 0.25) == pytest.approx(1 / 1.00125)


def test_model_parameters_from_block_figures():
    parameters = model.model_parameters(MEASURED, 26.85)
    loss1 = model.closed_loop_transfer(1000.0, 0.25) * (1 - model.settling_error(10.0))
    assert parameters["a1"] == pytest.approx(0.25 / loss1)
    assert parameters["b1"] == parameters["a1"]
    assert parameters["gain2"] == pytest.approx(100.0)
    assert parameters["offset1"] == pytest.approx(2e-3)
    assert parameters["offset2"] == pytest.approx(-3e-3)
    assert parameters["threshold1"] == pytest.approx(5e-3)
    assert parameters["threshold2"] == pytest.approx(-7e-3)
    white = 3.31356e-8 + 1e-16 * math.pi / 2 * 1e7
    assert parameters["noise1"] == pytest.approx(math.sqrt(white), rel=1e-4)
    assert parameters["noise2"] == pytest.approx(math.sqrt(2 * 3.31356e-8), rel=1e-4)
    assert parameters["a2"] > 0.5 and parameters["d2"] > 0.125


def test_in_band_noise_estimate():
    lowest = 3 * 2.56e6 / 65536
    noise = model.in_band_noise({"noise1": 1e-3, "flicker1": 0.0})
    assert noise == pytest.approx(1e-6 / 128)
    noise = model.in_band_noise({"noise1": 0.0, "flicker1": 1e-10})
    assert noise == pytest.approx(1e-10 * math.log(10e3 / lowest))


def test_missing_block_figure_fails():
    measured = dict(MEASURED)
    del measured["ota1_white_nv"]
    with pytest.raises(KeyError):
        model.model_parameters(measured, 27.0)


def test_figures_are_read_from_a_log():
    text = "Note: ignore\nota1_gain_db = 68.77\ncm = 0.9 V\nx = nan\ngain = 1\ngain = 2\n"
    found = model.figures(text)
    assert set(found) == {"ota1_gain_db", "x", "gain"}
    assert found["ota1_gain_db"] == 68.77 and found["gain"] == 2.0
    assert math.isnan(found["x"])


def test_deck_is_composed_with_header_and_cells(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuit" / "ota1.sp").write_text(".subckt ota1 a b\n.ends\n")
    (tmp_path / "circuit" / "integ2.sp").write_text(".subckt integ2 a b\n.ends\n")
    (tmp_path / "benches" / "part.inc").write_text("V1 a 0 1\n.model m d_cosim sim_args=[\"$ROOT/x\"]\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("deck title\n.include $ROOT/benches/part.inc\n"
                    ".include $ROOT/circuit/ota1.sp\n.include $ROOT/circuit/integ2.sp\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT ota1 a b\n.ends\n")
    text = model.compose("benches/deck.sp", "/h/header.spice", netlist, root=tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["deck title", ".include /h/header.spice", f".include {netlist}"]
    assert "V1 a 0 1" in lines
    assert f'sim_args=["{tmp_path}/x"]' in text
    assert ".subckt integ2 a b" in lines
    assert ".subckt ota1 a b" not in lines


def test_cosimulation_image_is_copied_to_a_lowercase_name(tmp_path):
    image = tmp_path / "Clone" / "combiner.vvp"
    image.parent.mkdir()
    image.write_bytes(b"#! vvp image")
    work = tmp_path / "run"
    work.mkdir()
    text = f'.model rtl d_cosim simulation="ivlng" sim_args=["{image}"]\nV1 a 0 1\n'
    local = model.local_images(text, work)
    assert local == '.model rtl d_cosim simulation="ivlng" sim_args=["./cosim1.vvp"]\nV1 a 0 1\n'
    assert (work / "cosim1.vvp").read_bytes() == b"#! vvp image"
    with pytest.raises(OSError):
        model.local_images('sim_args=["/no/such/image.vvp"]', work)


def test_parameters_round_trip_and_garbled_files_fail(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, {"a1": np.float64(0.25), "gain1": 2755.3})
    assert model.read_parameters(path) == {"a1": 0.25, "gain1": 2755.3}
    path.write_text("a1 0.25\ngain1 many\n")
    with pytest.raises(model.BenchError):
        model.read_parameters(path)
    with pytest.raises(model.BenchError):
        model.read_parameters(tmp_path / "missing.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("clock u x1 x2 v1 v2\n0 0 0 0 1 1\n")
    with pytest.raises(model.BenchError):
        model.read_record(path)
    for rows in ["0 0 0 0 1 1 oops\n1 0 0 0 1 1 1\n", "0 0 0 0 1 1 1\n",
                 "0 0 nan 0 1 1 1\n1 0 0 0 1 1 1\n", "0 0 0 0 1 1 1\n2 0 0 0 1 1 1\n",
                 "0 0 0 0 1 0 1\n1 0 0 0 1 1 1\n", "0 0 0 0 1 1 1.5\n1 0 0 0 1 1 1\n"]:
        path.write_text("clock u x1 x2 v1 v2 y\n" + rows)
        with pytest.raises(model.BenchError):
            model.read_record(path)
    path.write_text("clock u x1 x2 v1 v2 y\n0 0.5 0.1 -0.2 1 -1 -3\n1 0.5 0.2 0.1 -1 1 3\n")
    record = model.read_record(path)
    assert list(record["y"]) == [-3, 3] and list(record["x2"]) == [-0.2, 0.1]


# SCALING

def test_scaling_coefficients_and_spread():
    assert model.power_of_two_below(0.3126) == 0.25
    assert model.power_of_two_below(0.5) == 0.5
    assert model.scaled(0.25, 0.25) == {"a1": 0.25, "b1": 0.25, "a2": 1.0, "d2": 0.25,
                                       "b2": 0.25, "factor": 1.0}
    assert model.spread(model.CIRCUIT) == 8
    assert model.spread(model.scaled(0.25, 0.25)) == 4
