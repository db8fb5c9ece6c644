import math
import os
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, garbled or lacks a column."""


def wave_path(file):
    """The wave file named on the command line, or the one in signoff's run folder."""
    if file:
        return file
    if not os.environ.get("SIGNOFF_DIR"):
        raise WaveError("no --file given and SIGNOFF_DIR is not set")
    return os.path.join(os.environ["SIGNOFF_DIR"], "wave.txt")


def _key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wave(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")
    _, names = rows[0]
    if _key(names[0]) != "time":
        raise WaveError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(map(_key, names))) != len(names):
        raise WaveError(f"{path}: repeated column names")

    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, row)):
            raise WaveError(f"{path}:{number}: value is not finite")
        values.append(row)
    if len(values) < 2:
        raise WaveError(f"{path}: fewer than two data rows")

    table = np.array(values).T
    if np.any(np.diff(table[0]) < 0):
        raise WaveError(f"{path}: time goes backwards")
    return {_key(name): column for name, column in zip(names, table)}


def column(wave, name):
    """One column by name, with or without its v( ) wrapper."""
    try:
        return wave[_key(name)]
    except KeyError:
        raise WaveError(f"no column {name!r} in the wave file") from None
