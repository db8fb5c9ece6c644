import numpy as np
import pytest

from shelter.loads import (average, charges, clock_window, main, peak, quiet_level,
                           reference_figures, sampled_charge, supply_figures)
from shelter.wave import WaveError
from synthetic import EDGE, PERIOD, build, falling, rising, write

CLOCKS = 40
PD_FALL = 50e-9
PULSE = 10e-9  # width of each triangular charge pulse


def pulses(charges, level=0.0, offset=5e-9):
    """A current at level with a triangle of each given charge early in clock k."""
    points = [(0.0, level)]
    for k, charge in enumerate(charges):
        start = rising(k) + offset
        points += [(start, level), (start + PULSE / 2, level + 2 * charge / PULSE),
                   (start + PULSE, level)]
    return points


def plate(levels, pin):
    """A bottom plate at the pin in p1 and at levels[k] late in the p2 before clock k."""
    points = [(0.0, levels[0])]
    for k, value in enumerate(levels):
        points += [(rising(k) + 12e-9, value), (rising(k) + 13e-9, pin)]
        if k + 1 < len(levels):
            points += [(falling(k) + 20e-9, pin), (falling(k) + 21e-9, levels[k + 1])]
    return points


def wave_of(as_wave, signals, clocks=CLOCKS):
    return as_wave(build([1] * clocks, pd_fall=PD_FALL, corners=signals))


def test_average_counts_the_charge_and_quiet_level_ignores_it(as_wave):
    wave = wave_of(as_wave, {"bias": pulses([1e-12] * CLOCKS, level=100e-6)})
    edges = clock_window(wave, 8, 16)
    assert average(wave, "bias", edges) == pytest.approx(100e-6 + 1e-12 / PERIOD, rel=1e-6)
    assert quiet_level(wave, "bias", edges) == pytest.approx(100e-6, rel=1e-9)
    assert charges(wave, "bias", edges) == pytest.approx(np.full(16, 1e-12 + 100e-6 * PERIOD))


def test_quiet_level_ignores_ringing_from_point_to_point(as_wave):
    def ringing(grid):
        return 40e-6 + 30e-6 * (-1.0) ** np.arange(len(grid))

    wave = as_wave(build([1] * CLOCKS, pd_fall=PD_FALL, step=2.5e-9, extra={"integ1": ringing}))
    assert quiet_level(wave, "integ1", clock_window(wave, 8, 16)) == pytest.approx(40e-6, rel=0.01)


def test_window_counts_clocks_from_the_fall_of_pd(as_wave):
    charge = [1e-12 * (k + 1) for k in range(CLOCKS)]
    wave = wave_of(as_wave, {"bias": pulses(charge)})
    edges = clock_window(wave, 3, 2)
    # clk crosses half of vdd midway through its 1 ns edge
    assert edges == pytest.approx([rising(k) + EDGE / 2 for k in (3, 4, 5)])
    assert charges(wave, "bias", edges) == pytest.approx([4e-12, 5e-12])


def test_window_beyond_the_record_fails(as_wave):
    wave = wave_of(as_wave, {"bias": pulses([0.0] * CLOCKS)})
    with pytest.raises(WaveError, match="rising edges"):
        clock_window(wave, CLOCKS - 4, 8)
    with pytest.raises(WaveError):
        clock_window(wave, 0, 0)


@pytest.mark.parametrize("first, second, expected", [(0.3e-3, -0.5e-3, -0.5e-3),
                                                     (-0.3e-3, 0.5e-3, 0.5e-3)])
def test_peak_keeps_the_sign_of_the_larger(as_wave, first, second, expected):
    charge = [first * PULSE / 2, second * PULSE / 2] * (CLOCKS // 2)
    wave = wave_of(as_wave, {"refp": pulses(charge)})
    assert peak(wave, "refp", 0.0, rising(CLOCKS - 1)) == pytest.approx(expected)


def test_sampled_capacitance_and_fixed_charge(as_wave):
    capacitance, fixed, pin = 0.6e-12, 0.05e-12, 1.025
    levels = [1.4 if k % 3 else 0.4 for k in range(CLOCKS)]
    charge = [capacitance * (pin - level) + fixed for level in levels]
    wave = wave_of(as_wave, {"inp": pulses(charge, offset=12e-9), "vinp": [(0.0, pin)],
                             "bp": plate(levels, pin)})
    edges = clock_window(wave, 8, 24)
    found, found_fixed, drawn = sampled_charge(wave, "inp", "vinp", "bp", edges)
    assert found == pytest.approx(capacitance, rel=1e-6)
    assert found_fixed == pytest.approx(fixed, rel=1e-5)
    assert drawn == pytest.approx(charge[8:32], rel=1e-6)


def test_a_plate_that_never_moves_has_no_fit(as_wave):
    wave = wave_of(as_wave, {"inp": pulses([1e-13] * CLOCKS), "vinp": [(0.0, 1.0)],
                             "bp": [(0.0, 1.4)]})
    with pytest.raises(WaveError, match="never changes"):
        sampled_charge(wave, "inp", "vinp", "bp", clock_window(wave, 8, 8))


def test_supply_sums_the_blocks(as_wave):
    blocks = {"bias": 40e-6, "clock": 5e-6, "integ1": 140e-6, "quantizer1": 2e-6,
              "integ2": 41e-6, "quantizer2": 3e-6}
    signals = {name: [(0.0, level)] for name, level in blocks.items()}
    wave = wave_of(as_wave, signals)
    results = supply_figures(wave, clock_window(wave, 4, 16))
    assert float(results["integ1_ua"]) == pytest.approx(140.0)
    assert float(results["quantizer2_quiet_ua"]) == pytest.approx(3.0)
    assert float(results["total_ua"]) == pytest.approx(231.0)
    assert float(results["power_mw"]) == pytest.approx(0.231 * 1.8)


def test_reference_figures_in_the_window_and_at_wake(as_wave):
    # vcm carries current only in the first clocks, as the reset clamps draw it
    signals = {"refp": [(0.0, 2e-6)], "refn": [(0.0, -2e-6)],
               "cm": [(0.0, 0.0), (rising(1), 0.0), (rising(1) + 5e-9, 50e-6),
                      (rising(2), 50e-6), (rising(2) + 5e-9, 0.0)]}
    wave = wave_of(as_wave, signals)
    wake = np.array([PD_FALL] + [rising(k) for k in range(9)])
    results = reference_figures(wave, np.array([rising(16), rising(32)]), wake)
    assert float(results["refp_ua"]) == pytest.approx(2.0)
    assert float(results["refn_ua"]) == pytest.approx(-2.0)
    assert float(results["cm_ua"]) == pytest.approx(0.0, abs=1e-9)
    assert float(results["cm_wake_peak_ma"]) == pytest.approx(0.05)
    assert float(results["cm_wake_ua"]) == pytest.approx(50 * PERIOD / (rising(8) - PD_FALL),
                                                         rel=1e-3)


def test_missing_or_garbled_wave_fails(tmp_path, capsys):
    assert main(["--file", str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err
    garbled = tmp_path / "wave.txt"
    garbled.write_text(" time v(clk)\n 0 0\n 1e-9 x\n")
    assert main(["--file", str(garbled)]) == 1


def test_a_record_without_a_current_fails(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", build([1] * CLOCKS, pd_fall=PD_FALL, phases=True))
    assert main(["--file", str(path), "--first", "8", "--count", "16"]) == 1
    assert "no column" in capsys.readouterr().err
