import numpy as np

from .clock import BEFORE_EDGE, clock_edges, sample, wake_time
from .wave import WaveError

TOLERANCE = 5e-3
SETTLED_COUNT = 32
VCM = 0.9

# The SC CMFB leaves the ends of p1 and p2 a few mV apart, and OTA2 rested 13 mV
# above vcm at ff_hot with the two phases 8 mV apart. A settled level may sit
# 25 mV from vcm, half of the 50 mV saturation margin that the OTAs keep at
# 0.65 V and 1.15 V. The two phases may be 10 mV apart, so that both lie within
# the 5 mV tolerance of their mean and still make one common mode.
LEVEL_TOLERANCE = 25e-3
PHASE_GAP = 10e-3


def settled_level(values, settled_count=SETTLED_COUNT):
    if len(values) < settled_count:
        raise WaveError(f"{len(values)} samples, settling needs at least {settled_count}")
    return float(np.mean(values[-settled_count:]))


def settle_time(times, values, start, tolerance=TOLERANCE, settled_count=SETTLED_COUNT):
    """Time from start after which every sample stays within tolerance of the settled value."""
    settled = settled_level(values, settled_count)
    outside = np.flatnonzero(np.abs(values - settled) > tolerance)
    if len(outside) == 0:
        return times[0] - start
    if outside[-1] == len(values) - 1:
        raise WaveError("the last sample is outside the tolerance, so nothing settled")
    return times[outside[-1] + 1] - start


def cm_settling(wave, common_modes, vcm=VCM, settled_count=SETTLED_COUNT):
    """Settling time and settled levels (end of p2, end of p1) of each common mode, by label.

    Each common mode is a column or a pair of columns averaged. The ends of p1
    and the ends of p2 are each timed against their own settled level. Those
    levels must lie near vcm and near each other, and the record must start in
    power-down.
    """
    if not common_modes:
        raise WaveError("no common mode to time")
    start = wake_time(wave, from_power_down=True)
    results = {}
    for names in common_modes:
        label = "+".join(names)
        levels, worst = [], 0.0
        for rising, phase in ((True, "p2"), (False, "p1")):
            times = clock_edges(wave, rising, start) - BEFORE_EDGE
            values = np.mean([sample(wave, name, times) for name in names], axis=0)
            level = settled_level(values, settled_count)
            if abs(level - vcm) > LEVEL_TOLERANCE:
                raise WaveError(f"{label} settles at {level:.4f} V at the end of {phase}, "
                                f"more than {LEVEL_TOLERANCE * 1e3:.0f} mV from vcm")
            levels.append(level)
            worst = max(worst, settle_time(times, values, start, settled_count=settled_count))

        gap = abs(levels[0] - levels[1])
        if gap > PHASE_GAP:
            raise WaveError(f"{label} settles {gap * 1e3:.1f} mV apart at the ends of p1 and p2, "
                            f"more than {PHASE_GAP * 1e3:.0f} mV")
        results[label] = (worst, *levels)
    return results


def cm_settle_time(wave, common_modes, vcm=VCM, settled_count=SETTLED_COUNT):
    """Worst settling time over the common modes of cm_settling."""
    return max(time for time, *_ in cm_settling(wave, common_modes, vcm, settled_count).values())
