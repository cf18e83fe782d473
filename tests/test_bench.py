# ------------------------------------------------------------------
# test_bench.py  Loop margin, loop breaking and settling of the benches
# ------------------------------------------------------------------
import numpy as np
import pytest

from tatune.bench import (break_flat, break_gates, break_loop, clipped_crossing, follower_paths, loop_crossing,
                          loop_margin, offset_inputs, probe_loop, settling)
from tatune.run import BenchError

FREQUENCY = np.logspace(3, 9, 2001)


def two_pole(gain, first_hz, second_hz):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def analytic_margin(gain, first_hz, second_hz):
    magnitude = np.abs(two_pole(gain, first_hz, second_hz))
    k = np.argmin(np.abs(magnitude - 1))
    return 180 + np.degrees(np.angle(two_pole(gain, first_hz, second_hz)[k]))


# ---------------------------------------------------------------- loop margin
# With an ideal driver the current ratio is infinite and T equals Tv.

def test_margin_of_a_known_loop():
    loop = two_pole(1000, 1e4, 1e7)
    margin = loop_margin(FREQUENCY, loop, np.full_like(loop, 1e12))
    assert margin == pytest.approx(analytic_margin(1000, 1e4, 1e7), abs=0.5)
    assert 40 < margin < 60


def test_second_pole_twice_as_close_shows():
    wide = loop_margin(FREQUENCY, two_pole(1000, 1e4, 2e7), np.full(FREQUENCY.size, 1e12 + 0j))
    close = loop_margin(FREQUENCY, two_pole(1000, 1e4, 1e7), np.full(FREQUENCY.size, 1e12 + 0j))
    assert wide - close > 10


def test_middlebrook_combination_recovers_the_true_loop():
    # driver of output impedance Zd into a capacitive load: Tv = T(1 + Zd/Zl) + Zd/Zl
    loop = two_pole(1000, 1e4, 1e7)
    ratio = 2j * np.pi * FREQUENCY * 1e-12 * 1e4
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    assert loop_margin(FREQUENCY, voltage, current) == pytest.approx(analytic_margin(1000, 1e4, 1e7), abs=0.5)


def test_crossing_of_a_one_pole_loop():
    # 1000 / (1 + s/1e4) crosses unity near 10 MHz with 90 degrees to spare
    unity, margin = loop_crossing(FREQUENCY, two_pole(1000, 1e4, 1e12), np.full(FREQUENCY.size, 1e12 + 0j))
    assert unity == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(90, abs=1)


SPARSE = np.logspace(3, 9, 121)


def with_resonance(frequency):
    # a one-pole loop times a pole pair at 0.97 MHz in the right half plane over
    # a pair of zeros in the left: the phase gains a full turn near 1 MHz
    s = 2j * np.pi * frequency
    w = 2 * np.pi * 0.97e6
    return 1000 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 2e8)) * \
        (s * s + w * s / 3 + w * w) / (s * s - w * s / 3 + w * w)


def test_a_resonance_below_the_crossing_leaves_the_margin():
    # 20 points a decade, as the loops bench sweeps; unwrapped from 1 kHz the
    # phase at the crossing would be a turn above the loop's own
    unity, margin = loop_crossing(SPARSE, with_resonance(SPARSE), np.full(SPARSE.size, 1e12 + 0j))
    assert unity == pytest.approx(1e7, rel=0.05)
    expected = 180 + np.degrees(np.angle(with_resonance(np.array([unity]))[0]))
    assert margin == pytest.approx(expected, abs=1)
    assert 80 < margin < 90


def test_a_loop_past_minus_180_at_its_crossing_has_a_negative_margin():
    s = 2j * np.pi * FREQUENCY
    loop = 1000 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e6)) ** 2
    _, margin = loop_crossing(FREQUENCY, loop, np.full(FREQUENCY.size, 1e12 + 0j))
    assert margin < 0


def test_no_loop_gain_fails():
    with pytest.raises(BenchError):
        loop_margin(FREQUENCY, two_pole(0.5, 1e4, 1e7), np.full(FREQUENCY.size, 1e12 + 0j))


def test_a_starved_loop_below_unity_has_no_crossing():
    assert clipped_crossing(FREQUENCY, two_pole(0.85, 1e4, 1e7), np.full(FREQUENCY.size, 1e12 + 0j)) is None


def test_a_starved_loop_above_unity_is_measured():
    unity, margin = clipped_crossing(FREQUENCY, two_pole(1000, 1e4, 1e12), np.full(FREQUENCY.size, 1e12 + 0j))
    assert unity == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(90, abs=1)


def test_a_starved_loop_that_never_falls_fails():
    with pytest.raises(BenchError):
        clipped_crossing(FREQUENCY, np.full(FREQUENCY.size, 100 + 0j), np.full(FREQUENCY.size, 1e12 + 0j))


def test_gain_that_never_falls_fails():
    flat = np.full(FREQUENCY.size, 100 + 0j)
    with pytest.raises(BenchError):
        loop_margin(FREQUENCY, flat, np.full(FREQUENCY.size, 1e12 + 0j))


# ---------------------------------------------------------------- loop breaking

NETLIST = """.subckt ladder a b
xcm1 n1p n1n vcm cmfb1 vbn vdd vss cmfb
xin a b n1p n1n cmfb1 n1p n1n cmfb1 gm_cell
.ends ladder
"""


def test_break_moves_the_driver_only():
    text = break_loop(NETLIST, "ladder", "xcm1", "cmfb1")
    assert "xcm1 n1p n1n vcm cmfb1_drive vbn vdd vss cmfb" in text
    assert "xin a b n1p n1n cmfb1 n1p n1n cmfb1 gm_cell" in text
    assert "vinj cmfb1_drive cmfb1 dc 0 ac {vac}" in text
    assert text.index("vinj") < text.index(".ends")


def test_break_of_a_missing_instance_fails():
    with pytest.raises(BenchError):
        break_loop(NETLIST, "ladder", "xcm3", "cmfb3")
    with pytest.raises(BenchError):
        break_loop(NETLIST, "gyrator", "xcm1", "cmfb1")


# ---------------------------------------------------------------- follower loops in place

CELL = """.subckt cell inp inn sp xp vss
XM1P dp inp sp vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM3P sp xp vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1
XMXP xp xp sp vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMFP xp vbs dp vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XM5AP cap xp vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1
.ends
.subckt pair a b sp xp vss
xg1 a b sp xp vss cell
xg3 b a sp xp vss cell
.ends pair
"""


def test_gates_move_and_the_diode_stays():
    text = break_gates(CELL, "cell", "xp", "one")
    assert "XM3P sp xp_line vss vss" in text
    assert "XM5AP cap xp_line vss vss" in text
    assert "XMXP xp xp sp vss" in text
    assert "XMFP xp vbs dp vdd" in text
    assert "vinj_one xp xp_line dc 0 ac {vac_one}" in text
    assert "iinj_one 0 xp_line dc 0 ac {iac_one}" in text
    assert text.index("vinj_one") < text.index(".ends")


def test_break_of_an_undriven_or_ungated_node_fails():
    with pytest.raises(BenchError):
        break_gates(CELL, "cell", "cap", "one")
    with pytest.raises(BenchError):
        break_gates(CELL, "cell", "nowhere", "one")


def test_each_instance_gets_its_own_copy():
    cells = CELL.replace(".subckt pair", ".subckt gyrator").replace(".ends pair", ".ends gyrator")
    text, probe = probe_loop(cells, "", "first", "gyrator", "xg1", "xp")
    assert "xg1 a b sp xp vss cell_xg1" in text
    assert "xg3 b a sp xp vss cell\n" in text
    assert probe.driver == "v(x1.xlad.xgy.xg1.xp)"
    assert probe.current == "i(v.x1.xlad.xgy.xg1.vinj_first)"
    assert text.count("vinj_first") == 1


def test_input_offset_sits_in_series_with_the_gates():
    cell = """.subckt gm_test inp inn vss
XM1AP dap inp sap vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XM2AN dan inn san vss sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
"""
    text = offset_inputs(cell)
    assert "XM1AP dap inp_offset sap vss" in text
    assert "XM2AN dan inn_offset san vss" in text
    assert "eoffset_inp inp_offset inp offset 0 1" in text
    assert "eoffset_inn inn_offset inn offset 0 -1" in text


# ---------------------------------------------------------------- settling

def test_settling_of_a_known_exponential():
    time = np.linspace(0, 20e-6, 20001)
    signal = 0.5 * (1 - np.exp(-time / 1e-6))
    # 10 mV of 0.5 V is reached at ln(50) time constants
    assert settling(time, [signal], 0.0) == pytest.approx(np.log(50) * 1e-6, rel=2e-3)
    slow = 0.5 * (1 - np.exp(-time / 2e-6))
    assert settling(time, [slow, signal], 0.0) == pytest.approx(2 * np.log(50) * 1e-6, rel=2e-3)


def test_signal_still_moving_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(BenchError):
        settling(time, [time * 1e4], 0.0)


# ---------------------------------------------------------------- test pin

def pin_level(time, rise_s, high_v):
    return np.where(time < rise_s, 0.0, high_v)


def test_test_pin_driven_in_time_passes():
    from tatune.bench import check_test_pin

    time = np.linspace(0, 4e-6, 4001)
    check_test_pin(time, pin_level(time, 0.501e-6, 1.2), 1.2)


@pytest.mark.parametrize("rise_s, high_v", [(0.2e-6, 1.2), (2.5e-6, 1.2), (0.501e-6, 0.9)])
def test_test_pin_early_late_or_low_fails(rise_s, high_v):
    from tatune.bench import check_test_pin

    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(BenchError):
        check_test_pin(time, pin_level(time, rise_s, high_v), 1.2)


# ---------------------------------------------------------------- slicer input

def test_slicer_input_drops_the_node_common_modes():
    from tatune.bench import slicer_input

    v3, v1 = np.array([0.03, -0.02]), np.array([-0.03, 0.02])
    cm3, cm1 = 0.61, 0.6 - 0.0106
    data = {"v(x1.n3p)": cm3 + v3 / 2, "v(x1.n3n)": cm3 - v3 / 2,
            "v(x1.n1p)": cm1 + v1 / 2, "v(x1.n1n)": cm1 - v1 / 2}
    assert slicer_input(data) == pytest.approx((v3 - v1) / 2, abs=1e-12)


@pytest.mark.parametrize("deck", ["netlist/tatune.spice", "bench/replica.spice"])
def test_slicer_gates_sit_on_all_four_nodes(deck):
    from pathlib import Path

    text = (Path(__file__).resolve().parents[1] / deck).read_text()
    line = next(line for line in text.splitlines() if line.startswith("xslc "))
    assert line.split()[1:5] == ["n3p", "n1n", "n1p", "n3n"]


def test_missing_standard_cells_fail(tmp_path, monkeypatch):
    from types import SimpleNamespace

    from tatune.bench import testmode_top

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="standard-cell"):
        testmode_top(SimpleNamespace(folder=tmp_path))



# ---------------------------------------------------------------- counter section

def saved_nodes(text):
    """Nodes of every .save line, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return {word.lower() for line in joined if line.lower().startswith(".save") for word in line.split()[1:]}


def test_testmode_deck_saves_every_node_it_reads():
    from tatune import counter
    from tatune.bench import TESTMODE_COUNTER, TESTMODE_NODES
    from tatune.run import ROOT

    deck = (ROOT / "bench" / "testmode.spice").read_text()
    section = (ROOT / "bench" / TESTMODE_COUNTER).read_text()
    assert f".include {TESTMODE_COUNTER}" in deck
    assert set(TESTMODE_NODES) <= saved_nodes(deck)
    assert set(counter.COSIM_NODES) <= saved_nodes(section)


def test_start_leaves_the_counter_out(tmp_path):
    from types import SimpleNamespace

    from tatune.bench import TESTMODE_COUNTER, counter_section

    run = SimpleNamespace(folder=tmp_path)
    counter_section(run, True)
    assert "d_cosim" in (tmp_path / TESTMODE_COUNTER).read_text()
    counter_section(run, False)
    lines = (tmp_path / TESTMODE_COUNTER).read_text().splitlines()
    assert lines and all(line.startswith("*") for line in lines)

# ---------------------------------------------------------------- follower paths
# A small hierarchy with every cell that holds followers, two levels deep.

HIERARCHY = """
.subckt gm_cell inp inn vdd vss
XM1P dp inp sp vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM1N dn inn sn vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM3P sp xp vss vss sg13_lv_nmos w=4u l=2u ng=4 m=1
.ends gm_cell
.subckt gm_term inp inn vdd vss
XM1P dp inp sp vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XM1N dn inn sn vss sg13_lv_nmos w=10u l=1u ng=2 m=1
.ends gm_term
.subckt gm_return inp inn vdd vss
XM1P dp inp sp vss sg13_lv_nmos w=20u l=1u ng=4 m=1
XM1N dn inn sn vss sg13_lv_nmos w=20u l=1u ng=4 m=1
.ends gm_return
.subckt bias vcm vdd vss
XMFOLLOWER fold vcm vbs vss sg13_lv_nmos w=10u l=1u ng=2 m=1
.ends bias
.subckt gyrator a b vdd vss
xg1 a b vdd vss gm_term
xg3 b a vdd vss gm_term
.ends gyrator
.subckt ladder a b vdd vss
xin a b vdd vss gm_cell
xgy a b vdd vss gyrator
xgl b a vdd vss gm_return
.ends ladder
.subckt tuned a b vdd vss
xbias a vdd vss bias
xlad a b vdd vss ladder
.ends tuned
"""


def test_followers_are_found_at_every_depth():
    found = dict(follower_paths(HIERARCHY))
    assert found["x1.xlad.xgy.xg3.xm1n"] == "gm_term"
    assert found["x1.xbias.xmfollower"] == "bias"
    assert found["x1.xlad.xin.xm1p"] == "gm_cell"
    assert len(found) == 9
    assert "x1.xlad.xin.xm3p" not in found


def test_a_cell_without_its_follower_fails():
    text = HIERARCHY.replace("XMFOLLOWER fold vcm vbs vss", "XMSHIFTED fold vcm vbs vss")
    with pytest.raises(BenchError, match="bias"):
        follower_paths(text)


def test_followers_of_an_extracted_gyrator_are_found_by_their_nets():
    flat = HIERARCHY.replace("""xg1 a b vdd vss gm_term
xg3 b a vdd vss gm_term""", """X0 xg1_dp a xg1_sp vss sg13_lv_nmos w=5u l=1u
X1 xg3_sn b xg3_dn vss sg13_lv_nmos w=5u l=1u
X2 xg1_sp xg1_xp vss vss sg13_lv_nmos w=1u l=2u""")
    found = dict(follower_paths(flat))
    assert found["x1.xlad.xgy.x0"] == "gm_term"
    assert found["x1.xlad.xgy.x1"] == "gm_term"
    assert "x1.xlad.xgy.x2" not in found


def test_a_missing_top_fails():
    with pytest.raises(BenchError, match="tuned"):
        follower_paths(HIERARCHY.replace("tuned", "other"))


# ---------------------------------------------------------------- flat loop break

FLAT = """.subckt gyrator nlp nln vcm vdd vss
X1 xcml_tail_p vcm cmfbl vss sg13_lv_nmos w=4u l=0.5u
X2 vdd cmfbl cmfbl vdd sg13_lv_pmos w=4u l=2u
X3 xg1_pap cmfbl vdd vdd sg13_lv_pmos w=2u l=2u
X4 cmfbl vss cap_cmim w=6u l=6u
.ends gyrator
"""


def test_flat_break_moves_the_amplifier_and_keeps_the_loads():
    broken = break_flat(FLAT, "gyrator", "xcml", "cmfbl").splitlines()
    assert "X1 xcml_tail_p vcm cmfbl_drive vss sg13_lv_nmos w=4u l=0.5u" in broken
    assert "X2 vdd cmfbl_drive cmfbl_drive vdd sg13_lv_pmos w=4u l=2u" in broken
    assert "X3 xg1_pap cmfbl vdd vdd sg13_lv_pmos w=2u l=2u" in broken
    assert broken.index("vinj cmfbl_drive cmfbl dc 0 ac {vac}") < broken.index(".ends gyrator")


def test_flat_break_without_the_amplifier_fails():
    with pytest.raises(BenchError):
        break_flat(FLAT, "gyrator", "xcm1", "cmfb1")
