# ----------------------------------------------------------------------
# run.py  ngspice runs of the command benches
# ----------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from hoaquad import FS

ROOT = Path(__file__).resolve().parents[2]

# Test conditions of every stage and modulator deck
START  = 10e-9       # first rising CLK edge
PERIOD = 1 / FS
VCM    = 0.9
VREFP  = 1.15
VREFN  = 0.65

# ngspice goes on after these, so they are searched for in its log
FAILURES = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*singular matrix.*)$")


# ngspice's last resort when gmin and source stepping fail: a pseudo-transient
# whose end state need not be a DC solution and can leave a loop latched
FALLBACK_OP = re.compile(r"(?im)^\s*note:\s*transient op started")


class SimulationError(RuntimeError):
    pass


def require_dc_solution(log, name):
    """Fail a deck whose operating point came from the pseudo-transient fallback."""
    if FALLBACK_OP.search(log):
        raise SimulationError(f"{name}: the operating point did not converge and ngspice fell back to a transient op")


def environment():
    """The sign-off tool's settings of this run, all required."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by the sign-off tool: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_VDDD": os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"])}


def conditions():
    """The shared test conditions as deck parameters."""
    return f".param start={START:.6e} period={PERIOD:.9e} vcm={VCM} vrefp={VREFP} vrefn={VREFN}"


def deck(title, includes, body, klu=True):
    # KLU halves the run time of these transients; none of them runs .noise, which KLU breaks.
    solver = [".options klu"] if klu else []
    lines = [f"* {title}", conditions()] + [f'.include "{path}"' for path in includes] + solver + [body, ".end", ""]
    return "\n".join(lines)


def ngspice(folder, name, text):
    """Run one deck in folder; return its log. Any error, or a non-zero exit, raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failures = FAILURES.findall(log)
    if done.returncode != 0 or failures:
        raise SimulationError(f"ngspice failed on {path}: {failures[:2] or done.returncode}")
    require_dc_solution(log, str(path))
    return log


def measures(log, names):
    """Values of ngspice measures, each required exactly once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?:\s|$)", log)
        if len(values) != 1:
            raise SimulationError(f"measure {name}: {len(values)} values in the log, 1 expected")
        found[name] = float(values[0])
    return found


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def simulate(name, title, circuit, control, klu=True):
    """Run a bench deck of the kit header, the cells, the circuit files and a control block, in the run folder."""
    settings = environment()
    folder = settings["SIGNOFF_DIR"]
    text = deck(title, [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], *(ROOT / path for path in circuit)], control, klu)
    return folder, settings, ngspice(folder, f"{name}_run", text)


def report(values):
    for name, value in (values | {"cpu_minutes": cpu_minutes()}).items():
        print(f"{name} = {value:.6g}")


def command(name, main):
    """Run a bench's main; any failure exits non-zero, so the sign-off sees no figure."""
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
