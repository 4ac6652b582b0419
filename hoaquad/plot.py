# ----------------------------------------------------------------------
# plot.py  Spectrum plots of complex records
# ----------------------------------------------------------------------

import numpy as np
from scipy import signal

from hoaquad.spectrum import _record

WIDTH_INCHES  = 8
HEIGHT_INCHES = 4
DOTS_PER_INCH = 100


def spectrum_png(x, path, title, fs):
    """Write the spectrum of x over -fs/2 .. fs/2 in dBFS to a PNG file.

    A Blackman-Harris window is applied and the scale is set so that a
    coherent complex tone of amplitude 1 peaks at 0 dBFS.
    """
    x = _record(x)
    fs = float(fs)
    if not np.isfinite(fs) or fs <= 0:
        raise ValueError(f"fs must be a positive frequency, got {fs}")

    # matplotlib is an optional extra, loaded only here
    try:
        from matplotlib.backends.backend_agg import FigureCanvasAgg
        from matplotlib.figure import Figure
    except ImportError as error:
        raise ImportError("spectrum_png needs matplotlib (pip install hoaquad[plot])") from error

    # Windowed spectrum
    window = signal.get_window("blackmanharris", x.size, fftbins=True)
    spectrum = np.fft.fftshift(np.fft.fft(x * window)) / window.sum()
    frequency = np.fft.fftshift(np.fft.fftfreq(x.size, d=1 / fs))
    level = 20 * np.log10(np.maximum(np.abs(spectrum), 1e-12))

    # Figure
    figure = Figure(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DOTS_PER_INCH)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.plot(frequency / 1e6, level, linewidth=0.7)
    axes.set_xlim(-fs / 2e6, fs / 2e6)
    axes.set_ylim(max(level.min(), -160) - 5, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DOTS_PER_INCH)
    return path
