import numpy as np
import pytest

from shelter.clock import phase_ends, read_codes, wake_time
from shelter.wave import WaveError
from synthetic import EDGE, build, falling, rising, step_points

CODES = [1, -1, 3, -3, 5, -5, 1, 3, -1, -5, 5, -3]


def test_codes_read_at_rising_edges(as_wave):
    assert list(read_codes(as_wave(build(CODES, junk=-8)))) == CODES


def test_bit_levels_are_read_against_the_vdd_column(as_wave):
    assert list(read_codes(as_wave(build(CODES, vdd=1.62, high=1.5)))) == CODES
    with pytest.raises(WaveError, match="y0 at clock 0"):
        read_codes(as_wave(build(CODES, vdd=1.8, high=1.5)))


def bit_at(level, bit, clock, vdd=1.8):
    """CODES with one bit of one clock moved to level times vdd."""
    columns = build(CODES, vdd=vdd)
    time = columns["time"]
    held = (time > falling(clock - 1) + EDGE) & (time < falling(clock))
    columns[f"v(y{bit})"] = np.where(held, level * vdd, columns[f"v(y{bit})"])
    return columns


@pytest.mark.parametrize("level", [0.5, 0.11, 0.89])
def test_unknown_bit_raises(as_wave, level):
    with pytest.raises(WaveError, match=f"y1 at clock 5 is at {level:.2f} of vdd"):
        read_codes(as_wave(bit_at(level, bit=1, clock=5)))


@pytest.mark.parametrize("level, bit, code", [
    (0.05, 2, -5), (0.95, 0, -5), (0.95, 2, -1), (0.05, 3, 3),
], ids=["low stays low", "high stays high", "high reads 1", "low reads 0"])
def test_bit_near_a_rail_is_read(as_wave, level, bit, code):
    assert CODES[9] == -5
    codes = read_codes(as_wave(bit_at(level, bit, clock=9)))
    assert list(codes) == CODES[:9] + [code] + CODES[10:]


@pytest.mark.parametrize("code", [2, 7, 0, -8])
def test_impossible_code_after_reset_raises(as_wave, code):
    codes = CODES[:8] + [code] + CODES[9:]
    with pytest.raises(WaveError, match=f"y is {code} at clock 8"):
        read_codes(as_wave(build(codes)))


def test_codes_in_reset_are_not_judged(as_wave):
    codes = CODES[:7] + [2] + CODES[8:]
    assert list(read_codes(as_wave(build(codes)))) == codes


def test_last_pd_fall_starts_the_count(as_wave):
    columns = build(CODES, pd_fall=falling(5))
    pulses = step_points([(falling(1), 0.0), (rising(3), 1.8), (falling(5), 0.0)], 1.8)
    columns["v(pd)"] = np.interp(columns["time"], *zip(*pulses))
    wave = as_wave(columns)
    assert wake_time(wave) == pytest.approx(falling(5) + 0.5e-9, abs=1e-15)
    assert list(read_codes(wave)) == CODES[6:]


def test_clock_zero_is_first_rising_edge_after_pd_falls(as_wave):
    wave = as_wave(build(CODES, pd_fall=falling(3)))
    assert wake_time(wave) == pytest.approx(falling(3) + 0.5e-9, abs=1e-15)
    assert list(read_codes(wave)) == CODES[4:]


def test_pd_low_from_the_start_counts_from_time_zero(as_wave):
    wave = as_wave(build(CODES))
    assert wake_time(wave) == 0.0
    assert read_codes(wave)[0] == CODES[0]
    with pytest.raises(WaveError, match="pd never falls"):
        wake_time(wave, from_power_down=True)


def test_pd_high_at_the_end_raises(as_wave):
    columns = build(CODES)
    columns["v(pd)"] = np.full_like(columns["time"], 1.8)
    with pytest.raises(WaveError, match="pd"):
        read_codes(as_wave(columns))


def test_phase_ends_just_before_both_edges(as_wave):
    ends = phase_ends(as_wave(build(CODES, pd_fall=falling(3))))
    assert ends[:3] == pytest.approx([rising(4) - 0.5e-9, falling(4) - 0.5e-9, rising(5) - 0.5e-9], abs=1e-15)
