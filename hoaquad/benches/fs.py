# ----------------------------------------------------------------------
# fs.py  First-stage bench: image and supply rejection
# ----------------------------------------------------------------------

from pathlib import Path

from hoaquad import FS
from hoaquad.benches.run import command, report, simulate
from hoaquad.ngspice import clock_instants, read_wrdata, sample
from hoaquad.spectrum import complex_record, image_db, rejection_db

PERIOD   = 1 / FS
START    = 10e-9
SETTLING = 24
RECORD   = 40
IMAGE_BIN  = 10    # 3.25 MHz
RIPPLE_BIN = 14    # 4.55 MHz
OUTPUTS  = ("i1p", "i1n", "q1p", "q1n")
CIRCUIT  = ("spice/stage1.spice", "benches/stage1.sp")

# Stimulus of each run; every run starts from the same reset. The image tone
# and the 4.55 MHz input tone share one run, since they fall on other bins.
RUNS = {
    "off":    {"amp_img": 0,    "amp_diff": 0,    "amp_vdd": 0},
    "input":  {"amp_img": 0.05, "amp_diff": 0.02, "amp_vdd": 0},
    "supply": {"amp_img": 0,    "amp_diff": 0,    "amp_vdd": 0.02},
}


def first_sample():
    """Mid phase 1 of the first recorded cycle, when the outputs are held."""
    return START + SETTLING * PERIOD + PERIOD / 4


def control():
    begin = first_sample() - PERIOD / 4
    end = first_sample() + (RECORD - 1) * PERIOD + PERIOD / 8
    nodes = " ".join(f"v({node})" for node in OUTPUTS)
    lines = [f".save {nodes}", ".control", "set wr_vecnames", "set wr_singlescale"]
    for name, stimulus in RUNS.items():
        lines += [f"alterparam {key}={value}" for key, value in stimulus.items()]
        lines += ["reset", f"tran {PERIOD / 4:.6e} {end:.6e} {begin:.6e} 1n", f"linearize {nodes}",
                  f"wrdata fs_{name}.txt {nodes}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def record(folder, name):
    data = read_wrdata(Path(folder) / f"fs_{name}.txt", single_scale=True)
    instants = clock_instants(first_sample(), PERIOD, RECORD)
    value = {node: sample(data["time"], data[f"v({node})"], instants) for node in OUTPUTS}
    return complex_record(value["i1p"] - value["i1n"], value["q1p"] - value["q1n"])


def figures(folder):
    runs = {name: record(folder, name) for name in RUNS}
    return {
        "image_db": image_db(runs["input"], runs["off"], IMAGE_BIN),
        "psrr_db": rejection_db(runs["input"], runs["off"], runs["supply"], runs["off"], RIPPLE_BIN),
    }


def main():
    folder, _, _ = simulate("fs", "hoaquad first stage, image and supply", CIRCUIT, control())
    report(figures(folder))


if __name__ == "__main__":
    command("fs", main)
