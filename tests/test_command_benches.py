# ----------------------------------------------------------------------
# test_command_benches.py  Figures of the mod and fs benches
# ----------------------------------------------------------------------

import numpy
import pytest

from hoaquad.benches import fs, mod, run

VDDD = 1.8


def write_table(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>16}" for name in names)] + [" ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ideal_loop(count, amplitude, bin, record=512):
    """Bits of the ideal second-order loop for a complex tone."""
    pole = numpy.exp(3j * numpy.pi / 4)
    tone = amplitude * numpy.exp(2j * numpy.pi * bin / record * numpy.arange(count))
    first = second = 0j
    bits = numpy.zeros(count, complex)
    for index in range(count):
        decision = (1 if second.real >= 0 else -1) + 1j * (1 if second.imag >= 0 else -1)
        bits[index] = decision
        first, second = pole * first + 0.3 * (tone[index] - decision), pole * second - 0.4j * first - 0.24 * pole * decision
    return bits


def mod_files(folder, bits, swap=False):
    # grid of the linearized record: a quarter period from a quarter period before the first sample
    time = mod.first_sample() - mod.PERIOD / 4 + numpy.arange(4 * len(bits)) * mod.PERIOD / 4
    held = numpy.repeat(bits, 4)
    high_i, high_q = (held.imag > 0, held.real > 0) if swap else (held.real > 0, held.imag > 0)
    write_table(folder / "bits.txt", {"time": time, "v(douti)": VDDD * high_i, "v(doutq)": VDDD * high_q})


LOG = """
swing_i1 = 4.0e-01 at= 1e-06
swing_q1 = 4.5e-01 at= 1e-06
swing_i2 = 3.0e-01 at= 1e-06
swing_q2 = 2.0e-01 at= 1e-06
avg_vvdda = -3.0e-03 from= 1e-06 to= 2e-06
avg_vvddd = -5.0e-04 from= 1e-06 to= 2e-06
avg_vsrefp = -1.0e-05 from= 1e-06 to= 2e-06
avg_vsrefn = 1.0e-05 from= 1e-06 to= 2e-06
avg_vsvcm = 0 from= 1e-06 to= 2e-06
"""


@pytest.fixture
def loop_bits():
    return ideal_loop(mod.SETTLING + mod.RECORD, 0.5, 194)[mod.SETTLING:]


def test_mod_reads_the_tone_swing_and_power(tmp_path, loop_bits):
    mod_files(tmp_path, loop_bits)
    values, record = mod.figures(tmp_path, LOG, 1.8, VDDD)
    assert values["tone_dbfs"] == pytest.approx(-6.02, abs=0.3)
    assert values["swing_v"] == pytest.approx(0.45)
    # 1.8 * 3 mA + 1.8 * 0.5 mA + 1.15 * 10 uA - 0.65 * 10 uA
    assert values["power_mw"] == pytest.approx(6.3 + 0.005, abs=1e-6)
    assert numpy.array_equal(record, loop_bits)


def test_mod_tone_is_on_the_positive_bin(tmp_path, loop_bits):
    # I and Q swapped turn the tone to -194 and leave unshaped noise on +194
    mod_files(tmp_path, loop_bits, swap=True)
    values, _ = mod.figures(tmp_path, LOG, 1.8, VDDD)
    assert values["tone_dbfs"] < -16


def test_mod_reads_the_bits_on_their_own_clock_edge(tmp_path, loop_bits):
    # bits a half period late change at the sampling instants, which must be refused
    mod_files(tmp_path, loop_bits)
    text = (tmp_path / "bits.txt").read_text().split("\n")
    grid = numpy.loadtxt(text[1:-1])
    grid[:, 1:] = numpy.roll(grid[:, 1:], 2, axis=0)
    grid[1::4, 1:] = VDDD / 2
    write_table(tmp_path / "bits.txt", {"time": grid[:, 0], "v(douti)": grid[:, 1], "v(doutq)": grid[:, 2]})
    with pytest.raises(ValueError):
        mod.figures(tmp_path, LOG, 1.8, VDDD)


def test_mod_fails_without_its_data(tmp_path, loop_bits):
    with pytest.raises(FileNotFoundError):
        mod.figures(tmp_path, LOG, 1.8, VDDD)
    mod_files(tmp_path, loop_bits)
    with pytest.raises(Exception):
        mod.figures(tmp_path, LOG.replace("swing_q2", "swing_x2"), 1.8, VDDD)


# first stage
# Reference output: 4 mV positive and 1 mV negative sequence at 4.55 MHz
REFERENCE = (0.004, 0.001)


def stage_record(image_ratio, ring=True, supply=0.0, wanted=1.0, ring_amplitude=0.3):
    """Outputs of a stage at the record instants, with a large shared ring."""
    count = fs.SETTLING + fs.RECORD
    index = numpy.arange(count)
    ringing = ring_amplitude * numpy.exp(2j * numpy.pi * 0.375 * index) * 0.999 ** index if ring else 0
    image = 0
    if image_ratio is not None:
        image = 0.01 * (numpy.exp(2j * numpy.pi * fs.IMAGE_BIN / fs.RECORD * index) + image_ratio * numpy.exp(-2j * numpy.pi * fs.IMAGE_BIN / fs.RECORD * index))
    phase = 2 * numpy.pi * fs.RIPPLE_BIN / fs.RECORD * index
    reference = REFERENCE[0] * numpy.exp(1j * (phase + 0.3)) + REFERENCE[1] * numpy.exp(-1j * (phase - 0.8))
    ripple = wanted * reference + supply * numpy.cos(phase)
    return (ringing + image + ripple)[fs.SETTLING:]


def fs_file(folder, name, record):
    instants = fs.first_sample() + numpy.arange(fs.RECORD) * fs.PERIOD
    time = numpy.concatenate([[instants[0] - fs.PERIOD / 4], instants, [instants[-1] + fs.PERIOD / 8]])
    padded = numpy.concatenate([[record[0]], record, [record[-1]]])
    write_table(folder / f"fs_{name}.txt", {"time": time, "v(i1p)": 0.9 + padded.real / 2, "v(i1n)": 0.9 - padded.real / 2,
                                             "v(q1p)": 0.9 + padded.imag / 2, "v(q1n)": 0.9 - padded.imag / 2})


def fs_runs(folder, wanted=1.0, supply=0.0004, input_ring=0.3, supply_ring=0.3):
    fs_file(folder, "off", stage_record(None, wanted=0))
    fs_file(folder, "input", stage_record(1e-3, wanted=wanted, ring_amplitude=input_ring))
    fs_file(folder, "supply", stage_record(None, wanted=0, supply=supply, ring_amplitude=supply_ring))


# both rails at 4.55 MHz: sqrt(2 (4^2 + 1^2)) mV, against 0.4 mV on I alone
REFERENCE_MV = numpy.sqrt(2 * (4 ** 2 + 1 ** 2))
PSRR_DB = 20 * numpy.log10(REFERENCE_MV / 0.4)


def test_fs_figures_known_answer(tmp_path):
    # image 1e-3 (60 dB) under a ring 30 times the tone
    fs_runs(tmp_path)
    values = fs.figures(tmp_path)
    assert values["image_db"] == pytest.approx(60.0, abs=0.1)
    assert values["reference_mv"] == pytest.approx(REFERENCE_MV, rel=1e-6)
    assert values["supply_mv"] == pytest.approx(0.4, rel=1e-6)
    assert values["psrr_db"] == pytest.approx(PSRR_DB, abs=1e-4)


def test_fs_reads_twice_the_reference(tmp_path):
    fs_runs(tmp_path, wanted=2.0)
    assert fs.figures(tmp_path)["psrr_db"] == pytest.approx(PSRR_DB + 6.0206, abs=1e-3)


def test_fs_supply_and_input_are_not_swapped(tmp_path):
    # the supply run carries the reference output and the input run the ripple output
    fs_file(tmp_path, "off", stage_record(None, wanted=0))
    fs_file(tmp_path, "input", stage_record(1e-3, wanted=0, supply=0.0004))
    fs_file(tmp_path, "supply", stage_record(None))
    assert fs.figures(tmp_path)["psrr_db"] == pytest.approx(-PSRR_DB, abs=1e-4)


def test_fs_refuses_a_ring_that_changes_with_the_input(tmp_path):
    # the input run rings 0.1 V less than the off run, against 15 mV of stimulus output
    fs_runs(tmp_path, input_ring=0.2)
    with pytest.raises(ValueError, match="input run rings"):
        fs.figures(tmp_path)


def test_fs_refuses_a_ring_that_changes_with_the_supply(tmp_path):
    fs_runs(tmp_path, supply_ring=0.31)
    with pytest.raises(ValueError, match="supply run rings"):
        fs.figures(tmp_path)


def test_fs_premise_counts_both_sequences_of_the_reference(tmp_path):
    # 18 mV more ring against 10 mV at 3.25 MHz and 4 + 1 mV at 4.55 MHz reads
    # 1.2; without the negative sequence of the reference it would be 1.29
    fs_runs(tmp_path)
    ring = 0.018 * numpy.exp(2j * numpy.pi * fs.NATURAL_BIN / fs.RECORD * numpy.arange(fs.RECORD))
    fs_file(tmp_path, "input", stage_record(1e-3) + ring)
    values = fs.figures(tmp_path)
    assert values["natural_input"] == pytest.approx(0.018 / (0.01 + 1e-5 + 0.005), rel=1e-6)


def test_fs_prints_the_ring_ratios(tmp_path):
    fs_runs(tmp_path)
    values = fs.figures(tmp_path)
    assert values["natural_input"] < 1e-6
    assert values["natural_supply"] < 1e-6


def test_fs_fails_on_a_missing_run(tmp_path):
    fs_runs(tmp_path)
    (tmp_path / "fs_supply.txt").unlink()
    with pytest.raises(FileNotFoundError):
        fs.figures(tmp_path)


def test_fs_fails_on_a_garbled_run(tmp_path):
    fs_runs(tmp_path)
    lines = (tmp_path / "fs_supply.txt").read_text().split("\n")
    lines[5] = lines[5].replace("e-01", "e-0x", 1)
    (tmp_path / "fs_supply.txt").write_text("\n".join(lines))
    with pytest.raises(ValueError, match="not a number"):
        fs.figures(tmp_path)


def test_fs_fails_on_a_missing_output(tmp_path):
    fs_runs(tmp_path)
    text = (tmp_path / "fs_input.txt").read_text()
    (tmp_path / "fs_input.txt").write_text(text.replace("v(q1n)", "v(q2n)", 1))
    with pytest.raises(ValueError, match="holds no q1n"):
        fs.figures(tmp_path)


def test_fs_tolerance_is_halved_for_the_rerun():
    assert ".options reltol=0.0003 trtol=7\n" in fs.control()
    assert ".options reltol=0.00015 trtol=3.5\n" in fs.control(0.5)


def test_mod_plot_writes_a_picture(tmp_path, loop_bits):
    mod_files(tmp_path, loop_bits)
    mod.plot(tmp_path, tmp_path / "spectrum.png")
    assert (tmp_path / "spectrum.png").read_bytes()[:4] == b"\x89PNG"


# Operating point of every command-bench deck
CONVERGED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
FELL_BACK = """Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_a_converged_operating_point_passes():
    run.require_dc_solution(CONVERGED, "deck")


def test_the_transient_op_fallback_fails():
    with pytest.raises(run.SimulationError, match="did not converge"):
        run.require_dc_solution(FELL_BACK, "deck")

