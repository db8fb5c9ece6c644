import numpy as np
import pytest

from mash import mash
from shelter.decode import decode, dc_error_pct, main, settled_error_pct, triangular_weights, wakeup_error_pct
from shelter.wave import WaveError
from synthetic import PERIOD, build, falling, rising, write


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


# COMMON-MODE DECODE OF THE SHORT WAKE-UP RECORD

WAKE = falling(1)


def short_record(path, cm1):
    """40 clocks from power-down: cm1 as given, cm2 at vcm with 6 mV less at the end of each p1."""
    def cm2(time):
        late_in_p1 = ((time - rising(0) - PERIOD / 4) % PERIOD) < PERIOD / 2
        return 0.9 - 0.006 * late_in_p1

    return write(path, build([1, -1] * 21, pd_fall=WAKE, extra={"cm1": cm1, "cm2": cm2}, step=PERIOD / 8))


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_cm_mode_prints_each_common_mode(tmp_path, capsys):
    path = short_record(tmp_path / "wave.txt", lambda time: np.where(time > falling(9), 0.92, 0.93))
    assert main(["--file", str(path), "cm", "--settled-count", "16"]) == 0
    results = printed(capsys.readouterr().out)
    # cm1 comes within 5 mV of 0.92 at the end of p1 in clock 10, cm2 at the first end after wake
    assert results == {"cm_settle_us": f"{(falling(10) - 1e-9 - WAKE) * 1e6:.3f}",
                       "cm1_settle_us": f"{(falling(10) - 1e-9 - WAKE) * 1e6:.3f}",
                       "cm1_p2_mv": "20.00", "cm1_p1_mv": "20.00",
                       "cm2_settle_us": f"{(falling(2) - 1e-9 - WAKE) * 1e6:.3f}",
                       "cm2_p2_mv": "0.00", "cm2_p1_mv": "-6.00"}


def test_cm_mode_names_a_column_pair(tmp_path, capsys):
    path = short_record(tmp_path / "wave.txt", lambda time: np.full_like(time, 0.9))
    assert main(["--file", str(path), "cm", "--cm", "cm1,cm2", "--settled-count", "16"]) == 0
    results = printed(capsys.readouterr().out)
    assert (results["cm1_cm2_p2_mv"], results["cm1_cm2_p1_mv"]) == ("0.00", "-3.00")


@pytest.mark.parametrize("arguments, message", [
    (["cm", "--cm", "cm3"], "no column 'cm3'"),
    (["cm", "--settled-count", "41"], "at least 41"),
])
def test_cm_mode_failure_prints_no_figure(tmp_path, capsys, arguments, message):
    path = short_record(tmp_path / "wave.txt", lambda time: np.full_like(time, 0.9))
    assert main(["--file", str(path)] + arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


def test_cm_mode_needs_a_wake_up(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", build([1, -1] * 21, extra={"cm1": np.ones_like, "cm2": np.ones_like}))
    assert main(["--file", str(path), "cm", "--settled-count", "16"]) == 1
    assert "pd never falls" in capsys.readouterr().err


@pytest.mark.parametrize("count", ["0", "-16", "1.5"])
def test_cm_mode_refuses_a_bad_count(tmp_path, capsys, count):
    path = short_record(tmp_path / "wave.txt", lambda time: np.full_like(time, 0.9))
    with pytest.raises(SystemExit) as stop:
        main(["--file", str(path), "cm", "--settled-count", count])
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""
