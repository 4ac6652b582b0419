# ----------------------------------------------------------------------
# step.py  Settling of the first stage after a full DAC step
# ----------------------------------------------------------------------

import os
from pathlib import Path

import numpy

from hoaquad.benches import fs
from hoaquad.benches.run import PERIOD, ROOT, START, command, report, simulate
from hoaquad.ngspice import read_wrdata

CYCLE      = 12        # the cycle whose phase 2 dumps the flipped decision
TOLERANCE  = 1e-3
RESOLUTION = 20e-12
OUTPUTS    = ("i1p", "i1n")

# Class-AB level shift of the I amplifier: the cap across o1p-ngp and the
# replica voltages it is refreshed to, and the output nfet's drain current
STAGE     = "stage1"
INSTANCE  = "xs1"
AMPLIFIER = "xotai"
NODES     = ("o1p", "ngp", "vbpo", "vbno")
OUTPUT    = ("xmno1", "sky130_fd_pr__nfet_01v8")
SHIFT     = tuple(f"{INSTANCE}.{AMPLIFIER}.{node}" for node in NODES)
CURRENT   = f"@m.{INSTANCE}.{AMPLIFIER}.{OUTPUT[0]}.m{OUTPUT[1]}[id]"


def subcircuit(text, name):
    """Instance lines of the first definition of name, which is the one ngspice keeps."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if body is None and words[:2] == [".subckt", name]:
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(words)
    raise ValueError(f"no subcircuit {name} in the netlist")


def probes(text):
    """Level-shift nodes and output-current vectors of the stage in text.

    An extracted stage is flat: the amplifier's nets carry its name as a
    prefix (xotai_o1p), and the output nfet comes as fingers whose currents
    are summed.
    """
    stage = subcircuit(text, STAGE)
    if any(words[0] == AMPLIFIER for words in stage):
        device = [words for words in subcircuit(text, "ota1") if words[0] == OUTPUT[0]]
        if len(device) != 1 or OUTPUT[1] not in device[0]:
            raise ValueError(f"ota1 holds no {OUTPUT[1]} {OUTPUT[0]}")
        return SHIFT, [CURRENT]

    nets = {word for words in stage for word in words[1:] if "=" not in word}
    flat = [f"{AMPLIFIER}_{node}" for node in NODES]
    missing = [net for net in flat if net not in nets]
    if missing:
        raise ValueError(f"{STAGE} has neither the instance {AMPLIFIER} nor the nets {', '.join(missing)}")

    # Fingers: the output model gated by ngp, with one drain net, the terminal
    # that is not the bulk. Magic draws about half of them with source and
    # drain exchanged, and ngspice gives id in the conducting direction, so
    # every finger adds with the same sign.
    fingers = [words for words in stage if len(words) > 5 and words[5] == OUTPUT[1] and words[2] == flat[1]]
    drains = {words[3] if words[1] == words[4] else words[1] for words in fingers}
    if not fingers or len(drains) != 1:
        raise ValueError(f"no single output device on {flat[1]}: {len(fingers)} fingers, drains {sorted(drains)}")
    currents = [f"@m.{INSTANCE}.{words[0]}.m{OUTPUT[1]}[id]" for words in fingers]
    return tuple(f"{INSTANCE}.{net}" for net in flat), currents


def netlist_text(circuit):
    """The bench's netlists in the order the deck includes them."""
    paths = [os.environ["SIGNOFF_NETLIST"], *(ROOT / path for path in circuit)]
    return "\n".join(Path(path).read_text() for path in paths)


def phase2_start():
    """Midpoint of the falling CLK edge of the measured cycle."""
    return START + CYCLE * PERIOD + PERIOD / 2 - 0.25e-9


def control(shift=SHIFT, currents=(CURRENT,)):
    begin = phase2_start() - 1e-9
    end = START + (CYCLE + 1) * PERIOD
    flip = START + (CYCLE - 1) * PERIOD + 0.75 * PERIOD
    nodes = " ".join(f"v({node})" for node in OUTPUTS)
    held = " ".join([f"v({node})" for node in shift] + list(currents))
    lines = [f".save {nodes} {held}", ".control", "set wr_vecnames", "set wr_singlescale"]
    for name, when, extra in (("held", 1.0, f" {held}"), ("flipped", flip, "")):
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


def output_stage(data, when, shift=SHIFT, currents=(CURRENT,)):
    """Level-shift error and output nfet current of the held run at when."""
    o1p, ngp, vbpo, vbno = (numpy.interp(when, data["time"], data[f"v({node})"]) for node in shift)
    current = sum(numpy.interp(when, data["time"], data[vector]) for vector in currents)
    return {"shift_error_mv": 1e3 * ((o1p - ngp) - (vbpo - vbno)), "output_ua": 1e6 * current}


def figures(folder, shift=SHIFT, currents=(CURRENT,)):
    runs = {}
    for name in ("held", "flipped"):
        runs[name] = read_wrdata(Path(folder) / f"step_{name}.txt", single_scale=True)
    held, flipped = runs["held"], runs["flipped"]
    time = flipped["time"]
    step = (flipped["v(i1p)"] - flipped["v(i1n)"]) - numpy.interp(time, held["time"], held["v(i1p)"] - held["v(i1n)"])
    end = START + (CYCLE + 1) * PERIOD - 1.0e-9    # just before ph2e opens
    return {"settle_ns": settling_ns(time, step, phase2_start(), end),
            "step_mv": 1e3 * (numpy.interp(end, time, step) - numpy.interp(phase2_start(), time, step)),
            **output_stage(held, phase2_start() - 1e-9, shift, currents)}


def main():
    shift, currents = probes(netlist_text(fs.CIRCUIT))
    folder, _, _ = simulate("step", "hoaquad first stage, DAC step", fs.CIRCUIT, control(shift, currents))
    report(figures(folder, shift, currents))


if __name__ == "__main__":
    command("step", main)
