import numpy as np

# 4-term Blackman-Harris, and the bins either side of a tone that hold its leakage
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_BINS = 4
DC_BINS = 4


def _window(n):
    k = np.arange(n)
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return (a0 - a1 * np.cos(2 * np.pi * k / n) + a2 * np.cos(4 * np.pi * k / n)
            - a3 * np.cos(6 * np.pi * k / n))


def sndr_db(samples, fs, bandwidth):
    """SNDR in dB of the largest tone within [0, bandwidth] of a real record.

    Noise and distortion are everything else in the band, DC bins excluded.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise ValueError("record must be 1-D with at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds NaN or infinite values")
    if not 0 < bandwidth <= fs / 2:
        raise ValueError("bandwidth must lie between 0 and fs/2")

    n = x.size
    spectrum = np.abs(np.fft.rfft((x - x.mean()) * _window(n))) ** 2
    band = int(np.floor(bandwidth / fs * n))
    if band <= DC_BINS + 2 * SIGNAL_BINS:
        raise ValueError("band too narrow for this record length")

    in_band = spectrum[: band + 1].copy()
    in_band[:DC_BINS] = 0.0
    peak = int(np.argmax(in_band))
    low, high = max(peak - SIGNAL_BINS, DC_BINS), peak + SIGNAL_BINS + 1
    signal = in_band[low:high].sum()
    in_band[low:high] = 0.0
    noise = in_band.sum()
    if signal <= 0.0 or noise <= 0.0:
        raise ValueError("no signal or no noise in band")
    return float(10 * np.log10(signal / noise))
