"""measure/core_names.py: schematic names for the extracted core's devices, and enc.py's
renaming of its noise vectors by them."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "measure"))
import core_names as cn  # noqa: E402
import enc  # noqa: E402
from mlib import MeasureError  # noqa: E402

SCH = """
* a small core: a pair of unequal pfets on one tail, and a two-resistor filter whose middle
* net Magic leaves unlabelled
.subckt amp inn out vdd vss
XM1 d1 inn tail vdd sky130_fd_pr__pfet_01v8 W=600 L=0.3
XM2 out inn tail vdd sky130_fd_pr__pfet_01v8 W=300 L=0.3
XRf1 tail rf1 vss sky130_fd_pr__res_high_po W=0.35 L=1000
XRf2 rf1 vbf vss sky130_fd_pr__res_high_po W=0.35 L=1000
.ends amp
.subckt csa_core in amp_out vdd vss
Xamp in amp_out vdd vss amp
XCf in amp_out sky130_fd_pr__cap_mim_m3_1 W=4.75 L=4.75 MF=1
.ends csa_core
"""

EXT = """* csa_core, extracted by the project
.subckt csa_core in amp_out vdd vss
X7 xamp_tail in amp_out vdd sky130_fd_pr__pfet_01v8 w=300.1 l=0.3 nf=8
X3 xamp_d1 in xamp_tail vdd sky130_fd_pr__pfet_01v8 w=600.32 l=0.3 nf=16
X12 net_5_6 xamp_vbf vss sky130_fd_pr__res_high_po_0p35 l=1.00001k
X9 xamp_tail net_5_6 vss sky130_fd_pr__res_high_po_0p35 l=1.00001k
X14 in amp_out sky130_fd_pr__cap_mim_m3_1 l=4.75 w=4.75
X20 xamp_tail xamp_tail xamp_tail vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 nf=4
.ends
"""


def test_known_names_swapped_drain_and_unlabelled_net():
    names, n = cn.core_names(EXT, SCH)
    # X7 has drain and source swapped and is the 300 um device, X3 the 600 um one
    assert names == {"x7": "xamp.xm2", "x3": "xamp.xm1",
                     "x9": "xamp.xrf1", "x12": "xamp.xrf2"}
    # the MIM is not matched; the dummy (X20) has no schematic device
    assert n == 5


def test_width_twice_is_not_the_device():
    ext = EXT.replace("w=300.1", "w=600.2")
    names, _ = cn.core_names(ext, SCH)
    # a 600 um device on out's nets is neither XM1 (other drain) nor XM2 (half its width)
    assert "x7" not in names
    assert names["x3"] == "xamp.xm1"


def test_schematic_core_is_left_as_it_is():
    sch_cells = SCH.replace(".subckt amp", ".subckt amp")  # a cells file with the schematic
    assert cn.core_names(sch_cells, SCH) == ({}, 0)


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasureError):
        cn.core_names(EXT, SCH.replace(".subckt amp inn", ".subckt amq inn"))   # amp missing
    with pytest.raises(MeasureError):
        cn.core_names(EXT, SCH.replace("W=600 L=0.3", "L=0.3"))                 # no width
    with pytest.raises(MeasureError):
        cn.core_names(EXT.replace("csa_core", "other"), SCH)                    # no core
    with pytest.raises(MeasureError):
        cn.core_names(EXT, SCH.replace("Xamp in amp_out vdd vss amp",
                                       "Xamp in amp_out vdd amp"))              # ports short


def test_enc_renames_core_vectors_and_refuses_a_clash():
    noise = {"onoise.m.xdut.xcore.x7.msky130_fd_pr__pfet_01v8": 1.0,
             "onoise_r.xdut.xcore.x12.x0.rbody": 2.0,
             "onoise.m.xdut.xcore.x20.msky130_fd_pr__pfet_01v8": 3.0,
             "onoise.m.xdut.xbias.x7.msky130_fd_pr__pfet_01v8": 4.0}
    out = enc.rename_core_devices(noise, {"x7": "xamp.xm2", "x12": "xamp.xrf2"})
    assert set(out) == {"onoise.m.xdut.xcore.xamp.xm2.msky130_fd_pr__pfet_01v8",
                        "onoise_r.xdut.xcore.xamp.xrf2.x0.rbody",
                        "onoise.m.xdut.xcore.x20.msky130_fd_pr__pfet_01v8",
                        "onoise.m.xdut.xbias.x7.msky130_fd_pr__pfet_01v8"}
    groups = enc.group_devices([k.split(".", 1)[1] for k in out if k.startswith("onoise.")]
                               + [k.split("_", 1)[1] for k in out if k.startswith("onoise_")],
                               enc.DEFAULT_GROUPS)
    assert any("xamp.xm2" in d for d in groups["input_pair"])
    assert any("xamp.xrf2" in d for d in groups["bias_filters"])
    with pytest.raises(MeasureError):
        enc.rename_core_devices({"onoise.m.xdut.xcore.x7.m": 1.0,
                                 "onoise.m.xdut.xcore.xamp.xm2.m": 1.0}, {"x7": "xamp.xm2"})
