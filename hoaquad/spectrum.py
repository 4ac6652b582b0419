# ----------------------------------------------------------------------
# spectrum.py  Tone, image, rejection and SNDR of complex records
# ----------------------------------------------------------------------

import numpy as np
from scipy import signal

# Bins on each side of a coherent tone that carry its window leakage
LEAKAGE_BINS = {
    "boxcar":         0,
    "hann":           1,
    "blackman":       2,
    "blackmanharris": 3,
    "nuttall":        3,
}


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _array(values, name, kind):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must be numeric, got {array.dtype}")
    if kind == "real" and np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} has a non-finite sample at index {bad}")
    return array.astype(complex if kind == "complex" else float)


def _record(x, name="record"):
    return _array(x, name, "complex")


def _same_length(first, second, names):
    if first.size != second.size:
        raise ValueError(f"{names[0]} has {first.size} samples and {names[1]} has {second.size}")


def _signed_bin(bin, length):
    """Return bin as a signed index in (-N/2, N/2), refusing DC and Nyquist."""
    if isinstance(bin, (bool, np.bool_)) or not isinstance(bin, (int, np.integer)):
        raise ValueError(f"bin must be an integer, got {bin!r}")
    bin = int(bin)
    signed = bin - length if bin > length / 2 else bin
    if bin >= length or signed <= -length / 2 or signed == 0 or 2 * signed == length:
        raise ValueError(f"bin {bin} is out of range for a {length}-point record "
                         f"(use 1..{(length - 1) // 2} or its negative)")
    return signed


def _band_edge(bin, length):
    if isinstance(bin, (int, np.integer)) and not isinstance(bin, (bool, np.bool_)) and bin == 0:
        return 0
    return _signed_bin(bin, length)


def _spectrum(x):
    return np.fft.fft(x) / x.size


def _decibels(numerator, denominator, what):
    if numerator == 0 or denominator == 0:
        raise ValueError(f"{what} has a zero term and cannot be given in dB")
    return float(20 * np.log10(numerator / denominator))


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def bits_to_levels(bits):
    """Map decisions given as 0/1 or booleans to levels of -1/+1."""
    if bits is None:
        raise ValueError("bits are missing")
    array = np.asarray(bits)
    if array.dtype != bool and not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"bits must be 0/1 or booleans, got {array.dtype}")
    if np.iscomplexobj(array):
        raise ValueError("bits must be real")
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"bits must be a non-empty sequence, got shape {array.shape}")
    valid = (array == 0) | (array == 1)
    if not np.all(valid):
        bad = int(np.flatnonzero(~valid)[0])
        raise ValueError(f"bit {bad} is {array[bad]!r}, not 0 or 1")
    return 2.0 * array.astype(float) - 1.0


def complex_record(i, q):
    """Form I + jQ from two real records of equal length."""
    real = _array(i, "I record", "real")
    imaginary = _array(q, "Q record", "real")
    _same_length(real, imaginary, ("I record", "Q record"))
    return real + 1j * imaginary


def difference(on, off):
    """Complex difference of a stimulus-on record and its stimulus-off twin."""
    on = _record(on, "on record")
    off = _record(off, "off record")
    _same_length(on, off, ("on record", "off record"))
    return on - off


# ----------------------------------------------------------------------
# Coherent figures, rectangular window
# ----------------------------------------------------------------------

def tone_amplitude(x, bin):
    """Complex amplitude of bin (signed, or N - k for negative frequencies).

    The scale is such that exp(j 2 pi k n / N) gives exactly 1 at bin k.
    """
    x = _record(x)
    return complex(_spectrum(x)[_signed_bin(bin, x.size)])


def tone_dbfs(x, bin):
    """Level of bin in dBFS, where a complex tone of amplitude 1 is 0 dBFS."""
    return _decibels(abs(tone_amplitude(x, bin)), 1.0, f"bin {bin}")


def sequences(x, bin):
    """Complex amplitudes at bin and at its mirror -bin."""
    x = _record(x)
    signed = _signed_bin(bin, x.size)
    spectrum = _spectrum(x)
    return complex(spectrum[signed]), complex(spectrum[-signed])


def windowed_sequences(x, bin, window):
    """Magnitudes at bin and at -bin through window, each summed over its main lobe.

    The scale is the window's, so only ratios of the two are meaningful.
    """
    x = _record(x)
    if window not in LEAKAGE_BINS:
        raise ValueError(f"window {window!r} is not one of {sorted(LEAKAGE_BINS)}")
    signed = _signed_bin(bin, x.size)
    spread = LEAKAGE_BINS[window]
    if abs(signed) <= spread or x.size / 2 - abs(signed) <= spread:
        raise ValueError(f"bin {bin} and its mirror overlap through the {window} window")
    spectrum = np.fft.fft(x * signal.get_window(window, x.size, fftbins=True))
    lobe = np.arange(-spread, spread + 1)
    wanted = np.sqrt(np.sum(np.abs(spectrum[(signed + lobe) % x.size]) ** 2))
    image = np.sqrt(np.sum(np.abs(spectrum[(-signed + lobe) % x.size]) ** 2))
    return float(wanted), float(image)


def image_db(on, off, bin, window="boxcar"):
    """Ratio of bin to its mirror in on - off, in dB (positive for a clean rail).

    A window other than boxcar keeps a ring that sits off its bin out of the
    mirror bin. The boxcar reads the two bins alone.
    """
    wanted, image = windowed_sequences(difference(on, off), bin, window)
    return _decibels(wanted, image, "image ratio")


def output_amplitude(x, bin):
    """Differential amplitude of both rails at the frequency of bin.

    The root sum of squares of the I and Q amplitudes, read from both
    sequences: a real tone of amplitude a on one rail gives a, a complex
    tone of amplitude a gives a times the square root of 2.
    """
    positive, negative = sequences(x, bin)
    return float(np.sqrt(2 * (abs(positive) ** 2 + abs(negative) ** 2)))


def rejection_db(wanted_on, wanted_off, unwanted_on, unwanted_off, bin):
    """Output for the wanted stimulus over output for the unwanted one, in dB.

    Each output is the amplitude of both rails at bin, taken from its own
    on - off difference.
    """
    wanted = output_amplitude(difference(wanted_on, wanted_off), bin)
    unwanted = output_amplitude(difference(unwanted_on, unwanted_off), bin)
    return _decibels(wanted, unwanted, "rejection")


def natural_mode_ratio(on, off, natural_bin, stimulus_bins):
    """Natural-mode bin of on - off over the sum of its stimulus bins.

    A linear stage released from one reset rings alike in both runs, and a
    stimulus switched on at the start excites its pole by at most the sum of
    the amplitudes that it forces on its own bins (both sequences of each).
    A ratio well above 1 says that the ring itself changed between the runs.
    """
    delta = difference(on, off)
    spectrum = _spectrum(delta)
    natural = abs(spectrum[_signed_bin(natural_bin, delta.size)])
    forced = 0.0
    for bin in stimulus_bins:
        forced += sum(map(abs, sequences(delta, bin)))
    if forced <= 1e-9 * np.abs(spectrum).max():
        raise ValueError("the stimulus bins of on - off are empty")
    return float(natural / forced)


# ----------------------------------------------------------------------
# SNDR of long records
# ----------------------------------------------------------------------

def sndr_db(x, band, window="blackmanharris", signal_bin=None):
    """In-band SNDR of a coherent tone, in dB.

    band is (low_bin, high_bin), signed and inclusive. The tone is signal_bin,
    or the strongest bin of the band when not given. Its power is summed over
    the bins that a coherent tone reaches through the window (LEAKAGE_BINS on
    each side), and is divided by the power of every other bin of the band.
    """
    x = _record(x)
    length = x.size
    if window not in LEAKAGE_BINS:
        raise ValueError(f"window {window!r} is not one of {sorted(LEAKAGE_BINS)}")
    spread = LEAKAGE_BINS[window]

    # Band and signal bins
    try:
        low, high = band
    except (TypeError, ValueError):
        raise ValueError(f"band must be a pair (low_bin, high_bin), got {band!r}") from None
    low = _band_edge(low, length)
    high = _band_edge(high, length)
    if low > high:
        raise ValueError(f"band low bin {low} is above its high bin {high}")
    in_band = np.arange(low, high + 1)

    windowed = x * signal.get_window(window, length, fftbins=True)
    power = np.abs(np.fft.fft(windowed)[in_band]) ** 2
    if signal_bin is None:
        centre = int(in_band[np.argmax(power)])
    else:
        centre = _signed_bin(signal_bin, length)
    if centre - spread < low or centre + spread > high:
        raise ValueError(f"signal bin {centre} and its {spread} leakage bins "
                         f"do not fit in band {low}..{high}")

    # Signal over the rest of the band
    is_signal = np.abs(in_band - centre) <= spread
    if np.all(is_signal):
        raise ValueError("band holds no bin outside the signal")
    noise = power[~is_signal].sum()
    if noise == 0:
        raise ValueError("band holds no power outside the signal")
    return float(10 * np.log10(power[is_signal].sum() / noise))
