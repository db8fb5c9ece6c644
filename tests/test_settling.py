import numpy as np
import pytest

from shelter.settling import cm_settle_time, cm_settling, settle_time
from shelter.wave import WaveError
from synthetic import PERIOD, build, falling, rising

CODES = [1, -1] * 20
WAKE = falling(2)


def decay(tau, start=0.1):
    return lambda time: 0.9 + start * np.exp(-np.clip(time - WAKE, 0, None) / tau)


def test_exponential_settles_at_tau_ln_20():
    times = np.arange(64) * PERIOD / 2
    for start in (0.1, -0.1):
        values = 0.9 + start * np.exp(-times / 1e-6)
        expected = 1e-6 * np.log(20)
        assert settle_time(times, values, 0.0) == pytest.approx(expected, abs=PERIOD / 2)


def test_step_settles_at_first_sample_inside():
    times = np.arange(64) * PERIOD / 2 + 1e-6
    values = np.where(np.arange(64) < 10, 0.92, 0.9)
    assert settle_time(times, values, 0.5e-6) == pytest.approx(times[10] - 0.5e-6)


def test_worst_common_mode_in_either_order(as_wave):
    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"cm1": decay(1e-6), "cm2": decay(0.5e-6, -0.1)}))
    slow = 1e-6 * np.log(20)
    assert cm_settle_time(wave, [["cm1"], ["cm2"]]) == pytest.approx(slow, abs=PERIOD / 2)
    assert cm_settle_time(wave, [["cm2"], ["cm1"]]) == pytest.approx(slow, abs=PERIOD / 2)


def test_samples_avoid_the_edge_glitches(as_wave):
    def glitchy(time):
        since_edge = (time - rising(0)) % (PERIOD / 2)
        return 0.9 + 0.05 * ((since_edge > 0.6e-9) & (since_edge < 20e-9))

    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"cm": glitchy}, step=2e-9))
    assert cm_settle_time(wave, [["cm"]]) == pytest.approx(falling(3) - WAKE - 1e-9, abs=1e-12)


def test_pair_is_averaged(as_wave):
    def swing(time):
        return 0.3 * np.sin(time / 1e-6)

    extra = {"outp": lambda time: 0.9 + swing(time), "outn": lambda time: 0.9 - swing(time)}
    wave = as_wave(build(CODES, pd_fall=WAKE, extra=extra))
    assert cm_settle_time(wave, [["outp", "outn"]]) == pytest.approx(falling(3) - WAKE - 1e-9, abs=1e-12)


def late_in_p1(time):
    """True from a quarter period after each rising edge to a quarter after the falling one."""
    return ((time - rising(0) - PERIOD / 4) % PERIOD) < PERIOD / 2


def phase_offset(offset_in_p1):
    """Extra CM held at the end of each p1, as a switched CMFB leaves it."""
    return lambda time: offset_in_p1 * late_in_p1(time)


def test_phases_settle_against_their_own_levels(as_wave):
    offset = phase_offset(0.008)
    columns = build(CODES, pd_fall=WAKE, extra={"cm": lambda time: decay(1e-6)(time) + offset(time)},
                    step=PERIOD / 8)
    wave = as_wave(columns)
    assert cm_settle_time(wave, [["cm"]]) == pytest.approx(1e-6 * np.log(20), abs=PERIOD / 2)


def test_one_phase_still_moving_sets_the_time(as_wave):
    def cm(time):
        return np.where(late_in_p1(time), decay(1e-6)(time), decay(0.25e-6)(time))

    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"cm": cm}, step=PERIOD / 8))
    assert cm_settle_time(wave, [["cm"]]) == pytest.approx(1e-6 * np.log(20), abs=PERIOD / 2)


def test_unsettled_or_short_record_raises():
    times = np.arange(64) * 1e-7
    with pytest.raises(WaveError, match="settled"):
        settle_time(times, 0.9 + 0.01 * (-1) ** np.arange(64), 0.0)
    with pytest.raises(WaveError, match="32"):
        settle_time(times[:31], np.full(31, 0.9), 0.0)


def held(level):
    return lambda time: np.full_like(time, level)


@pytest.mark.parametrize("level", [0.2, 0.926, 0.874, 1.62])
def test_common_mode_away_from_vcm_raises(as_wave, level):
    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"cm": held(level)}))
    with pytest.raises(WaveError, match=f"cm settles at {level:.4f} V"):
        cm_settle_time(wave, [["cm"]])


@pytest.mark.parametrize("level", [0.924, 0.876])
def test_common_mode_near_vcm_passes(as_wave, level):
    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"cm": held(level)}))
    assert cm_settle_time(wave, [["cm"]]) == pytest.approx(falling(3) - WAKE - 1e-9, abs=1e-12)


def test_pinned_common_mode_fails_beside_a_good_one(as_wave):
    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"good": decay(1e-6), "stuck": held(0.2)}))
    for order in ([["good"], ["stuck"]], [["stuck"], ["good"]]):
        with pytest.raises(WaveError, match="stuck settles at 0.2000 V"):
            cm_settle_time(wave, order)


@pytest.mark.parametrize("offset_in_p1", [0.012, -0.012])
def test_phases_split_by_more_than_10_mv_raise(as_wave, offset_in_p1):
    offset = phase_offset(offset_in_p1)
    extra = {"cm": lambda time: 0.9 - offset_in_p1 / 2 + offset(time)}
    wave = as_wave(build(CODES, pd_fall=WAKE, extra=extra, step=PERIOD / 8))
    with pytest.raises(WaveError, match="12.0 mV apart"):
        cm_settle_time(wave, [["cm"]])


def test_phases_split_by_9_mv_pass(as_wave):
    offset = phase_offset(0.009)
    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"cm": lambda time: 0.9 + offset(time)},
                         step=PERIOD / 8))
    assert cm_settle_time(wave, [["cm"]]) == pytest.approx(falling(3) - WAKE - 1e-9, abs=1e-12)


def test_record_without_a_pd_fall_raises(as_wave):
    wave = as_wave(build(CODES, extra={"cm": decay(1e-6)}))
    with pytest.raises(WaveError, match="pd never falls"):
        cm_settle_time(wave, [["cm"]])


@pytest.mark.parametrize("in_p1, in_p2, phase", [(0.921, 0.928, "p2"), (0.928, 0.921, "p1")])
def test_either_phase_away_from_vcm_raises(as_wave, in_p1, in_p2, phase):
    def cm(time):
        return np.where(late_in_p1(time), in_p1, in_p2)

    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"cm": cm}, step=PERIOD / 8))
    with pytest.raises(WaveError, match=f"at 0.9280 V at the end of {phase}"):
        cm_settle_time(wave, [["cm"]])


def test_each_common_mode_has_its_time_and_phase_levels(as_wave):
    offset = phase_offset(0.008)
    extra = {"slow": lambda time: decay(1e-6)(time) + offset(time), "fast": decay(0.25e-6, -0.1)}
    wave = as_wave(build(CODES, pd_fall=WAKE, extra=extra, step=PERIOD / 8))
    for order in ([["slow"], ["fast"]], [["fast"], ["slow"]]):
        results = cm_settling(wave, order, settled_count=16)
        assert list(results) == [names[0] for names in order]
        # each time is the later phase's first end past the crossing, so within a period of it
        assert 1e-6 * np.log(20) < results["slow"][0] < 1e-6 * np.log(20) + PERIOD
        assert 0.25e-6 * np.log(20) < results["fast"][0] < 0.25e-6 * np.log(20) + PERIOD
        assert results["slow"][1:] == pytest.approx((0.9, 0.908), abs=1e-4)
        assert results["fast"][1:] == pytest.approx((0.9, 0.9), abs=1e-4)


def test_short_record_settles_against_its_last_samples(as_wave):
    # The level steps 8 mV down after clock 22 of 40, so the last 16 ends of each phase see the
    # final level alone. The last 32 mix in the earlier one and put both within 5 mV.
    def stepped(time):
        return np.where(time > falling(22), 0.9, 0.908)

    wave = as_wave(build([1, -1] * 20, pd_fall=WAKE, extra={"cm": stepped}, step=PERIOD / 8))
    time, end_of_p2, end_of_p1 = cm_settling(wave, [["cm"]], settled_count=16)["cm"]
    assert (end_of_p2, end_of_p1) == pytest.approx((0.9, 0.9), abs=1e-9)
    assert time == pytest.approx(falling(23) - 1e-9 - WAKE, abs=1e-12)
    assert cm_settle_time(wave, [["cm"]]) == pytest.approx(falling(3) - 1e-9 - WAKE, abs=1e-12)
    with pytest.raises(WaveError, match="at least 38"):
        cm_settle_time(wave, [["cm"]], settled_count=38)


def test_no_common_mode_raises(as_wave):
    wave = as_wave(build(CODES, pd_fall=WAKE, extra={"cm": decay(1e-6)}))
    with pytest.raises(WaveError, match="no common mode"):
        cm_settle_time(wave, [])
