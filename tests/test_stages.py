import numpy as np
import pytest

from shelter.decode import main
from shelter.stages import (FIT_START, decision_figures, e1_cancellation, fit_stage2,
                            stage_figures, wrong_decisions)
from shelter.wave import WaveError, read_wave
from synthetic import PC_RISE, PERIOD, build, falling, rising, step_points, write

CLOCKS = 260
P1_KICK = 0.1  # x moves by this while p1 runs and is back by the end of p2
DECIDED = PC_RISE + 1e-9


def integrators(clocks=CLOCKS, stage1_gain=-0.25, x1_gain=0.5, v1_gain=-0.125, v2_gain=-0.25,
                u=0.25):
    """Stage outputs in volts per clock, as the plan's difference equations give them."""
    x1, x2 = 0.03, -0.02
    rows = []
    for _ in range(clocks):
        v1 = 1.0 if x1 >= 0 else -1.0
        v2 = 1.0 if x2 >= 0 else -1.0
        rows.append((x1, x2, v1, v2))
        x1, x2 = x1 + u / 4 + stage1_gain * v1, x2 + x1_gain * x1 + v1_gain * v1 + v2_gain * v2
    return np.array(rows).T


def output_corners(x, sign):
    """One side of an integrator output, final late in p2 and kicked in p1."""
    changes = []
    for k, value in enumerate(x):
        kick = P1_KICK * (-1) ** k
        changes.append((rising(k) + 12e-9, 0.9 + sign * (value + kick) / 2))
        if k + 1 < len(x):
            changes.append((falling(k) + 20e-9, 0.9 + sign * x[k + 1] / 2))
    return step_points(changes, 0.9 + sign * x[0] / 2)


# Each flip is a window (start, end) in which v takes the other level, relative
# to the edges of clock k: seen at one reading, or swapped while pc is high.
FLIPS = {
    "clk": lambda k: (falling(k) - 2e-9, falling(k) + 2e-9),
    "p1e": lambda k: (falling(k) + 4e-9, falling(k) + 8e-9),
    "p2": lambda k: (rising(k + 1) + 1e-9, rising(k + 1) + 4e-9),
    "held": lambda k: (falling(k) - 2e-9, rising(k + 1) + 4e-9),
    "swap": lambda k: (rising(k) + 8e-9, rising(k + 1) + 4e-9),
}


def decision_corners(v, flips):
    """A comparator output that takes v[k] early in pc, with flips planted at (k, kind)."""
    changes = []
    for k, level in enumerate(v):
        changes.append((rising(k) + DECIDED, level))
        for kind in (kind for clock, kind in flips if clock == k):
            start, end = FLIPS[kind](k)
            changes += [(start, -level), (end, level)]
    changes.sort()
    return step_points([(t, 1.8 * (level > 0)) for t, level in changes], 1.8 * (v[0] > 0))


def stage_wave(tmp_path, clocks=CLOCKS, flips1=(), flips2=(), drop=None, **coefficients):
    x1, x2, v1, v2 = integrators(clocks, **coefficients)
    corners = {
        "v(x1p)": output_corners(x1, 1), "v(x1n)": output_corners(x1, -1),
        "v(x2p)": output_corners(x2, 1), "v(x2n)": output_corners(x2, -1),
        "v(v1)": decision_corners(v1, flips1), "v(v2)": decision_corners(v2, flips2),
    }
    columns = build([1] * clocks, phases=True, corners=corners)
    if drop:
        del columns[drop]
    return write(tmp_path / "wave.txt", columns)


def figures_of(path):
    return {name: float(value) for name, value in stage_figures(read_wave(path)).items()}


def clock_with_margin(x, first=100):
    """A clock at or after first whose integrator output is well clear of zero."""
    return first + int(np.flatnonzero(np.abs(x[first:]) > 0.02)[0])


# COEFFICIENT FITS

def test_nominal_coefficients(tmp_path):
    figures = figures_of(stage_wave(tmp_path))
    assert figures["stage1_v1"] == pytest.approx(-0.25, abs=1e-4)
    assert figures["stage2_x1"] == pytest.approx(0.5, abs=1e-4)
    assert figures["stage2_v1"] == pytest.approx(-0.125, abs=1e-4)
    assert figures["stage2_v2"] == pytest.approx(-0.25, abs=1e-4)
    assert figures["stage2_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["stage2_feedback_ratio"] == pytest.approx(0.5, abs=1e-3)


def test_reversed_stage2_input(tmp_path):
    figures = figures_of(stage_wave(tmp_path, x1_gain=-0.5, v1_gain=0.125))
    assert figures["stage2_ratio"] == pytest.approx(-2.0, abs=1e-3)
    assert figures["stage2_feedback_ratio"] == pytest.approx(-0.5, abs=1e-3)


def test_doubled_sampling_capacitor(tmp_path):
    figures = figures_of(stage_wave(tmp_path, x1_gain=1.0, v1_gain=-0.25))
    assert figures["stage2_ratio"] == pytest.approx(4.0, abs=1e-3)


def test_small_gain_error_is_resolved(tmp_path):
    figures = figures_of(stage_wave(tmp_path, x1_gain=0.505))
    assert figures["stage2_ratio"] == pytest.approx(2.02, abs=2e-4)


def test_constant_input_is_degenerate():
    x1 = np.linspace(-0.1, 0.1, 50)
    with pytest.raises(WaveError):
        fit_stage2(x1, x1, np.ones(50), np.ones(50))


# E1 CANCELLATION

def test_e1_cancellation_of_the_nominal_gains():
    assert e1_cancellation(-0.25, 0.5, -0.25) == pytest.approx(1.0, abs=1e-12)
    assert e1_cancellation(-0.125, 0.5, -0.25) == pytest.approx(0.5, abs=1e-12)
    assert e1_cancellation(-0.25, 0.5, -0.125) == pytest.approx(2.0, abs=1e-12)
    assert e1_cancellation(-0.25, -0.5, -0.25) == pytest.approx(-1.0, abs=1e-12)


def test_e1_cancellation_nominal(tmp_path):
    assert figures_of(stage_wave(tmp_path))["e1_cancellation"] == pytest.approx(1.0, abs=1e-4)


def test_e1_cancellation_with_doubled_integrating_capacitor(tmp_path):
    figures = figures_of(stage_wave(tmp_path, stage1_gain=-0.125))
    assert figures["stage2_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["e1_cancellation"] == pytest.approx(0.5, abs=1e-4)


def test_e1_cancellation_with_fifteen_integrating_units(tmp_path):
    figures = figures_of(stage_wave(tmp_path, stage1_gain=-0.25 * 16 / 15))
    assert figures["stage2_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["e1_cancellation"] == pytest.approx(16 / 15, abs=1e-4)


def test_e1_cancellation_with_reversed_stage2_input(tmp_path):
    figures = figures_of(stage_wave(tmp_path, x1_gain=-0.5, v1_gain=0.125))
    assert figures["e1_cancellation"] == pytest.approx(-1.0, abs=1e-4)


# DECISIONS AGAINST X

def test_nominal_run_has_no_wrong_decision(tmp_path):
    figures = figures_of(stage_wave(tmp_path))
    assert figures["decisions_against_x"] == 0
    assert figures["decisions_changed_held"] == 0


def test_wrong_decisions_are_counted_outside_the_margin():
    x = np.array([0.1, -0.1, 0.004, -0.0049, 0.02, -0.3, 0.005, -0.006, 0.012, -0.0199])
    v = np.array([1.0, 1.0, -1.0, 1.0, -1.0, -1.0, -1.0, 1.0, -1.0, 1.0])
    assert wrong_decisions(x, v) == 6
    assert wrong_decisions(-x, -v) == 6
    assert wrong_decisions(x, -v) == 2


def test_decisions_are_judged_on_x_at_the_end_of_p2(tmp_path):
    # The p1 kick reverses every x within 0.1 V of zero, so a reading in p1 fails here.
    x1, x2, _, _ = integrators()
    assert np.count_nonzero(np.abs(x1[FIT_START:]) < P1_KICK) > 20
    assert figures_of(stage_wave(tmp_path))["decisions_against_x"] == 0


@pytest.mark.parametrize("stage", [1, 2])
def test_swap_while_pc_is_high_counts_against_x(tmp_path, stage):
    x1, x2, _, _ = integrators()
    clock = clock_with_margin(x1 if stage == 1 else x2)
    flips = {f"flips{stage}": [(clock, "swap")]}
    figures = figures_of(stage_wave(tmp_path, **flips))
    assert figures["decisions_against_x"] == 1
    assert figures["decisions_changed_held"] == 0


def test_swaps_in_both_stages_add_up(tmp_path):
    x1, x2, _, _ = integrators()
    flips1 = [(clock_with_margin(x1, first), "swap") for first in (90, 150)]
    flips2 = [(clock_with_margin(x2, first), "swap") for first in (100, 170, 230)]
    figures = figures_of(stage_wave(tmp_path, flips1=flips1, flips2=flips2))
    assert figures["decisions_against_x"] == 5


def test_swap_before_the_fit_start_is_not_counted(tmp_path):
    x1, _, _, _ = integrators()
    figures = figures_of(stage_wave(tmp_path, flips1=[(clock_with_margin(x1, 20), "swap")]))
    assert figures["decisions_against_x"] == 0


# DECISIONS CHANGED WHILE HELD

@pytest.mark.parametrize("stage", [1, 2])
@pytest.mark.parametrize("kind", ["clk", "p1e", "p2", "held"])
def test_flip_seen_at_one_reading_is_counted(tmp_path, stage, kind):
    flips = {f"flips{stage}": [(120, kind)]}
    figures = figures_of(stage_wave(tmp_path, **flips))
    assert figures["decisions_changed_held"] == 1
    assert figures["decisions_against_x"] == 0


def test_flips_in_both_stages_add_up(tmp_path):
    flips1 = [(80, "clk"), (140, "p2")]
    flips2 = [(100, "p1e"), (180, "held"), (240, "p2")]
    figures = figures_of(stage_wave(tmp_path, flips1=flips1, flips2=flips2))
    assert figures["decisions_changed_held"] == 5


def test_flips_of_one_decision_count_once(tmp_path):
    figures = figures_of(stage_wave(tmp_path, flips1=[(150, "clk"), (150, "p1e"), (150, "p2")]))
    assert figures["decisions_changed_held"] == 1


def test_last_decision_is_read_at_the_end_of_its_p2(tmp_path):
    figures = figures_of(stage_wave(tmp_path, flips2=[(CLOCKS - 2, "p2")]))
    assert figures["decisions_changed_held"] == 1


def test_decision_counts_alone_match_the_stage_figures(tmp_path):
    x1, _, _, _ = integrators()
    path = stage_wave(tmp_path, flips1=[(clock_with_margin(x1), "swap")],
                      flips2=[(100, "p1e"), (180, "held")])
    counts = {name: float(value) for name, value in decision_figures(read_wave(path)).items()}
    assert counts == {"decisions_against_x": 1, "decisions_changed_held": 2}
    figures = figures_of(path)
    assert {name: figures[name] for name in counts} == counts


# GARBLED AND SHORT RECORDS

@pytest.mark.parametrize("name", ["v(pc)", "v(p1e)", "v(p2)", "v(x2n)"])
def test_missing_column_fails(tmp_path, name):
    path = stage_wave(tmp_path, drop=name)
    with pytest.raises(WaveError, match=name[2:-1]):
        stage_figures(read_wave(path))
    assert main(["--file", str(path), "dc", "--expect", "0.25", "--stages"]) == 1


def test_wakeup_decisions_without_the_phases_fail(tmp_path):
    path = stage_wave(tmp_path, drop="v(pc)")
    with pytest.raises(WaveError, match="pc"):
        decision_figures(read_wave(path))


def test_missing_comparator_clock_pulse_fails(tmp_path):
    path = stage_wave(tmp_path)
    wave = read_wave(path)
    wave["pc"] = np.where(wave["time"] > rising(200), 0.0, wave["pc"])
    with pytest.raises(WaveError, match="pc"):
        stage_figures(wave)


def test_short_record_fails(tmp_path):
    # One clock short of what the fit needs: the last decision is read at the end of the next p2.
    with pytest.raises(WaveError, match="the fit needs"):
        stage_figures(read_wave(stage_wave(tmp_path, clocks=FIT_START + 16)))
    figures = figures_of(stage_wave(tmp_path, clocks=FIT_START + 17))
    assert figures["stage2_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_very_short_record_fails(tmp_path):
    columns = build([1] * 40, phases=True,
                    extra={name: (lambda time: np.full_like(time, 0.9))
                           for name in ("x1p", "x1n", "x2p", "x2n", "v1", "v2")})
    path = write(tmp_path / "wave.txt", columns)
    assert main(["--file", str(path), "dc", "--expect", "0.25", "--stages"]) == 1


def test_command_line_prints_the_figures(tmp_path, capsys):
    path = stage_wave(tmp_path, stage1_gain=-0.125, flips2=[(120, "p1e")])
    main(["--file", str(path), "dc", "--expect", "0.25", "--stages"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["stage2_ratio"]) == pytest.approx(2.0, abs=1e-3)
    assert float(printed["e1_cancellation"]) == pytest.approx(0.5, abs=1e-4)
    assert printed["decisions_against_x"] == "0"
    assert printed["decisions_changed_held"] == "1"
