# ----------------------------------------------------------------------
# test_benches.py  Settling and log reading of the command benches
# ----------------------------------------------------------------------

import numpy
import pytest

from hoaquad.benches.run import SimulationError, measures
from hoaquad.benches import step as step_bench
from hoaquad.benches.step import settling_ns


EDGE  = 10e-9     # ph2 at VDDD/2
END   = 43e-9     # 1 ns before the next CLK edge of an unstretched phase 2
HELD  = 130e-9    # end of the stretched phase 2
VDDD  = 1.8


def exponential(tau, size=1.0, delay=0.0, end=HELD):
    time = numpy.linspace(0, end, int(end / 10e-12) + 1)
    step = numpy.where(time < EDGE + delay, 0.0, size * (1 - numpy.exp(-(time - EDGE - delay) / tau)))
    return time, step


def phase(time, edge=EDGE, rise=0.4e-9):
    return VDDD * numpy.clip((time - edge) / rise + 0.5, 0, 1)


def end_of_window_ns(time, step, start, end):
    """The former reading: final value at end, which hides what settles after it."""
    final = numpy.interp(end, time, step)
    size = abs(final - numpy.interp(start, time, step))
    inside = (time >= start) & (time <= end)
    outside = numpy.abs(step[inside] - final) > step_bench.TOLERANCE * size
    return (time[inside][numpy.nonzero(outside)[0][-1]] - start) * 1e9


# settling: known answers
def test_settling_of_an_exponential_in_an_8_tau_window():
    # 0.1 % of a first-order step is reached after tau * ln(1000) = 6.91 tau,
    # inside a phase 2 of 8 tau; a final value taken at 8 tau reads 6.62 tau
    tau = (END - EDGE) / 8
    time, step = exponential(tau)
    assert settling_ns(time, step, EDGE) == pytest.approx(tau * 1e9 * numpy.log(1000), abs=0.01)
    assert end_of_window_ns(time, step, EDGE, EDGE + 8 * tau) == pytest.approx(
        -tau * 1e9 * numpy.log(1e-3 + numpy.exp(-8)), abs=0.01)


def test_settling_scales_with_tau():
    slow = settling_ns(*exponential(4e-9), EDGE)
    fast = settling_ns(*exponential(2e-9), EDGE)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_settling_counts_from_the_phase_2_edge():
    # the step and ph2 both 2 ns later: the same reading, the edge found 2 ns later
    time, step = exponential(3e-9)
    _, late = exponential(3e-9, delay=2e-9)
    on_time_edge = step_bench.rising_edge(time, phase(time), VDDD / 2, 0.0)
    late_edge = step_bench.rising_edge(time, phase(time, EDGE + 2e-9), VDDD / 2, 0.0)
    assert on_time_edge == pytest.approx(EDGE, abs=1e-12)
    assert late_edge - on_time_edge == pytest.approx(2e-9, abs=1e-12)
    assert settling_ns(time, late, late_edge) == pytest.approx(settling_ns(time, step, on_time_edge), abs=0.01)

    # the step 2 ns later than the edge it is read from takes 2 ns longer
    assert settling_ns(time, late, on_time_edge) - settling_ns(time, step, on_time_edge) == pytest.approx(2.0, abs=0.01)


def test_settling_of_a_falling_step():
    rising = settling_ns(*exponential(3e-9, size=0.3), EDGE)
    falling = settling_ns(*exponential(3e-9, size=-0.3), EDGE)
    assert rising == pytest.approx(falling)


def test_settling_sees_late_ringing():
    time, step = exponential(1e-9)
    ringing = step + 0.01 * numpy.exp(-(time - EDGE) / 5e-9) * numpy.sin(2 * numpy.pi * 200e6 * time) * (time > EDGE)
    assert settling_ns(time, ringing, EDGE) > settling_ns(time, step, EDGE) + 3


def test_a_tail_past_the_window_fails():
    # a 4.4 ns tail needs 30.39 ns; against the value 1 ns before the next edge
    # it would read 28.5 ns and pass 30 ns
    time, step = exponential(4.4e-9)
    assert end_of_window_ns(time, step, EDGE, END) < 30
    assert settling_ns(time, step, EDGE) == pytest.approx(4.4 * numpy.log(1000), abs=0.01)
    assert settling_ns(time, step, EDGE) > 30


def test_a_small_slow_tail_fails():
    # 0.4 % left with 25 ns: hidden by the end-of-window value, 34.55 ns against the settled one
    time, step = exponential(2e-9)
    tail = step - 4e-3 * numpy.exp(-(time - EDGE) / 25e-9) * (time >= EDGE)
    assert end_of_window_ns(time, tail, EDGE, END) < 30
    assert settling_ns(time, tail, EDGE) > 30

    # a 25 ns tail leaves 4 % of the tolerance at the end of a 130 ns hold,
    # worth 0.9 ns here, so the known answer needs a longer record
    longer = numpy.linspace(0, 400e-9, 40001)
    _, long_step = exponential(2e-9, end=400e-9)
    long_tail = long_step - 4e-3 * numpy.exp(-(longer - EDGE) / 25e-9) * (longer >= EDGE)
    assert settling_ns(longer, long_tail, EDGE) == pytest.approx(25 * numpy.log(4 / 1.004), abs=0.05)


# settling: bad input
def test_settling_refuses_a_record_that_ends_in_the_window():
    # a record cut 8 tau after the edge has no settled value to read against
    tau = 3e-9
    with pytest.raises(ValueError, match="still moves"):
        settling_ns(*exponential(tau, end=EDGE + 8 * tau), EDGE)


@pytest.mark.parametrize("start", [-1e-9, 125e-9, 140e-9])
def test_settling_refuses_a_start_outside_the_record(start):
    with pytest.raises(ValueError):
        settling_ns(*exponential(3e-9), start)


def test_settling_refuses_no_step():
    time = numpy.linspace(0, HELD, 1000)
    with pytest.raises(ValueError):
        settling_ns(time, numpy.zeros_like(time), EDGE)


def test_settling_refuses_garbled_samples():
    time, step = exponential(3e-9)
    with pytest.raises(ValueError):
        settling_ns(time[::-1], step, EDGE)
    with pytest.raises(ValueError):
        settling_ns(time[:-1], step, EDGE)
    step[100] = numpy.nan
    with pytest.raises(ValueError):
        settling_ns(time, step, EDGE)


def test_the_edge_is_a_rising_one():
    time = numpy.linspace(0, HELD, 13001)
    # the complement falls where ph2 rises, and a phase high from the start has no rising edge
    with pytest.raises(ValueError):
        step_bench.rising_edge(time, VDDD - phase(time), VDDD / 2, 0.0)
    with pytest.raises(ValueError):
        step_bench.rising_edge(time, phase(time), VDDD / 2, 20e-9)
    with pytest.raises(ValueError):
        step_bench.rising_edge(time, numpy.zeros_like(time), VDDD / 2, 0.0)


# settling: the bench's files
def step_files(folder, tau=3e-9, size=0.3, edge=None, drop=None):
    """Held and flipped runs as the bench writes them, ph2 rising 4.5 ns after the CLK edge."""
    edge = step_bench.clk_edge() + 4.5e-9 if edge is None else edge
    begin, end = step_bench.record_window()
    time = numpy.arange(begin, end, 20e-12)
    response = numpy.where(time < edge, 0.0, size * (1 - numpy.exp(-(time - edge) / tau)))
    ph2 = phase(time, edge)
    held = {"v(i1p)": numpy.full_like(time, 0.95), "v(i1n)": numpy.full_like(time, 0.85), "v(ph2)": ph2}
    held |= {f"v({node})": numpy.full_like(time, 0.5) for node in step_bench.SHIFT}
    held[step_bench.CURRENT] = numpy.full_like(time, 400e-6)
    flipped = {"v(i1p)": 0.95 + response / 2, "v(i1n)": 0.85 - response / 2, "v(ph2)": ph2}
    for name, columns in (("held", held), ("flipped", flipped)):
        names = [key for key in columns if key != drop]
        table = numpy.column_stack([time] + [columns[key] for key in names])
        header = "time " + " ".join(names)
        numpy.savetxt(folder / f"step_{name}.txt", table, header=header, comments="")


def test_step_figures_known_answer(tmp_path):
    step_files(tmp_path)
    values = step_bench.figures(tmp_path, VDDD)
    assert values["settle_ns"] == pytest.approx(3 * numpy.log(1000), abs=0.03)
    assert values["ph2_ns"] == pytest.approx(4.5, abs=0.01)
    assert values["step_mv"] == pytest.approx(300.0, abs=1)
    assert values["output_ua"] == pytest.approx(400.0)


def test_step_figures_follow_the_edge_and_the_sign(tmp_path):
    late = step_bench.clk_edge() + 6.5e-9
    step_files(tmp_path, size=-0.3, edge=late)
    values = step_bench.figures(tmp_path, VDDD)
    assert values["ph2_ns"] == pytest.approx(6.5, abs=0.01)
    assert values["step_mv"] == pytest.approx(-300.0, abs=1)
    assert values["settle_ns"] == pytest.approx(3 * numpy.log(1000), abs=0.03)


@pytest.mark.parametrize("drop", ["v(ph2)", "v(i1n)", step_bench.CURRENT])
def test_step_figures_fail_on_a_missing_vector(tmp_path, drop):
    step_files(tmp_path, drop=drop)
    with pytest.raises(ValueError):
        step_bench.figures(tmp_path, VDDD)


def test_step_figures_fail_without_a_run(tmp_path):
    step_files(tmp_path)
    (tmp_path / "step_held.txt").unlink()
    with pytest.raises(FileNotFoundError):
        step_bench.figures(tmp_path, VDDD)


def test_step_figures_fail_on_a_garbled_table(tmp_path):
    step_files(tmp_path)
    path = tmp_path / "step_flipped.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[1], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        step_bench.figures(tmp_path, VDDD)


def test_the_deck_holds_the_clock_in_phase_2_and_flips_one_cycle():
    control = step_bench.control()
    assert control.count(f"alterparam ncycles={step_bench.CYCLE + 1}") == 2
    assert f"alterparam nflip={step_bench.CYCLE}" in control
    assert f"alterparam nflip={step_bench.NEVER}" in control
    assert "v(ph2)" in control


# ngspice log
LOG = """
swing_i1            =  4.123000e-01 at=  3.200000e-06
avg_vvdda           = -2.500000e-03 from=  3.0e-06 to=  4.2e-05
"""


def test_measures_read_known_values():
    found = measures(LOG, ["swing_i1", "avg_vvdda"])
    assert found == {"swing_i1": 0.4123, "avg_vvdda": -2.5e-3}


def test_a_missing_measure_fails():
    with pytest.raises(SimulationError):
        measures(LOG, ["swing_q1"])


def test_a_failed_measure_fails():
    with pytest.raises(SimulationError):
        measures("swing_i1 = failed\n", ["swing_i1"])


def test_a_repeated_measure_fails():
    with pytest.raises(SimulationError):
        measures(LOG + LOG, ["swing_i1"])


def test_output_stage_known_answer():
    # shift 0.25 V against a refreshed 0.20 V, 430 uA in the output nfet at the instant
    time = numpy.array([0.0, 1e-9, 2e-9])
    data = {"time": time, "v(xs1.xotai.o1p)": numpy.full(3, 0.95), "v(xs1.xotai.ngp)": numpy.full(3, 0.70),
            "v(xs1.xotai.vbpo)": numpy.full(3, 1.00), "v(xs1.xotai.vbno)": numpy.full(3, 0.80),
            step_bench.CURRENT: numpy.array([0.0, 430e-6, 860e-6])}
    values = step_bench.output_stage(data, 1e-9)
    assert values["shift_error_mv"] == pytest.approx(50.0)
    assert values["output_ua"] == pytest.approx(430.0)

    # the refreshed value subtracts, so swapped replicas change the sign
    data["v(xs1.xotai.vbpo)"], data["v(xs1.xotai.vbno)"] = data["v(xs1.xotai.vbno)"], data["v(xs1.xotai.vbpo)"]
    assert step_bench.output_stage(data, 1e-9)["shift_error_mv"] == pytest.approx(450.0)


def test_output_stage_needs_every_node():
    data = {"time": numpy.array([0.0, 1e-9]), "v(xs1.xotai.o1p)": numpy.zeros(2)}
    with pytest.raises(KeyError):
        step_bench.output_stage(data, 0.5e-9)
