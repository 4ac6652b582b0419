# ----------------------------------------------------------------------
# fs.py  First-stage bench: image and supply rejection
# ----------------------------------------------------------------------

import argparse
from pathlib import Path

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
CIRCUIT  = ("spice/stage1.spice", "benches/stage1.sp")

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
    nodes = " ".join(f"v({node})" for node in OUTPUTS)
    lines = [f".save {nodes}", f".options reltol={RELTOL * scale:g} trtol={TRTOL * scale:g}", ".control", "set wr_vecnames", "set wr_singlescale"]
    for name, stimulus in RUNS.items():
        lines += [f"alterparam {key}={value}" for key, value in stimulus.items()]
        lines += ["reset", f"tran {PERIOD / 4:.6e} {end:.6e} {begin:.6e}", f"linearize {nodes}",
                  f"wrdata fs_{name}.txt {nodes}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def record(folder, name):
    path = Path(folder) / f"fs_{name}.txt"
    data = read_wrdata(path, single_scale=True)
    missing = [node for node in OUTPUTS if f"v({node})" not in data]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    instants = clock_instants(first_sample(), PERIOD, RECORD)
    value = {node: sample(data["time"], data[f"v({node})"], instants) for node in OUTPUTS}
    return complex_record(value["i1p"] - value["i1n"], value["q1p"] - value["q1n"])


def figures(folder):
    runs = {name: record(folder, name) for name in RUNS}

    # The on/off difference holds only while the stage rings alike in both runs
    ratios = {name: natural_mode_ratio(runs[name], runs["off"], NATURAL_BIN, bins)
              for name, bins in STIMULUS_BINS.items()}
    for name, ratio in ratios.items():
        if ratio > NATURAL_LIMIT:
            raise ValueError(f"the {name} run rings at 4.875 MHz {ratio:.2f} times as strongly as its stimulus "
                             f"explains (at most {NATURAL_LIMIT}), so the stage is not linear from its start")

    reference = output_amplitude(difference(runs["input"], runs["off"]), RIPPLE_BIN)
    supply = output_amplitude(difference(runs["supply"], runs["off"]), RIPPLE_BIN)
    return {
        "image_db": image_db(runs["input"], runs["off"], IMAGE_BIN, window=IMAGE_WINDOW),
        "psrr_db": rejection_db(runs["input"], runs["off"], runs["supply"], runs["off"], RIPPLE_BIN),
        "reference_mv": 1e3 * reference,
        "supply_mv": 1e3 * supply,
        **{f"natural_{name}": ratio for name, ratio in ratios.items()},
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--half-tolerance", action="store_true", help="reltol and trtol halved, for the recorded rerun")
    scale = 0.5 if parser.parse_args().half_tolerance else 1.0
    folder, _, _ = simulate("fs", "hoaquad first stage, image and supply", CIRCUIT, control(scale))
    report(figures(folder))


if __name__ == "__main__":
    command("fs", main)
