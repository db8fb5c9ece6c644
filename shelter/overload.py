import argparse
import sys

import numpy as np

from .clock import BEFORE_EDGE, RESET_CLOCKS, clock_edges, read_codes, sample
from .decode import decode
from .loads import average, clock_count, clock_window, input_figures
from .stages import decision_counts, stage_samples
from .wave import WaveError, read_wave, wave_path

OVERLOAD_START = 40  # first clock that samples the overload
OVERLOAD_END = 72    # first clock back in range
SWING = 0.5          # differential volts, the scaled swing of both integrators
DECODE_CLOCKS = 32
SETTLE_CLOCKS = 16   # after reset, before the in-range input figures


def states(wave):
    """x1, x2 (differential) and v1, v2 (+1 or -1) for every clock after wake-up.

    x is read just before the rising edge at which the comparators fire, and v
    at the end of that clock's p1, long after the latches have settled.
    """
    rising = clock_edges(wave, rising=True)
    falling = clock_edges(wave, rising=False)
    falling = falling[falling > rising[0]]
    count = min(len(rising), len(falling))
    ends, decided = rising[:count] - BEFORE_EDGE, falling[:count] - BEFORE_EDGE
    x1 = sample(wave, "x1p", ends) - sample(wave, "x1n", ends)
    x2 = sample(wave, "x2p", ends) - sample(wave, "x2n", ends)
    half = sample(wave, "vdd", decided) / 2
    v1 = np.where(sample(wave, "v1", decided) > half, 1, -1)
    v2 = np.where(sample(wave, "v2", decided) > half, 1, -1)
    return x1, x2, v1, v2


def recovery(x, start, swing=SWING):
    """Clocks from start until x stays within the swing to the end of the record."""
    if start >= len(x):
        raise WaveError(f"the record ends at clock {len(x) - 1}, before the input returns "
                        f"at clock {start}")
    outside = np.flatnonzero(np.abs(x[start:]) > swing)
    if not len(outside):
        return 0
    if outside[-1] == len(x) - start - 1:
        raise WaveError(f"still beyond {swing} V at the last clock, {len(x) - 1}")
    return int(outside[-1] + 1)


def first_change(v, start):
    """Clocks from start until v first differs from its value at start."""
    changed = np.flatnonzero(v[start:] != v[start])
    if not len(changed):
        raise WaveError(f"the decision never changes after clock {start}")
    return int(changed[0])


def figures(wave, over_start=OVERLOAD_START, over_end=OVERLOAD_END, swing=SWING,
            decode_clocks=DECODE_CLOCKS):
    if not RESET_CLOCKS + SETTLE_CLOCKS < over_start < over_end:
        raise WaveError(f"the overload from clock {over_start} to {over_end - 1} must start "
                        f"after clock {RESET_CLOCKS + SETTLE_CLOCKS} and last a clock")
    x1, x2, v1, v2 = states(wave)
    if len(x1) <= over_end:
        raise WaveError(f"{len(x1)} clocks in the record, the input returns at clock {over_end}")
    codes = read_codes(wave)
    overload = slice(over_start, over_end)

    recovered = {"x1": recovery(x1, over_end, swing), "x2": recovery(x2, over_end, swing)}
    results = {
        "v1_high_pct": f"{100 * np.mean(v1[overload] > 0):.1f}",
        "v2_high_pct": f"{100 * np.mean(v2[overload] > 0):.1f}",
        "x1_overload_v": f"{x1[overload][np.argmax(np.abs(x1[overload]))]:.4f}",
        "x2_overload_v": f"{x2[overload][np.argmax(np.abs(x2[overload]))]:.4f}",
        "v1_change_clocks": f"{first_change(v1, over_end)}",
        "x1_recovery_clocks": f"{recovered['x1']}",
        "x2_recovery_clocks": f"{recovered['x2']}",
        "recovery_clocks": f"{max(recovered.values())}",
    }

    # DECODES BEFORE, DURING AND AFTER
    before = over_start - decode_clocks
    after = over_end + max(recovered.values())
    if before < RESET_CLOCKS:
        raise WaveError(f"a decode of {decode_clocks} clocks before the overload reaches into reset")
    results["decoded_before_fs"] = f"{decode(codes, before, decode_clocks):.5f}"
    results["decoded_overload_fs"] = f"{decode(codes, over_end - decode_clocks, decode_clocks):.5f}"
    results["decoded_after_fs"] = f"{decode(codes, after, decode_clocks):.5f}"

    # INPUT CURRENTS IN RANGE AND IN OVERLOAD
    in_range = clock_window(wave, RESET_CLOCKS + SETTLE_CLOCKS,
                            over_start - RESET_CLOCKS - SETTLE_CLOCKS)
    results.update({f"range_{name}": value for name, value in input_figures(wave, in_range).items()})
    held = clock_window(wave, over_start, over_end - over_start)
    for current in ("inp", "inn"):
        results[f"overload_{current}_ua"] = f"{average(wave, current, held) * 1e6:.4f}"

    results.update(decision_counts(*stage_samples(wave, first=RESET_CLOCKS + SETTLE_CLOCKS)))
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m shelter.overload")
    parser.add_argument("--file", help="wave file (default $SIGNOFF_DIR/wave.txt)")
    parser.add_argument("--start", type=clock_count, default=OVERLOAD_START,
                        help="first clock that samples the overload, counted from the fall of pd")
    parser.add_argument("--end", type=clock_count, default=OVERLOAD_END,
                        help="first clock back in range")
    options = parser.parse_args(arguments)
    try:
        results = figures(read_wave(wave_path(options.file)), options.start, options.end)
    except WaveError as error:
        print(f"shelter.overload: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
