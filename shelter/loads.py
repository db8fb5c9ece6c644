import argparse
import sys

import numpy as np

from .clock import BEFORE_EDGE, RESET_CLOCKS, clock_edges, sample, wake_time
from .stages import decision_counts, stage_samples
from .wave import WaveError, column, read_wave, wave_path

BLOCKS = ("bias", "clock", "integ1", "quantizer1", "integ2", "quantizer2")
REFERENCES = ("refp", "refn", "cm")
INPUTS = {"inp": ("vinp", "bp"), "inn": ("vinn", "bn")}  # current, pin and Cs1 bottom plate

WINDOW_START = 32    # clocks after the fall of pd, past the common-mode settling
WINDOW_LENGTH = 32
SETTLED = 100e-9     # after a clk edge, for the current without switching
MARGIN = 5e-9        # before the next edge
DECISION_START = 12  # the first clocks after reset


# WINDOWS AND AVERAGES

def clock_window(wave, first, count):
    """The rising edges that open clocks first to first + count - 1 and close the last."""
    if first < 0 or count < 1:
        raise WaveError(f"a window of {count} clocks from clock {first}")
    edges = clock_edges(wave, rising=True)
    if len(edges) < first + count + 1:
        raise WaveError(f"{len(edges)} rising edges of clk after wake-up, clocks {first} to "
                        f"{first + count - 1} need {first + count + 1}")
    return edges[first:first + count + 1]


def charges(wave, name, edges):
    """Charge of a current between successive times, from its trapezoidal integral."""
    time, current = column(wave, "time"), column(wave, name)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveError(f"the record does not cover {name} from {edges[0]:.4g} s to {edges[-1]:.4g} s")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, time, integral))


def average(wave, name, edges):
    return float(charges(wave, name, edges).sum() / (edges[-1] - edges[0]))


def settled_windows(wave, edges):
    """Start and end times of the settled part of each phase inside the window.

    Each phase is taken from SETTLED after its clk edge to MARGIN before the next,
    where the OTAs have settled and no switch moves.
    """
    falling = clock_edges(wave, rising=False)
    falling = falling[(falling > edges[0]) & (falling < edges[-1])]
    if len(falling) != len(edges) - 1:
        raise WaveError(f"{len(falling)} falls of clk in a window of {len(edges) - 1} clocks")
    changes = np.sort(np.concatenate([edges, falling]))
    return changes[:-1] + SETTLED, changes[1:] - MARGIN


def quiet_level(wave, name, edges):
    """Mean current over the settled part of every phase, the draw without switching.

    A supply source that drives a capacitive node directly rings from one time point
    to the next under the trapezoidal rule, so the level is taken from the charge,
    in which the ringing cancels, and never from single points.
    """
    starts, stops = settled_windows(wave, edges)
    span = np.sum(stops - starts)
    total = sum(charges(wave, name, np.array([start, stop]))[0]
                for start, stop in zip(starts, stops))
    return float(total / span)


def peak(wave, name, start, stop):
    """The sample of largest magnitude in the window, with its sign."""
    time, current = column(wave, "time"), column(wave, name)
    inside = current[(time >= start) & (time <= stop)]
    if not len(inside):
        raise WaveError(f"no point of {name} in the window")
    return float(inside[np.argmax(np.abs(inside))])


# INPUT LOAD

def sampled_charge(wave, current, pin, plate, edges):
    """Charge drawn in each clock against the step that the sampling capacitor sees.

    The step is the pin against the bottom plate just before the clock rises, where
    the previous p2 left the plate at a reference. Returns the fitted capacitance, the
    charge drawn whatever the step (boost and parasitic charge) and the charges.
    """
    drawn = charges(wave, current, edges)
    starts = edges[:-1]
    step = sample(wave, pin, starts) - sample(wave, plate, starts - BEFORE_EDGE)
    basis = np.column_stack([step, np.ones(len(step))])
    solution, _, rank, _ = np.linalg.lstsq(basis, drawn, rcond=None)
    if rank < 2:
        raise WaveError(f"the step on {plate} never changes, so the charge of {current} has no fit")
    return solution[0], solution[1], drawn


def input_figures(wave, edges):
    results = {}
    for current, (pin, plate) in INPUTS.items():
        capacitance, fixed, drawn = sampled_charge(wave, current, pin, plate, edges)
        results[f"{current}_ua"] = f"{average(wave, current, edges) * 1e6:.4f}"
        results[f"{current}_peak_ma"] = f"{peak(wave, current, edges[0], edges[-1]) * 1e3:.4f}"
        results[f"{current}_charge_pc"] = f"{drawn[np.argmax(np.abs(drawn))] * 1e12:.4f}"
        results[f"{current}_sampled_pf"] = f"{capacitance * 1e12:.4f}"
        results[f"{current}_fixed_pc"] = f"{fixed * 1e12:.4f}"
    return results


# SUPPLY AND REFERENCES

def supply_figures(wave, edges):
    results = {}
    total = 0.0
    for block in BLOCKS:
        mean = average(wave, block, edges)
        total += mean
        results[f"{block}_ua"] = f"{mean * 1e6:.3f}"
        results[f"{block}_quiet_ua"] = f"{quiet_level(wave, block, edges) * 1e6:.3f}"
    vdd = float(np.mean(sample(wave, "vdd", edges)))
    results["total_ua"] = f"{total * 1e6:.3f}"
    results["power_mw"] = f"{total * vdd * 1e3:.4f}"
    return results


def reference_figures(wave, edges, wake_edges):
    results = {}
    for source in REFERENCES:
        results[f"{source}_ua"] = f"{average(wave, source, edges) * 1e6:.4f}"
        results[f"{source}_peak_ma"] = f"{peak(wave, source, edges[0], edges[-1]) * 1e3:.4f}"
        results[f"{source}_wake_ua"] = f"{average(wave, source, wake_edges) * 1e6:.4f}"
        results[f"{source}_wake_peak_ma"] = \
            f"{peak(wave, source, wake_edges[0], wake_edges[-1]) * 1e3:.4f}"
    return results


def figures(wave, first=WINDOW_START, count=WINDOW_LENGTH, decisions_from=DECISION_START):
    edges = clock_window(wave, first, count)
    # The reset clocks, from the fall of pd to the rise after rst falls
    wake_edges = np.concatenate([[wake_time(wave, from_power_down=True)],
                                 clock_window(wave, 0, RESET_CLOCKS)])
    results = supply_figures(wave, edges)
    results.update(reference_figures(wave, edges, wake_edges))
    results.update(input_figures(wave, edges))
    results.update(decision_counts(*stage_samples(wave, first=decisions_from)))
    return results


# COMMAND LINE

def clock_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 0:
        raise argparse.ArgumentTypeError(f"{count} is below zero")
    return count


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m shelter.loads")
    parser.add_argument("--file", help="wave file (default $SIGNOFF_DIR/wave.txt)")
    parser.add_argument("--first", type=clock_count, default=WINDOW_START,
                        help="first clock of the averaging window after the fall of pd")
    parser.add_argument("--count", type=clock_count, default=WINDOW_LENGTH,
                        help="clocks in the averaging window")
    options = parser.parse_args(arguments)
    try:
        results = figures(read_wave(wave_path(options.file)), options.first, options.count)
    except WaveError as error:
        print(f"shelter.loads: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
