"""Writes the datasheet's PNGs in doc/plots/ from the model's records in build/model_sndr/,
the integ1_step run folder of signoff/integ1.toml at ss_hot, the wakeup run folder of
signoff/modulator.toml at tt and the power run folder of sweeps/sweeps.toml at tt (each can be
named on the command line)."""

import argparse
import io
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The script runs from doc/, so the project root is put on the path for shelter.
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from shelter import model  # noqa: E402
from shelter.clock import (  # noqa: E402
    BEFORE_EDGE, RESET_CLOCKS, clock_edges, crossings, read_codes, sample, wake_time)
from shelter.decode import DECODE_LENGTH, DECODE_START, SETTLED_START, decode  # noqa: E402
from shelter.settling import TOLERANCE, cm_settle_time, settled_level  # noqa: E402
from shelter.spectrum import BAND, RATE, power_spectrum, sndr_db  # noqa: E402
from shelter.wave import WaveError, column, read_wave  # noqa: E402

MODEL = ROOT / "build/model_sndr"
LEVEL_COLUMNS = ["level_dbfs", "sndr_db"]

SIZE = (6.4, 4.0)   # inches at 100 dpi, so 640 x 400 pixels
DPI = 100
FOOTNOTE = 7        # points

SETTLE_BAND = 5e-4                # 0.05% of the final value
FINAL_WINDOW = (5.6e-6, 5.7e-6)   # as integ1_step.sp averages x_final
SETTLE_VIEW = (-20e-9, 300e-9)    # from the fall of clk that starts the long p2

WAKE_SETTLED_LENGTH = 128   # the settled decode of signoff/modulator.toml, clocks 256 to 383
WAKE_ERROR = 0.01           # of full scale
CM_VIEW = 10e-6

TIMING_VIEW = (-1.0, 16.0)   # clocks from the fall of pd
TIMING_TRACES = ("clk", "pd", "rst", "v1", "v2")
TIMING_HEIGHT = 0.7          # of the one-unit row pitch


# matplotlib is imported only once the inputs are found, so that the check runs without it.
plt = None


class InputError(ValueError):
    """An input file that is missing, garbled or too short."""


# INPUT FILES

def read_table(path, names):
    """Whitespace-separated numbers under a header line that must read exactly names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise InputError(f"{path}: empty file")
    header = rows[0][1]
    if header != names:
        raise InputError(f"{path}: header is {' '.join(header)!r}, expected {' '.join(names)!r}")

    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, row)):
            raise InputError(f"{path}:{number}: value is not finite")
        values.append(row)
    if len(values) < 2:
        raise InputError(f"{path}: fewer than two data rows")
    return dict(zip(names, np.array(values).T))


def read_record(path):
    """A per-clock record of the model, read as the model bench reads it."""
    try:
        return model.read_record(path)
    except model.BenchError as error:
        raise InputError(str(error)) from None


def run_wave(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder}: no such run folder")
    return read_wave(folder / "wave.txt")


def printed_figure(folder, name):
    """A figure that the bench echoed into its run.log as 'name = value'."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} lines print {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise InputError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} is not finite")
    return value


@contextmanager
def reading(source):
    """Name the input in the errors that shelter raises about its content."""
    try:
        yield
    except InputError:
        raise
    except (WaveError, ValueError) as error:
        raise InputError(f"{source}: {error}") from None


def shown(path):
    """A path relative to the project root where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def save(figure, source):
    """The figure as PNG bytes, which main writes once every plot has been drawn."""
    figure.text(0.01, 0.01, source, fontsize=FOOTNOTE, color="0.35")
    picture = io.BytesIO()
    figure.savefig(picture, format="png", dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    return picture.getvalue()


# MODEL SPECTRUM

def spectrum_plot(options):
    record = read_record(options.spectrum)
    output = record["y"]
    with reading(options.spectrum):
        power = power_spectrum(output)
        sndr = sndr_db(output)

    # A full-scale sine centred on a bin puts (N/4)^2 into it through the Hann window.
    full_scale = (len(output) / 4) ** 2
    bins = np.arange(1, len(power))
    frequency = bins * RATE / len(output)
    level = 10 * np.log10(np.maximum(power[bins] / full_scale, 1e-30))
    input_dbfs = 20 * np.log10(np.max(np.abs(record["u"])))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, level, linewidth=0.5,
                  label=f"y, input {input_dbfs:.1f} dBFS, SNDR {sndr:.1f} dB")
    axes.axvline(BAND, color="tab:red", linestyle="--", linewidth=1, label="band edge, 10 kHz")
    axes.set_xlim(frequency[0], RATE / 2)
    axes.set_ylim(max(level.min(), -180) - 5, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title("Model output spectrum")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, f"Model, {options.model_run or shown(options.spectrum)}, "
                f"{len(output)} clocks, Hann window")


# SNDR AGAINST LEVEL

def levels_plot(options):
    table = read_table(options.levels, LEVEL_COLUMNS)
    order = np.argsort(table["level_dbfs"])
    level, sndr = table["level_dbfs"][order], table["sndr_db"][order]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(level, sndr, marker="o", markersize=3, linewidth=1, label="model")
    axes.plot([-6], [72], marker="x", color="tab:red", linestyle="none",
              label="specification, 72 dB at -6 dBFS")
    axes.set_xlim(-90, 0)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.set_title("SNDR against input level")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, f"Model, {options.model_run or shown(options.levels)}")


# INTEGRATOR HISTOGRAMS

def histograms_plot(options):
    records = [(Path(name).stem.removeprefix("scaling_"), read_record(name)) for name in options.histograms]
    largest = max(np.max(np.abs(record[state])) for _, record in records for state in ("x1", "x2"))
    limit = max(1.0, math.ceil(largest * 10) / 10)
    edges = np.linspace(-limit, limit, int(round(limit * 50)) + 1)

    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, state in zip(panels, ("x1", "x2")):
        for name, record in records:
            values = record[state]
            axes.hist(values, bins=edges, weights=np.full(len(values), 100 / len(values)),
                      histtype="step", linewidth=1, label=name)
        for bound in (-0.5, 0.5):
            axes.axvline(bound, color="0.5", linestyle=":", linewidth=1,
                         label="scaling target, 0.5" if bound > 0 else None)
        axes.set_xlim(-limit, limit)
        axes.set_xlabel(f"{state}, normalised to the reference")
        axes.set_title(f"{state} at a 60% FS sine")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("clocks per bin (%)")
    panels[0].legend(loc="upper left", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    files = ", ".join(shown(name) for name in options.histograms)
    return save(figure, f"Model, {options.model_run or files}")


# FIRST-INTEGRATOR SETTLING

def settling_plot(options):
    folder = Path(options.integ1)
    wave = run_wave(folder)
    with reading(folder):
        time = column(wave, "time")
        clock = column(wave, "clk")
        difference = column(wave, "x1d")
        phase = column(wave, "p2")
    settle_ns = printed_figure(folder, "settle_ns")

    # The clock stops low after its last fall, which opens the long p2.
    falls = crossings(time, clock, clock.max() / 2, rising=False)
    if not len(falls):
        raise InputError(f"{folder}: clk never falls")
    start = falls[-1]
    window = (time >= FINAL_WINDOW[0]) & (time <= FINAL_WINDOW[1])
    if start >= FINAL_WINDOW[0] or time[-1] < FINAL_WINDOW[1] or window.sum() < 2:
        raise InputError(f"{folder}: the record does not cover the final-value window "
                         f"from {FINAL_WINDOW[0] * 1e6:g} us to {FINAL_WINDOW[1] * 1e6:g} us")
    final = np.trapezoid(difference[window], time[window]) / np.ptp(time[window])
    if not abs(final) > 0:
        raise InputError(f"{folder}: x1d ends at zero, so there is no step to settle")
    error = 100 * np.abs(difference - final) / abs(final)
    rises = crossings(time, phase, phase.max() / 2, rising=True)
    p2_rise = rises[rises > start]

    corner = options.integ1_corner or folder.name
    view = (time >= start + SETTLE_VIEW[0]) & (time <= start + SETTLE_VIEW[1])
    since = (time[view] - start) * 1e9

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(since, difference[view], linewidth=1, label=f"x1p - x1n, {corner}")
    upper.axhline(final, color="0.5", linestyle=":", linewidth=1,
                  label=f"final value, {final:.4f} V")
    upper.set_ylabel("x1 (V)")

    lower.semilogy(since, error[view], linewidth=1, label=f"error, {corner}")
    lower.axhline(100 * SETTLE_BAND, color="tab:red", linestyle="--", linewidth=1, label="0.05%")
    lower.axvline(settle_ns, color="0.5", linestyle=":", linewidth=1,
                  label=f"settle_ns = {settle_ns:.1f} ns")
    lower.set_ylim(1e-4, 300)
    lower.set_xlim(*(value * 1e9 for value in SETTLE_VIEW))
    lower.set_xlabel("time from the fall of clk (ns)")
    lower.set_ylabel("error (% of final)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        if len(p2_rise):
            axes.axvline((p2_rise[0] - start) * 1e9, color="tab:green", linewidth=0.8,
                         label="p2 rises")
    upper.legend(loc="lower right", fontsize=7)
    lower.legend(loc="upper right", fontsize=7)
    upper.set_title("integ1 step settling")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, f"{options.integ1_run or shown(folder)}, integ1 extracted")


# WAKE-UP

def phase_ends(wave, name, start):
    """A common mode just before each clock edge after start, from its own settled level."""
    ends = {}
    for rising, phase in ((True, "p2"), (False, "p1")):
        times = clock_edges(wave, rising, start) - BEFORE_EDGE
        values = sample(wave, name, times)
        ends[phase] = (times - start, values - settled_level(values))
    return ends


def wakeup_plot(options):
    folder = Path(options.wakeup)
    wave = run_wave(folder)
    corner = options.wakeup_corner or folder.name
    with reading(folder):
        start = wake_time(wave, from_power_down=True)
        settle = cm_settle_time(wave, [["cm1"], ["cm2"]])
        common_modes = {name: phase_ends(wave, name, start) for name in ("cm1", "cm2")}
        codes = read_codes(wave)
        edges = clock_edges(wave, True, start) - start
        first_clocks = np.arange(len(codes) - DECODE_LENGTH + 1)
        decoded = np.array([decode(codes, first, DECODE_LENGTH) for first in first_clocks])
        settled = decode(codes, SETTLED_START, WAKE_SETTLED_LENGTH)
        if len(first_clocks) <= DECODE_START:
            raise InputError(f"{folder}: {len(codes)} clocks, "
                             f"too few for a decode from clock {DECODE_START}")
    period = np.median(np.diff(edges))

    # COMMON MODES AT THE END OF EACH PHASE
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE)
    upper.axvspan(0, RESET_CLOCKS * period * 1e6, color="0.9", label="rst")
    low, high = -2 * TOLERANCE, 2 * TOLERANCE
    for name, ends in common_modes.items():
        for phase, (times, offsets) in ends.items():
            upper.plot(times * 1e6, offsets * 1e3, linewidth=1, marker=".", markersize=2,
                       label=f"{name}, end of {phase}")
            early = offsets[times <= CM_VIEW]
            low, high = min(low, early.min()), max(high, early.max())
    for bound in (-TOLERANCE, TOLERANCE):
        upper.axhline(bound * 1e3, color="0.5", linestyle=":", linewidth=1)
    upper.axvline(settle * 1e6, color="tab:red", linestyle="--", linewidth=1,
                  label=f"within 5 mV, {settle * 1e6:.2f} us")

    # Headroom above the traces keeps the legend clear of them.
    upper.set_ylim(1e3 * (low - 0.1 * (high - low)), 1e3 * (high + 0.9 * (high - low)))
    upper.set_xlim(0, CM_VIEW * 1e6)
    upper.set_xlabel("time from the fall of pd (us)")
    upper.set_ylabel("from settled (mV)")
    upper.legend(loc="upper right", fontsize=6, ncol=3)

    # DECODE OVER A SLIDING WINDOW
    lower.plot(edges[first_clocks] * 1e6, decoded, linewidth=1,
               label=f"decode of {DECODE_LENGTH} clocks from the time shown")
    last = SETTLED_START + WAKE_SETTLED_LENGTH - 1
    lower.axhline(settled, color="0.5", linestyle=":", linewidth=1,
                  label=f"settled, clocks {SETTLED_START} to {last}")
    lower.axhspan(settled - WAKE_ERROR, settled + WAKE_ERROR, color="0.9")
    lower.plot(edges[DECODE_START] * 1e6, decoded[DECODE_START], marker="o", color="tab:red",
               linestyle="none", label=f"clock {DECODE_START}, {decoded[DECODE_START]:.4f} FS")
    lower.set_ylim(settled - 3 * WAKE_ERROR, settled + 3 * WAKE_ERROR)
    lower.set_xlabel("time of the first decoded clock after the fall of pd (us)")
    lower.set_ylabel("decoded (FS)")
    lower.legend(loc="lower right", fontsize=6)

    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, f"{options.wakeup_run or shown(folder)}, {corner}, integ1 extracted, "
                f"other blocks schematic")


# WAKE-UP TIMING

def code_levels(wave, vdd):
    """y as a two's-complement number at every time point, each bit against half of vdd."""
    bits = [column(wave, f"y{bit}") > vdd / 2 for bit in range(4)]
    return bits[0] * 1 + bits[1] * 2 + bits[2] * 4 - bits[3] * 8


def bus_segments(time, codes):
    """(start, end, code) for each stretch of constant y."""
    changes = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate([[0], changes])
    ends = np.concatenate([changes, [len(codes) - 1]])
    return [(time[start], time[end], int(codes[start])) for start, end in zip(starts, ends)]


def timing_plot(options):
    folder = Path(options.timing)
    wave = run_wave(folder)
    with reading(folder):
        start = wake_time(wave, from_power_down=True)
        edges = clock_edges(wave, True, start)
        time = column(wave, "time")
        vdd = column(wave, "vdd")
        levels = {name: column(wave, name) / vdd for name in TIMING_TRACES}
        codes = code_levels(wave, vdd)
        falls = crossings(time, column(wave, "rst"), vdd / 2, rising=False)
    if len(edges) < TIMING_VIEW[1] + 1:
        raise InputError(f"{folder}: {len(edges)} clocks after the fall of pd, "
                           f"the diagram shows {TIMING_VIEW[1]:g}")
    period = float(np.median(np.diff(edges)))
    falls = falls[falls > start]
    if not len(falls):
        raise InputError(f"{folder}: rst never falls after the fall of pd")
    release = float((falls[0] - start) / period)
    clocks = (time - start) / period
    view = (clocks >= TIMING_VIEW[0]) & (clocks <= TIMING_VIEW[1])

    figure, axes = plt.subplots(figsize=SIZE)
    rows = len(TIMING_TRACES) + 1

    # LOGIC TRACES
    for row, name in enumerate(TIMING_TRACES):
        base = rows - 1 - row
        axes.plot(clocks[view], base + TIMING_HEIGHT * levels[name][view], color="black",
                  linewidth=0.8)
        axes.text(TIMING_VIEW[0] - 0.3, base + TIMING_HEIGHT / 2, name, ha="right", va="center",
                  fontsize=9)

    # Y AS A BUS
    inside = np.flatnonzero(view)
    for first, last, code in bus_segments(clocks[inside], codes[inside]):
        width = last - first
        slant = min(0.08, width / 4)
        middle = TIMING_HEIGHT / 2
        outline = [(first, middle), (first + slant, TIMING_HEIGHT), (last - slant, TIMING_HEIGHT),
                   (last, middle), (last - slant, 0), (first + slant, 0), (first, middle)]
        axes.plot(*zip(*outline), color="black", linewidth=0.8)
        if width > 0.4:
            axes.text((first + last) / 2, TIMING_HEIGHT / 2, f"{code:+d}", ha="center", va="center",
                      fontsize=7)
    axes.text(TIMING_VIEW[0] - 0.3, TIMING_HEIGHT / 2, "y", ha="right", va="center", fontsize=9)

    # EVENTS
    for at, label in ((0.0, "pd falls"), (release, "rst falls")):
        axes.axvline(at, color="tab:red", linestyle=":", linewidth=0.8)
        axes.text(at + 0.1, rows - 0.05, label, color="tab:red", fontsize=7, va="top")

    axes.set_xlim(TIMING_VIEW[0] - 2.2, TIMING_VIEW[1])
    axes.set_ylim(-0.3, rows)
    axes.set_yticks([])
    axes.set_xticks(np.arange(0, TIMING_VIEW[1] + 1, 2))
    axes.set_xlabel(f"clocks of {period * 1e9:.3f} ns from the fall of pd")
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    axes.set_title("Wake-up timing")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    corner = options.timing_corner or folder.name
    return save(figure, f"{options.timing_run or shown(folder)}, power testbench, {corner}, "
                f"integ1 extracted, other blocks schematic")


# COMMAND LINE

PLOTS = {
    "spectrum_model": spectrum_plot,
    "sndr_level": levels_plot,
    "histograms": histograms_plot,
    "integ1_settling": settling_plot,
    "wakeup": wakeup_plot,
    "timing": timing_plot,
}

MODEL_MAKER = "make model-sndr writes it"
INTEG1_MAKER = "signoff run signoff/integ1.toml (or make layout) writes it"
WAKEUP_MAKER = ("the whole sign-off of signoff/modulator.toml (make signoff) writes it, "
                "or PLOT_FLAGS='--wakeup FOLDER' names another wakeup run")
TIMING_MAKER = ("signoff sim sweeps/sweeps.toml power --corner tt writes it, "
                "or PLOT_FLAGS='--timing FOLDER' names another power run")


def inputs(options, name):
    """The files that a plot reads, as (run folder or None, file, the command that makes it)."""
    if name == "spectrum_model":
        return [(None, Path(options.spectrum), MODEL_MAKER)]
    if name == "sndr_level":
        return [(None, Path(options.levels), MODEL_MAKER)]
    if name == "histograms":
        return [(None, Path(path), MODEL_MAKER) for path in options.histograms]
    if name == "integ1_settling":
        folder = Path(options.integ1)
        return [(folder, folder / file, INTEG1_MAKER) for file in ("wave.txt", "run.log")]
    if name == "timing":
        folder = Path(options.timing)
        return [(folder, folder / "wave.txt", TIMING_MAKER)]
    folder = Path(options.wakeup)
    return [(folder, folder / "wave.txt", WAKEUP_MAKER)]


def missing_inputs(options, names):
    """One line for each missing file or run folder."""
    missing = {}
    for name in names:
        for folder, path, maker in inputs(options, name):
            if folder is not None and not folder.is_dir():
                missing[folder] = f"the run folder {shown(folder)} does not exist, and {maker}"
            elif not path.is_file():
                missing[path] = f"{shown(path)} does not exist, and {maker}"
    return list(missing.values())


def load_pyplot():
    global plt
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    plt = matplotlib.pyplot


def write_changed(path, picture):
    """Write the PNG unless the file already holds exactly these bytes."""
    try:
        if path.read_bytes() == picture:
            return False
    except FileNotFoundError:
        pass
    partial = path.with_name(path.name + ".part")
    partial.write_bytes(picture)
    os.replace(partial, path)
    return True


def parse(arguments):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description=__doc__)
    parser.add_argument("--spectrum", default=MODEL / "sine_-6dbfs.txt",
                        help="model record at -6 dBFS")
    parser.add_argument("--levels", default=MODEL / "levels.txt", help="SNDR against input level")
    parser.add_argument("--histograms", nargs="+",
                        default=[MODEL / "scaling_unscaled.txt", MODEL / "scaling_scaled.txt",
                                 MODEL / "scaling_circuit.txt"],
                        help="model records at a 60%% FS sine: unscaled, scaled, circuit")
    parser.add_argument("--model-run", help="run named in the model plots' footnotes "
                        "(default: the files)")
    parser.add_argument("--integ1", help="integ1_step run folder",
                        default=ROOT / "build/signoff/integ1/spec/integ1_step/ss_hot")
    parser.add_argument("--integ1-corner", help="corner in the legend (default: the folder's name)")
    parser.add_argument("--integ1-run", help="run named in the footnote (default: the folder)")
    parser.add_argument("--wakeup", default=ROOT / "build/signoff/modulator/spec/wakeup/tt",
                        help="wakeup run folder")
    parser.add_argument("--wakeup-corner",
                        help="corner in the footnote (default: the folder's name)")
    parser.add_argument("--wakeup-run", help="run named in the footnote (default: the folder)")
    parser.add_argument("--timing", help="power run folder for the wake-up timing diagram",
                        default=ROOT / "build/signoff/sweeps.sim.power/spec/power/tt")
    parser.add_argument("--timing-corner",
                        help="corner in the footnote (default: the folder's name)")
    parser.add_argument("--timing-run", help="run named in the footnote (default: the folder)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="these plots alone")
    parser.add_argument("--out", default=ROOT / "doc/plots", help="folder for the PNGs")
    parser.add_argument("--check", action="store_true",
                        help="only check that the inputs exist, without matplotlib")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    names = options.only or list(PLOTS)

    # INPUTS
    missing = missing_inputs(options, names)
    for line in missing:
        print(f"plots.py: {line}", file=sys.stderr)
    if missing:
        print("plots.py: no PNG written", file=sys.stderr)
        return 1
    if options.check:
        print(f"plots.py: the inputs of {len(names)} plots are there")
        return 0

    # DRAWING
    # A plot that fails leaves every PNG as it was, so doc/plots/ never mixes two runs.
    load_pyplot()
    pictures, failed = {}, False
    for name in names:
        try:
            pictures[name] = PLOTS[name](options)
        except (InputError, WaveError, ValueError) as error:
            print(f"plots.py: {name}.png cannot be drawn: {error}", file=sys.stderr)
            failed = True
    if failed:
        print("plots.py: no PNG written", file=sys.stderr)
        return 1

    # WRITING
    output = Path(options.out)
    output.mkdir(parents=True, exist_ok=True)
    for name, picture in pictures.items():
        path = output / f"{name}.png"
        print(f"wrote {shown(path)}" if write_changed(path, picture) else f"{shown(path)} unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
