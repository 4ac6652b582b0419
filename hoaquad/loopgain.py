# ----------------------------------------------------------------------
# loopgain.py  Loop gain, crossover and phase margin from AC runs
# ----------------------------------------------------------------------

import numpy as np


def _response(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} must be numeric, got {array.dtype}")
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a sequence of at least two points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} has a non-finite value at index {bad}")
    return array.astype(complex)


def _frequency(values):
    frequency = _response(values, "frequency")
    if np.any(frequency.imag != 0) or np.any(frequency.real <= 0):
        raise ValueError("frequency must be real and positive")
    frequency = frequency.real
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise from point to point")
    return frequency


def _same_length(*arrays):
    if len({array.size for array in arrays}) != 1:
        raise ValueError(f"responses of unequal length: {[array.size for array in arrays]}")


# ----------------------------------------------------------------------
# Loop gain from two injections
# ----------------------------------------------------------------------

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from series voltage and shunt current injection at one break.

    Each ratio is the return over the forward quantity, negated, so both
    read the loop gain where the break is ideal; 1/(1+T) is the sum of
    1/(1+Tv) and 1/(1+Ti).
    """
    tv = _response(voltage_ratio, "voltage ratio")
    ti = _response(current_ratio, "current ratio")
    _same_length(tv, ti)
    return (tv * ti - 1) / (tv + ti + 2)


def blackman(live, dead):
    """Loop gain from the impedance of one node with the loop live and dead."""
    live = _response(live, "live impedance")
    dead = _response(dead, "dead impedance")
    _same_length(live, dead)
    if np.any(live == 0):
        raise ValueError("live impedance is zero at some point")
    return dead / live - 1


# ----------------------------------------------------------------------
# Crossover and margin
# ----------------------------------------------------------------------

def phase_margin(frequency, gain):
    """Frequency and phase margin of the first falling 0 dB crossing.

    The phase is unwrapped from the first point, where a negative-feedback
    loop reads near 0 degrees, and the phase at the crossing is folded into
    (-360, 0] before 180 degrees are added.
    """
    frequency = _frequency(frequency)
    gain = _response(gain, "loop gain")
    _same_length(frequency, gain)
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at some point")

    magnitude = np.log(np.abs(gain))
    falling = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if falling.size == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    index = int(falling[0])

    # log-frequency interpolation between the two points around the crossing
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logf = np.log(frequency[index:index + 2])
    crossover = float(np.exp(logf[0] + share * (logf[1] - logf[0])))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
    folded = at_crossing - 360 * np.ceil(at_crossing / 360)
    return crossover, float(180 + folded)


def lowest(margins):
    """Name and value of the smallest of named margins."""
    if not margins:
        raise ValueError("no margins given")
    for name, value in margins.items():
        if not np.isfinite(value):
            raise ValueError(f"margin {name} is {value}")
    name = min(margins, key=margins.get)
    return name, margins[name]
