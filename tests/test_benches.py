# ----------------------------------------------------------------------
# test_benches.py  Settling and log reading of the command benches
# ----------------------------------------------------------------------

import numpy
import pytest

from hoaquad.benches.run import SimulationError, measures
from hoaquad.benches import step
from hoaquad.benches.step import settling_ns


def exponential(tau, size=1.0, start=10e-9, delay=0.0):
    time = numpy.linspace(0, 60e-9, 30001)
    step = numpy.where(time < start + delay, 0.0, size * (1 - numpy.exp(-(time - start - delay) / tau)))
    return time, step


# settling: known answers
def test_settling_of_an_exponential():
    # 0.1 % of a first-order step is reached after tau * ln(1000)
    time, step = exponential(3e-9)
    assert settling_ns(time, step, 10e-9, 55e-9) == pytest.approx(3 * numpy.log(1000), abs=0.01)


def test_settling_scales_with_tau():
    # a factor of 2 in tau is a factor of 2 in settling time
    slow = settling_ns(*exponential(4e-9), 10e-9, 58e-9)
    fast = settling_ns(*exponential(2e-9), 10e-9, 58e-9)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_settling_counts_from_the_given_edge():
    # a step that starts 2 ns after the edge settles 2 ns later
    late = settling_ns(*exponential(2e-9, delay=2e-9), 10e-9, 50e-9)
    on_time = settling_ns(*exponential(2e-9), 10e-9, 50e-9)
    assert late - on_time == pytest.approx(2.0, abs=0.01)


def test_settling_of_a_falling_step():
    rising = settling_ns(*exponential(3e-9, size=0.3), 10e-9, 55e-9)
    falling = settling_ns(*exponential(3e-9, size=-0.3), 10e-9, 55e-9)
    assert rising == pytest.approx(falling)


def test_settling_sees_late_ringing():
    time, step = exponential(1e-9)
    ringing = step + 0.01 * numpy.exp(-(time - 10e-9) / 5e-9) * numpy.sin(2 * numpy.pi * 200e6 * time) * (time > 10e-9)
    assert settling_ns(time, ringing, 10e-9, 55e-9) > settling_ns(time, step, 10e-9, 55e-9) + 3


# settling: bad input
@pytest.mark.parametrize("window", [(-1e-9, 50e-9), (10e-9, 70e-9), (30e-9, 20e-9)])
def test_settling_refuses_a_window_outside_the_record(window):
    with pytest.raises(ValueError):
        settling_ns(*exponential(3e-9), *window)


def test_settling_refuses_no_step():
    time = numpy.linspace(0, 60e-9, 100)
    with pytest.raises(ValueError):
        settling_ns(time, numpy.zeros_like(time), 10e-9, 50e-9)


def test_settling_refuses_garbled_samples():
    time, step = exponential(3e-9)
    with pytest.raises(ValueError):
        settling_ns(time[::-1], step, 10e-9, 50e-9)
    with pytest.raises(ValueError):
        settling_ns(time[:-1], step, 10e-9, 50e-9)
    step[100] = numpy.nan
    with pytest.raises(ValueError):
        settling_ns(time, numpy.full_like(step, numpy.nan), 10e-9, 50e-9)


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
            step.CURRENT: numpy.array([0.0, 430e-6, 860e-6])}
    values = step.output_stage(data, 1e-9)
    assert values["shift_error_mv"] == pytest.approx(50.0)
    assert values["output_ua"] == pytest.approx(430.0)

    # the refreshed value subtracts, so swapped replicas change the sign
    data["v(xs1.xotai.vbpo)"], data["v(xs1.xotai.vbno)"] = data["v(xs1.xotai.vbno)"], data["v(xs1.xotai.vbpo)"]
    assert step.output_stage(data, 1e-9)["shift_error_mv"] == pytest.approx(450.0)


def test_output_stage_needs_every_node():
    data = {"time": numpy.array([0.0, 1e-9]), "v(xs1.xotai.o1p)": numpy.zeros(2)}
    with pytest.raises(KeyError):
        step.output_stage(data, 0.5e-9)
