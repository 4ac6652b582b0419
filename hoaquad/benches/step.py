# ----------------------------------------------------------------------
# step.py  Settling of the first stage after a full DAC step
# ----------------------------------------------------------------------

from pathlib import Path

import numpy

from hoaquad.benches import fs
from hoaquad.benches.run import PERIOD, START, command, report, simulate
from hoaquad.ngspice import read_wrdata

CYCLE      = 12        # the cycle whose phase 2 dumps the flipped decision
TOLERANCE  = 1e-3
RESOLUTION = 20e-12
OUTPUTS    = ("i1p", "i1n")

# Class-AB level shift of the I amplifier: the cap across o1p-ngp and the
# replica voltages it is refreshed to, and the output nfet's drain current
SHIFT   = ("xs1.xotai.o1p", "xs1.xotai.ngp", "xs1.xotai.vbpo", "xs1.xotai.vbno")
CURRENT = "@m.xs1.xotai.xmno1.msky130_fd_pr__nfet_01v8[id]"


def phase2_start():
    """Midpoint of the falling CLK edge of the measured cycle."""
    return START + CYCLE * PERIOD + PERIOD / 2 - 0.25e-9


def control():
    begin = phase2_start() - 1e-9
    end = START + (CYCLE + 1) * PERIOD
    flip = START + (CYCLE - 1) * PERIOD + 0.75 * PERIOD
    nodes = " ".join(f"v({node})" for node in OUTPUTS)
    shift = " ".join(f"v({node})" for node in SHIFT)
    lines = [f".save {nodes} {shift} {CURRENT}", ".control", "set wr_vecnames", "set wr_singlescale"]
    for name, when, extra in (("held", 1.0, f" {shift} {CURRENT}"), ("flipped", flip, "")):
        lines += [f"alterparam tflip={when:.6e}", "reset", f"tran {RESOLUTION:.3e} {end:.6e} {begin:.6e} 0.1n",
                  f"linearize {nodes}{extra}", f"wrdata step_{name}.txt {nodes}{extra}", "destroy all"]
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


def output_stage(data, when):
    """Level-shift error and output nfet current of the held run at when."""
    value = {name: numpy.interp(when, data["time"], data[name]) for name in [f"v({node})" for node in SHIFT] + [CURRENT]}
    o1p, ngp, vbpo, vbno = (value[f"v({node})"] for node in SHIFT)
    return {"shift_error_mv": 1e3 * ((o1p - ngp) - (vbpo - vbno)), "output_ua": 1e6 * value[CURRENT]}


def figures(folder):
    runs = {}
    for name in ("held", "flipped"):
        runs[name] = read_wrdata(Path(folder) / f"step_{name}.txt", single_scale=True)
    held, flipped = runs["held"], runs["flipped"]
    time = flipped["time"]
    step = (flipped["v(i1p)"] - flipped["v(i1n)"]) - numpy.interp(time, held["time"], held["v(i1p)"] - held["v(i1n)"])
    end = START + (CYCLE + 1) * PERIOD - 1.0e-9    # just before ph2e opens
    return {"settle_ns": settling_ns(time, step, phase2_start(), end),
            "step_mv": 1e3 * (numpy.interp(end, time, step) - numpy.interp(phase2_start(), time, step)),
            **output_stage(held, phase2_start() - 1e-9)}


def main():
    folder, _, _ = simulate("step", "hoaquad first stage, DAC step", fs.CIRCUIT, control())
    report(figures(folder))


if __name__ == "__main__":
    command("step", main)
