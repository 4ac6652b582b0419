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


def fs_file(folder, name, record, cm_i=0.9, cm_q=0.9, vcm=0.9):
    """A run's table at the held instants; a common mode or the VCM pin may be one value or one per instant."""
    instants = fs.first_sample() + numpy.arange(len(record)) * fs.PERIOD
    time = numpy.concatenate([[instants[0] - fs.PERIOD / 4], instants, [instants[-1] + fs.PERIOD / 8]])

    def padded(values):
        values = numpy.broadcast_to(values, record.shape)
        return numpy.concatenate([[values[0]], values, [values[-1]]])

    x, cm_i, cm_q, vcm = padded(record), padded(cm_i), padded(cm_q), padded(vcm)
    write_table(folder / f"fs_{name}.txt", {"time": time, "v(i1p)": cm_i + x.real / 2, "v(i1n)": cm_i - x.real / 2,
                                             "v(q1p)": cm_q + x.imag / 2, "v(q1n)": cm_q - x.imag / 2, "v(vcm)": vcm})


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



# common modes of the outputs and the VCM pin
def test_fs_reads_the_common_modes(tmp_path):
    # Q rail of the input run 0.1 V low at one instant, VCM pin 50 mV low in the supply run
    fs_runs(tmp_path)
    dip = numpy.full(fs.RECORD, 0.9)
    dip[17] = 0.8
    fs_file(tmp_path, "input", stage_record(1e-3), cm_q=dip)
    fs_file(tmp_path, "supply", stage_record(None, wanted=0, supply=0.0004), vcm=numpy.where(numpy.arange(fs.RECORD) == 30, 0.85, 0.9))
    values = fs.figures(tmp_path)
    assert values["cm_low_v"] == pytest.approx(0.8, abs=1e-9)
    assert values["cm_high_v"] == pytest.approx(0.9, abs=1e-9)
    assert values["vcm_low_v"] == pytest.approx(0.85, abs=1e-9)
    assert values["vcm_high_v"] == pytest.approx(0.9, abs=1e-9)
    # the figures are those of the untouched runs
    assert values["image_db"] == pytest.approx(60.0, abs=0.1)


def test_fs_common_mode_is_the_mean_of_both_outputs(tmp_path):
    # a differential output of 0.6 V about 0.7 V: the common mode is 0.7 V, not an output's 0.4 or 1.0 V
    fs_runs(tmp_path)
    fs_file(tmp_path, "off", numpy.full(fs.RECORD, 0.6 + 0.6j), cm_i=0.7, cm_q=0.75)
    values = fs.common_modes({"off": fs.held_values(tmp_path, "off", fs.RECORD)})
    assert values["cm_low_v"] == pytest.approx(0.7, abs=1e-9)
    assert values["cm_high_v"] == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("rails", [(0.6, 0.95), (0.95, 0.6)])
def test_fs_common_mode_picks_the_worst_rail_in_either_order(tmp_path, rails):
    fs_runs(tmp_path)
    fs_file(tmp_path, "off", stage_record(None, wanted=0), cm_i=rails[0], cm_q=rails[1])
    values = fs.common_modes({name: fs.held_values(tmp_path, name, fs.RECORD) for name in fs.RUNS})
    assert values["cm_low_v"] == pytest.approx(0.6, abs=1e-9)
    assert values["cm_high_v"] == pytest.approx(0.95, abs=1e-9)


def hold_file(folder, cycles, cm_i, cm_q, vcm, second_low=0.4):
    """A hold run: first-stage outputs and VCM pin per instant, the second stage swinging down to second_low."""
    fs_file(folder, "hold", numpy.full(cycles, 0.1 + 0.05j), cm_i=cm_i, cm_q=cm_q, vcm=vcm)
    path = folder / "fs_hold.txt"
    lines = path.read_text().splitlines()
    count = len(lines) - 1
    second = numpy.linspace(0.9, second_low, count)
    rows = [lines[0] + "".join(f" {name:>16}" for name in ("v(i2p)", "v(i2n)", "v(q2p)", "v(q2n)"))]
    rows += [line + "".join(f" {value: .9e}" for value in (second[k], 1.8 - second[k], 0.9, 0.9)) for k, line in enumerate(lines[1:])]
    path.write_text("\n".join(rows) + "\n")


def test_fs_hold_reads_the_common_mode_against_the_vcm_pin(tmp_path):
    # the VCM pin sags to 0.75 V and the Q common mode to 0.55 V in the same cycle: 0.2 V off the pin
    cycles = 100
    index = numpy.arange(cycles)
    vcm = numpy.where(index >= 60, 0.75, 0.9)
    cm_q = numpy.where(index == 70, 0.55, vcm + 0.04)
    hold_file(tmp_path, cycles, cm_i=vcm + 0.03, cm_q=cm_q, vcm=vcm, second_low=0.05)
    values = fs.hold_figures(tmp_path, cycles)
    assert values["hold_cm_error_v"] == pytest.approx(0.2, abs=1e-9)
    assert values["hold_cm_low_v"] == pytest.approx(0.55, abs=1e-9)
    assert values["hold_cm_high_v"] == pytest.approx(0.94, abs=1e-9)
    assert values["hold_vcm_low_v"] == pytest.approx(0.75, abs=1e-9)
    assert values["hold_vcm_high_v"] == pytest.approx(0.9, abs=1e-9)
    assert values["hold_out2_low_v"] < 0.06


def test_fs_hold_error_follows_the_pin_not_0v9(tmp_path):
    # a stage whose common mode follows a sagging pin is 0.03 V off it, not 0.15 V off 0.9 V
    cycles = 60
    vcm = numpy.linspace(0.9, 0.75, cycles)
    hold_file(tmp_path, cycles, cm_i=vcm + 0.03, cm_q=vcm - 0.01, vcm=vcm)
    assert fs.hold_figures(tmp_path, cycles)["hold_cm_error_v"] == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("offsets", [(0.12, -0.02), (-0.02, 0.12), (-0.12, 0.02)])
def test_fs_hold_error_is_the_largest_of_either_rail_and_sign(tmp_path, offsets):
    cycles = 60
    hold_file(tmp_path, cycles, cm_i=0.9 + offsets[0], cm_q=0.9 + offsets[1], vcm=0.9)
    assert fs.hold_figures(tmp_path, cycles)["hold_cm_error_v"] == pytest.approx(0.12, abs=1e-9)


def test_fs_hold_reads_from_its_first_cycle_after_the_dip(tmp_path):
    # 0.3 V off the pin in the last cycle before the reading starts is not seen; in its first cycle it is
    cycles = 60
    for cycle, error in ((fs.HOLD_FROM - 1, 0.0), (fs.HOLD_FROM, 0.3)):
        hold_file(tmp_path, cycles, cm_i=numpy.where(numpy.arange(cycles) == cycle, 0.6, 0.9), cm_q=0.9, vcm=0.9)
        assert fs.hold_figures(tmp_path, cycles)["hold_cm_error_v"] == pytest.approx(error, abs=1e-9)
    with pytest.raises(ValueError, match="ends before"):
        fs.hold_figures(tmp_path, fs.HOLD_FROM)


def test_fs_hold_fails_on_a_short_run(tmp_path):
    hold_file(tmp_path, 60, cm_i=0.9, cm_q=0.9, vcm=0.9)
    with pytest.raises(ValueError, match="outside the record"):
        fs.hold_figures(tmp_path, 61)


def test_fs_hold_fails_without_the_second_stage(tmp_path):
    fs_file(tmp_path, "hold", numpy.zeros(60, complex))
    with pytest.raises(ValueError, match="holds no i2p, i2n, q2p, q2n"):
        fs.hold_figures(tmp_path, 60)


def test_fs_hold_deck_runs_the_off_stimulus_for_its_cycles():
    text = fs.hold_control(100)
    end = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    assert end == [pytest.approx(fs.first_sample() + 99 * fs.PERIOD + fs.PERIOD / 8, rel=1e-6)]
    assert text.index(f"alterparam vdip={fs.HOLD_DIP}") < text.index("reset") < text.index("tran ")
    assert "amp_" not in text
    assert ".save v(i1p) v(i1n) v(q1p) v(q1n) v(vcm) v(i2p) v(i2n) v(q2p) v(q2n)" in text
    assert "benches/stage1_next.sp" in fs.HOLD_CIRCUIT and "benches/stage1_load.sp" not in fs.HOLD_CIRCUIT
    assert "benches/stage1_load.sp" in fs.CIRCUIT


def test_fs_fails_without_the_vcm_pin(tmp_path):
    fs_runs(tmp_path)
    path = tmp_path / "fs_off.txt"
    lines = [line.rsplit(None, 1)[0] for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="holds no vcm"):
        fs.figures(tmp_path)


def test_fs_names_the_common_modes_when_the_premise_fails(tmp_path):
    fs_runs(tmp_path, supply_ring=0.31)
    fs_file(tmp_path, "off", stage_record(None, wanted=0), cm_i=0.42)
    with pytest.raises(ValueError, match="output common mode 0.420 to 0.900 V, VCM pin 0.900 to 0.900 V"):
        fs.figures(tmp_path)
