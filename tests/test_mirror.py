# ------------------------------------------------------------------
# test_mirror.py  Saturated devices of the transconductors
# ------------------------------------------------------------------
import re

import pytest

from tatune.bench import Mos, least_margins, mos_devices, saturated_devices
from tatune.run import BenchError

# ---------------------------------------------------------------- schematic style
# gm_cell holds one device of every kind, the inverter on test included.

CELLS = """
.subckt gm_cell inp inn vtune test vbp vdd vss
XMA sp xp vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1
XMB dp vbp vdd vdd sg13_lv_pmos w=21u l=2u ng=3 m=1
XMC sp vtune sn vss sg13_lv_nmos w=1.35u l=2.56u ng=1 m=1
XMD xp xp sp vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XME gp test gq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMF gq tb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMG tb test vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMH tb test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMI vss vss vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XCW1 xp vss cparasitic C=6f
.ends gm_cell
.subckt gm_return inp inn vtune vbp vdd vss
XM3 sp xp vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1
XMX xp xp sp vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends gm_return
.subckt gm_term inp inn cmfba vtune tst vbp vdd vss
XM3 sp xp vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1
XMS gp tst gq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends gm_term
.subckt cmfb inp inn out vdd vss
XMT tail vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends cmfb
"""

GYRATOR = """
.subckt gyrator a b cmfbl test vtune vbp vdd vss
xg1 a b cmfbl vtune test vbp vdd vss gm_term
xg3 b a cmfbl vtune test vbp vdd vss gm_term
xcml a b cmfbl vdd vss cmfb
xcl1 a vss cap_cmim w=50u l=50u
.ends gyrator
"""

TOP = """
.subckt ladder a b test vtune vbp vdd vss
xin a b vtune test vbp vdd vss gm_cell
xgy a b cmfbl test vtune vbp vdd vss gyrator
xgl b a vtune vbp vdd vss gm_return
xcm a b cmfb1 vdd vss cmfb
.ends ladder
.subckt tuned vinp vinn vtune test vdd vss params: replica_ac=0
xbias vbp vdd vss bias_stub
xlad vinp vinn test vtune vbp vdd vss ladder
xa vinp vinn vtune test vbp vdd vss gm_cell
.ends tuned
.subckt bias_stub vbp vdd vss
XMB vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u
.ends bias_stub
"""


def paths(devices):
    return {device.path: device.cell for device in devices}


def test_each_kind_in_a_schematic():
    chosen = paths(saturated_devices(CELLS + GYRATOR + TOP, GYRATOR))
    assert chosen == {
        "x1.xlad.xin.xma": "gm_cell",
        "x1.xlad.xin.xmb": "gm_cell",
        "x1.xlad.xgy.xg1.xm3": "gm_term",
        "x1.xlad.xgy.xg3.xm3": "gm_term",
        "x1.xlad.xgl.xm3": "gm_return",
    }


def test_renamed_devices_are_told_apart_the_same_way():
    renamed = re.sub(r"(?m)^XM(\w+)", r"XQ\1", CELLS)
    chosen = paths(saturated_devices(renamed + GYRATOR + TOP, GYRATOR))
    assert set(chosen) == {"x1.xlad.xin.xqa", "x1.xlad.xin.xqb", "x1.xlad.xgy.xg1.xq3",
                           "x1.xlad.xgy.xg3.xq3", "x1.xlad.xgl.xq3"}


def test_nets_are_named_from_the_top():
    devices = {device.path: device for device in mos_devices(CELLS + GYRATOR + TOP, GYRATOR)}
    switch = devices["x1.xlad.xgy.xg1.xms"]
    assert switch.gate == "test"
    assert devices["x1.xlad.xin.xmc"].gate == "vtune"
    assert devices["x1.xlad.xin.xma"].drain == "x1.xlad.xin.sp"
    assert "x1.xa.xma" not in devices


def test_a_cell_without_a_saturated_device_fails():
    text = CELLS.replace("XM3 sp xp vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1\nXMX", "XMX", 1)
    with pytest.raises(BenchError, match="gm_return"):
        saturated_devices(text + GYRATOR + TOP, GYRATOR)


def test_a_missing_top_fails():
    with pytest.raises(BenchError, match="tuned"):
        saturated_devices(CELLS + GYRATOR + TOP.replace("tuned", "other"), GYRATOR)


# ---------------------------------------------------------------- flat extracted style
# Drain and source may come in either order. X4 to X6 sit on Magic's own
# net_1, so they belong to the gm_term instances that vbp and cmfbl reach.

FLAT = """
.subckt gyrator a b cmfbl test vtune vbp vdd vss
X0 vss xg1_xp xg1_sp vss sg13_lv_nmos w=1u l=2u
X1 xg3_sp xg3_xp vss vss sg13_lv_nmos w=1u l=2u
X2 xg1_sp vtune xg1_sn vss sg13_lv_nmos w=1.35u l=2.56u
X3 xg1_sp xg1_xp xg1_xp vss sg13_lv_nmos w=2u l=1u
X4 vdd vbp net_1 vdd sg13_lv_pmos w=5.95u l=2u
X5 vdd cmfbl net_1 vdd sg13_lv_pmos w=2u l=2u
X6 a vbp net_1 vdd sg13_lv_pmos w=8u l=1u
X7 vdd cmfbl cmfbl vdd sg13_lv_pmos w=4u l=2u
X8 xcml_tail a cmfbl vss sg13_lv_nmos w=4u l=0.5u
X9 vss vss vss vss sg13_lv_nmos w=1u l=2u
X10 xg3_gp test xg3_gq vss sg13_lv_nmos w=0.5u l=0.13u
X11 xg3_gq xg3_testb vss vss sg13_lv_nmos w=0.5u l=0.13u
X12 a vss cap_cmim w=50u l=50u
.ends gyrator
"""


def test_each_kind_in_a_flat_extraction():
    chosen = paths(saturated_devices(CELLS + FLAT + TOP, GYRATOR))
    flat = {path: cell for path, cell in chosen.items() if ".xgy." in path}
    assert flat == {
        "x1.xlad.xgy.x0": "gm_term",
        "x1.xlad.xgy.x1": "gm_term",
        "x1.xlad.xgy.x4": "gm_term",
        "x1.xlad.xgy.x5": "gm_term",
        "x1.xlad.xgy.x6": "gm_term",
    }


def test_a_flat_device_of_unclear_cell_fails():
    text = FLAT.replace("X8 xcml_tail a cmfbl vss", "X8 net_2 a cmfbl vss")
    with pytest.raises(BenchError, match="x1.xlad.xgy.x8"):
        saturated_devices(CELLS + text + TOP, GYRATOR)


def test_a_flat_gyrator_without_its_transconductors_fails():
    text = re.sub(r"(?m)^X[01456] .*\n", "", FLAT)
    with pytest.raises(BenchError, match="gm_term"):
        saturated_devices(CELLS + text + TOP, GYRATOR)


# ---------------------------------------------------------------- least margins

def device(path, cell):
    return Mos(path, "sg13_lv_nmos", cell, "d", "g", "s", "b")


@pytest.mark.parametrize("first, second", [(-0.040, 0.012), (0.012, -0.040)])
def test_least_margin_in_either_order(first, second):
    margins = [(first, 1e-6, device("x1.a", "gm_cell")), (0.3, 2e-6, device("x1.b", "gm_cell")),
               (second, 3e-6, device("x1.c", "gm_term"))]
    by_cell, worst = least_margins(margins)
    assert by_cell["gm_cell"][0] == first
    assert by_cell["gm_term"][0] == second
    assert worst[0] == -0.040
    assert worst[2].path == ("x1.a" if first < second else "x1.c")


def test_no_margin_fails():
    with pytest.raises(BenchError):
        least_margins([])
