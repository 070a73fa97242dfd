# ============================================================================
# test_dtc_ramp_op.py  -  netlist edits of the ramp-current estimate
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import dtc_ramp_op  # noqa: E402

NETLIST = """.subckt bias vdd vss en vbp_ring vbn_dtc dtc_wide
N3 ngate pgate vdd vdd pmos_lvt nfin=8 l=160n
N5 ngate ngate vss vss nmos_lvt nfin=32 l=40n
R1 rsrc vss '16.25k*res_scale' m=1
.ends
.subckt vsdtc vdd vss vbn_dtc in out
N3 vbp vbn_dtc vss vss nmos_lvt nfin=64 l=160n
.ends
"""


def test_resize_touches_one_cell_only():
    text = dtc_ramp_op.resized(NETLIST, [("vsdtc.N3", "nfin:512,l:320n")])
    assert "N3 vbp vbn_dtc vss vss nmos_lvt nfin=512 l=320n" in text
    assert "N3 ngate pgate vdd vdd pmos_lvt nfin=8 l=160n" in text


def test_resize_of_a_resistor():
    text = dtc_ramp_op.resized(NETLIST, [("bias.R1", "value:'1k*res_scale'")])
    assert "R1 rsrc vss '1k*res_scale' m=1" in text


def test_resize_of_an_unknown_device_fails():
    with pytest.raises(SystemExit, match="no device N9"):
        dtc_ramp_op.resized(NETLIST, [("bias.N9", "nfin:4")])
    with pytest.raises(SystemExit, match="no cell"):
        dtc_ramp_op.resized(NETLIST, [("nokit.N1", "nfin:4")])


def test_only_offsets_keeps_the_chosen_devices():
    cells = (".subckt vsdtc_xref a b\nN3 a b vss vss nmos_lvt nfin=64 delvtrand=1.5e-03\n"
             "N4 a a vdd vdd pmos_lvt nfin=8 delvtrand=-2.0e-03\n.ends\n"
             ".subckt bias a b\nN3 a b vdd vdd pmos_lvt nfin=8 delvtrand=3.0e-03\n.ends\n")
    kept = dtc_ramp_op.only_offsets(cells, ["vsdtc.N4"])
    assert "N4 a a vdd vdd pmos_lvt nfin=8 delvtrand=-2.0e-03" in kept
    assert "N3 a b vss vss nmos_lvt nfin=64 delvtrand=0" in kept
    assert "N3 a b vdd vdd pmos_lvt nfin=8 delvtrand=0" in kept
    kept = dtc_ramp_op.only_offsets(cells, ["bias.N3"])
    assert "N3 a b vdd vdd pmos_lvt nfin=8 delvtrand=3.0e-03" in kept
    assert "N3 a b vss vss nmos_lvt nfin=64 delvtrand=0" in kept
