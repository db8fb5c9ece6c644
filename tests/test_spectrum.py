import numpy as np
import pytest

from mash import mash
from shelter.spectrum import power_spectrum, signal_bin, sndr_db

LENGTH = 2 ** 16
TONE_BIN = 67
RATE = 2.56e6


def sine(amplitude, bin_=TONE_BIN):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(LENGTH) / LENGTH)


def test_sndr_of_sine_in_white_noise():
    noise = np.random.default_rng(5).normal(0, 1e-3, LENGTH)
    in_band = 1e-6 * 2 * 10e3 / RATE
    expected = 10 * np.log10(0.5 ** 2 / 2 / in_band)
    assert sndr_db(sine(0.5) + noise) == pytest.approx(expected, abs=0.5)


def test_noise_outside_the_band_is_ignored():
    noise = np.random.default_rng(5).normal(0, 1e-3, LENGTH)
    assert sndr_db(sine(0.5) + noise + sine(0.3, 4000)) == pytest.approx(sndr_db(sine(0.5) + noise), abs=0.01)


def test_signal_bin_skips_dc_and_out_of_band_tones():
    power = power_spectrum(2 + sine(0.01) + sine(0.5, 900))
    assert signal_bin(power, 256) == TONE_BIN


def test_ideal_mash_at_minus_6_dbfs():
    assert sndr_db(mash(sine(0.5))) == pytest.approx(83.7, abs=1)
    assert sndr_db(mash(sine(0.5), stage2_sign=-1)) < 60


def test_record_must_be_a_power_of_two():
    with pytest.raises(ValueError):
        sndr_db(np.ones(1000))


def sine_in_noise(sndr):
    """A -6 dBFS tone in white noise whose in-band share sets the given SNDR."""
    in_band = 2 * 10e3 / RATE
    deviation = np.sqrt(0.5 ** 2 / 2 / in_band / 10 ** (sndr / 10))
    return sine(0.5) + np.random.default_rng(7).normal(0, deviation, LENGTH)


def test_tone_just_above_the_noise_is_measured():
    assert sndr_db(sine_in_noise(3)) == pytest.approx(3, abs=1)


@pytest.mark.parametrize("record", [
    np.zeros(LENGTH),
    np.full(LENGTH, 0.3),
    np.random.default_rng(5).normal(0, 1e-3, LENGTH),
    mash(np.zeros(LENGTH)),
    sine_in_noise(-3),
], ids=["zeros", "dc", "white noise", "idle modulator", "tone below the noise"])
def test_record_without_a_tone_raises(record):
    with pytest.raises(ValueError, match="no tone"):
        sndr_db(record)


def test_known_tone_bin_measures_below_the_noise():
    assert sndr_db(sine_in_noise(-3), tone_bin=TONE_BIN) == pytest.approx(-3, abs=1)
    assert sndr_db(sine_in_noise(20), tone_bin=TONE_BIN) == pytest.approx(20, abs=1)


@pytest.mark.parametrize("tone_bin", [0, 3, 4, 255, 300])
def test_tone_bin_outside_the_band_raises(tone_bin):
    with pytest.raises(ValueError, match="tone bin"):
        sndr_db(sine(0.5), tone_bin=tone_bin)


def test_known_tone_bin_without_power_raises():
    with pytest.raises(ValueError, match="no power"):
        sndr_db(np.zeros(LENGTH), tone_bin=TONE_BIN)
