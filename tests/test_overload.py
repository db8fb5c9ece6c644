import numpy as np
import pytest

from shelter.overload import figures, first_change, main, recovery, states
from shelter.wave import WaveError
from synthetic import build, falling, rising, step_points, write

CLOCKS = 120
OVER, BACK = 40, 72
KICK = 0.3


def test_recovery_counts_to_the_last_clock_outside():
    x = np.array([0.1, 0.9, 0.7, 0.2, 0.6, 0.3, -0.2, 0.1])
    assert recovery(x, 1) == 4
    assert recovery(x, 5) == 0
    assert recovery(-x, 1) == 4


def test_recovery_fails_beyond_the_swing_at_the_end():
    with pytest.raises(WaveError, match="last clock"):
        recovery(np.array([0.9, 0.2, 0.7]), 0)
    with pytest.raises(WaveError, match="before the input returns"):
        recovery(np.array([0.1, 0.2]), 2)


def test_first_change_and_a_stuck_decision():
    assert first_change(np.array([1, 1, 1, -1, 1]), 1) == 2
    assert first_change(np.array([-1, -1, 1]), 0) == 2
    with pytest.raises(WaveError, match="never changes"):
        first_change(np.array([1, 1, 1]), 0)


def sequences():
    """Per-clock states of a run that saturates from OVER and recovers after BACK.

    x1 is beyond 0.5 V until clock BACK + 3 and x2 until BACK + 7. v1 holds high
    from OVER to BACK + 1, and y repeats 1, 1, 1, -1 in range (0.5 FS).
    """
    clocks = np.arange(CLOCKS)
    x1 = np.where(clocks % 2, 0.3, -0.1)
    x2 = np.where(clocks % 2, -0.2, 0.25)
    x1[OVER:BACK + 4] = 1.1
    x2[OVER + 2:BACK + 8] = -0.8
    v1 = np.where(clocks % 2, 1, -1)
    v1[OVER:BACK + 2] = 1
    v2 = np.where(clocks % 3, 1, -1)
    v2[OVER + 2:BACK + 8] = -1
    codes = np.where(clocks % 4 == 3, -1, 1)
    codes[:8] = 1
    codes[OVER:BACK] = 1
    plate = np.where(v1 > 0, 1.4, 0.4)
    return x1, x2, v1, v2, codes, plate


def corners_of(values, sign=1.0, middle=0.0, kick=0.0):
    """A node that moves to values[k] late in the p2 before clock k.

    kick moves it away while p1 runs, as the sampling of the next stage does, so
    that only a reading at the end of p2 sees values.
    """
    changes = []
    for k, value in enumerate(values):
        if k:
            changes.append((falling(k - 1) + 20e-9, middle + sign * value))
        if kick:
            changes += [(rising(k) + 14e-9, middle + sign * (value + kick)),
                        (falling(k) + 10e-9, middle + sign * value)]
    return step_points(changes, middle + sign * values[0])


def decisions(values):
    """A comparator output that takes values[k] when pc falls in clock k."""
    changes = [(rising(k) + 12e-9, 1.8 * (value > 0)) for k, value in enumerate(values)]
    return step_points(changes, 1.8 * (values[0] > 0))


def charge_pulses(charges):
    points = [(0.0, 0.0)]
    for k, charge in enumerate(charges):
        start = rising(k) + 14e-9
        points += [(start, 0.0), (start + 5e-9, 2 * charge / 10e-9), (start + 10e-9, 0.0)]
    return points


def run_columns(pd_fall=50e-9):
    x1, x2, v1, v2, codes, plate = sequences()
    charge = 0.6e-12 * (1.15 - plate) + 0.02e-12
    signals = {
        "x1p": corners_of(x1, 0.5, 0.9, KICK), "x1n": corners_of(x1, -0.5, 0.9, KICK),
        "x2p": corners_of(x2, 0.5, 0.9, KICK), "x2n": corners_of(x2, -0.5, 0.9, KICK),
        "v1": decisions(v1), "v2": decisions(v2),
        "vinp": [(0.0, 1.15)], "vinn": [(0.0, 0.65)],
        "bp": corners_of(plate), "bn": corners_of(1.8 - plate),
        "inp": charge_pulses(charge), "inn": charge_pulses(-charge),
    }
    return build(list(codes), pd_fall=pd_fall, phases=True, corners=signals)


def test_states_read_each_clock(as_wave):
    x1, x2, v1, v2, _, _ = sequences()
    found = states(as_wave(run_columns()))
    for got, expected in zip(found, (x1, x2, v1, v2)):
        assert got == pytest.approx(expected)


def test_figures_of_a_saturated_run(as_wave):
    results = figures(as_wave(run_columns()), OVER, BACK)
    assert results["v1_high_pct"] == "100.0"
    assert float(results["v2_high_pct"]) == pytest.approx(100 * 2 / 32, abs=0.05)
    assert float(results["x1_overload_v"]) == pytest.approx(1.1)
    assert float(results["x2_overload_v"]) == pytest.approx(-0.8)
    assert results["v1_change_clocks"] == "2"
    assert results["x1_recovery_clocks"] == "4"
    assert results["x2_recovery_clocks"] == "8"
    assert results["recovery_clocks"] == "8"
    assert float(results["decoded_overload_fs"]) == pytest.approx(1.0)
    assert float(results["decoded_before_fs"]) == pytest.approx(0.5, abs=0.02)
    assert float(results["decoded_after_fs"]) == pytest.approx(0.5, abs=0.02)
    assert float(results["range_inp_sampled_pf"]) == pytest.approx(0.6, rel=1e-4)
    assert float(results["range_inn_sampled_pf"]) == pytest.approx(0.6, rel=1e-4)
    assert float(results["overload_inp_ua"]) == pytest.approx(
        (0.6 * (1.15 - 1.4) + 0.02) * 1e-12 / 390.625e-9 * 1e6, rel=1e-4)


def test_a_record_too_short_for_the_decode_after_fails(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", run_columns())
    assert main(["--file", str(path), "--start", "40", "--end", "116"]) == 1
    assert "decoding needs" in capsys.readouterr().err


def test_an_overload_inside_reset_fails(as_wave):
    with pytest.raises(WaveError, match="must start"):
        figures(as_wave(run_columns()), 10, 20)


def test_missing_wave_fails(tmp_path, capsys):
    assert main(["--file", str(tmp_path / "wave.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
