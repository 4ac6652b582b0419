# ----------------------------------------------------------------------
# test_spectrum.py  Known answers of the spectrum figures
# ----------------------------------------------------------------------

import numpy as np
import pytest

from hoaquad.spectrum import (
    bits_to_levels,
    complex_record,
    difference,
    image_db,
    natural_mode_ratio,
    output_amplitude,
    rejection_db,
    sequences,
    sndr_db,
    tone_dbfs,
)

RECORD     = 512
SIGNAL_BIN = 194
CENTRE_BIN = 192

n = np.arange(RECORD)


def tone(amplitude, bin, length=RECORD, phase=0.0):
    index = np.arange(length)
    return amplitude * np.exp(1j * (2 * np.pi * bin * index / length + phase))


def imbalanced(x, ratio_db, image_phase=0.7):
    # x -> x + b conj(x), a known I/Q imbalance with |1 / b| = image ratio
    factor = 10 ** (-ratio_db / 20) * np.exp(1j * image_phase)
    return x + factor * np.conj(x)


# ----------------------------------------------------------------------
# Levels and scale
# ----------------------------------------------------------------------

def test_bits_map_to_levels():
    # 0 -> -1, 1 -> +1, booleans likewise
    assert bits_to_levels([0, 1, 1, 0]).tolist() == [-1.0, 1.0, 1.0, -1.0]
    assert bits_to_levels(np.array([True, False])).tolist() == [1.0, -1.0]


@pytest.mark.parametrize("bits", [[0, 2], [0.5, 1], [-1, 1], [0, np.nan], [], ["0", "1"], None])
def test_bits_refuse_other_values(bits):
    with pytest.raises(ValueError):
        bits_to_levels(bits)


def test_full_scale_and_half_scale():
    # Amplitude 1 reads 0 dBFS and amplitude 0.5 reads -6.02 dBFS
    assert tone_dbfs(tone(1.0, SIGNAL_BIN), SIGNAL_BIN) == pytest.approx(0.0, abs=0.01)
    assert tone_dbfs(tone(0.5, SIGNAL_BIN), SIGNAL_BIN) == pytest.approx(-6.02, abs=0.01)


def test_test_tone_per_rail():
    # -6 dBFS on each rail as I = 0.501 cos, Q = 0.501 sin
    amplitude = 10 ** (-6 / 20)
    angle = 2 * np.pi * SIGNAL_BIN * n / RECORD
    x = complex_record(amplitude * np.cos(angle), amplitude * np.sin(angle))
    assert tone_dbfs(x, SIGNAL_BIN) == pytest.approx(-6.0, abs=0.01)
    assert tone_dbfs(x, -SIGNAL_BIN) < -250


def test_negative_bin_forms_agree():
    # -194 and 512 - 194 name the same negative-frequency bin
    x = tone(0.25, -SIGNAL_BIN)
    assert tone_dbfs(x, -SIGNAL_BIN) == pytest.approx(-12.04, abs=0.01)
    assert tone_dbfs(x, RECORD - SIGNAL_BIN) == pytest.approx(-12.04, abs=0.01)


def test_sequences_split_positive_and_negative():
    # 0.3 at +194 and 0.1j at -194 come back exactly
    x = tone(0.3, SIGNAL_BIN) + tone(0.1, -SIGNAL_BIN, phase=np.pi / 2)
    positive, negative = sequences(x, SIGNAL_BIN)
    assert positive == pytest.approx(0.3, abs=1e-12)
    assert negative == pytest.approx(0.1j, abs=1e-12)


# ----------------------------------------------------------------------
# Image, swapped rails and on/off difference
# ----------------------------------------------------------------------

def test_swapped_i_and_q_flips_the_image():
    # A 40 dB image ratio reads +40 dB, and -40 dB with I and Q swapped
    x = imbalanced(tone(0.5, SIGNAL_BIN), 40.0)
    off = np.zeros(RECORD)
    assert image_db(complex_record(x.real, x.imag), off, SIGNAL_BIN) == pytest.approx(40.0, abs=0.01)
    assert image_db(complex_record(x.imag, x.real), off, SIGNAL_BIN) == pytest.approx(-40.0, abs=0.01)


def test_difference_removes_a_ringing_stage():
    # Ring at the band centre 1000x the tone, decaying over about 4 records
    rng = np.random.default_rng(11)
    level = 10 ** (-46 / 20)
    ring = 1000 * level * np.exp(-n / 2000) * np.exp(1j * (2 * np.pi * CENTRE_BIN * n / RECORD + 0.3))
    wanted = imbalanced(tone(level, SIGNAL_BIN), 45.0)
    off = ring + 1e-6 * rng.standard_normal(RECORD)
    on = ring + wanted + 1e-6 * rng.standard_normal(RECORD)

    assert tone_dbfs(difference(on, off), SIGNAL_BIN) == pytest.approx(-46.0, abs=0.1)
    assert image_db(on, off, SIGNAL_BIN) == pytest.approx(45.0, abs=0.2)

    # Without the difference, the ring leaks onto both bins
    assert abs(tone_dbfs(on, SIGNAL_BIN) + 46.0) > 3.0
    assert abs(image_db(on, np.zeros(RECORD), SIGNAL_BIN) - 45.0) > 3.0


def test_hann_image_ignores_a_detuned_ring():
    # First-stage record: 19 mV at bin 10, its image 40 dB down, 56 mV of
    # ring at bin 14.97 and 37 mV at bin 14, as bench fs sees at ss_cold
    k = np.arange(40)
    wanted = 0.019 * np.exp(2j * np.pi * 10 * k / 40)
    image = 0.019e-2 * np.exp(-2j * np.pi * 10 * k / 40 + 0.7j)
    ring = 0.056 * np.exp(2j * np.pi * 14.97 * k / 40 + 0.4j)
    other = 0.037 * np.exp(2j * np.pi * 14 * k / 40)
    on = wanted + image + ring + other
    off = np.zeros(40)

    assert image_db(on, off, 10, window="hann") == pytest.approx(40.0, abs=0.1)
    assert abs(image_db(on, off, 10) - 40.0) > 1.0

    # Twice the image reads 6 dB less, and I and Q swapped read negative
    assert image_db(wanted + 2 * image + ring + other, off, 10, window="hann") == pytest.approx(34.0, abs=0.1)
    swapped = complex_record(on.imag, on.real)
    assert image_db(swapped, off, 10, window="hann") < -30.0


def test_windowed_image_refuses_overlap_and_unknown_windows():
    x = np.exp(2j * np.pi * 10 * np.arange(40) / 40)
    with pytest.raises(ValueError):
        image_db(x, np.zeros(40), 1, window="hann")
    with pytest.raises(ValueError):
        image_db(x, np.zeros(40), 10, window="kaiser")
    with pytest.raises(ValueError):
        image_db(x, np.zeros(39), 10, window="hann")


def test_rejection_in_both_orders():
    # Outputs 0.1 and 0.001 (both sequences combined) give +40 dB, and -40 dB swapped
    zero = np.zeros(RECORD)
    large = tone(0.08, SIGNAL_BIN) + tone(0.06, -SIGNAL_BIN)
    small = tone(0.001, -SIGNAL_BIN)
    assert rejection_db(large, zero, small, zero, SIGNAL_BIN) == pytest.approx(40.0, abs=0.01)
    assert rejection_db(small, zero, large, zero, SIGNAL_BIN) == pytest.approx(-40.0, abs=0.01)


def test_one_rail_tone_has_both_sequences():
    # 20 mV on I alone: 10 mV in each sequence, 20 mV of output
    zero = np.zeros(RECORD)
    on_i = complex_record(0.02 * np.cos(2 * np.pi * SIGNAL_BIN * n / RECORD + 0.4), zero)
    positive, negative = sequences(on_i, SIGNAL_BIN)
    assert abs(positive) == pytest.approx(0.01, rel=1e-9)
    assert abs(negative) == pytest.approx(0.01, rel=1e-9)
    assert output_amplitude(on_i, SIGNAL_BIN) == pytest.approx(0.02, rel=1e-9)

    # The same tone on Q reads the same, a complex tone of 20 mV reads sqrt(2) more
    on_q = complex_record(zero, 0.02 * np.sin(2 * np.pi * SIGNAL_BIN * n / RECORD))
    assert output_amplitude(on_q, SIGNAL_BIN) == pytest.approx(0.02, rel=1e-9)
    assert output_amplitude(tone(0.02, SIGNAL_BIN), SIGNAL_BIN) == pytest.approx(0.02 * np.sqrt(2), rel=1e-9)


def test_one_rail_reference_against_the_supply():
    # Reference output 4 mV and 1 mV in the two sequences, supply 0.1 mV on I
    # and 0.05 mV on Q: sqrt(2 * 17) mV over sqrt(0.0125) mV
    zero = np.zeros(RECORD)
    reference = tone(0.004, SIGNAL_BIN, phase=0.3) + tone(0.001, -SIGNAL_BIN, phase=-1.1)
    supply = complex_record(1e-4 * np.cos(2 * np.pi * SIGNAL_BIN * n / RECORD),
                            5e-5 * np.sin(2 * np.pi * SIGNAL_BIN * n / RECORD + 0.2))
    expected = 20 * np.log10(np.sqrt(2 * 17e-6) / np.sqrt(1.25e-8))
    assert rejection_db(reference, zero, supply, zero, SIGNAL_BIN) == pytest.approx(expected, abs=1e-6)

    # Twice the reference reads 6.02 dB more, and the two swapped read negative
    assert rejection_db(2 * reference, zero, supply, zero, SIGNAL_BIN) == pytest.approx(expected + 6.0206, abs=1e-3)
    assert rejection_db(supply, zero, reference, zero, SIGNAL_BIN) == pytest.approx(-expected, abs=1e-6)


@pytest.mark.parametrize("record", [None, [], np.zeros((2, RECORD)), np.full(RECORD, np.nan), ["a"] * RECORD])
def test_output_amplitude_refuses_a_bad_record(record):
    with pytest.raises(ValueError):
        output_amplitude(record, SIGNAL_BIN)


def test_image_in_both_orders():
    # Positive above negative reads +20 dB, the reverse -20 dB
    zero = np.zeros(RECORD)
    assert image_db(tone(0.1, SIGNAL_BIN) + tone(0.01, -SIGNAL_BIN), zero, SIGNAL_BIN) \
        == pytest.approx(20.0, abs=0.01)
    assert image_db(tone(0.01, SIGNAL_BIN) + tone(0.1, -SIGNAL_BIN), zero, SIGNAL_BIN) \
        == pytest.approx(-20.0, abs=0.01)


# ----------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------

LONG       = 8192
LONG_BAND  = (3009, 3135)


@pytest.mark.parametrize("window", ["boxcar", "hann", "blackmanharris"])
def test_sndr_of_two_tones(window):
    # 0.5 against 0.0005 in band is 60 dB, and a 0 dBFS image outside is ignored
    x = tone(0.5, 3100, LONG) + tone(0.0005, 3040, LONG) + tone(1.0, -3072, LONG)
    assert sndr_db(x, LONG_BAND, window) == pytest.approx(60.0, abs=0.01)


def test_sndr_takes_the_larger_tone_in_either_order():
    # The stronger tone is the signal wherever it sits
    first = tone(0.5, 3100, LONG) + tone(0.005, 3040, LONG)
    second = tone(0.005, 3100, LONG) + tone(0.5, 3040, LONG)
    assert sndr_db(first, LONG_BAND) == pytest.approx(40.0, abs=0.01)
    assert sndr_db(second, LONG_BAND) == pytest.approx(40.0, abs=0.01)
    assert sndr_db(first, LONG_BAND, signal_bin=3040) == pytest.approx(-40.0, abs=0.01)


def test_sndr_of_white_noise():
    # Noise of power p leaves p M / N in M noise bins, so SNDR = A^2 N / (p M)
    rng = np.random.default_rng(5)
    power = 1e-4
    noise = np.sqrt(power / 2) * (rng.standard_normal(LONG) + 1j * rng.standard_normal(LONG))
    x = tone(0.5, 3072, LONG) + noise

    # A wide band of 1001 bins keeps the spread of the estimate near 0.2 dB
    expected = 10 * np.log10(0.25 * LONG / (power * (1001 - 7)))
    assert sndr_db(x, (2572, 3572)) == pytest.approx(expected, abs=0.5)


def test_sndr_refuses_bad_band_and_window():
    x = tone(0.5, 3072, LONG)
    with pytest.raises(ValueError):
        sndr_db(x, (3135, 3009))
    with pytest.raises(ValueError):
        sndr_db(x, (3009, 3135), window="kaiser")
    with pytest.raises(ValueError):
        sndr_db(x, (3009, 3135), signal_bin=3010)
    with pytest.raises(ValueError):
        sndr_db(x, (3069, 3075))
    with pytest.raises(ValueError):
        sndr_db(x, 3072)


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bin", [0, 256, 512, -256, 600, -300, 1.5, True, None])
def test_bin_out_of_range(bin):
    with pytest.raises(ValueError):
        tone_dbfs(tone(0.5, SIGNAL_BIN), bin)


def test_non_finite_samples():
    x = tone(0.5, SIGNAL_BIN)
    x[17] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        tone_dbfs(x, SIGNAL_BIN)
    with pytest.raises(ValueError, match="non-finite"):
        complex_record(np.full(4, np.inf), np.zeros(4))


def test_lengths_that_differ():
    with pytest.raises(ValueError, match="samples"):
        difference(tone(0.5, SIGNAL_BIN), tone(0.5, SIGNAL_BIN)[:-1])
    with pytest.raises(ValueError, match="samples"):
        complex_record(np.zeros(8), np.zeros(9))
    with pytest.raises(ValueError):
        image_db(tone(0.5, SIGNAL_BIN), np.zeros(RECORD - 1), SIGNAL_BIN)


def test_missing_and_empty_records():
    with pytest.raises(ValueError, match="missing"):
        tone_dbfs(None, SIGNAL_BIN)
    with pytest.raises(ValueError, match="empty"):
        tone_dbfs([], SIGNAL_BIN)
    with pytest.raises(ValueError):
        complex_record(np.zeros(4), np.zeros(4) + 1j)
    with pytest.raises(ValueError):
        tone_dbfs(np.zeros((2, RECORD)), SIGNAL_BIN)


def test_no_response_is_refused():
    # on equal to off leaves nothing to express in dB
    x = tone(0.5, SIGNAL_BIN)
    with pytest.raises(ValueError, match="zero"):
        image_db(x, x, SIGNAL_BIN)


# ----------------------------------------------------------------------
# Natural mode of the on/off difference
# ----------------------------------------------------------------------

def test_natural_mode_ratio_known_answer():
    # 3 mV at the pole over 1 mV and 0.5 mV + 0.5 mV on the stimulus bins
    off = tone(0.2, 15, 40)
    on = off + tone(3e-3, 15, 40) + tone(1e-3, 10, 40) + tone(0.5e-3, 14, 40) + tone(0.5e-3, -14, 40)
    assert natural_mode_ratio(on, off, 15, (10, 14)) == pytest.approx(1.5, rel=1e-9)
    assert natural_mode_ratio(off, on, 15, (10, 14)) == pytest.approx(1.5, rel=1e-9)


def test_natural_mode_counts_both_sequences_of_a_one_rail_tone():
    # 2 mV at the pole over 1 mV and a 2 mV tone on I alone (1 mV a sequence);
    # the positive sequence alone would give 1.0
    k = np.arange(40)
    off = tone(0.2, 15, 40)
    on = off + tone(2e-3, 15, 40) + tone(1e-3, 10, 40) + complex_record(2e-3 * np.cos(2 * np.pi * 14 * k / 40), np.zeros(40))
    assert natural_mode_ratio(on, off, 15, (10, 14)) == pytest.approx(2 / 3, rel=1e-9)


def test_natural_mode_of_a_linear_start_stays_below_one():
    # one complex pole at 3 pi / 4 released from the same state, with and without two tones
    pole = 0.998 * np.exp(3j * np.pi / 4)
    index = np.arange(48)
    stimulus = 0.05 * np.exp(2j * np.pi * 10 / 40 * index) + 0.02 * np.exp(2j * np.pi * 14 / 40 * index)
    runs = []
    for drive in (np.zeros(48), stimulus):
        state, out = 0.4 + 0.1j, []
        for value in drive + 0.5:
            out.append(state)
            state = pole * state + 0.3 * value
        runs.append(np.array(out)[8:])
    ratio = natural_mode_ratio(runs[1], runs[0], 15, (10, 14))
    assert 0.2 < ratio < 1.0


def test_natural_mode_needs_a_stimulus():
    x = tone(0.2, 15, 40)
    with pytest.raises(ValueError, match="empty"):
        natural_mode_ratio(x + tone(1e-3, 15, 40), x, 15, (10, 14))


# ----------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------

def test_spectrum_png(tmp_path):
    # An 800 x 400 PNG is written
    from hoaquad.plot import spectrum_png

    path = tmp_path / "spectrum.png"
    spectrum_png(tone(0.5, SIGNAL_BIN), path, "Test tone", 13e6)
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 800
    assert int.from_bytes(header[20:24], "big") == 400
