# ----------------------------------------------------------------------
# pex.py  Finger merge of a flat extracted netlist
# ----------------------------------------------------------------------

"""Merge the transistor fingers of the sign-off's flat extraction into one device.

Magic extracts every gate stripe as its own transistor, which triples the
device count of the drawn first stage against its schematic. Fingers with
the same model, gate, bulk, width and length between the same two nets are
written as one device with nf fingers and the total W, as the schematics
write them. Note that the kit's ss and ff corners then shift the device as
one of its total width, not as its fingers (about 7 % in drain current for
20 fingers of 3 um at ss, nothing at tt). Drain and source of a finger may
come exchanged, so their areas and perimeters are added in the orientation
of the first finger. Capacitors, MIM plates included, keep one
instance each, because each plate draws its own mismatch.

Given the schematic of a leaf cell, a merged device takes the name of the
one schematic transistor with its model and nets, so that a bench probes
it as @m.x1.xmpo1 on either netlist.

    python3 -m hoaquad.pex IN OUT [SCHEMATIC]
"""

import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION   = ("ad", "as", "pd", "ps")
SCALE      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER     = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise ValueError(f"continuation without a line: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit transistor line, else None."""
    words = line.split()
    if len(words) < 6 or words[0][:1].lower() != "x" or not TRANSISTOR.match(words[5]):
        return None
    found = {}
    for word in words[6:]:
        key, equal, value = word.partition("=")
        if not equal or not key or not value:
            raise ValueError(f"not a parameter: {word!r} in {line!r}")
        found[key.lower()] = value
    for key in ("w", "l", *JUNCTION):
        if key not in found:
            raise ValueError(f"transistor without {key}: {line!r}")
        number(found[key])
    if {"nf", "m", "mult"} & found.keys():
        raise ValueError(f"transistor already multiplied: {line!r}")
    return words[0], words[1], words[2], words[3], words[4], words[5], found


def schematic_names(text):
    """Name and drain of the schematic's transistors, by model, gate, bulk and drain-source pair; None where two share them."""
    names = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) < 6 or words[0][:1].lower() != "x" or not TRANSISTOR.match(words[5]):
            continue
        key = (words[5], words[2].lower(), words[4].lower(), frozenset((words[1].lower(), words[3].lower())))
        names[key] = None if key in names else (words[0].lower(), words[1].lower())
    return names


def reversed_finger(finger):
    """A finger's parameters with drain and source exchanged."""
    return finger | {"ad": finger["as"], "as": finger["ad"], "pd": finger["ps"], "ps": finger["pd"]}


def merge(text, schematic=None):
    """The netlist with every set of parallel fingers written as one device, and the finger and device counts."""
    names = schematic_names(schematic) if schematic else {}
    lines = logical_lines(text)
    groups = {}
    order = []
    for line in lines:
        device = transistor(line)
        if device is None:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, found = device
        key = (model, gate, bulk, frozenset((drain, source)), number(found["w"]), number(found["l"]))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            order.append(key)
        group = groups[key]
        group["fingers"].append(found if drain == group["drain"] else reversed_finger(found))

    # A schematic name that two merged devices would share stays unused. A
    # named device takes the schematic's drain, so that its vds has the
    # schematic's sign.
    matched = {key: names.get(key[:4]) for key in groups}
    taken = [entry[0] for entry in matched.values() if entry]
    for key, entry in matched.items():
        if entry and taken.count(entry[0]) == 1:
            group = groups[key]
            group["name"] = entry[0]
            if entry[1] != group["drain"]:
                group["drain"], group["source"] = group["source"], group["drain"]
                group["fingers"] = [reversed_finger(finger) for finger in group["fingers"]]

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, _, width, length = item
        group = groups[item]
        fingers = group["fingers"]
        sums = {key: sum(number(finger[key]) for finger in fingers) for key in JUNCTION}
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"w={width * len(fingers):.6g} l={length:.6g} nf={len(fingers)} "
                      + " ".join(f"{key}={sums[key]:.6g}" for key in JUNCTION))
    fingers = sum(len(group["fingers"]) for group in groups.values())
    return "\n".join(merged) + "\n", fingers, len(groups)


def main():
    if len(sys.argv) not in (3, 4):
        print("usage: python3 -m hoaquad.pex IN OUT [SCHEMATIC]", file=sys.stderr)
        sys.exit(2)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = source.read_text()
        schematic = Path(sys.argv[3]).read_text() if len(sys.argv) == 4 else None
        result, fingers, devices = merge(text, schematic)
        if fingers == 0:
            raise ValueError(f"{source} holds no kit transistor")
    except (OSError, ValueError) as error:
        print(f"pex: {error}", file=sys.stderr)
        sys.exit(1)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: written by hoaquad/pex.py from {source.name}, fingers merged\n" + result)
    print(f"{source.name}: {fingers} fingers merged into {devices} transistors")


if __name__ == "__main__":
    main()
