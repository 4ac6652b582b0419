# ----------------------------------------------------------------------
# test_ngspice.py  Known answers of the wrdata reader and sampler
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from hoaquad.ngspice import clock_instants, decisions, read_wrdata, sample

CASES  = Path(__file__).parent / "cases"
PERIOD = 1 / 13e6
EDGE   = 0.5e-9
VDDD   = 1.8


def write_table(path, rows, header=None):
    lines = [" ".join(header)] if header else []
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def logic_waveform(bits, delay):
    # Each bit is held for one period from delay + k T, with 0.5 ns edges
    time = [0.0]
    values = [VDDD * bits[0]]
    for index, bit in enumerate(bits[1:], start=1):
        start = delay + index * PERIOD
        time += [start, start + EDGE]
        values += [values[-1], VDDD * bit]
    time.append(delay + len(bits) * PERIOD)
    values.append(values[-1])
    return np.array(time), np.array(values)


# ----------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------

def test_kept_case_with_vector_names():
    # Pairs layout with a wr_vecnames header, as ngspice writes it
    data = read_wrdata(CASES / "dout_vecnames.txt")
    assert list(data) == ["time", "v(douti)", "v(doutq)"]
    assert data["time"][3] == pytest.approx(38.7e-9)
    assert data["v(douti)"][3] == 1.8
    assert data["v(doutq)"][7] == 0.0


def test_kept_case_decisions_at_mid_interval():
    # Mid-interval instants read I = 0 1 0 1 1 and Q = 1 1 1 0 0
    data = read_wrdata(CASES / "dout_vecnames.txt")
    instants = clock_instants(PERIOD / 4, PERIOD / 2, 5)
    assert decisions(data["time"], data["v(douti)"], instants, 0.9).tolist() == [0, 1, 0, 1, 1]
    assert decisions(data["time"], data["v(doutq)"], instants, 0.9).tolist() == [1, 1, 1, 0, 0]


def test_pairs_without_header(tmp_path):
    rows = [[0.0, 1.0, 0.0, 2.0], [1e-9, 1.5, 1e-9, 2.5]]
    data = read_wrdata(write_table(tmp_path / "pairs.txt", rows), names=["v(a)", "v(b)"])
    assert data["time"].tolist() == [0.0, 1e-9]
    assert data["v(a)"].tolist() == [1.0, 1.5]
    assert data["v(b)"].tolist() == [2.0, 2.5]


def test_single_scale_with_and_without_header(tmp_path):
    rows = [[0.0, 1.0, 2.0, 3.0], [1e-9, 1.5, 2.5, 3.5]]
    named = read_wrdata(write_table(tmp_path / "named.txt", rows, ["time", "v(a)", "v(b)", "v(c)"]))
    assert named["v(c)"].tolist() == [3.0, 3.5]
    bare = read_wrdata(write_table(tmp_path / "bare.txt", rows), single_scale=True)
    assert bare["vector3"].tolist() == [3.0, 3.5]


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_and_header_only_files(tmp_path):
    (tmp_path / "empty.txt").write_text("\n \n")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(tmp_path / "empty.txt")
    (tmp_path / "header.txt").write_text("time v(a)\n")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(tmp_path / "header.txt")


def test_ragged_line(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9\n")
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path)


def test_non_numeric_line(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 x2.5\n")
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(path)


def test_nan_sample(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 2.5\n")
    with pytest.raises(ValueError, match="nan"):
        read_wrdata(path)


def test_scales_that_differ(tmp_path):
    path = write_table(tmp_path / "plots.txt", [[0.0, 1.0, 0.0, 2.0], [1e-9, 1.5, 2e-9, 2.5]])
    with pytest.raises(ValueError, match="scale"):
        read_wrdata(path)


def test_names_that_do_not_match(tmp_path):
    path = write_table(tmp_path / "pairs.txt", [[0.0, 1.0, 0.0, 2.0]])
    with pytest.raises(ValueError):
        read_wrdata(path, names=["v(a)"])
    with pytest.raises(ValueError):
        read_wrdata(CASES / "dout_vecnames.txt", names=["v(doutq)", "v(douti)"])


# ----------------------------------------------------------------------
# Sampling and decisions
# ----------------------------------------------------------------------

def test_clock_instants():
    # Start, spacing and count as given
    instants = clock_instants(1e-9, PERIOD, 4)
    assert instants == pytest.approx([1e-9, 1e-9 + PERIOD, 1e-9 + 2 * PERIOD, 1e-9 + 3 * PERIOD])
    with pytest.raises(ValueError):
        clock_instants(0.0, -PERIOD, 4)
    with pytest.raises(ValueError):
        clock_instants(0.0, PERIOD, 0)


def test_sample_interpolates():
    # A ramp of 1 V/ns reads 0.25 V at 0.25 ns
    assert sample([0.0, 1e-9, 2e-9], [0.0, 1.0, 2.0], [0.25e-9, 1.5e-9]) == pytest.approx([0.25, 1.5])


def test_sample_refuses_instants_outside_the_record():
    with pytest.raises(ValueError, match="outside"):
        sample([0.0, 1e-9], [0.0, 1.0], [1.1e-9])
    with pytest.raises(ValueError, match="outside"):
        sample([0.0, 1e-9], [0.0, 1.0], [-1e-12])


def test_sample_refuses_garbled_records():
    with pytest.raises(ValueError):
        sample([0.0, 1e-9, 2e-9], [0.0, 1.0], [0.5e-9])
    with pytest.raises(ValueError):
        sample([0.0, np.nan], [0.0, 1.0], [0.5e-9])
    with pytest.raises(ValueError):
        sample([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], [0.5e-9])
    with pytest.raises(ValueError):
        sample([], [], [0.0])


def test_decisions_at_mid_phase():
    # Bits changing 2 ns after each clock edge read back exactly at mid-period
    bits = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0]
    time, values = logic_waveform(bits, delay=2e-9)
    instants = clock_instants(2e-9 + PERIOD / 2, PERIOD, len(bits))
    assert decisions(time, values, instants, VDDD / 2).tolist() == bits


def test_decisions_on_the_wrong_edge():
    # Sampling on the edge itself meets a level between 0 and 1 and is refused
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    time, values = logic_waveform(bits, delay=2e-9)
    edges = clock_instants(2e-9 + PERIOD + EDGE / 2, PERIOD, len(bits) - 1)
    with pytest.raises(ValueError, match="threshold"):
        decisions(time, values, edges, VDDD / 2)

    # Sampling 1 ns before each change reads the previous bit, so the stream lags by one
    early = clock_instants(2e-9 + PERIOD - 1e-9, PERIOD, len(bits) - 1)
    read = decisions(time, values, early, VDDD / 2).tolist()
    assert read == bits[:-1]
    assert read != bits[1:]


def test_decisions_refuse_a_weak_level():
    # 0.95 V on a 1.8 V swing is inside the 0.18 V guard band
    time = [0.0, 1e-9]
    with pytest.raises(ValueError, match="threshold"):
        decisions(time, [0.95, 0.95], [0.5e-9], 0.9)
    assert decisions(time, [1.1, 0.7], [0.0, 1e-9], 0.9).tolist() == [1, 0]
    with pytest.raises(ValueError):
        decisions(time, [1.1, 0.7], [0.0], 0.0)
