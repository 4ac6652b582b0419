# ----------------------------------------------------------------------
# mod.py  Whole-modulator bench: tone, swing and power
# ----------------------------------------------------------------------

import sys
from pathlib import Path

from hoaquad import CENTRE_BIN, FS, RECORD, SIGNAL_BIN
from hoaquad.benches.run import PERIOD, START, VCM, VREFN, VREFP, command, measures, report, simulate
from hoaquad.ngspice import clock_instants, decisions, read_wrdata
from hoaquad.spectrum import bits_to_levels, complex_record, tone_dbfs

SETTLING = 40

# Time-step control of the 552-cycle run. The step is held by the truncation
# error of the switched charges, so reltol 2e-3 and trtol 14 halve the time
# points and the run time (24-cycle trials at ss_cold: 182 s against 342 s).
# The 1 ns maximum step stays: without it the stored points lie up to a
# quarter period apart and a decision is read across an output edge.
RELTOL = 2e-3
TRTOL  = 14

REFERENCES = {"vsrefp": VREFP, "vsrefn": VREFN, "vsvcm": VCM}
INTEGRATORS = {"i1": ("xdut.i1p", "xdut.i1n"), "q1": ("xdut.q1p", "xdut.q1n"),
               "i2": ("xdut.i2p", "xdut.i2n"), "q2": ("xdut.q2p", "xdut.q2n")}


def first_sample():
    """Mid phase 1 of the first recorded cycle."""
    return START + SETTLING * PERIOD + PERIOD / 4


def control():
    begin = first_sample() - PERIOD / 4
    end = first_sample() + (RECORD - 1) * PERIOD + PERIOD / 8
    nodes = [f"v({node})" for pair in INTEGRATORS.values() for node in pair]
    supplies = ["i(vvdda)", "i(vvddd)"] + [f"i({name})" for name in REFERENCES]
    lines = [f".save v(douti) v(doutq) {' '.join(nodes)} {' '.join(supplies)}",
             f".options reltol={RELTOL} trtol={TRTOL}", ".control",
             f"tran {PERIOD / 4:.6e} {end:.6e} {begin:.6e} 1n"]
    window = f"from={begin:.6e} to={end:.6e}"

    # largest differential output of each integrator
    for name, (plus, minus) in INTEGRATORS.items():
        lines += [f"let d_{name} = abs(v({plus}) - v({minus}))", f"meas tran swing_{name} max d_{name} {window}"]

    # supply and reference currents
    for source in ["vvdda", "vvddd", *REFERENCES]:
        lines.append(f"meas tran avg_{source} avg i({source}) {window}")

    lines += ["linearize v(douti) v(doutq)", "set wr_vecnames", "set wr_singlescale",
              "wrdata bits.txt v(douti) v(doutq)", ".endc"]
    return "\n".join(lines)


def figures(folder, log, vdd, vddd):
    found = measures(log, [f"swing_{name}" for name in INTEGRATORS] + [f"avg_{source}" for source in ["vvdda", "vvddd", *REFERENCES]])
    data = read_wrdata(Path(folder) / "bits.txt", single_scale=True)
    instants = clock_instants(first_sample(), PERIOD, RECORD)
    bits_i = decisions(data["time"], data["v(douti)"], instants, vddd / 2, swing=vddd)
    bits_q = decisions(data["time"], data["v(doutq)"], instants, vddd / 2, swing=vddd)
    record = complex_record(bits_to_levels(bits_i), bits_to_levels(bits_q))

    # power delivered by every supply and reference
    volts = {"vvdda": vdd, "vvddd": vddd} | REFERENCES
    power = -sum(volts[source] * found[f"avg_{source}"] for source in volts)
    return {
        "tone_dbfs": tone_dbfs(record, SIGNAL_BIN),
        "centre_dbfs": tone_dbfs(record, CENTRE_BIN),
        "swing_v": max(found[f"swing_{name}"] for name in INTEGRATORS),
        "power_mw": power * 1e3,
        **{f"swing_{name}_v": found[f"swing_{name}"] for name in INTEGRATORS},
    }, record


def plot(folder, path):
    """Spectrum of a finished run's record, for the datasheet."""
    from hoaquad.plot import spectrum_png

    data = read_wrdata(Path(folder) / "bits.txt", single_scale=True)
    vddd = max(data["v(douti)"].max(), data["v(doutq)"].max())
    instants = clock_instants(first_sample(), PERIOD, RECORD)
    record = complex_record(*(bits_to_levels(decisions(data["time"], data[name], instants, vddd / 2, swing=vddd))
                              for name in ("v(douti)", "v(doutq)")))
    spectrum_png(record, path, f"hoaquad, -6 dBFS tone at 4.9258 MHz ({Path(folder).name})", FS)


def main():
    if sys.argv[1:2] == ["--plot"]:
        if len(sys.argv) != 4:
            raise ValueError("usage: python3 -m hoaquad.benches.mod --plot RUN_FOLDER PNG")
        plot(sys.argv[2], sys.argv[3])
        return
    folder, settings, log = simulate("mod", "hoaquad modulator, test tone", ("spice/hoaquad_core.spice", "benches/mod.sp"), control())
    report(figures(folder, log, float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDDD"]))[0])


if __name__ == "__main__":
    command("mod", main)
