import argparse
import sys

import numpy as np

from .clock import BEFORE_EDGE, crossings, sample
from .stages import fit_stage1, fit_stage2
from .wave import WaveError, column, read_wave, wave_path

STEPS = 16  # clocks from reset release in benches/charge_ratio.sp


def reset_release(wave):
    """Time at which rst last fell."""
    time = column(wave, "time")
    falls = crossings(time, column(wave, "rst"), column(wave, "vdd") / 2, rising=False)
    if not len(falls):
        raise WaveError("rst never falls, so the integrators were never released")
    return falls[-1]


def sequence_samples(wave, steps=STEPS):
    """x1 and x2 at the end of each p2 from the first clock edge after reset release,
    with the v1 and v2 decided for the same clock, read late in its p1."""
    time = column(wave, "time")
    half = column(wave, "vdd") / 2
    rising = crossings(time, column(wave, "clk"), half, rising=True)
    falling = crossings(time, column(wave, "clk"), half, rising=False)
    release = reset_release(wave)

    # The first transfer after release also carries the charge that moves each virtual ground from
    # its clamp at vcmi to the level set by the OTA's offset, so the record starts one clock later.
    rising = rising[rising > release][:steps + 1]
    falling = falling[falling > rising[0]][:steps + 1] if len(rising) else falling[:0]
    if len(rising) < steps + 1 or len(falling) < steps + 1:
        raise WaveError(f"the record ends before {steps} clocks after reset release")

    ends = rising - BEFORE_EDGE
    x1 = sample(wave, "x1p", ends) - sample(wave, "x1n", ends)
    x2 = sample(wave, "x2p", ends) - sample(wave, "x2n", ends)
    decided = falling - BEFORE_EDGE
    vdd = sample(wave, "vdd", decided)
    decisions = []
    for name in ("v1", "v2"):
        level = sample(wave, name, decided) / vdd
        if np.any((level > 0.1) & (level < 0.9)):
            raise WaveError(f"{name} lies between 10% and 90% of vdd at a decision")
        decisions.append(np.where(level > 0.5, 1.0, -1.0))
    return x1, x2, decisions[0], decisions[1]


def ratios(x1, x2, v1, v2):
    """Capacitor ratios from the fitted steps, the reference being 1 V differential.

    The first-stage error cancels when 2 (Cs2/Cr2) (Cs1/Ci1) = 1.
    """
    stage1_v1 = fit_stage1(x1, v1)
    x1_gain, v1_gain, v2_gain = fit_stage2(x1, x2, v1, v2)
    cs1_ci1 = -stage1_v1
    cs2_cr2 = x1_gain / -v2_gain
    cd2_cr2 = v1_gain / v2_gain
    return {"cs1_ci1": cs1_ci1, "cs2_cr2": cs2_cr2, "cd2_cr2": cd2_cr2,
            "e1_product": 2 * cs2_cr2 * cs1_ci1}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m shelter.ratios")
    parser.add_argument("--file", help="wave file (default $SIGNOFF_DIR/wave.txt)")
    options = parser.parse_args(arguments)
    try:
        figures = ratios(*sequence_samples(read_wave(wave_path(options.file))))
    except WaveError as error:
        print(f"shelter.ratios: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
