# ----------------------------------------------------------------------
# fs.py  First-stage bench: image and supply rejection
# ----------------------------------------------------------------------

import argparse
from pathlib import Path

import numpy

from hoaquad.benches.run import PERIOD, START, command, report, simulate
from hoaquad.ngspice import clock_instants, read_wrdata, sample
from hoaquad.spectrum import (complex_record, difference, image_db, natural_mode_ratio, output_amplitude,
                              rejection_db)

SETTLING    = 8
RECORD      = 40
IMAGE_BIN   = 10    # 3.25 MHz
RIPPLE_BIN  = 14    # 4.55 MHz
NATURAL_BIN = 15    # 4.875 MHz, the stage's own pole
OUTPUTS  = ("i1p", "i1n", "q1p", "q1n")
WATCHED  = OUTPUTS + ("vcm",)
SECOND   = ("i2p", "i2n", "q2p", "q2n")
CIRCUIT  = ("spice/stage1.spice", "benches/stage1.sp", "benches/stage1_load.sp")

# The hold run loads the stage with the whole second stage, amplifiers
# included, and runs the off stimulus on for some tens of cycles. With the
# decisions held the second stage has no loop, so its outputs grow towards
# the rails and draw current through the VCM pin. The VCM source also dips
# to 0.5 V for four cycles from cycle 16. A stage with a self-holding state
# of both outputs near ground stays in it after the dip and drags the pin
# itself. The common modes are read from cycle 32, after the dip.
HOLD_CIRCUIT = ("spice/stage1.spice", "spice/stage2.spice", "benches/stage1.sp", "benches/stage1_next.sp")
HOLD_DIP     = 0.4
HOLD_FROM    = 24    # recorded cycles before the common modes are read

# A linear stage gives at most 1; the margin covers the damped pole's leakage.
NATURAL_LIMIT = 1.5

# The supply output is about 0.1 mV beside a ring of about 200 mV, and at the
# default reltol the ring alone differs by 2 to 5 mV between runs. All three
# runs of a sample therefore use the same tighter reltol. trtol stays at its
# default, because trtol 14 moved the supply rejection by up to 8.3 dB at tt.
RELTOL = 3e-4
TRTOL  = 7

# The stimulus also excites the stage's own pole, which the cap corners move
# by about 0.03 bin. Through a rectangular window that ring leaks into the
# image bin, so the image is read through a Hann window, whose lobes keep
# clear of the 4.55 MHz tone four bins away.
IMAGE_WINDOW = "hann"

# Stimulus of each run; every run starts from the same reset. The input run
# carries the image tone and the 4.55 MHz reference, a real differential tone
# on I alone, since they fall on other bins.
RUNS = {
    "off":    {"amp_img": 0,    "amp_diff": 0,    "amp_vdd": 0},
    "input":  {"amp_img": 0.05, "amp_diff": 0.02, "amp_vdd": 0},
    "supply": {"amp_img": 0,    "amp_diff": 0,    "amp_vdd": 0.02},
}
STIMULUS_BINS = {"input": (IMAGE_BIN, RIPPLE_BIN), "supply": (RIPPLE_BIN,)}


def first_sample():
    """Mid phase 1 of the first recorded cycle, when the outputs are held."""
    return START + SETTLING * PERIOD + PERIOD / 4


def control(scale=1.0):
    begin = first_sample() - PERIOD / 4
    end = first_sample() + (RECORD - 1) * PERIOD + PERIOD / 8
    nodes = " ".join(f"v({node})" for node in WATCHED)
    lines = [f".save {nodes}", f".options reltol={RELTOL * scale:g} trtol={TRTOL * scale:g}", ".control", "set wr_vecnames", "set wr_singlescale"]
    for name, stimulus in RUNS.items():
        lines += [f"alterparam {key}={value}" for key, value in stimulus.items()]
        lines += ["reset", f"tran {PERIOD / 4:.6e} {end:.6e} {begin:.6e}", f"linearize {nodes}",
                  f"wrdata fs_{name}.txt {nodes}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def hold_control(cycles, scale=1.0):
    """The off stimulus for cycles from the first recorded one, with the whole second stage as load."""
    begin = first_sample() - PERIOD / 4
    end = first_sample() + (cycles - 1) * PERIOD + PERIOD / 8
    nodes = " ".join(f"v({node})" for node in WATCHED + SECOND)
    return "\n".join([f".save {nodes}", f".options reltol={RELTOL * scale:g} trtol={TRTOL * scale:g}", ".control",
                      "set wr_vecnames", "set wr_singlescale", f"alterparam vdip={HOLD_DIP}", "reset",
                      f"tran {PERIOD / 4:.6e} {end:.6e} {begin:.6e}", f"linearize {nodes}", f"wrdata fs_hold.txt {nodes}",
                      ".endc"])


def held_values(folder, name, count=RECORD, nodes=WATCHED):
    """Each node at the held instant of count cycles from the first recorded one."""
    path = Path(folder) / f"fs_{name}.txt"
    data = read_wrdata(path, single_scale=True)
    missing = [node for node in nodes if f"v({node})" not in data]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    instants = clock_instants(first_sample(), PERIOD, count)
    return {node: sample(data["time"], data[f"v({node})"], instants) for node in nodes}


def record(value):
    """I1 + jQ1 over the spectral record."""
    return complex_record(value["i1p"] - value["i1n"], value["q1p"] - value["q1n"])


def common_modes(values):
    """Lowest and highest output common mode of either rail, and of the VCM pin, over every held instant.

    A stage that drops towards the latched state of both outputs near ground
    pulls its common mode down and drags the VCM pin with it.
    """
    rails = [numpy.concatenate([(value["i1p"] + value["i1n"]) / 2, (value["q1p"] + value["q1n"]) / 2])
             for value in values.values()]
    pins = [value["vcm"] for value in values.values()]
    return {
        "cm_low_v": min(rail.min() for rail in rails),
        "cm_high_v": max(rail.max() for rail in rails),
        "vcm_low_v": min(pin.min() for pin in pins),
        "vcm_high_v": max(pin.max() for pin in pins),
    }


def hold_figures(folder, cycles):
    """Common modes of the hold run, the largest distance of either first-stage
    output common mode from the VCM pin at the same instant, and the lowest
    output of the second stage."""
    if cycles <= HOLD_FROM:
        raise ValueError(f"a hold run of {cycles} cycles ends before its common modes are read from cycle {HOLD_FROM}")
    value = {node: level[HOLD_FROM:] for node, level in held_values(folder, "hold", cycles, WATCHED + SECOND).items()}
    levels = common_modes({"hold": value})
    error = max(numpy.abs((value[p] + value[n]) / 2 - value["vcm"]).max() for p, n in (("i1p", "i1n"), ("q1p", "q1n")))
    return {**{f"hold_{name}": level for name, level in levels.items()},
            "hold_cm_error_v": error,
            "hold_out2_low_v": min(value[node].min() for node in SECOND)}


def figures(folder):
    values = {name: held_values(folder, name) for name in RUNS}
    runs = {name: record(value) for name, value in values.items()}

    levels = common_modes(values)

    # The on/off difference holds only while the stage rings alike in both runs
    ratios = {name: natural_mode_ratio(runs[name], runs["off"], NATURAL_BIN, bins)
              for name, bins in STIMULUS_BINS.items()}
    for name, ratio in ratios.items():
        if ratio > NATURAL_LIMIT:
            raise ValueError(f"the {name} run rings at 4.875 MHz {ratio:.2f} times as strongly as its stimulus "
                             f"explains (at most {NATURAL_LIMIT}), so the stage is not linear from its start; "
                             f"output common mode {levels['cm_low_v']:.3f} to {levels['cm_high_v']:.3f} V, "
                             f"VCM pin {levels['vcm_low_v']:.3f} to {levels['vcm_high_v']:.3f} V")

    reference = output_amplitude(difference(runs["input"], runs["off"]), RIPPLE_BIN)
    supply = output_amplitude(difference(runs["supply"], runs["off"]), RIPPLE_BIN)
    return {
        "image_db": image_db(runs["input"], runs["off"], IMAGE_BIN, window=IMAGE_WINDOW),
        "psrr_db": rejection_db(runs["input"], runs["off"], runs["supply"], runs["off"], RIPPLE_BIN),
        "reference_mv": 1e3 * reference,
        "supply_mv": 1e3 * supply,
        **{f"natural_{name}": ratio for name, ratio in ratios.items()},
        **levels,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--half-tolerance", action="store_true", help="reltol and trtol halved, for the recorded rerun")
    parser.add_argument("--hold", type=int, metavar="CYCLES",
                        help="also run the hold deck, with the whole second stage as load, for this many cycles")
    arguments = parser.parse_args()
    if arguments.hold is not None and arguments.hold < RECORD:
        parser.error(f"--hold must be at least the record of {RECORD} cycles")
    scale = 0.5 if arguments.half_tolerance else 1.0
    folder, _, _ = simulate("fs", "hoaquad first stage, image and supply", CIRCUIT, control(scale))
    hold = {}
    if arguments.hold is not None:
        simulate("fs_hold", "hoaquad first stage, whole second stage as load", HOLD_CIRCUIT, hold_control(arguments.hold, scale))
        hold = hold_figures(folder, arguments.hold)
    try:
        values = figures(folder)
    except ValueError as error:
        if hold:
            raise ValueError(f"{error}; hold run: " + ", ".join(f"{name} = {value:.4g}" for name, value in hold.items())) from error
        raise
    report(values | hold)


if __name__ == "__main__":
    command("fs", main)
