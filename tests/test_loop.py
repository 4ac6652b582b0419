# ----------------------------------------------------------------------
# test_loop.py  Loop-gain reading and the opened stages of bench ota_loop
# ----------------------------------------------------------------------

import numpy
import pytest

from hoaquad.benches import loop
from hoaquad.loopgain import blackman, lowest, middlebrook, phase_margin

FREQUENCY = numpy.logspace(1, numpy.log10(3e9), 213)
UNITY     = 250e6


def delayed_integrator(unity=UNITY, margin=60.0):
    """unity / (j f) times a delay: crosses exactly at unity with the given margin."""
    delay = numpy.radians(90 - margin) / (2 * numpy.pi * unity)
    return unity / (1j * FREQUENCY) * numpy.exp(-2j * numpy.pi * FREQUENCY * delay)


# ----------------------------------------------------------------------
# Crossover and margin
# ----------------------------------------------------------------------

def test_margin_and_crossover_known_answer():
    crossover, margin = phase_margin(FREQUENCY, delayed_integrator())
    assert crossover == pytest.approx(UNITY, rel=2e-3)
    assert margin == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("unity, margin", [(125e6, 45.0), (500e6, 75.0), (60e6, 30.0)])
def test_margin_follows_the_loop(unity, margin):
    crossover, found = phase_margin(FREQUENCY, delayed_integrator(unity, margin))
    assert crossover == pytest.approx(unity, rel=2e-3)
    assert found == pytest.approx(margin, abs=0.1)


def test_positive_feedback_reads_no_margin():
    # the same loop with its sign swapped has 180 degrees less
    _, margin = phase_margin(FREQUENCY, -delayed_integrator())
    assert margin == pytest.approx(60.0 - 180.0, abs=0.1)


def test_first_falling_crossing_is_taken():
    # a shelf that climbs back over 0 dB after the first crossing, as in a
    # loop with a nulling zero; the first crossing is the one read
    shelf = delayed_integrator(100e6, 80.0) * (1 + 1j * FREQUENCY / 150e6) / (1 + 1j * FREQUENCY / 2e9)
    crossover, _ = phase_margin(FREQUENCY, shelf)
    assert crossover < 200e6


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(FREQUENCY, 0.5 * numpy.ones_like(FREQUENCY))


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[::-1], delayed_integrator()),
    (FREQUENCY[:-1], delayed_integrator()),
    (FREQUENCY, numpy.where(FREQUENCY > 1e8, numpy.nan, delayed_integrator())),
    (FREQUENCY, None),
    (-FREQUENCY, delayed_integrator()),
])
def test_garbled_input_fails(frequency, gain):
    with pytest.raises(ValueError):
        phase_margin(frequency, gain)


# ----------------------------------------------------------------------
# Injections
# ----------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.9, 0.1])
def test_middlebrook_recovers_the_loop(share):
    # 1/(1+T) split unequally between the two injections, in both orders
    loop_gain = delayed_integrator()
    tv = (1 + loop_gain) / share - 1
    ti = (1 + loop_gain) / (1 - share) - 1
    assert numpy.allclose(middlebrook(tv, ti), loop_gain)
    assert not numpy.allclose(tv, loop_gain)


def test_middlebrook_is_not_the_voltage_ratio_alone():
    loop_gain = delayed_integrator()
    tv = (1 + loop_gain) / 0.5 - 1
    _, alone = phase_margin(FREQUENCY, tv)
    _, combined = phase_margin(FREQUENCY, middlebrook(tv, tv))
    assert combined == pytest.approx(60.0, abs=0.1)
    assert abs(alone - combined) > 1


def test_blackman_known_answer():
    # a node of impedance z with the loop dead reads z / (1 + T) with it live
    loop_gain = delayed_integrator()
    dead = 1e3 / (1 + 1j * FREQUENCY / 1e6)
    assert numpy.allclose(blackman(dead / (1 + loop_gain), dead), loop_gain)


def test_blackman_order_matters():
    loop_gain = delayed_integrator()
    dead = numpy.full(FREQUENCY.size, 1e3 + 0j)
    swapped = blackman(dead, dead / (1 + loop_gain))
    assert not numpy.allclose(swapped, loop_gain)


@pytest.mark.parametrize("first, second", [([1, 2], [1, 2, 3]), ([1, numpy.inf], [1, 2]), (None, [1, 2])])
def test_injections_refuse_garbled_input(first, second):
    with pytest.raises(ValueError):
        middlebrook(first, second)
    with pytest.raises(ValueError):
        blackman(first, second)


# ----------------------------------------------------------------------
# Worst of several loops
# ----------------------------------------------------------------------

def test_lowest_in_both_orders():
    assert lowest({"phase 1": 58.7, "phase 2": 97.6}) == ("phase 1", 58.7)
    assert lowest({"phase 2": 97.6, "phase 1": 58.7}) == ("phase 1", 58.7)


def test_lowest_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        lowest({})
    with pytest.raises(ValueError):
        lowest({"phase 1": float("nan"), "phase 2": 90.0})


# ----------------------------------------------------------------------
# Opened stages
# ----------------------------------------------------------------------

SCHEMATIC = """
.subckt stage2 ioutp ioutn qoutp qoutn i1p vcm rst
+ vdda vss
xsc iinp iinn ioutp ioutn qinp qinn qoutp qoutn i1p vcm sc2
xotai iinp iinn ioutp ioutn vcm ph1 ph1b ph2 ph2b ibi vdda vss ota2
xotaq qinp qinn qoutp qoutn vcm ph1 ph1b ph2 ph2b ibq vdda vss ota2
cwsii  iinp  vss 10f
.ends
"""

AMPLIFIER_NETS = ("o1p", "o1n", "ngp", "ngn", "vbpo", "vbno", "cmc", "cmg", "vcmb")


def extracted(drop=None, swap=False):
    lines = [".subckt stage1 ioutp ioutn qoutp qoutn vcm vdda vss"]
    for amplifier, (sum_p, sum_n, _, _) in loop.AMPLIFIERS.items():
        prefix = amplifier + "_"
        lines += [f"X{len(lines)} {prefix}tail {sum_p} {prefix}foldp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=12",
                  f"X{len(lines) + 1} {prefix}foldn {sum_n if not swap else sum_p} {prefix}tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 nf=12",
                  f"X{len(lines) + 2} {sum_p} ph2e xsc_tip vcm sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16",
                  f"Cw{len(lines)} ibi {sum_n} 6.5e-16"]
        lines += [f"X{len(lines) + index + 10} {prefix}{net} vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"
                  for index, net in enumerate(AMPLIFIER_NETS) if net != drop]
    return "\n".join(lines + [".ends"]) + "\n"


def instance_lines(text, name):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [name]]


def test_schematic_stage_moves_the_amplifier_pins():
    text, probes = loop.open_stage(SCHEMATIC, "stage2", "stage2_loop")
    assert text.startswith(".subckt stage2_loop ioutp ioutn qoutp qoutn i1p vcm rst vdda vss loop_hold\n")
    assert instance_lines(text, "xotai")[0][1:3] == ["loop_xotai_gp", "loop_xotai_gn"]
    assert instance_lines(text, "xotaq")[0][1:3] == ["loop_xotaq_gp", "loop_xotaq_gn"]
    assert instance_lines(text, "vlp_xotai")[0][1:3] == ["loop_xotai_gp", "iinp"]
    assert instance_lines(text, "vln_xotaq")[0][1:3] == ["loop_xotaq_gn", "qinn"]
    # the summing node keeps its wiring on the stage side of the break
    assert instance_lines(text, "cwsii")[0][1] == "iinp"
    assert probes["xotai"]["cmc"] == "xotai.cmc"
    assert "v(xotai.o1p) - v(xotai.vbpo) + v(xotai.vbno)" in text


def test_extracted_stage_moves_the_input_gates_only():
    text, probes = loop.open_stage(extracted(), "stage1", "stage1_loop")
    gates = [words[2] for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("x")]
    assert gates.count("loop_xotai_gp") == 1 and gates.count("loop_xotai_gn") == 1
    assert gates.count("loop_xotaq_gp") == 1 and gates.count("loop_xotaq_gn") == 1
    # the phase-2 switch on the summing node stays on it
    assert any(line.split()[1:3] == ["iinp", "ph2e"] for line in text.splitlines())
    assert probes["xotaq"]["cmc"] == "xotaq_cmc"
    assert "v(xotaq_o1n) - v(xotaq_vbpo) + v(xotaq_vbno)" in text


def test_probes_name_both_sides_of_the_break():
    _, probes = loop.open_stage(extracted(), "stage1", "stage1_loop")
    assert probes["xotai"]["sum"] == ("iinp", "iinn")
    assert probes["xotai"]["gate"] == ("loop_xotai_gp", "loop_xotai_gn")


def test_a_one_sided_break_fails():
    with pytest.raises(ValueError, match="matched input gates"):
        loop.open_stage(extracted(swap=True), "stage1", "stage1_loop")


def test_a_missing_amplifier_net_fails():
    with pytest.raises(ValueError, match="xotai_cmc"):
        loop.open_stage(extracted(drop="cmc"), "stage1", "stage1_loop")


@pytest.mark.parametrize("text", ["", SCHEMATIC.replace("xotai iinp iinn", "xotai iinn iinp"),
                                  SCHEMATIC.replace(" vcm rst", " rst")])
def test_garbled_stages_fail(text):
    with pytest.raises(ValueError):
        loop.open_stage(text, "stage2", "stage2_loop")


def test_the_control_block_excites_one_break_per_run():
    _, probes = loop.open_stage(SCHEMATIC, "stage2", "stage2_loop")
    text = loop.control({"xs2": {"xotai": probes["xotai"]}}, 1.8)
    runs = text.split("ac ")[1:]
    assert len(runs) == len(loop.RUNS) * len(loop.HIGH_IN_PHASE)
    # the n side of each injection turns to 180 degrees on a line of its own
    assert "alter v.xs2.vln_xotai acphase=180\n" in text
    assert "acmag=0.5 acphase" not in text
    # phase 1 holds ph1 high and ph2 low, phase 2 the reverse
    first, second = text.split("alter vsph1 dc=")[1:3]
    assert first.startswith("1.8") and second.startswith("0")
