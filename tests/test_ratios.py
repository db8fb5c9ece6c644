import numpy as np
import pytest

from shelter.ratios import main, ratios, sequence_samples
from shelter.wave import WaveError
from synthetic import PERIOD, build, falling, rising, write

RELEASE_CLOCK = 5
CLOCKS = 17


def steps(b1=0.25, a2=0.5, d2=0.125, r2=0.25, offset1=0.0, level=0.6, decisions=None):
    """Both first-order loops at a DC input, returning x1, x2, v1 and v2 for each clock.
    Given decisions (v1, v2) replace the loops' own."""
    x1, x2, v1, v2 = [0.0], [0.0], [], []
    for k in range(CLOCKS):
        v1.append(decisions[0][k] if decisions else 1 if x1[-1] >= 0 else -1)
        v2.append(decisions[1][k] if decisions else 1 if x2[-1] >= 0 else -1)
        x2.append(x2[-1] + a2 * x1[-1] - d2 * v1[-1] - r2 * v2[-1])
        x1.append(x1[-1] + b1 * (level - v1[-1]) + offset1)
    return np.array(x1[:-1]), np.array(x2[:-1]), v1, v2


def held(levels, first, change):
    """Level k from time change(first + k) on, the first level before that."""
    def signal(time):
        index = np.searchsorted([change(first + k) for k in range(len(levels))], time, side="right")
        return np.asarray(levels)[np.maximum(index - 1, 0)]
    return signal


def record(x1, x2, v1, v2, vdd=1.8, rst=True, clocks=None, first=RELEASE_CLOCK):
    settle = lambda k: falling(k - 1) + PERIOD / 4    # x moves in the p2 before clock k
    decide = lambda k: rising(k) + 2e-9               # v moves as p1 of clock k starts
    extra = {
        "x1p": held(0.9 + x1 / 2, first, settle), "x1n": held(0.9 - x1 / 2, first, settle),
        "x2p": held(0.9 + x2 / 2, first, settle), "x2n": held(0.9 - x2 / 2, first, settle),
        "v1": held(vdd * (np.asarray(v1) > 0), first, decide),
        "v2": held(vdd * (np.asarray(v2) > 0), first, decide),
    }
    if rst:
        release = rising(RELEASE_CLOCK - 1) + PERIOD / 8
        extra["rst"] = lambda time: np.where(time < release, vdd, 0.0)
    clocks = clocks or RELEASE_CLOCK + CLOCKS + 1
    return build([1] * clocks, vdd=vdd, extra=extra, step=PERIOD / 16)


@pytest.fixture
def figures(as_wave):
    return lambda columns: ratios(*sequence_samples(as_wave(columns)))


def test_nominal_ratios(figures):
    result = figures(record(*steps()))
    assert result["cs1_ci1"] == pytest.approx(0.25, abs=1e-6)
    assert result["cs2_cr2"] == pytest.approx(2.0, abs=1e-6)
    assert result["cd2_cr2"] == pytest.approx(0.5, abs=1e-6)
    assert result["e1_product"] == pytest.approx(1.0, abs=1e-6)


def test_offset_leaves_ratios(figures):
    result = figures(record(*steps(offset1=0.01)))
    assert result["cs1_ci1"] == pytest.approx(0.25, abs=1e-6)


def test_first_transfer_after_release_left_out(figures):
    x1, x2, v1, v2 = steps()
    # The clamped state before release, then a first transfer 20 mV off in x2.
    x1 = np.concatenate([[0.0], x1])
    x2 = np.concatenate([[0.0], x2 - 0.02])
    result = figures(record(x1, x2, [-1] + v1, [-1] + v2, first=RELEASE_CLOCK - 1))
    assert result["e1_product"] == pytest.approx(1.0, abs=1e-6)


def test_ci1_of_fifteen_units(figures):
    result = figures(record(*steps(b1=4 / 15)))
    assert result["e1_product"] == pytest.approx(16 / 15, abs=1e-6)


def test_half_sampling_capacitor(figures):
    result = figures(record(*steps(a2=0.25)))
    assert result["cs2_cr2"] == pytest.approx(1.0, abs=1e-6)
    assert result["e1_product"] == pytest.approx(0.5, abs=1e-6)


def test_reversed_feedback_sign(figures):
    nominal = steps()
    result = figures(record(*steps(r2=-0.25, decisions=nominal[2:])))
    assert result["cs2_cr2"] == pytest.approx(-2.0, abs=1e-6)
    assert result["cd2_cr2"] == pytest.approx(-0.5, abs=1e-6)


def test_decisions_read_in_p1(as_wave):
    expected = steps()
    x1, x2, v1, v2 = sequence_samples(as_wave(record(*expected)))
    assert list(v1) == expected[2] and list(v2) == expected[3]
    assert x1 == pytest.approx(expected[0], abs=1e-6)
    assert x2 == pytest.approx(expected[1], abs=1e-6)


def test_missing_reset(as_wave):
    with pytest.raises(WaveError, match="rst"):
        sequence_samples(as_wave(record(*steps(), rst=False)))


def test_reset_never_falls(as_wave):
    columns = record(*steps())
    columns["rst"] = np.full_like(columns["time"], 1.8)
    with pytest.raises(WaveError, match="never released"):
        sequence_samples(as_wave(columns))


def test_short_record(as_wave):
    with pytest.raises(WaveError, match="ends before"):
        sequence_samples(as_wave(record(*steps(), clocks=RELEASE_CLOCK + 8)))


def test_undecided_level(as_wave):
    columns = record(*steps())
    columns["v2"] = np.full_like(columns["time"], 0.9)
    with pytest.raises(WaveError, match="between 10% and 90%"):
        sequence_samples(as_wave(columns))


def test_command_line(tmp_path, capsys, monkeypatch):
    path = write(tmp_path / "wave.txt", record(*steps()))
    assert main(["--file", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "e1_product = 1.00000" in printed and "cs2_cr2 = 2.00000" in printed

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert main(["--file", str(tmp_path / "missing.txt")]) == 1
