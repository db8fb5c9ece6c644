import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .clock import read_codes
from .settling import SETTLED_COUNT, VCM, cm_settle_time, cm_settling
from .stages import decision_figures, stage_figures
from .wave import WaveError, read_wave, wave_path

DECODE_START = 64
DECODE_LENGTH = 192
SETTLED_START = 256
INPUT_PARAMETER = "vin_fs"
LIMITS = "signoff/modulator.limits.toml"


def triangular_weights(length):
    """sinc^2 window, 1, 2, ..., length/2, ..., 2, 1, summing to one."""
    ramp = np.arange(length)
    weights = np.minimum(ramp + 1, length - ramp).astype(float)
    return weights / weights.sum()


def decode(codes, start=DECODE_START, length=DECODE_LENGTH):
    """Triangular average of codes[start:start + length], in FS units."""
    if length < 1:
        raise WaveError(f"a decode of {length} clocks")
    if len(codes) < start + length:
        raise WaveError(f"{len(codes)} clocks in the record, decoding needs {start + length}")
    return float(triangular_weights(length) @ codes[start:start + length])


def dc_error_pct(codes, expected):
    decoded = decode(codes)
    return decoded, 100 * abs(decoded - expected)


def wakeup_error_pct(codes, settled_length=DECODE_LENGTH):
    decoded = decode(codes)
    settled = decode(codes, SETTLED_START, settled_length)
    return decoded, 100 * abs(decoded - settled)


def settled_error_pct(codes, expected, settled_length=DECODE_LENGTH):
    settled = decode(codes, SETTLED_START, settled_length)
    return settled, 100 * abs(settled - expected)


# BENCH INPUT

def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value


def deck_parameter(deck, name):
    """The number that a deck's .param line gives name."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{deck}: cannot read ({error.strerror})") from None
    assignment = re.compile(rf"(?<![\w]){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    values = [match[1] for line in lines if re.match(r"\s*\.param\s", line, re.IGNORECASE)
              for match in assignment.finditer(line)]
    if len(values) != 1:
        raise WaveError(f"{deck}: {len(values)} .param lines set {name}, expected one")
    try:
        return finite(values[0])
    except ValueError as error:
        raise WaveError(f"{deck}: {name}: {error}") from None


def bench_input(deck, name=INPUT_PARAMETER):
    """The input in FS units: signoff's value of the parameter, else the deck's own."""
    variable = f"SIGNOFF_{name.upper()}"
    if variable in os.environ:
        try:
            return finite(os.environ[variable])
        except ValueError as error:
            raise WaveError(f"{variable}: {error}") from None
    return deck_parameter(deck, name)


# LIMIT AND VERDICT

def row_limit(path, row):
    """The max of the [[spec]] row of that name in a limits file."""
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise WaveError(f"{path}: {error}") from None
    rows = [spec for spec in limits.get("spec", []) if isinstance(spec, dict) and spec.get("name") == row]
    if len(rows) != 1:
        raise WaveError(f"{path}: {len(rows)} rows named {row}, expected one")
    limit = rows[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise WaveError(f"{path}: row {row} has no numeric max")
    return float(limit)


def verdict(expected, results, limit, row, signoff_failed=False):
    """The last line of make typical, and whether the run passed.

    results is None where the decode failed, and limit is None where the row could not be read.
    """
    words = [f"DC input {expected:+g} FS:"]
    if results is None:
        words.append("no decode,")
    else:
        words.append(f"decoded {float(results['decoded_fs']):+.5f} FS, error {results['error_pct']} %FS,")
    words.append(f"limit {limit:g} %FS ({row})," if limit is not None else f"no limit ({row}),")
    passed = (results is not None and limit is not None and not signoff_failed
              and float(results["error_pct"]) <= limit)
    if passed:
        words.append("PASS")
    elif signoff_failed:
        words.append("FAIL (signoff sim failed, see above)")
    elif results is None or limit is None:
        words.append("FAIL (see above)")
    else:
        words.append("FAIL")
    return " ".join(words), passed


# COMMAND LINE

def finite_option(text):
    try:
        return finite(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def positive_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} clocks, at least 1 is needed")
    return count


def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m shelter.decode")
    parser.add_argument("--file", help="wave file (default $SIGNOFF_DIR/wave.txt)")
    modes = parser.add_subparsers(dest="mode", required=True)
    dc = modes.add_parser("dc", help="decoded DC error against the input")
    dc.add_argument("--stages", action="store_true",
                    help="also fit the integrator steps and count the decisions "
                    "(needs x1p x1n x2p x2n v1 v2 pc p1e p2)")
    dc.add_argument("--row", help="end with one line that holds the error to this row's max "
                    "and exit 1 unless it passes")
    dc.add_argument("--limits", default=LIMITS, help=f"limits file of --row (default {LIMITS})")
    dc.add_argument("--signoff-failed", action="store_true",
                    help="signoff sim failed on the same run, so the last line fails")
    wakeup = modes.add_parser("wakeup", help="wake-up decode, settled decode and common-mode settling")
    wakeup.add_argument("--settled-length", type=positive_count, default=DECODE_LENGTH,
                        help="clocks in the settled decode from clock 256")
    wakeup.add_argument("--decisions", action="store_true",
                        help="also count the decisions against x and those changed while held "
                        "(needs x1p x1n x2p x2n v1 v2 pc p1e p2)")
    common = modes.add_parser("cm", help="common-mode settling alone, for a short wake-up record")
    for mode in (wakeup, common):
        mode.add_argument("--cm", action="append",
                          help="common-mode column, or two columns joined by a comma (default cm1, cm2)")
        mode.add_argument("--settled-count", type=positive_count, default=SETTLED_COUNT,
                          help="ends of each phase, counted back from the last, that give the settled level")
    common.add_argument("--file", default=argparse.SUPPRESS, help=argparse.SUPPRESS)
    for mode in (dc, wakeup):
        source = mode.add_mutually_exclusive_group(required=True)
        source.add_argument("--expect", type=finite_option, help="input in FS units")
        source.add_argument("--deck", help=f"input from the deck's {INPUT_PARAMETER}, "
                            f"or from SIGNOFF_{INPUT_PARAMETER.upper()} where signoff sets it")
        mode.add_argument("--file", default=argparse.SUPPRESS, help=argparse.SUPPRESS)
    options = parser.parse_args(arguments)
    if getattr(options, "row", None) is not None and options.expect is None:
        parser.error("--row needs the input as --expect")
    return options


def common_modes(options):
    return [names.split(",") for names in options.cm or ["cm1", "cm2"]]


def cm_figures(options, wave):
    """Worst settling time, and each common mode's own time and settled levels against vcm."""
    settling = cm_settling(wave, common_modes(options), settled_count=options.settled_count)
    results = {"cm_settle_us": f"{max(time for time, *_ in settling.values()) * 1e6:.3f}"}
    for label, (time, end_of_p2, end_of_p1) in settling.items():
        name = label.replace("+", "_")
        results[f"{name}_settle_us"] = f"{time * 1e6:.3f}"
        results[f"{name}_p2_mv"] = f"{(end_of_p2 - VCM) * 1e3:.2f}"
        results[f"{name}_p1_mv"] = f"{(end_of_p1 - VCM) * 1e3:.2f}"
    return results


def figures(options):
    wave = read_wave(wave_path(options.file))
    if options.mode == "cm":
        return cm_figures(options, wave)
    expected = options.expect if options.deck is None else bench_input(options.deck)
    codes = read_codes(wave)
    if options.mode == "dc":
        decoded, error = dc_error_pct(codes, expected)
        results = {"error_pct": f"{error:.4f}", "decoded_fs": f"{decoded:.5f}"}
        if options.stages:
            results.update(stage_figures(wave))
        return results

    decoded, error = wakeup_error_pct(codes, options.settled_length)
    settled, settled_error = settled_error_pct(codes, expected, options.settled_length)
    settle = cm_settle_time(wave, common_modes(options), settled_count=options.settled_count)
    results = {"error_pct": f"{error:.4f}", "decoded_fs": f"{decoded:.5f}",
               "settled_error_pct": f"{settled_error:.4f}", "settled_fs": f"{settled:.5f}",
               "cm_settle_us": f"{settle * 1e6:.3f}"}
    if options.decisions:
        results.update(decision_figures(wave))
    return results


def main(arguments=None):
    options = parse(arguments)
    try:
        results = figures(options)
    except WaveError as error:
        print(f"shelter.decode: {error}", file=sys.stderr)
        results = None
    else:
        for name, value in results.items():
            print(f"{name} = {value}")
    if getattr(options, "row", None) is None:
        return 0 if results is not None else 1

    try:
        limit = row_limit(options.limits, options.row)
    except WaveError as error:
        print(f"shelter.decode: {error}", file=sys.stderr)
        limit = None
    line, passed = verdict(options.expect, results, limit, options.row, options.signoff_failed)
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
