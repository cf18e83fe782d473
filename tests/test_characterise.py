# ------------------------------------------------------------------
# test_characterise.py  Block figures and their assembly into the model
# ------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from tatune import characterise
from tatune.characterise import (CharacteriseError, assemble, at, capacitance, capacitor_lines, coherence,
                                 density, figure, hd3_of_cubic, odd_fit, rms, stage)
from tatune.model import Ladder
from tatune.raw import RawFileError
from tatune.run import Run

ROOT      = Path(__file__).resolve().parents[1]
G         = 40e-6
FP        = 770.7e3
LAG_DEG   = 0.5
CLIP      = 15e-3
FREQUENCY = np.logspace(3, 7, 21)
NOISE_HZ  = np.logspace(4, 6, 21)
DRIVE     = np.linspace(-0.3, 0.3, 301)
DENSITY   = 1e-23


# ------------------------------------------------------------------
# Cubic coefficient
# ------------------------------------------------------------------

def hd3_by_fft(a1, a3, amplitude):
    phase = 2 * np.pi * np.arange(1024) / 1024
    current = a1 * amplitude * np.sin(phase) + a3 * (amplitude * np.sin(phase)) ** 3
    bins = np.abs(np.fft.rfft(current))
    return bins[3] / bins[1]


def test_odd_fit_recovers_a_cubic():
    a1, a3 = 40e-6, -300e-6
    current = a1 * DRIVE + a3 * DRIVE ** 3 + 2e-9 + 1e-6 * DRIVE ** 2
    fitted = odd_fit(DRIVE, current)
    assert fitted[0] == pytest.approx(a1, rel=1e-9)
    assert fitted[1] == pytest.approx(a3, rel=1e-6)


def test_cubic_gives_known_hd3():
    a1, a3, amplitude = 40e-6, -300e-6, 0.05
    fitted = odd_fit(DRIVE, a1 * DRIVE + a3 * DRIVE ** 3 + 50e-6 * DRIVE ** 5)
    expected = hd3_by_fft(a1, a3, amplitude)
    assert hd3_of_cubic(*fitted, amplitude) == pytest.approx(expected, rel=0.03)
    doubled = odd_fit(DRIVE, a1 * DRIVE + 2 * a3 * DRIVE ** 3)
    assert 20 * math.log10(hd3_of_cubic(*doubled, amplitude) / expected) == pytest.approx(6.02, abs=0.3)


def test_odd_fit_needs_a_sweep_across_its_span():
    with pytest.raises(CharacteriseError):
        odd_fit(DRIVE[DRIVE > -0.05], 40e-6 * DRIVE[DRIVE > -0.05])
    with pytest.raises(CharacteriseError):
        odd_fit(DRIVE, np.zeros_like(DRIVE))


def test_odd_fit_of_garbled_traces_fails():
    with pytest.raises(Exception):
        odd_fit(DRIVE, (40e-6 * DRIVE)[:-1])
    garbled = 40e-6 * DRIVE
    garbled[10] = np.nan
    with pytest.raises(Exception):
        odd_fit(DRIVE, garbled)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def test_noise_integral_on_a_flat_density():
    spectrum = density(NOISE_HZ, np.full(NOISE_HZ.shape, 3e-12))
    assert spectrum(2e5) == pytest.approx(9e-24)
    assert rms(spectrum) == pytest.approx(3e-12 * math.sqrt(1e6 - 1e4), rel=1e-9)


def test_noise_integral_on_a_flicker_density():
    spectrum = density(NOISE_HZ, np.sqrt(1e-18 / NOISE_HZ))
    assert rms(spectrum) == pytest.approx(math.sqrt(1e-18 * math.log(100)), rel=1e-3)


def test_noise_spectrum_must_span_the_band():
    with pytest.raises(CharacteriseError):
        density(NOISE_HZ[2:], np.full(NOISE_HZ[2:].shape, 3e-12))
    with pytest.raises(CharacteriseError):
        density(NOISE_HZ, np.full(NOISE_HZ.shape, -3e-12))


def test_coherence_of_sums():
    a = density(NOISE_HZ, np.full(NOISE_HZ.shape, 1e-12))
    together = density(NOISE_HZ, np.full(NOISE_HZ.shape, 2e-12))
    apart = density(NOISE_HZ, np.full(NOISE_HZ.shape, math.sqrt(2) * 1e-12))
    opposed = density(NOISE_HZ, np.full(NOISE_HZ.shape, 1e-18))
    assert coherence(a, a, together)(1e5) == pytest.approx(1.0)
    assert coherence(a, a, apart)(1e5) == pytest.approx(0.0, abs=1e-9)
    assert coherence(a, a, opposed)(1e5) == pytest.approx(-1.0)
    with pytest.raises(CharacteriseError):
        coherence(a, a, density(NOISE_HZ, np.full(NOISE_HZ.shape, 3e-12)))


# ------------------------------------------------------------------
# Traces, figures and netlist lines
# ------------------------------------------------------------------

def test_value_and_capacitance_at_one_frequency():
    admittance = 1e-6 + 2j * np.pi * FREQUENCY * 5e-12
    assert at(FREQUENCY, admittance, 1e6) == pytest.approx(1e-6 + 2j * np.pi * 1e6 * 5e-12)
    assert capacitance(FREQUENCY, admittance) == pytest.approx(5e-12)
    assert capacitance(FREQUENCY, -admittance) == pytest.approx(-5e-12)
    with pytest.raises(CharacteriseError):
        at(FREQUENCY, admittance, 20e6)


def test_printed_figure_must_be_there_and_finite():
    assert figure({"vin_rms": 1.25e-4}, "vin_rms") == 1.25e-4
    with pytest.raises(CharacteriseError):
        figure({}, "vin_rms")
    with pytest.raises(CharacteriseError):
        figure({"vin_rms": math.nan}, "vin_rms")


def test_capacitor_lines_follow_the_ladder_netlist():
    lines = capacitor_lines((ROOT / "netlist" / "ladder.spice").read_text())
    assert sum("cap_cmim" in line for line in lines) == 18
    assert sum("cparasitic" in line for line in lines) == 2


def test_capacitor_lines_on_other_nodes_or_none_fail():
    with pytest.raises(CharacteriseError):
        capacitor_lines("xc9 nlp vss cap_cmim w=10u l=10u\n")
    with pytest.raises(CharacteriseError):
        capacitor_lines("xin vinp vinn n1p n1n gm_cell\n")


def test_output_stage_table():
    gain = 1 / (1 + 1j * FREQUENCY / 10e6)
    table = stage(FREQUENCY, gain)
    assert table(1e6) == pytest.approx(1 / (1 + 0.1j), rel=2e-3)
    with pytest.raises(CharacteriseError):
        stage(FREQUENCY, np.zeros_like(gain))


# ------------------------------------------------------------------
# Assembly from synthetic block figures
# ------------------------------------------------------------------

def flat(level):
    return density(NOISE_HZ, np.full(NOISE_HZ.shape, math.sqrt(level)))


def zero():
    return np.zeros(FREQUENCY.shape, dtype=complex)


def blocks(scale=1.0, lag_deg=LAG_DEG, keep=0.5, sign=1.0):
    """Benches of an ideal ladder: every gm of scale G with one lag, no output conductance."""
    tau = math.tan(math.radians(lag_deg)) / (2 * math.pi * 1e6)
    w = 2j * np.pi * FREQUENCY
    unit = G / (2 * math.pi * FP)
    c1, cl, c2 = 0.8740 * unit, 0.9083 * unit, 0.2411 * unit

    def lagged(gm):
        return gm * scale / (1 + w * tau)

    def at_cap(trace):
        return at(FREQUENCY, trace, 1e6)

    pairs = {}
    for name in ("xin", "xgl"):
        pairs[name] = {"y_out": np.zeros((2, 2), dtype=complex), "y_in": 0j,
                       "y_gm": np.array([at_cap(-lagged(G))] * 2),
                       "gm_a": G * scale, "gm_b": G * scale, "phase_a": lag_deg, "phase_b": lag_deg,
                       "go_a": 0.0, "go_b": 0.0, "gm3_a": 0.0, "gm3_b": 0.0,
                       "noise_a": flat(DENSITY), "noise_b": flat(DENSITY), "noise_sum": flat(4 * DENSITY)}

    gyrator = {"gm3": {"xg1_a": 0.0, "xg1_b": 0.0, "xg3_a": 0.0, "xg3_b": 0.0},
               "noise": {"1": flat(DENSITY), "l": flat(2 * DENSITY), "3": flat(DENSITY),
                         "1l": flat(DENSITY), "3l": flat(5 * DENSITY)}}
    for mode, own in (("normal", 1.0), ("test", keep)):
        y = {(i, j): zero() for i in range(3) for j in range(3)}
        y[(1, 0)] = -sign * lagged(G)
        y[(1, 2)] = lagged(G)
        y[(1, 1)] = w * cl
        y[(0, 0)] = y[(2, 2)] = own * lagged(G)
        y[(2, 0)] = y[(0, 2)] = (1 - own) * lagged(G)
        gyrator[mode] = (FREQUENCY, y)

    xtest = {}
    for mode, on in (("off", 0.0), ("on", 1.0)):
        y = {(pin, source): zero() for pin in ("in", "ref", "a", "b") for source in ("n3", "n1", "out")}
        y[("a", "n3")], y[("a", "n1")] = -0.375 * on * lagged(G), 0.375 * on * lagged(G)
        y[("b", "n3")], y[("b", "n1")] = 0.25 * on * lagged(G), -0.25 * on * lagged(G)
        xtest[mode] = (FREQUENCY, y)
    limit = 0.75 * G * CLIP * scale
    xtest["dc"] = (DRIVE, limit * np.tanh(0.75 * G * scale * DRIVE / limit),
                   2e-6 * np.tanh(0.5 * G * scale * DRIVE / 2e-6))

    cap = 2j * np.pi * 1e6
    loads = {"cmfb": 0j, "buffer": 0j,
             "caps": np.array([[cap * (c1 + c2), -cap * c2], [-cap * c2, cap * (c1 + c2)]]),
             "stage": stage(np.logspace(2, 8, 61), np.ones(61)),
             "slicer_off": np.zeros((2, 2), dtype=complex), "slicer_on": np.zeros((2, 2), dtype=complex)}
    return pairs, gyrator, xtest, loads


def reference(lag_deg=LAG_DEG, keep=0.5):
    ideal = Ladder.ideal(G=G, fp=FP, keep=keep, split=True, clip=CLIP)
    cells = {name: dataclasses.replace(cell, phase_deg=lag_deg, noise=DENSITY)
             for name, cell in ideal.cells().items()}
    cells["xtest"] = dataclasses.replace(cells["xtest"], noise=0.0)
    cells["xtest_linear"] = dataclasses.replace(cells["xtest_linear"], noise=0.0)
    return dataclasses.replace(ideal, **cells)


@pytest.fixture(scope="module")
def assembled():
    return assemble(*blocks())


def test_assembled_cells(assembled):
    model, _ = assembled
    for name in ("xin", "xg1", "xg3", "xgl"):
        cell = getattr(model, name)
        for side in "ab":
            assert cell.output(side).gm == pytest.approx(G, rel=1e-6)
            assert cell.output(side).phase_deg == pytest.approx(LAG_DEG, abs=1e-3)
    assert model.xtest.gm == pytest.approx(0.75 * G, rel=1e-6)
    assert model.xtest_linear.gm == pytest.approx(0.5 * G, rel=1e-6)
    assert model.xtest.ilim == pytest.approx(0.75 * G * CLIP, rel=0.05)
    assert model.keep == pytest.approx(0.5)


def test_assembled_capacitors_are_the_ladders(assembled):
    model, residues = assembled
    ideal = Ladder.ideal(G=G, fp=FP)
    for value, expected in zip((model.c1, model.cl, model.c3, model.c2), (ideal.c1, ideal.cl, ideal.c3, ideal.c2)):
        assert value == pytest.approx(expected, rel=1e-6)
    assert model.caps_test == pytest.approx((model.c1, model.cl, model.c3, model.c2), rel=1e-6)
    assert np.max(np.abs(residues["normal"].real)) < 1e-6 * G


def test_assembled_model_matches_the_reference(assembled):
    model, _ = assembled
    expected = reference()
    assert model.edge_hz() == pytest.approx(expected.edge_hz(), rel=1e-4)
    assert model.testmode_eigen() == pytest.approx(expected.testmode_eigen(), rel=1e-4)
    assert model.noise_vin_rms() == pytest.approx(expected.noise_vin_rms(), rel=1e-3)


def test_factor_of_two_in_gm_shows():
    single = assemble(*blocks(lag_deg=0.0))[0].edge_hz()
    double = assemble(*blocks(scale=2.0, lag_deg=0.0))[0].edge_hz()
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_swapped_gyrator_sign_fails():
    with pytest.raises(CharacteriseError):
        assemble(*blocks(sign=-1.0))


def test_kept_share_is_read_from_test_mode():
    model, _ = assemble(*blocks(keep=0.6))
    assert model.keep == pytest.approx(0.6)


# ------------------------------------------------------------------
# Raw files and the command
# ------------------------------------------------------------------

class Offline(Run):
    """A run in a folder whose decks are never simulated."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def simulate(self, name, params, netlist=None, tag=None, cells=None):
        return {}


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        characterise.gyrator(Offline(tmp_path), {"vtune": 0.75, "cm1": 0.0, "cml": 0.0, "cm3": 0.0})


def test_garbled_raw_file_fails(tmp_path):
    for name in ("char_gyrator_n1.raw", "char_gyrator_nl.raw", "char_gyrator_n3.raw"):
        (tmp_path / name).write_text("Title: garbled\nNo. Variables: 7\n")
    with pytest.raises(RawFileError):
        characterise.gyrator(Offline(tmp_path), {"vtune": 0.75, "cm1": 0.0, "cml": 0.0, "cm3": 0.0})


def test_operating_point_needs_its_figures(tmp_path):
    with pytest.raises(CharacteriseError):
        characterise.operating_point(Offline(tmp_path), 0.75)


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert characterise.main([]) == 1
    assert characterise.main(["spectra"]) == 1
    assert characterise.main(["extra"]) == 2


# ------------------------------------------------------------------
# Long spectrum
# ------------------------------------------------------------------

def test_spurs_of_a_known_spectrum():
    frequency = np.arange(4096) * 200e3 / 64
    level = np.full(frequency.shape, -200.0)
    level[64] = 0.0
    level[192] = -46.0
    level[320] = -70.0
    harmonics, floor = characterise.spurs(frequency, level, 200e3)
    assert harmonics[3] == -46.0
    assert harmonics[5] == -70.0
    assert harmonics[2] == -200.0
    assert floor == -200.0


def test_spurs_off_the_bins_fail():
    frequency = np.arange(4096) * 200e3 / 64
    with pytest.raises(CharacteriseError):
        characterise.spurs(frequency, np.zeros(frequency.shape), 210e3)
    with pytest.raises(CharacteriseError):
        characterise.spurs(frequency[:300], np.zeros(300), 200e3)
