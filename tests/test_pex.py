# ----------------------------------------------------------------------
# test_pex.py  Finger merge of the extracted stage
# ----------------------------------------------------------------------

import pytest

from hoaquad import pex

# Three fingers of one device, the middle one drawn the other way round,
# a finger of another width on the same nets, two MIM plates in parallel
# and a wire capacitance
EXTRACTED = """* stage1, extracted by Magic
.subckt stage1 outp vss
+ ngp
X1 outp ngp vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.5 ps=4 w=3 l=0.25
X2 vss ngp outp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=6 as=0.2 ps=1 w=3 l=0.25
X3 outp ngp vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1k as=0.1 ps=2 w=3 l=0.25
X4 outp ngp vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.25
X5 outp ngp sky130_fd_pr__cap_mim_m3_1 l=1.07 w=1.07
X6 outp ngp sky130_fd_pr__cap_mim_m3_1 l=1.07 w=1.07
C0 outp vss 1.5f
.ends stage1
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "Xx"}


def test_fingers_merge_with_their_junctions():
    text, fingers, count = pex.merge(EXTRACTED)
    found = devices(text)
    assert (fingers, count) == (4, 2)
    assert found["X1"][1:6] == ["outp", "ngp", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    parameters = dict(word.split("=") for word in found["X1"][6:])
    assert float(parameters["w"]) == pytest.approx(9)
    assert int(parameters["nf"]) == 3
    # the reversed finger gives its source area to the drain side
    assert float(parameters["ad"]) == pytest.approx(0.4 + 0.2 + 0.1)
    assert float(parameters["as"]) == pytest.approx(0.5 + 0.7 + 0.1)
    assert float(parameters["pd"]) == pytest.approx(3 + 1 + 1000)
    assert float(parameters["ps"]) == pytest.approx(4 + 6 + 2)
    assert "X2" not in found and "X3" not in found


def test_other_width_and_capacitors_stay_apart():
    text, _, _ = pex.merge(EXTRACTED)
    found = devices(text)
    assert dict(word.split("=") for word in found["X4"][6:])["nf"] == "1"
    assert "X5" in found and "X6" in found
    assert "C0 outp vss 1.5f" in text
    assert ".subckt stage1 outp vss ngp" in text


def test_merge_is_independent_of_finger_order():
    lines = EXTRACTED.splitlines()
    swapped = "\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:]) + "\n"
    first = dict(word.split("=") for word in devices(pex.merge(EXTRACTED)[0])["X1"][6:])
    second = devices(pex.merge(swapped)[0])["X2"]
    assert second[1] == "vss" and second[3] == "outp"
    second = dict(word.split("=") for word in second[6:])
    assert float(second["ad"]) == pytest.approx(float(first["as"]))
    assert float(second["pd"]) == pytest.approx(float(first["ps"]))


@pytest.mark.parametrize("line", [
    "X7 outp ngp vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3",
    "X7 outp ngp vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.25 nf=2",
    "X7 outp ngp vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=one as=0.1 ps=1 w=3 l=0.25",
    "X7 outp ngp vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=3 l",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(ValueError):
        pex.merge(EXTRACTED.replace("C0 outp", f"{line}\nC0 outp"))


def test_number_suffixes():
    assert pex.number("1.5k") == pytest.approx(1500)
    assert pex.number("2meg") == pytest.approx(2e6)
    assert pex.number("3f") == pytest.approx(3e-15)
    with pytest.raises(ValueError):
        pex.number("1.5x")


SCHEMATIC = """.subckt stage1 outp vss ngp
XMNO1 outp ngp vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=9 nf=6
XMD1 outp ngp vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
XMD2 vss ngp outp vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1
.ends
"""


def test_names_from_the_schematic():
    # XMNO1 is the one schematic device on its nets; the width does not count
    single = SCHEMATIC.replace("XMD1", "*").replace("XMD2", "*")
    alone = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X4")) + "\n"
    found = devices(pex.merge(alone, single)[0])
    assert found["xmno1"][1:4] == ["outp", "ngp", "vss"]
    assert "X1" not in found

    # the schematic's drain and source order wins
    reversed_single = single.replace("XMNO1 outp ngp vss vss", "XMNO1 vss ngp outp vss")
    named = devices(pex.merge(alone, reversed_single)[0])["xmno1"]
    assert named[1:4] == ["vss", "ngp", "outp"]
    assert dict(word.split("=") for word in named[6:])["ad"] == dict(word.split("=") for word in found["xmno1"][6:])["as"]

    # two merged devices on the same nets, or two schematic devices, give no name
    assert {"X1", "X4"} <= devices(pex.merge(EXTRACTED, single)[0]).keys()
    assert "X1" in devices(pex.merge(alone, SCHEMATIC)[0])


def test_missing_input_fails(tmp_path):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, "-m", "hoaquad.pex", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "pex:" in done.stderr
    assert not (tmp_path / "out.spice").exists()
