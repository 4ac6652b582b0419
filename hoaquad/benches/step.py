# ----------------------------------------------------------------------
# step.py  Settling of the first stage after a full DAC step
# ----------------------------------------------------------------------

import os
from pathlib import Path

import numpy

from hoaquad.benches import fs
from hoaquad.benches.run import PERIOD, ROOT, START, command, report, simulate
from hoaquad.ngspice import read_wrdata
from hoaquad.netlist import definition

CYCLE      = 12        # the cycle whose phase 2 dumps the flipped decision
NEVER      = 1000000   # a cycle index beyond every record
TOLERANCE  = 1e-3
RESOLUTION = 20e-12
OUTPUTS    = ("i1p", "i1n")
PHASE      = "ph2"

# The clock stops in phase 2 of the measured cycle, which is held for about
# three times its normal length. The settled value is the mean of the last
# SETTLED of the record, and the part before it must agree within a quarter
# of the tolerance, or the hold was too short to give a settled value.
HOLD    = 1.5 * PERIOD
SETTLED = 5e-9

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
    return definition(text, name)[1]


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


def clk_edge():
    """Start of the falling CLK edge that opens phase 2 of the measured cycle."""
    return START + CYCLE * PERIOD + PERIOD / 2


def record_window():
    """From the level-shift reading late in phase 1 to the end of the held phase 2."""
    return clk_edge() - 1.25e-9, clk_edge() + HOLD


def control(shift=SHIFT, currents=(CURRENT,)):
    begin, end = record_window()
    nodes = " ".join(f"v({node})" for node in (*OUTPUTS, PHASE))
    held = " ".join([f"v({node})" for node in shift] + list(currents))
    lines = [f".save {nodes} {held}", ".control", "set wr_vecnames", "set wr_singlescale"]
    for name, flip, extra in (("held", NEVER, f" {held}"), ("flipped", CYCLE, "")):
        lines += [f"alterparam ncycles={CYCLE + 1}", f"alterparam nflip={flip}", "reset",
                  f"tran {RESOLUTION:.3e} {end:.6e} {begin:.6e} 0.1n",
                  f"linearize {nodes}{extra}", f"wrdata step_{name}.txt {nodes}{extra}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def samples(time, values):
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise ValueError("a record needs matching samples")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise ValueError("a record holds a value that is not finite")
    if not numpy.all(numpy.diff(time) > 0):
        raise ValueError("a record's time must increase")
    return time, values


def rising_edge(time, phase, level, after):
    """First instant after after at which phase rises through level."""
    time, phase = samples(time, phase)
    if not time[0] <= after < time[-1]:
        raise ValueError("the edge search starts outside the record")
    if numpy.interp(after, time, phase) >= level:
        raise ValueError(f"{PHASE} is already above {level:.3g} V where its rising edge is sought")
    index = numpy.nonzero((time[1:] > after) & (phase[:-1] < level) & (phase[1:] >= level))[0]
    if not index.size:
        raise ValueError(f"{PHASE} never rises through {level:.3g} V")
    k = index[0]
    return time[k] + (level - phase[k]) * (time[k + 1] - time[k]) / (phase[k + 1] - phase[k])


def settled(time, step):
    """Mean of the step over the last SETTLED of the record, refused while it still moves."""
    time, step = samples(time, step)
    if time[-1] - time[0] < 2 * SETTLED:
        raise ValueError("the record is too short to show a settled value")
    last = time >= time[-1] - SETTLED
    before = (time >= time[-1] - 2 * SETTLED) & ~last
    final, earlier = step[last].mean(), step[before].mean()
    return final, abs(final - earlier)


def settling_ns(time, step, start):
    """Time from start until the step stays within TOLERANCE of its settled value."""
    time, step = samples(time, step)
    if not time[0] <= start < time[-1] - 2 * SETTLED:
        raise ValueError("settling starts outside the record")
    final, drift = settled(time, step)
    size = abs(final - numpy.interp(start, time, step))
    if size == 0:
        raise ValueError("no step to settle")
    if drift > TOLERANCE * size / 4:
        raise ValueError(f"the step still moves by {drift / size:.2e} of its size at the end of the held phase")
    inside = time >= start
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


def column(data, name, run):
    if name not in data:
        raise ValueError(f"the {run} run holds no {name}")
    return data[name]


def figures(folder, vddd, shift=SHIFT, currents=(CURRENT,)):
    runs = {name: read_wrdata(Path(folder) / f"step_{name}.txt", single_scale=True) for name in ("held", "flipped")}
    held, flipped = runs["held"], runs["flipped"]
    time = column(flipped, "time", "flipped")
    outputs = {run: column(data, f"v({OUTPUTS[0]})", run) - column(data, f"v({OUTPUTS[1]})", run)
               for run, data in runs.items()}
    step = outputs["flipped"] - numpy.interp(time, column(held, "time", "held"), outputs["held"])

    # Phase 2 at VDDD/2 comes before its switches conduct, so the reading is
    # conservative by their turn-on delay.
    edge = rising_edge(time, column(flipped, f"v({PHASE})", "flipped"), vddd / 2, clk_edge())
    final, _ = settled(time, step)
    for name in (*(f"v({node})" for node in shift), *currents):
        column(held, name, "held")
    return {"settle_ns": settling_ns(time, step, edge),
            "ph2_ns": (edge - clk_edge()) * 1e9,
            "step_mv": 1e3 * (final - numpy.interp(edge, time, step)),
            **output_stage(held, record_window()[0], shift, currents)}


def main():
    shift, currents = probes(netlist_text(fs.CIRCUIT))
    folder, settings, _ = simulate("step", "hoaquad first stage, DAC step", fs.CIRCUIT, control(shift, currents))
    report(figures(folder, float(settings["SIGNOFF_VDDD"]), shift, currents))


if __name__ == "__main__":
    command("step", main)
