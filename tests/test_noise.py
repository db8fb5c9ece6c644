import math

import pytest

from shelter import model

QUIET = {"noise1": 0.0, "amplifier1": 0.0, "flicker1": 0.0, "noise2": 0.0, "a2": 0.5, "b2": 0.25}
LOWEST_HZ = 3 * 2.56e6 / 65536      # third bin of the record


def microvolts(parameters, term):
    return model.noise_figures(parameters)[f"noise_{term}_uv"]


# TERMS

def test_ktc_term_of_half_a_picofarad_at_300_kelvin():
    # 4kT/C = 3.31356e-8 V^2, of which 1/128 lies in band: 16.09 uV.
    noise1 = math.sqrt(model.sampled_noise_v2(0.5, 300.0))
    assert microvolts({**QUIET, "noise1": noise1}, "ktc1") == pytest.approx(16.089, abs=2e-3)


def test_ota_white_term_of_10_nv_at_10_mhz():
    # (10 nV)^2 pi/2 10 MHz = 1.5708e-9 V^2, in band 1.2272e-11 V^2: 3.503 uV.
    amplifier1 = math.sqrt(model.ota_noise_v2(10.0, 10.0))
    assert microvolts({**QUIET, "amplifier1": amplifier1}, "ota1_white") == pytest.approx(
        3.5031, abs=2e-4)


def test_flicker_term_from_the_third_bin():
    # 1e-10 ln(10 kHz / 117.19 Hz) = 4.4466e-10: 21.087 uV.
    assert microvolts({**QUIET, "flicker1": 1e-10}, "ota1_flicker") == pytest.approx(
        21.087, abs=2e-3)


def test_stage2_term_is_shaped_and_weighted():
    # factor 2 times a2/b2 = 2, so 4 mV of 1 mV, and (pi^2/3) (1/128)^3 of it in band: 5.010 uV.
    assert microvolts({**QUIET, "noise2": 1e-3}, "stage2") == pytest.approx(5.0100, abs=2e-4)
    assert microvolts({**QUIET, "noise2": 1e-3, "a2": 0.25}, "stage2") == pytest.approx(
        2.5050, abs=2e-4)


def test_terms_add_in_power():
    parameters = {**QUIET, "noise1": 1e-3, "amplifier1": 2e-3, "flicker1": 1e-10, "noise2": 1e-3}
    figures = model.noise_figures(parameters)
    terms = [figures[f"noise_{term}_uv"] for term in ("ktc1", "ota1_white", "ota1_flicker",
                                                       "stage2")]
    assert terms[0] == pytest.approx(1e3 / math.sqrt(128))
    assert terms[1] == pytest.approx(2e3 / math.sqrt(128))
    assert figures["noise_uv"] == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)))
    assert figures["noise_dr_db"] == pytest.approx(
        10 * math.log10(0.5 / (figures["noise_uv"] * 1e-6) ** 2))


def test_block_figures_split_into_sampled_and_amplifier_noise():
    measured = {"ota1_gain_db": 60.0, "ota2_gain_db": 40.0, "ota1_loop_mhz": 10.0,
                "ota2_loop_mhz": 5.0, "ota1_white_nv": 10.0, "ota1_flicker_k": 1e-10,
                "ota1_offset_mv": 0.0, "ota2_offset_mv": 0.0, "comparator1_offset_mv": 0.0,
                "comparator2_offset_mv": 0.0, "cs1_pf": 0.5, "cs2_pf": 0.25,
                "fit_b1": 0.25, "fit_a2": 0.5, "fit_d2": 0.125, "fit_b2": 0.25}
    figures = model.noise_figures(model.model_parameters(measured, 300.0 - 273.15))
    assert figures["noise_ktc1_uv"] == pytest.approx(16.089, abs=2e-3)
    assert figures["noise_ota1_white_uv"] == pytest.approx(3.5031, abs=2e-4)
    assert figures["noise_ota1_flicker_uv"] == pytest.approx(21.087, abs=2e-3)


# HALVED TERMS

@pytest.mark.parametrize("term", ["ktc1", "ota1_white", "ota1_flicker", "stage2"])
def test_halving_one_term_halves_it_alone(term):
    parameters = {**QUIET, "noise1": 1e-3, "amplifier1": 2e-3, "flicker1": 1e-10, "noise2": 1e-3}
    before = model.noise_figures(parameters)
    after = model.noise_figures(model.halved(parameters, term))
    for name in model.HALVED:
        scale = 0.5 if name == term else 1.0
        assert after[f"noise_{name}_uv"] == pytest.approx(scale * before[f"noise_{name}_uv"])


# GARBLED INPUT

def test_missing_or_silent_parameters_fail():
    with pytest.raises(KeyError):
        model.noise_figures({name: value for name, value in QUIET.items() if name != "amplifier1"})
    with pytest.raises(model.BenchError):
        model.noise_figures(QUIET)
    with pytest.raises(KeyError):
        model.halved(QUIET, "ota2_white")


# SPREAD

def test_spread_of_known_values_in_both_orders():
    for values in ([80.0, 82.0], [82.0, 80.0]):
        spread = model.statistics(values)
        assert spread == pytest.approx({"mean": 81.0, "sd": math.sqrt(2), "lowest": 80.0,
                                        "highest": 82.0})
    spread = model.statistics([1.0, 2.0, 4.0, 3.0])
    assert spread["sd"] == pytest.approx(math.sqrt(5 / 3))
    assert (spread["lowest"], spread["highest"]) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[], [81.0], [81.0, math.nan], [81.0, math.inf],
                                    [[80.0, 81.0], [82.0, 83.0]]])
def test_spread_of_too_few_or_garbled_values_fails(values):
    with pytest.raises(model.BenchError):
        model.statistics(values)


# COMMANDS

def test_budget_and_sweep_commands_refuse_bad_input(tmp_path, capsys):
    old = tmp_path / "parameters.txt"
    old.write_text("a1 0.25\nnoise1 2.5e-4\nflicker1 1.7e-11\nnoise2 2.9e-4\na2 0.5\nb2 0.25\n")
    assert model.main(["budget", "--parameters", str(old), "--out", str(tmp_path)]) == 1
    assert "amplifier1" in capsys.readouterr().err
    assert model.main(["budget", "--parameters", str(tmp_path / "missing.txt"),
                       "--out", str(tmp_path)]) == 1
    assert model.main(["amplitudes", "--out", str(tmp_path), "--seeds", "0"]) == 1
    assert model.main(["amplitudes", "--out", str(tmp_path), "--low", "0.6",
                       "--high", "0.5"]) == 1
    assert "0 < low < high < 1" in capsys.readouterr().err
