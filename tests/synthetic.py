import numpy as np

PERIOD = 390.625e-9
EDGE = 1e-9
START = 100e-9

# CLOCK GENERATOR PHASES
# Delays after the clk edge, in the order clkgen makes them.
P2_FALL = 3e-9
PC_RISE = 4e-9
PC_FALL = 10e-9  # p1e rises with it
P1E_FALL = 6e-9  # after the falling edge of clk
P2_RISE = 10e-9
PHASE_EDGE = 0.5e-9


def rising(k):
    return START + k * PERIOD


def falling(k):
    return START + (k + 0.5) * PERIOD


def clock_points(clocks):
    points = [(0.0, 0.0)]
    for k in range(clocks):
        points += [(rising(k), 0.0), (rising(k) + EDGE, 1.0),
                   (falling(k), 1.0), (falling(k) + EDGE, 0.0)]
    return points


def step_points(changes, first):
    """Piecewise-linear levels that move to each value 1 ns after its time."""
    points = [(0.0, first)]
    level = first
    for time, value in changes:
        points += [(time, level), (time + EDGE, value)]
        level = value
    return points


def phase_points(clocks):
    """Rising and falling times of pc, p1e and p2 around every clock, high = 1."""
    pc, p1e, p2 = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 1.0)]
    for k in range(clocks):
        pc += [(rising(k) + PC_RISE, 0.0), (rising(k) + PC_RISE + PHASE_EDGE, 1.0),
               (rising(k) + PC_FALL, 1.0), (rising(k) + PC_FALL + PHASE_EDGE, 0.0)]
        p1e += [(rising(k) + PC_FALL, 0.0), (rising(k) + PC_FALL + PHASE_EDGE, 1.0),
                (falling(k) + P1E_FALL, 1.0), (falling(k) + P1E_FALL + PHASE_EDGE, 0.0)]
        p2 += [(rising(k) + P2_FALL, 1.0), (rising(k) + P2_FALL + PHASE_EDGE, 0.0),
               (falling(k) + P2_RISE, 0.0), (falling(k) + P2_RISE + PHASE_EDGE, 1.0)]
    return {"v(pc)": pc, "v(p1e)": p1e, "v(p2)": p2}


def code_changes(codes, junk=None):
    """y that holds codes[k] at rising edge k, set at the falling edge before.

    With junk, y leaves the code a quarter period after each rising edge, so
    only a reading at the rising edge sees the codes.
    """
    changes = []
    for k, code in enumerate(codes):
        if k:
            changes.append((falling(k - 1), code))
        if junk is not None:
            changes.append((rising(k) + PERIOD / 4, junk))
    return changes


def bit_level(code, bit, high):
    return high * ((code & 15) >> bit & 1)


def build(codes, vdd=1.8, pd_fall=None, junk=None, extra=None, high=None, step=None,
          phases=False, corners=None):
    """Columns of a wave file: time, clk, pd, vdd, y0..y3 and extra signals.

    phases adds pc, p1e and p2 at vdd. corners adds piecewise-linear columns,
    given as (time, value) lists whose times join the grid, so their steps stay sharp.
    """
    clocks = len(codes)
    high = vdd if high is None else high
    signals = {"v(clk)": [(t, level * vdd) for t, level in clock_points(clocks)]}
    if pd_fall is None:
        signals["v(pd)"] = [(0.0, 0.0)]
    else:
        signals["v(pd)"] = [(0.0, vdd), (pd_fall, vdd), (pd_fall + EDGE, 0.0)]
    signals["v(vdd)"] = [(0.0, vdd)]
    changes = code_changes(codes, junk)
    for bit in range(4):
        levels = [(t, bit_level(code, bit, high)) for t, code in changes]
        signals[f"v(y{bit})"] = step_points(levels, bit_level(codes[0], bit, high))
    if phases:
        for name, phase in phase_points(clocks).items():
            signals[name] = [(t, level * vdd) for t, level in phase]
    signals.update(corners or {})

    end = falling(clocks - 1) + PERIOD / 4
    grid = {t for points in signals.values() for t, _ in points} | {end}
    if step:
        grid |= set(np.arange(0, end, step))
    grid = np.array(sorted(grid))
    columns = {"time": grid}
    for name, points in signals.items():
        times, values = zip(*points)
        columns[name] = np.interp(grid, times, values)
    for name, function in (extra or {}).items():
        columns[name] = function(grid)
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, table, fmt=" %.8e", delimiter=" ", header=header, comments="")
    return path
