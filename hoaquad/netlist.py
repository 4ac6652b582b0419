# ----------------------------------------------------------------------
# netlist.py  Subcircuit definitions read from SPICE netlists
# ----------------------------------------------------------------------


def logical_lines(text):
    """Lower-case lines with continuations joined and comments dropped."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def definition(text, name):
    """Header words and instance lines of the first definition of name.

    ngspice keeps the first of several definitions, so that is the one read.
    """
    header, body = None, None
    for line in logical_lines(text):
        words = line.split()
        if body is None and words[:2] == [".subckt", name]:
            header, body = words[2:], []
        elif body is not None and words[0] == ".ends":
            return header, body
        elif body is not None:
            body.append(words)
    raise ValueError(f"no subcircuit {name} in the netlist")
