import numpy as np

from .wave import WaveError, column

BEFORE_EDGE = 1e-9  # ahead of the 1 ns clock edge, so the phase has not yet changed
RESET_CLOCKS = 8    # rst is held for the first 8 clocks after pd falls
CODES = (-5, -3, -1, 1, 3, 5)
LOW_LEVEL = 0.1     # of vdd, with an unknown bit between the two
HIGH_LEVEL = 0.9


def crossings(time, signal, threshold, rising):
    """Times at which signal crosses threshold, found by linear interpolation."""
    level = signal - threshold
    if rising:
        found = np.flatnonzero((level[:-1] <= 0) & (level[1:] > 0))
    else:
        found = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    before, after = level[found], level[found + 1]
    return time[found] + (time[found + 1] - time[found]) * before / (before - after)


def wake_time(wave, from_power_down=False):
    """Time at which pd last fell.

    A record in which pd was never high counts from 0, unless from_power_down
    asks for a pd fall, in which case it raises.
    """
    time = column(wave, "time")
    half = column(wave, "vdd") / 2
    pd = column(wave, "pd")
    if pd[-1] > half[-1]:
        raise WaveError("pd is still high at the end of the record")
    falls = crossings(time, pd, half, rising=False)
    if len(falls):
        return falls[-1]
    if from_power_down:
        raise WaveError("pd never falls in the record, so there is no wake-up to count from")
    return 0.0


def clock_edges(wave, rising=True, start=None):
    """Clock edges after start (default: wake-up), so that index 0 is clock 0."""
    start = wake_time(wave) if start is None else start
    time = column(wave, "time")
    edges = crossings(time, column(wave, "clk"), column(wave, "vdd") / 2, rising)
    return edges[edges > start]


def sample(wave, name, times):
    return np.interp(times, column(wave, "time"), column(wave, name))


def read_codes(wave):
    """y at every rising clock edge from wake-up, as a two's-complement integer.

    A bit between 10% and 90% of vdd at its edge raises, because dac_bridge
    drives an unknown logic level at vdd/2. So does any code outside +-1, +-3
    and +-5 once reset is released.
    """
    edges = clock_edges(wave, rising=True)
    vdd = sample(wave, "vdd", edges)
    levels = np.array([sample(wave, f"y{bit}", edges) / vdd for bit in range(4)])

    unknown = (levels > LOW_LEVEL) & (levels < HIGH_LEVEL)
    if unknown.any():
        bit, clock = np.argwhere(unknown)[0]
        raise WaveError(f"y{bit} at clock {clock} is at {levels[bit, clock]:.2f} of vdd, "
                        f"neither low nor high")

    codes = np.array([1, 2, 4, -8]) @ (levels >= HIGH_LEVEL).astype(int)
    impossible = np.flatnonzero(~np.isin(codes[RESET_CLOCKS:], CODES))
    if len(impossible):
        clock = RESET_CLOCKS + impossible[0]
        raise WaveError(f"y is {codes[clock]} at clock {clock}, "
                        f"and the combiner gives only +-1, +-3 or +-5")
    return codes


def phase_ends(wave):
    """Times just before every clock edge after wake-up."""
    edges = np.sort(np.concatenate([clock_edges(wave, True), clock_edges(wave, False)]))
    return edges - BEFORE_EDGE
