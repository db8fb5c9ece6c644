import numpy as np
import pytest

from mash import mash
from shelter.decode import decode, dc_error_pct, settled_error_pct, triangular_weights, wakeup_error_pct
from shelter.wave import WaveError


def test_triangular_weights():
    weights = triangular_weights(192)
    assert weights.sum() == pytest.approx(1)
    assert weights[[0, 95, 96, 191]] * 96 * 97 == pytest.approx([1, 96, 96, 1])


def test_decode_window_starts_at_clock_64():
    ramp = np.arange(300)
    assert decode(ramp) == pytest.approx(64 + 95.5)
    impulse = np.zeros(300)
    impulse[64] = 96 * 97
    assert decode(impulse) == pytest.approx(1)
    assert decode(np.roll(impulse, -1)) == 0


def test_dc_error_in_percent_of_full_scale():
    codes = np.tile([1, -1, 1, 1, -1, 1, 1, -1], 32) + 0.003
    decoded, error = dc_error_pct(codes, 0.25)
    assert decoded == pytest.approx(0.253)
    assert error == pytest.approx(0.3)
    assert dc_error_pct(codes, -0.25)[1] == pytest.approx(50.3)


def test_wakeup_compares_with_clocks_256_on():
    codes = np.r_[np.full(256, 0.3), np.full(192, 0.2)]
    assert wakeup_error_pct(codes) == pytest.approx((0.3, 10.0))
    assert wakeup_error_pct(codes[:384], settled_length=128) == pytest.approx((0.3, 10.0))


def test_settled_decode_against_the_input():
    codes = np.r_[np.full(256, 0.3), np.full(192, 0.2)]
    assert settled_error_pct(codes, 0.25) == pytest.approx((0.2, 5.0))
    assert settled_error_pct(codes, 0.15) == pytest.approx((0.2, 5.0))
    assert settled_error_pct(codes, 0.3) == pytest.approx((0.2, 10.0))
    assert settled_error_pct(codes[:384], 0.2, settled_length=128) == pytest.approx((0.2, 0.0))


def test_stuck_modulator_misses_its_input():
    stuck = np.ones(448)
    assert wakeup_error_pct(stuck)[1] == 0
    assert settled_error_pct(stuck, 0.9)[1] == pytest.approx(10.0)


def test_short_record_raises():
    with pytest.raises(WaveError, match="256"):
        decode(np.ones(255))
    with pytest.raises(WaveError, match="448"):
        wakeup_error_pct(np.ones(447))
    with pytest.raises(WaveError, match="448"):
        settled_error_pct(np.ones(447), 0.9)
    with pytest.raises(WaveError, match="0 clocks"):
        decode(np.ones(448), length=0)


def test_ideal_mash_decodes_its_input():
    for level in (0.25, -0.25, 0.6):
        assert dc_error_pct(mash(np.full(256, level)), level)[1] < 0.1


def test_ideal_mash_wakes_from_the_opposite_full_scale():
    codes = mash(np.full(448, 0.9), x1=-0.8, x2=0.6)
    assert wakeup_error_pct(codes)[1] < 0.1
