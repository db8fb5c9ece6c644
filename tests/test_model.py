import math

import numpy as np
import pytest

from shelter import model
from shelter.decode import DECODE_LENGTH, DECODE_START, decode
from shelter.ratios import ratios, sequence_samples
from shelter.spectrum import sndr_db
from shelter.stages import stage_samples
from shelter.wave import WaveError, read_wave
from synthetic import write
from test_ratios import record as charge_record, steps as charge_steps
from test_stages import stage_wave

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
    program = mutated(tmp_path, (" + white1 * gaussian(WHITE1)", ""))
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


# AGREEMENT INPUT

def repeat_clocks(codes, start=DECODE_START, length=DECODE_LENGTH):
    """Shortest period of y that repeats at least twice within the decode, or None."""
    window = np.asarray(codes[start:start + length])
    for period in range(1, length // 2 + 1):
        if np.array_equal(window[period:], window[:-period]):
            return period
    return None


def dc_codes(program, tmp_path, level=model.AGREEMENT_INPUT_FS, **parameters):
    return run(program, tmp_path, **model.dc_run(level), **parameters)["y"].astype(int)


def test_agreement_input_does_not_repeat_within_the_decode(program, tmp_path):
    assert repeat_clocks(dc_codes(program, tmp_path, 0.25)) == 32
    assert repeat_clocks(dc_codes(program, tmp_path)) is None
    assert decode(dc_codes(program, tmp_path)) == pytest.approx(-0.382, abs=1e-3)


@pytest.mark.parametrize("change, shift_pct", [
    ({"a1": 0.25 * 1.005}, -0.382 * 0.5), ({"a1": 0.25 * 0.995}, 0.382 * 0.5),
    ({"offset1": 2e-3}, 0.2), ({"offset1": -2e-3}, -0.2)])
def test_agreement_input_follows_small_gain_and_offset_errors(program, tmp_path, change, shift_pct):
    ideal = decode(dc_codes(program, tmp_path))
    moved = decode(dc_codes(program, tmp_path, **change))
    assert 100 * (moved - ideal) == pytest.approx(shift_pct, abs=0.05)


def test_input_gain_error_fails_agreement_at_the_new_input_alone(program, tmp_path):
    # A 1.5% input-gain error between the two runs moves a -0.382 FS decode by 0.57 %FS,
    # past the 0.5 %FS limit, and a +0.25 FS decode by 0.375 %FS, within it.
    for level, failed in [(model.AGREEMENT_INPUT_FS, True), (0.25, False)]:
        ideal = dc_codes(program, tmp_path, level)
        for error in (0.015, -0.015):
            circuit = dc_codes(program, tmp_path, level, a1=0.25 * (1 + error))
            assert (model.agreement_figures(circuit, ideal)["diff_pct"] > 0.5) is failed


def test_agreement_figures_of_known_codes():
    steady = np.ones(256, dtype=int)
    bumped = steady.copy()
    bumped[DECODE_START + DECODE_LENGTH // 2 - 1] = 3    # the centre weight, 96 of 9312
    figures = model.agreement_figures(steady, bumped)
    assert figures["circuit_fs"] == pytest.approx(1.0)
    assert figures["model_fs"] == pytest.approx(1 + 2 * 96 / 9312)
    assert figures["diff_pct"] == pytest.approx(100 * 192 / 9312)
    assert model.agreement_figures(bumped, steady)["diff_pct"] == pytest.approx(100 * 192 / 9312)
    with pytest.raises(WaveError):
        model.agreement_figures(steady[:200], steady)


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
    assert parameters["noise1"] == pytest.approx(math.sqrt(3.31356e-8), rel=1e-4)
    assert parameters["amplifier1"] == pytest.approx(math.sqrt(1e-16 * math.pi / 2 * 1e7))
    assert parameters["noise2"] == pytest.approx(math.sqrt(2 * 3.31356e-8), rel=1e-4)
    assert parameters["a2"] > 0.5 and parameters["d2"] > 0.125


def test_in_band_noise_estimate():
    quiet = {"noise1": 0.0, "amplifier1": 0.0, "flicker1": 0.0, "noise2": 0.0, "a2": 0.5,
             "b2": 0.25}
    lowest = 3 * 2.56e6 / 65536
    assert model.in_band_noise({**quiet, "noise1": 1e-3}) == pytest.approx(1e-6 / 128)
    assert model.in_band_noise({**quiet, "amplifier1": 1e-3}) == pytest.approx(1e-6 / 128)
    noise = model.in_band_noise({**quiet, "flicker1": 1e-10})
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


def test_deck_parameter_is_replaced(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bench.inc").write_text(
        ".param tclk=390.625n\n.param twake={0.75*tclk} gain={2*vin_fs}\n"
        "VINP inp 0 {0.9 + 0.5*vin_fs}\n")
    deck = tmp_path / "benches" / "deck.sp"
    deck.write_text("deck title\n.param vin_fs=0.25\n.include $ROOT/benches/bench.inc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    lines = model.compose("benches/deck.sp", "h.spice", netlist, root=tmp_path,
                          parameters={"vin_fs": -0.382}).splitlines()
    assert lines[3] == ".param vin_fs=-0.382"
    assert ".param twake={0.75*tclk} gain={2*vin_fs}" in lines
    assert "VINP inp 0 {0.9 + 0.5*vin_fs}" in lines
    assert ".param vin_fs=0.25" in model.compose("benches/deck.sp", "h.spice", netlist,
                                                 root=tmp_path).splitlines()

    with pytest.raises(model.BenchError, match="0 .param"):
        model.compose("benches/deck.sp", "h.spice", netlist, root=tmp_path,
                      parameters={"vin": 0.1})
    deck.write_text("deck title\n.param vin_fs=0.25\n.param VIN_FS=0.5\n.end\n")
    with pytest.raises(model.BenchError, match="2 .param"):
        model.compose("benches/deck.sp", "h.spice", netlist, root=tmp_path,
                      parameters={"vin_fs": -0.382})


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


# CHARGE RATIOS

def test_charge_ratio_figures_match_the_ratio_bench(as_wave):
    wave = as_wave(charge_record(*charge_steps(b1=4 / 15)))
    figures = model.charge_ratio_figures(wave)
    assert {name: figures[name] for name in ("cs1_ci1", "cs2_cr2", "cd2_cr2", "e1_product")} \
        == ratios(*sequence_samples(wave))
    assert figures["e1_product"] == pytest.approx(16 / 15, abs=1e-6)
    assert figures["cs2_cr2"] == pytest.approx(2.0, abs=1e-6)
    assert figures["cd2_cr2"] == pytest.approx(0.5, abs=1e-6)
    assert figures["fit_b1"] == pytest.approx(4 / 15, abs=1e-6)
    assert figures["fit_a2"] == pytest.approx(0.5, abs=1e-6)
    assert figures["fit_d2"] == pytest.approx(0.125, abs=1e-6)
    assert figures["fit_b2"] == pytest.approx(0.25, abs=1e-6)


def fake_blocks(tmp_path, monkeypatch, charge_wave):
    """Block decks that print 1 for each figure, the charge-ratio deck writing charge_wave."""
    def simulate(name, deck, needed, folder, header, netlist, parameters=None):
        work = tmp_path / name
        work.mkdir(exist_ok=True)
        if name == "charge_ratio" and charge_wave is not None:
            write(work / "wave.txt", charge_wave)
        return {figure: 1.0 for figure in needed}, work
    monkeypatch.setattr(model, "simulate", simulate)


def test_block_figures_carry_the_ratios(tmp_path, monkeypatch):
    fake_blocks(tmp_path, monkeypatch, charge_record(*charge_steps(a2=0.25)))
    measured = model.measure_blocks(tmp_path, "h.spice", "cells.spice")
    assert measured["e1_product"] == pytest.approx(0.5, abs=1e-6)
    assert measured["fit_a2"] == pytest.approx(0.25, abs=1e-6)
    assert measured["ota1_gain_db"] == 1.0


def test_missing_charge_ratio_wave_fails(tmp_path, monkeypatch):
    fake_blocks(tmp_path, monkeypatch, None)
    with pytest.raises(WaveError):
        model.measure_blocks(tmp_path, "h.spice", "cells.spice")


def test_model_bench_prints_each_figure_once():
    ratio_names = {"cs1_ci1": 0.25, "cs2_cr2": 2.0, "cd2_cr2": 0.5, "e1_product": 1.0}
    measured = {**MEASURED, **ratio_names}
    parameters = model.model_parameters(measured, 27.0)
    figures = model.sndr_figures(measured, parameters, [81.0, 80.0], (0.4, 0.37))
    assert len(figures) == len(measured) + len(parameters) + 12
    assert figures["e1_product"] == 1.0 and figures["sndr_db"] == 80.5
    assert figures["x1_peak"] == 0.4 and figures["x2_peak"] == 0.37
    with pytest.raises(model.BenchError, match="a1"):
        model.sndr_figures({**measured, "a1": 0.25}, parameters, [81.0, 80.0], (0.4, 0.37))


def test_sndr_figure_is_the_mean_over_seeds_with_its_spread():
    parameters = model.model_parameters(MEASURED, 27.0)
    for values in ([79.0, 82.0, 80.0], [82.0, 80.0, 79.0]):
        figures = model.sndr_figures({}, parameters, values, (0.4, 0.37))
        assert figures["sndr_db"] == pytest.approx(80.333333, abs=1e-5)
        assert figures["sndr_sd_db"] == pytest.approx(math.sqrt(7 / 3))
        assert figures["sndr_lowest_db"] == 79.0 and figures["sndr_highest_db"] == 82.0
    with pytest.raises(model.BenchError):
        model.sndr_figures({}, parameters, [81.0], (0.4, 0.37))


def test_repeated_figure_name_fails():
    assert model.merged({"a": 1}, {"b": 2}) == {"a": 1, "b": 2}
    with pytest.raises(model.BenchError, match="b, c"):
        model.merged({"a": 1, "b": 2, "c": 3}, {"c": 4, "b": 5})


# SCALING

def test_scaling_coefficients_and_spread():
    assert model.power_of_two_below(0.3126) == 0.25
    assert model.power_of_two_below(0.5) == 0.5
    assert model.scaled(0.25, 0.25) == {"a1": 0.25, "b1": 0.25, "a2": 1.0, "d2": 0.25,
                                       "b2": 0.25, "factor": 1.0}
    assert model.spread(model.CIRCUIT) == 8
    assert model.spread(model.scaled(0.25, 0.25)) == 4


# NOISE SEEDS

NOISY = {"noise1": 1e-3, "noise2": 1e-3, "flicker1": 1e-9}


@pytest.mark.parametrize("source, state", [("noise1", "x1"), ("amplifier1", "x1"),
                                           ("flicker1", "x1"), ("noise2", "x2")])
def test_seed_reaches_each_noise_source(program, tmp_path, source, state):
    def record(seed):
        level = NOISY.get(source, 1e-3)
        return run(program, tmp_path, **SINE, **{source: level}, seed=seed)[state]
    first = record(1)
    assert np.array_equal(record(1), first)
    assert not np.array_equal(record(2), first)


def test_seeds_give_sndr_values_that_scatter(program, tmp_path):
    values, peaks = model.seeded_sndr(program, tmp_path / "record.txt", {**SINE, **NOISY},
                                      seeds=[1, 2, 3])
    assert len(set(values)) == 3
    assert values[0] == sndr_db(model.read_record(tmp_path / "record.txt")["y"])
    assert 0.3 < peaks[0] < 0.5 and 0.3 < peaks[1] < 0.5
    assert not (tmp_path / "seed_record.txt").exists()
    again, _ = model.seeded_sndr(program, tmp_path / "record.txt", {**SINE, **NOISY},
                                 seeds=[3, 1])
    assert again == [values[2], values[0]]


def test_amplifier_noise_adds_in_power_to_the_sampled_noise(program, tmp_path):
    both = sndr_db(run(program, tmp_path, **SINE, noise1=1.2e-3, amplifier1=1.6e-3)["y"])
    one = sndr_db(run(program, tmp_path, **SINE, noise1=2e-3)["y"])
    assert both == pytest.approx(one, abs=0.05)


def test_amplitude_sweep_points():
    amplitudes = model.amplitude_values(0.49, 0.51, 1e-4)
    assert len(amplitudes) == 201
    assert amplitudes[0] == 0.49 and amplitudes[100] == 0.5 and amplitudes[-1] == 0.51
    for low, high, step in [(0.51, 0.49, 1e-4), (0.49, 0.51, 0.0), (0.49, 0.51, -1e-4),
                            (0.1, 0.9, 1e-4), (0.49, math.nan, 1e-4), (0.0, 0.5, 0.1)]:
        with pytest.raises(model.BenchError):
            model.amplitude_values(low, high, step)


# ONE-STEP PREDICTION

IDEAL = {"a1": 0.25, "b1": 0.25, "gain1": 0.0, "settling1": 0.0, "offset1": 0.0,
         "a2": 0.5, "d2": 0.125, "b2": 0.25, "gain2": 0.0, "settling2": 0.0, "offset2": 0.0}
LOSSY = {**IDEAL, "gain1": 500.0, "gain2": 300.0, "settling1": 1e-3, "settling2": 2e-3,
         "offset1": 3e-3, "offset2": -4e-3, "threshold1": 0.01, "threshold2": -0.02}


def prediction_record(program, tmp_path, parameters=LOSSY):
    return run(program, tmp_path, **parameters, **model.dc_run())


def test_model_record_predicts_itself(program, tmp_path):
    figures = model.model_step_figures(prediction_record(program, tmp_path), LOSSY)
    assert set(figures) == {f"model_{state}_error_{kind}_mv" for state in ("x1", "x2")
                            for kind in ("rms", "max")}
    assert max(figures.values()) < 1e-5


def test_model_without_its_losses_misses_the_lossy_record(program, tmp_path):
    figures = model.model_step_figures(prediction_record(program, tmp_path), IDEAL)
    assert figures["model_x1_error_rms_mv"] > 0.1 and figures["model_x2_error_rms_mv"] > 0.1


@pytest.mark.parametrize("name, state, expected", [
    ("b1", "x1", lambda record: 2.5),
    ("a1", "x1", lambda record: 0.25 * 0.382 * 10),
    ("a2", "x2", lambda record: 0.5 * 10 * math.sqrt(np.mean(record["x1"][64:-1] ** 2)))])
def test_coefficient_off_by_one_percent(program, tmp_path, name, state, expected):
    record = prediction_record(program, tmp_path, IDEAL)
    figures = model.model_step_figures(record, {**IDEAL, name: IDEAL[name] * 1.01})
    other = "x2" if state == "x1" else "x1"
    assert figures[f"model_{state}_error_rms_mv"] == pytest.approx(expected(record), rel=1e-4)
    assert figures[f"model_{other}_error_rms_mv"] < 1e-5


def test_swapped_v1_sign_is_caught(program, tmp_path):
    record = prediction_record(program, tmp_path, IDEAL)
    record["v1"] = -record["v1"]
    figures = model.model_step_figures(record, IDEAL)
    assert figures["model_x1_error_rms_mv"] == pytest.approx(500.0, rel=1e-6)
    assert figures["model_x2_error_rms_mv"] == pytest.approx(250.0, rel=1e-6)


def test_step_figures_of_known_errors():
    for errors in (([3e-3, -4e-3], [0.0, 1e-3]), ([-4e-3, 3e-3], [1e-3, 0.0])):
        figures = model.step_figures("circuit", errors)
        assert figures["circuit_x1_error_rms_mv"] == pytest.approx(math.sqrt(12.5))
        assert figures["circuit_x1_error_max_mv"] == pytest.approx(4.0)
        assert figures["circuit_x2_error_rms_mv"] == pytest.approx(math.sqrt(0.5))
        assert figures["circuit_x2_error_max_mv"] == pytest.approx(1.0)


def test_garbled_prediction_input_fails():
    column = np.zeros(8)
    with pytest.raises(model.BenchError):
        model.step_errors(column, column, column[:7], column, column, IDEAL)
    with pytest.raises(model.BenchError):
        model.step_errors(*[column[:1]] * 5, IDEAL)
    broken = column.copy()
    broken[3] = math.nan
    with pytest.raises(model.BenchError):
        model.step_errors(column, broken, column, column, column, IDEAL)
    with pytest.raises(KeyError):
        model.step_errors(*[column] * 5, {name: value for name, value in IDEAL.items()
                                          if name != "gain2"})


def test_circuit_record_is_predicted_from_its_clock_samples(tmp_path):
    # The synthetic transistor record follows the ideal equations at +0.25 FS.
    samples = stage_samples(read_wave(stage_wave(tmp_path)))
    assert max(model.circuit_step_figures(samples, 0.25, IDEAL).values()) < 1e-6
    figures = model.circuit_step_figures(samples, 0.25, {**IDEAL, "b1": 0.25 * 1.01})
    assert figures["circuit_x1_error_rms_mv"] == pytest.approx(2.5, rel=1e-4)
    assert model.circuit_step_figures(samples, -0.25, IDEAL)["circuit_x1_error_max_mv"] \
        == pytest.approx(125.0, rel=1e-4)


def test_agreement_figure_names_are_distinct():
    names = [*model.agreement_figures(np.ones(256, dtype=int), np.ones(256, dtype=int)),
             *model.step_figures("circuit", ([0.0, 0.0], [0.0, 0.0])),
             *model.step_figures("model", ([0.0, 0.0], [0.0, 0.0]))]
    assert len(set(names)) == len(names) == 11
