import pytest

from meas.linearity import CurveError
from tools.block_figures import input_junctions

EXTRACTED = """\
* jt_ota, extracted by Magic
.subckt jt_ota vdd vss inp inn ib out
X0 source_a gate_a gate_a inp sky130_fd_pr__pfet_01v8 ad=9 pd=50.72 as=4.5 ps=25.36 w=25 l=1
X1 gate_a gate_a source_a inp sky130_fd_pr__pfet_01v8 ad=4.5 pd=25.36 as=4.5 ps=25.36 w=25 l=1
X2 source_b gate_b gate_b inn sky130_fd_pr__pfet_01v8 ad=4.5 pd=25.36 as=4.5 ps=25.36 w=25 l=1
X3 source_a source_a tail tail sky130_fd_pr__pfet_01v8_lvt ad=5 pd=40 as=5 ps=40 w=21.25 l=7
Cw0 source_a inp 1e-15
.ends jt_ota
.subckt jt_bias vdd vss
X0 source_a gate_a gate_a inp sky130_fd_pr__pfet_01v8 ad=100 pd=100 as=100 ps=100 w=25 l=1
.ends
"""


def test_junction_is_the_source_side_of_every_finger(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    junctions = input_junctions(netlist)
    assert junctions["a"] == pytest.approx((13.5, 76.08))
    assert junctions["b"] == pytest.approx((4.5, 25.36))


def test_schematic_junctions_are_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("* jt_ota, extracted by Magic", "* OTA schematic"))
    with pytest.raises(CurveError, match="not the extracted one"):
        input_junctions(netlist)


def test_an_arm_without_fingers_is_an_error(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace(" inn sky130", " vdd sky130"))
    with pytest.raises(CurveError, match="both input devices"):
        input_junctions(netlist)
