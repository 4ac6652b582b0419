# ----------------------------------------------------------------------
# step.py  Settling of the first stage after a full DAC step
# ----------------------------------------------------------------------

from pathlib import Path

import numpy

from hoaquad import FS
from hoaquad.benches import fs
from hoaquad.benches.run import command, report, simulate
from hoaquad.ngspice import read_wrdata

PERIOD    = 1 / FS
START     = 10e-9
CYCLE     = 12        # the cycle whose phase 2 dumps the flipped decision
TOLERANCE = 1e-3
RESOLUTION = 20e-12
OUTPUTS   = ("i1p", "i1n")


def phase2_start():
    """Midpoint of the falling CLK edge of the measured cycle."""
    return START + CYCLE * PERIOD + PERIOD / 2 - 0.25e-9


def control():
    begin = phase2_start() - 1e-9
    end = START + (CYCLE + 1) * PERIOD
    flip = START + (CYCLE - 1) * PERIOD + 0.75 * PERIOD
    nodes = " ".join(f"v({node})" for node in OUTPUTS)
    lines = [f".save {nodes}", ".control", "set wr_vecnames", "set wr_singlescale"]
    for name, when in (("held", 1.0), ("flipped", flip)):
        lines += [f"alterparam tflip={when:.6e}", "reset", f"tran {RESOLUTION:.3e} {end:.6e} {begin:.6e} 0.1n",
                  f"linearize {nodes}", f"wrdata step_{name}.txt {nodes}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def settling_ns(time, step, start, end):
    """Time from start until the step stays within TOLERANCE of its value at end."""
    time, step = numpy.asarray(time, float), numpy.asarray(step, float)
    if time.shape != step.shape or time.size < 3 or not numpy.all(numpy.diff(time) > 0):
        raise ValueError("settling needs matching, increasing samples")
    if not time[0] <= start < end <= time[-1]:
        raise ValueError("settling window lies outside the record")
    final = numpy.interp(end, time, step)
    initial = numpy.interp(start, time, step)
    size = abs(final - initial)
    if size == 0 or not numpy.isfinite(size):
        raise ValueError("no step to settle")
    inside = (time >= start) & (time <= end)
    outside = numpy.abs(step[inside] - final) > TOLERANCE * size
    if not outside.any():
        return 0.0
    last = time[inside][numpy.nonzero(outside)[0][-1]]
    return (last - start) * 1e9


def figures(folder):
    runs = {}
    for name in ("held", "flipped"):
        data = read_wrdata(Path(folder) / f"step_{name}.txt", single_scale=True)
        runs[name] = (data["time"], data["v(i1p)"] - data["v(i1n)"])
    time, flipped = runs["flipped"]
    held = numpy.interp(time, *runs["held"])
    end = START + (CYCLE + 1) * PERIOD - 1.0e-9    # just before ph2e opens
    step = flipped - held
    return {"settle_ns": settling_ns(time, step, phase2_start(), end),
            "step_mv": 1e3 * (numpy.interp(end, time, step) - numpy.interp(phase2_start(), time, step))}


def main():
    folder, _, _ = simulate("step", "hoaquad first stage, DAC step", fs.CIRCUIT, control())
    report(figures(folder))


if __name__ == "__main__":
    command("step", main)
