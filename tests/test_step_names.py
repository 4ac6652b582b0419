# ----------------------------------------------------------------------
# test_step_names.py  Probe names of the step bench
# ----------------------------------------------------------------------

import pytest

from hoaquad.benches import step

OTA1 = """
.subckt ota1 inp inn outp outn vcm ph1 ph1b ph2 ph2b ibias vdda vss
XMNO1 outp ngp vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=60 nf=40
XCLS1 o1p ngp sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends
"""

SCHEMATIC = """
.subckt stage1 ioutp ioutn vss
xsc iinp iinn ioutp ioutn vss sc1
xotai iinp iinn ioutp ioutn vcm ph1 ph1b ph2 ph2b ibi vdda vss ota1
.ends
"""

# Two fingers drawn in opposite directions, a switch on ngp and a wire cap
EXTRACTED = """
* stage1, extracted by Magic
.subckt stage1 ioutp ioutn
+ vss
X4 xotai_o1p xotai_vbcn xotai_snkp vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
X9 ioutp xotai_ngp vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=3
X117 vss xotai_ngp ioutp vss sky130_fd_pr__nfet_01v8 l=0.25 w=3
X865 xotai_ngp ph2 xotai_lsbp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2
X89 vdda xotai_vbp xotai_vbno vdda sky130_fd_pr__pfet_01v8 w=8 l=1
X90 xotai_vbpo xotai_vbpo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw2346 xotai_ngp xotai_o1p 3.6218e-14
.ends
"""


# schematic: names through the amplifier instance
def test_schematic_names():
    shift, currents = step.probes(OTA1 + SCHEMATIC)
    assert shift == ("xs1.xotai.o1p", "xs1.xotai.ngp", "xs1.xotai.vbpo", "xs1.xotai.vbno")
    assert currents == ["@m.xs1.xotai.xmno1.msky130_fd_pr__nfet_01v8[id]"]


# extraction: flat names and every finger of the output nfet
def test_extracted_names():
    shift, currents = step.probes(EXTRACTED)
    assert shift == ("xs1.xotai_o1p", "xs1.xotai_ngp", "xs1.xotai_vbpo", "xs1.xotai_vbno")
    assert currents == ["@m.xs1.x9.msky130_fd_pr__nfet_01v8[id]", "@m.xs1.x117.msky130_fd_pr__nfet_01v8[id]"]


def test_first_definition_wins():
    # ngspice keeps the first stage1, so the extraction ahead of the schematic is used
    shift, _ = step.probes(EXTRACTED + OTA1 + SCHEMATIC)
    assert shift[0] == "xs1.xotai_o1p"


def test_fingers_sum_into_the_output_current():
    # ngspice gives both fingers' id in the conducting direction, whichever way they are drawn
    shift, currents = step.probes(EXTRACTED)
    time = [0.0, 1e-9]
    data = {"time": time, **{f"v({node})": [0.9, 0.9] for node in shift},
            currents[0]: [200e-6, 200e-6], currents[1]: [230e-6, 230e-6]}
    assert step.output_stage(data, 0.5e-9, shift, currents)["output_ua"] == pytest.approx(430.0)


# garbled input
@pytest.mark.parametrize("text", [
    "",
    EXTRACTED.replace("xotai_vbno", "xotai_vbn0"),
    EXTRACTED.replace("xotai_ngp vss vss", "xotai_ng vss vss").replace("xotai_ngp ioutp", "xotai_ng ioutp"),
    EXTRACTED.replace("X117 vss xotai_ngp ioutp", "X117 vss xotai_ngp ioutn"),
    SCHEMATIC,
    OTA1.replace("XMNO1", "XMNO2") + SCHEMATIC,
])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        step.probes(text)
