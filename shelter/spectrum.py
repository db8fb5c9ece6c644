import numpy as np

RATE = 2.56e6
BAND = 10e3
DC_BINS = 3     # DC and its window skirt
SIGNAL_SIDE_BINS = 2


def power_spectrum(record):
    """One-sided power spectrum of a Hann-windowed record."""
    record = np.asarray(record, dtype=float)
    if len(record) < 64 or len(record) & (len(record) - 1):
        raise ValueError(f"record of {len(record)} samples, a power of two from 64 is needed")
    window = np.hanning(len(record) + 1)[:-1]
    return np.abs(np.fft.rfft(record * window)) ** 2


def band_bins(length, rate=RATE, band=BAND):
    return int(band / rate * length)


def signal_bin(power, last_bin):
    """Bin of the largest in-band tone above DC."""
    return DC_BINS + int(np.argmax(power[DC_BINS:last_bin + 1]))


def sndr_db(record, rate=RATE, band=BAND, tone_bin=None):
    """In-band signal to noise and distortion ratio of a coherent sine record.

    With tone_bin given, the tone is taken from that bin, and a tone below the noise
    gives a negative ratio in place of an error.
    """
    power = power_spectrum(record)
    last_bin = band_bins(len(record), rate, band)
    if tone_bin is None:
        peak = signal_bin(power, last_bin)
    elif DC_BINS + SIGNAL_SIDE_BINS <= tone_bin <= last_bin - SIGNAL_SIDE_BINS:
        peak = tone_bin
    else:
        raise ValueError(f"tone bin {tone_bin} lies outside bins {DC_BINS + SIGNAL_SIDE_BINS} "
                         f"to {last_bin - SIGNAL_SIDE_BINS}")
    signal = slice(max(peak - SIGNAL_SIDE_BINS, DC_BINS), peak + SIGNAL_SIDE_BINS + 1)

    noise = power[:last_bin + 1].copy()
    noise[:DC_BINS] = 0
    noise[signal] = 0

    # The largest bin of a record without a tone is noise or an idle tone, so a
    # peak that carries less power than the rest of the band stops the measurement.
    if tone_bin is None and not power[signal].sum() > noise.sum() > 0:
        raise ValueError("no tone stands above the in-band noise")
    if not (power[signal].sum() > 0 and noise.sum() > 0):
        raise ValueError("no power in the tone's bins or in the rest of the band")
    return 10 * np.log10(power[signal].sum() / noise.sum())
