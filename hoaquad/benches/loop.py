# ----------------------------------------------------------------------
# loop.py  Amplifier loop bench: loop gains in the stages, then fixtures
# ----------------------------------------------------------------------

# Each amplifier is measured inside its own stage, both stages together,
# so that ota1 sees its drawn capacitors, switches and wiring and stage 2
# as its load, and ota2 sees sc2 and the comparators. The loop of one
# amplifier at a time is broken at its input-pair gates, and every run
# of the AC deck excites one injection at one break.

from pathlib import Path

import numpy

from hoaquad.benches.run import ROOT, command, deck, environment, measures, ngspice, report, simulate
from hoaquad.loopgain import blackman, lowest, middlebrook, phase_margin
from hoaquad.netlist import definition
from hoaquad.ngspice import read_wrdata

FIXTURES = "benches/ota_loop_fixtures.sp"
STAGES   = "benches/ota_loop.sp"
SWEEP    = "dec 25 10 3g"

# Stage instances of the AC deck, the stage cell each opens, the
# subcircuit written in its place and the amplifiers measured. A stage
# that the bench is not given as a cell comes from its schematic level in
# spice/. Every AC run recomputes the operating point, which is most of
# its time, so only the I amplifier of the second stage is measured: that
# stage is a schematic, whose Q rail is the I rail's exact copy.
STAGE_CELLS = {
    "xs1": ("stage1", "stage1_loop", ("xotai", "xotaq")),
    "xs2": ("stage2", "stage2_loop", ("xotai",)),
}
SCHEMATIC_LEVELS = ("spice/stage1.spice", "spice/stage2.spice")

# Port added to each opened stage: the common-mode level at which the
# summing nodes are held. They have no DC path of their own, and held
# through 1 Gohm to the VCM pin, behind its 1 kohm, the operating point
# fell into the state with every output near ground. They are therefore
# tied to a stiff source through 1e12 H, which is a short at DC and above
# 1e13 ohm from the sweep's first point on. The level-shift gates and the
# common-mode sense nodes keep 1 Gohm holds to their refreshed values.
HOLD = "loop_hold"

# Amplifier instances of a stage: summing nodes and outputs
AMPLIFIERS = {
    "xotai": ("iinp", "iinn", "ioutp", "ioutn"),
    "xotaq": ("qinp", "qinn", "qoutp", "qoutn"),
}

# Static levels of each phase: CLK high for phase 1 (sampling), low for
# phase 2 (integration). In phase 1 the DAC gates carry the decisions
# V_I = +1 and V_Q = -1, as dacdrv sets them.
HIGH_IN_PHASE = {
    1: ("ph1", "ph1e", "ph2b", "ph2eb", "pi", "nib", "pqb", "nq"),
    2: ("ph2", "ph2e", "ph1b", "ph1eb", "pib", "nib", "pqb", "nqb"),
}
LINES = ("ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb",
         "pi", "pib", "ni", "nib", "pq", "pqb", "nq", "nqb")

# Figures echoed by the fixture decks, every one required
DC_FIGURES   = ("swing1_mv", "out_headroom_mv")
TRAN_FIGURES = ("settle2_ns", "ls_tran_mv", "iq_out_ua", "idd_ua")


# ----------------------------------------------------------------------
# Opening the loops
# ----------------------------------------------------------------------

def _is_mosfet(words):
    return len(words) > 5 and words[0].startswith("x") and "fet" in words[5]


def open_stage(text, stage, name):
    """The stage as subcircuit name, with each amplifier's loop opened.

    Returns the subcircuit's text and, for each amplifier, the nets of its
    break and the nodes that the holds and probes use. A schematic stage
    holds the amplifier as an instance, whose input pins move to the gate
    side of the break. An extracted stage is flat, with the amplifier's nets
    prefixed by its instance name, and every input-pair gate on a summing
    node moves.
    """
    header, body = definition(text, stage)
    nets = {word for words in body for word in words[1:] if "=" not in word} | set(header)
    if HOLD in nets:
        raise ValueError(f"{stage} already has a net {HOLD}")
    body = [list(words) for words in body]
    for port in ("vcm", "vss"):
        if port not in header:
            raise ValueError(f"{stage} has no port {port}")

    extra, probes = [], {}
    for amplifier, (sum_p, sum_n, out_p, out_n) in AMPLIFIERS.items():
        gate_p, gate_n = f"loop_{amplifier}_gp", f"loop_{amplifier}_gn"
        if gate_p in nets or gate_n in nets:
            raise ValueError(f"{stage} already has a net {gate_p} or {gate_n}")

        instance = [words for words in body if words[0] == amplifier]
        if instance:
            if len(instance) != 1 or instance[0][1:3] != [sum_p, sum_n]:
                raise ValueError(f"{stage}: {amplifier} is not one instance on {sum_p} and {sum_n}")
            instance[0][1:3] = [gate_p, gate_n]
            node = f"{amplifier}.{{}}".format
        else:
            moved = {sum_p: 0, sum_n: 0}
            gate = {sum_p: gate_p, sum_n: gate_n}
            for words in body:
                inside = _is_mosfet(words) and any(net.startswith(f"{amplifier}_") for net in (words[1], words[3]))
                if inside and words[2] in gate:
                    moved[words[2]] += 1
                    words[2] = gate[words[2]]
            if not moved[sum_p] or moved[sum_p] != moved[sum_n]:
                raise ValueError(f"{stage} has neither the instance {amplifier} nor matched input gates "
                                 f"of it on {sum_p} and {sum_n} ({moved[sum_p]} and {moved[sum_n]})")
            node = f"{amplifier}_{{}}".format
            missing = [node(net) for net in ("o1p", "o1n", "ngp", "ngn", "vbpo", "vbno", "cmc", "cmg", "vcmb")
                       if node(net) not in nets]
            if missing:
                raise ValueError(f"{stage} lacks the amplifier nets {', '.join(missing)}")

        tag = amplifier
        extra += [
            f"* {amplifier}: injections, all off until the control block alters one",
            f"vlp_{tag} {gate_p} {sum_p} dc 0 ac 0",
            f"vln_{tag} {gate_n} {sum_n} dc 0 ac 0",
            f"ilp_{tag} vss {gate_p} dc 0 ac 0",
            f"iln_{tag} vss {gate_n} dc 0 ac 0",
            f"icm_{tag} vss {node('cmc')} dc 0 ac 0",
            f"cdead_{tag} {node('cmg')} vss 1f",
            f"eout_{tag} outd_{tag} vss {out_p} {out_n} 1",
            f"* {amplifier}: DC holds at the switched steady state, inductors on the summing nodes",
            f"lhsp_{tag} {sum_p} {HOLD} 1e12",
            f"lhsn_{tag} {sum_n} {HOLD} 1e12",
            f"rhlp_{tag} {node('ngp')} hlp_{tag} 1e9",
            f"rhln_{tag} {node('ngn')} hln_{tag} 1e9",
            f"rhcm_{tag} {node('cmc')} hcm_{tag} 1e9",
            f"bhlp_{tag} hlp_{tag} vss v = v({node('o1p')}) - v({node('vbpo')}) + v({node('vbno')})",
            f"bhln_{tag} hln_{tag} vss v = v({node('o1n')}) - v({node('vbpo')}) + v({node('vbno')})",
            f"bhcm_{tag} hcm_{tag} vss v = (v({out_p}) + v({out_n})) / 2 - v(vcm) + v({node('vcmb')})",
        ]
        probes[amplifier] = {"sum": (sum_p, sum_n), "gate": (gate_p, gate_n), "out": f"outd_{tag}",
                             "cmc": node("cmc")}

    lines = [f".subckt {name} {' '.join(header)} {HOLD}"] + [" ".join(words) for words in body] + extra + [f".ends {name}"]
    return "\n".join(lines) + "\n", probes


# ----------------------------------------------------------------------
# AC runs
# ----------------------------------------------------------------------

RUNS = ("voltage", "current", "live", "dead")


def run_name(instance, amplifier, phase, run):
    return f"loop_{instance}_{amplifier}_ph{phase}_{run}"


def control(probes, vddd):
    """Control block: each phase, then each amplifier, then each injection.

    ngspice's alter takes the first of several parameters on one line and
    drops the rest without a word, so each parameter has a line of its own.
    """
    lines = [".control", "set wr_vecnames", "set wr_singlescale"]
    for phase, high in HIGH_IN_PHASE.items():
        lines += [f"alter vs{line} dc={vddd if line in high else 0}" for line in LINES]
        for instance, amplifiers in probes.items():
            for amplifier, nodes in amplifiers.items():
                scope = f"{instance}.{amplifier}"
                source = lambda kind, side: f"{kind}.{instance}.{kind}l{side}_{amplifier}"
                sum_p, sum_n = (f"{instance}.{net}" for net in nodes["sum"])
                gate_p, gate_n = (f"{instance}.{net}" for net in nodes["gate"])
                output = f"{instance}.{nodes['out']}"
                cmc = f"{instance}.{nodes['cmc']}"
                for run in RUNS:
                    if run == "voltage":
                        on = [f"alter {source('v', 'p')} acmag=0.5", f"alter {source('v', 'n')} acmag=0.5",
                              f"alter {source('v', 'n')} acphase=180"]
                        off = [f"alter {source('v', side)} acmag=0" for side in "pn"] + [f"alter {source('v', 'n')} acphase=0"]
                        vectors = {"ret": f"v({sum_p}) - v({sum_n})", "fwd": f"v({gate_p}) - v({gate_n})",
                                   "out": f"v({output})"}
                    elif run == "current":
                        on = [f"alter {source('i', 'p')} acmag=0.5", f"alter {source('i', 'n')} acmag=0.5",
                              f"alter {source('i', 'n')} acphase=180"]
                        off = [f"alter {source('i', side)} acmag=0" for side in "pn"] + [f"alter {source('i', 'n')} acphase=0"]
                        vectors = {"iy": f"i({source('v', 'p')}) - i({source('v', 'n')})"}
                    else:
                        on = [f"alter i.{instance}.icm_{amplifier} acmag=1"]
                        off = [f"alter i.{instance}.icm_{amplifier} acmag=0"]
                        if run == "dead":
                            on.append(f"alter c.{instance}.cdead_{amplifier} 1")
                            off.append(f"alter c.{instance}.cdead_{amplifier} 1f")
                        vectors = {"z": f"v({cmc})"}
                    lines += [f"* {scope} phase {phase}, {run}"] + on + [f"ac {SWEEP}"]
                    columns = []
                    for vector, expression in vectors.items():
                        lines += [f"let {vector}_re = real({expression})", f"let {vector}_im = imag({expression})"]
                        columns += [f"{vector}_re", f"{vector}_im"]
                    lines.append(f"wrdata {run_name(instance, amplifier, phase, run)}.txt {' '.join(columns)}")
                    lines += off
                    lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def _complex(data, name, path):
    if f"{name}_re" not in data or f"{name}_im" not in data:
        raise ValueError(f"{path} holds no {name}")
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def read_run(folder, instance, amplifier, phase, run, names):
    path = Path(folder) / f"{run_name(instance, amplifier, phase, run)}.txt"
    data = read_wrdata(path, single_scale=True)
    if "frequency" not in data:
        raise ValueError(f"{path} has no frequency scale")
    return data["frequency"], {name: _complex(data, name, path) for name in names}


def margins(folder, instance, amplifier, phase):
    """Differential and common-mode loop of one amplifier in one phase."""
    frequency, voltage = read_run(folder, instance, amplifier, phase, "voltage", ("ret", "fwd", "out"))
    others = [read_run(folder, instance, amplifier, phase, run, names)
              for run, names in (("current", ("iy",)), ("live", ("z",)), ("dead", ("z",)))]
    if any(not numpy.array_equal(scale, frequency) for scale, _ in others):
        raise ValueError(f"the runs of {instance}.{amplifier} in phase {phase} have different sweeps")
    current, live, dead = (values for _, values in others)

    tv = -voltage["ret"] / voltage["fwd"]
    iy = current["iy"]
    differential = middlebrook(tv, iy / (1 - iy))
    common = blackman(live["z"], dead["z"])
    crossover, margin = phase_margin(frequency, differential)
    cm_crossover, cm_margin = phase_margin(frequency, common)
    gain = numpy.abs(voltage["out"][0] / voltage["fwd"][0])
    return {"pm_deg": margin, "ugf_mhz": crossover / 1e6, "cm_pm_deg": cm_margin,
            "cm_ugf_mhz": cm_crossover / 1e6, "gain_db": 20 * numpy.log10(gain)}


def figures(folder, probes):
    """Row figures: the lowest margins of each amplifier kind over both phases."""
    loops = {(instance, amplifier, phase): margins(folder, instance, amplifier, phase)
             for instance, amplifiers in probes.items() for amplifier in amplifiers for phase in HIGH_IN_PHASE}
    first = {key: loop for key, loop in loops.items() if key[0] == "xs1"}
    second = {key: loop for key, loop in loops.items() if key[0] == "xs2"}
    if not first or not second:
        raise ValueError("the bench needs the loops of both stages")

    values = {
        "pm_deg": lowest({key: loop["pm_deg"] for key, loop in first.items()})[1],
        "pm2_deg": lowest({key: loop["pm_deg"] for key, loop in second.items()})[1],
        "cm_pm_deg": lowest({key: loop["cm_pm_deg"] for key, loop in loops.items()})[1],
    }
    for phase in HIGH_IN_PHASE:
        values[f"pm_ph{phase}_deg"] = lowest({key: loop["pm_deg"] for key, loop in first.items() if key[2] == phase})[1]
        values[f"pm2_ph{phase}_deg"] = lowest({key: loop["pm_deg"] for key, loop in second.items() if key[2] == phase})[1]
        values[f"ugf1_ph{phase}_mhz"] = first[("xs1", "xotai", phase)]["ugf_mhz"]
    values["ugf1_mhz"] = values["ugf1_ph2_mhz"]
    values["gain_db"] = first[("xs1", "xotai", 2)]["gain_db"]
    return values, loops


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def write_stages(folder, netlist):
    texts, probes = [], {}
    for instance, (cell, name, measured) in STAGE_CELLS.items():
        text, nodes = open_stage(netlist, cell, name)
        probes[instance] = {amplifier: nodes[amplifier] for amplifier in measured}
        texts.append(text)
    path = Path(folder) / "loop_stages.spice"
    path.write_text("* loop_stages.spice: written by hoaquad/benches/loop.py, both stages with their loops opened\n"
                    + "\n".join(texts))
    return path, probes


def main():
    settings = environment()
    folder = settings["SIGNOFF_DIR"]
    netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
    netlist = "\n".join([netlist] + [(ROOT / path).read_text() for path in SCHEMATIC_LEVELS])
    stages, probes = write_stages(folder, netlist)

    # The stage deck's operating point holds four amplifiers with held
    # nodes. KLU's gmin and source stepping failed on such a deck at ss
    # 1.98 V -40 C (crossed corners), so it keeps the default solver.
    includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], stages, ROOT / STAGES]
    text = deck("hoaquad amplifier loops in their stages, AC", includes, control(probes, float(settings["SIGNOFF_VDDD"])), klu=False)
    ngspice(folder, "loop_ac_run", text)
    values, loops = figures(folder, probes)
    for (instance, amplifier, phase), loop in sorted(loops.items()):
        print(f"{instance}.{amplifier} phase {phase}: ugf {loop['ugf_mhz']:.1f} MHz pm {loop['pm_deg']:.2f} deg, "
              f"cm ugf {loop['cm_ugf_mhz']:.1f} MHz pm {loop['cm_pm_deg']:.2f} deg")

    _, _, dc = simulate("loop_dc", "hoaquad amplifier output stack, DC", (FIXTURES, "benches/ota_loop_stack.sp"), "", klu=False)
    _, _, tran = simulate("loop_tran", "hoaquad amplifier loops, transient", (FIXTURES, "benches/ota_loop_tran.sp"), "")
    report(values | measures(dc, DC_FIGURES) | measures(tran, TRAN_FIGURES))


if __name__ == "__main__":
    command("ota_loop", main)
