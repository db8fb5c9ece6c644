import numpy as np

from .clock import BEFORE_EDGE, clock_edges, crossings, sample
from .wave import WaveError, column

FIT_START = 64
DECISION_MARGIN = 5e-3  # below this an integrator output may decide either way
LATCH_DELAY = 1e-9  # after pc falls, the SR latches hold the decision


def phase_edges(wave, name, rising, starts, stops):
    """The first edge of a phase inside each window [starts[k], stops[k])."""
    time = column(wave, "time")
    edges = crossings(time, column(wave, name), column(wave, "vdd") / 2, rising)
    found = np.searchsorted(edges, starts)
    if np.any(found >= len(edges)):
        raise WaveError(f"{name} stops switching before the end of the record")
    picked = edges[found]
    missing = np.flatnonzero(picked >= stops)
    if len(missing):
        raise WaveError(f"no {'rising' if rising else 'falling'} edge of {name} in clock "
                        f"{missing[0]} of the fit")
    return picked


def levels(wave, name, times):
    """A logic signal at the given times, read as +1 or -1 against half of vdd."""
    return np.where(sample(wave, name, times) > sample(wave, "vdd", times) / 2, 1.0, -1.0)


def stage_samples(wave, first=FIT_START):
    """Integrator outputs and quantizer decisions, one entry a clock from clock first.

    x1 and x2 are read at the end of p2, just before the rising edge at which the
    comparators fire. v1 and v2 are the decisions read just after pc falls, and
    held holds them again where they are used while the comparators hold: at the
    fall of clk (combiner), the fall of p1e (Cd2) and the end of the next p2
    (stage-1 DAC).
    """
    rising = clock_edges(wave, rising=True)
    falling = clock_edges(wave, rising=False)
    falling = falling[falling > rising[0]]
    count = min(len(rising) - 1, len(falling))
    if count < first + 16:
        raise WaveError(f"{count} clocks in the record, the fit needs {first + 16}")
    starts, middles, nexts = rising[first:count], falling[first:count], rising[first + 1:count + 1]

    ends = starts - BEFORE_EDGE
    x1 = sample(wave, "x1p", ends) - sample(wave, "x1n", ends)
    x2 = sample(wave, "x2p", ends) - sample(wave, "x2n", ends)

    decided = phase_edges(wave, "pc", False, starts, middles) + LATCH_DELAY
    used = [middles,
            phase_edges(wave, "p1e", False, starts, nexts),
            phase_edges(wave, "p2", False, nexts, nexts + (nexts - middles))]
    v1, v2 = levels(wave, "v1", decided), levels(wave, "v2", decided)
    held1 = np.array([levels(wave, "v1", times) for times in used])
    held2 = np.array([levels(wave, "v2", times) for times in used])
    return x1, x2, v1, v2, held1, held2


def fit_stage2(x1, x2, v1, v2):
    """Least-squares x2[n+1] - x2[n] = a2 x1 + d v1 + r v2 + leak x2 + offset.

    Returns the x1 gain, the v1 gain and the v2 gain in volts per volt
    (v1 and v2 count as one reference volt), nominally 1/2, -1/8 and -1/4.
    """
    step = np.diff(x2)
    basis = np.column_stack([x1[:-1], v1[:-1], v2[:-1], x2[:-1], np.ones(len(step))])
    solution, _, rank, _ = np.linalg.lstsq(basis, step, rcond=None)
    if rank < basis.shape[1]:
        raise WaveError("the stage-2 fit is degenerate (an input never changed)")
    return solution[0], solution[1], solution[2]


def fit_stage1(x1, v1):
    """Least-squares x1[n+1] - x1[n] = b v1 + offset, with b nominally -1/4."""
    step = np.diff(x1)
    basis = np.column_stack([v1[:-1], np.ones(len(step))])
    solution, _, rank, _ = np.linalg.lstsq(basis, step, rcond=None)
    if rank < basis.shape[1]:
        raise WaveError("the stage-1 fit is degenerate (v1 never changed)")
    return solution[0]


def e1_cancellation(stage1_v1, x1_gain, v2_gain):
    """2 (Cs2/Cr2) (Cs1/Ci1) from the fitted gains, 1 when the stage-1 error cancels.

    The reference volt in the stage-1 and stage-2 feedback gains divides out.
    """
    return 2 * x1_gain * stage1_v1 / v2_gain


def wrong_decisions(x, v, margin=DECISION_MARGIN):
    """Decisions whose sign disagrees with an integrator output at least margin from zero."""
    return int(np.count_nonzero((np.abs(x) >= margin) & (np.sign(x) != v)))


def changed_decisions(v, held):
    """Decisions that differ from the decision at any later reading while held."""
    return int(np.count_nonzero(np.any(held != v, axis=0)))


def decision_counts(x1, x2, v1, v2, held1, held2):
    """Decisions of both stages against x, and decisions changed while held."""
    return {
        "decisions_against_x": f"{wrong_decisions(x1, v1) + wrong_decisions(x2, v2)}",
        "decisions_changed_held": f"{changed_decisions(v1, held1) + changed_decisions(v2, held2)}",
    }


def decision_figures(wave):
    """The two decision counts alone, for a run whose input gives no fit."""
    return decision_counts(*stage_samples(wave))


def stage_figures(wave):
    samples = stage_samples(wave)
    x1, x2, v1, v2, _, _ = samples
    stage1_v1 = fit_stage1(x1, v1)
    x1_gain, v1_gain, v2_gain = fit_stage2(x1, x2, v1, v2)
    return {
        "stage1_v1": f"{stage1_v1:.5f}",
        "stage2_x1": f"{x1_gain:.5f}",
        "stage2_v1": f"{v1_gain:.5f}",
        "stage2_v2": f"{v2_gain:.5f}",
        "stage2_ratio": f"{x1_gain / -v2_gain:.5f}",
        "stage2_feedback_ratio": f"{v1_gain / v2_gain:.5f}",
        "e1_cancellation": f"{e1_cancellation(stage1_v1, x1_gain, v2_gain):.5f}",
        **decision_counts(*samples),
    }
