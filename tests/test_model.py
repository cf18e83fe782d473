# ------------------------------------------------------------------
# test_model.py  Ladder model against the prototype figures
# ------------------------------------------------------------------
import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scipy import signal

from tatune.model import Cell, Ladder, ModelError, Spectrum, Stage

G = 40e-6
RIPPLE_DB = 0.1
STOP_DB = 22.25


@pytest.fixture(scope="module")
def normalized():
    """Ladder with G = 1 and the ripple edge at 1 Hz."""
    return Ladder.ideal(G=1.0, fp=1.0)


@pytest.fixture(scope="module")
def scaled():
    return Ladder.ideal()


def with_cells(ladder, **changes):
    names = ("xin", "xg1", "xg3", "xgl", "xtest")
    return dataclasses.replace(ladder, **{name: dataclasses.replace(getattr(ladder, name), **changes)
                                          for name in names})


# ------------------------------------------------------------------
# Normal mode
# ------------------------------------------------------------------

def test_capacitor_values(scaled):
    assert scaled.c1 == pytest.approx(7.22e-12, abs=0.005e-12)
    assert scaled.c3 == scaled.c1
    assert scaled.cl == pytest.approx(7.50e-12, abs=0.005e-12)
    assert scaled.c2 == pytest.approx(1.99e-12, abs=0.005e-12)


def test_passband(normalized):
    assert normalized.dc_gain() == pytest.approx(1.0, rel=1e-9)
    f = np.linspace(1e-3, 1.0, 2001)
    gain_db = 20 * np.log10(np.abs(normalized.response(f)))
    assert gain_db.max() < 1e-6
    assert gain_db.min() == pytest.approx(-0.1, abs=0.005)


def test_matches_the_elliptic_prototype(normalized):
    # a third-order elliptic of 0.1 dB ripple and 22.25 dB least stopband loss,
    # passband edge at 1 rad/s, against the ladder with its ripple edge at 1 Hz
    b, a = signal.ellip(3, RIPPLE_DB, STOP_DB, 1.0, analog=True)
    f = np.geomspace(0.01, 10.0, 2001)
    _, prototype = signal.freqs(b, a, f)
    assert np.max(np.abs(np.abs(normalized.response(f)) - np.abs(prototype))) < 5e-3


def test_prototype_shows_a_factor_of_two_in_gm(normalized):
    b, a = signal.ellip(3, RIPPLE_DB, STOP_DB, 1.0, analog=True)
    f = np.geomspace(0.01, 10.0, 2001)
    fast = with_cells(normalized, gm=2.0)
    _, prototype = signal.freqs(b, a, f)
    _, stretched = signal.freqs(b, a, f / 2)
    assert np.max(np.abs(np.abs(fast.response(f)) - np.abs(prototype))) > 0.3
    assert np.max(np.abs(np.abs(fast.response(f)) - np.abs(stretched))) < 5e-3


def test_normalized_edge(normalized):
    assert normalized.edge_hz() == pytest.approx(1.2976, rel=1e-3)


def test_normalized_zero(normalized):
    assert normalized.zero_hz() == pytest.approx(2.137, rel=1e-3)
    assert normalized.zero_hz() == pytest.approx(1 / math.sqrt(0.9083 * 0.2411), rel=1e-6)


def test_normalized_stopband(normalized):
    edge = normalized.edge_hz()
    assert normalized.stopband_db(2 * edge, 20 * edge) == pytest.approx(22.2, abs=0.1)
    assert normalized.stopband_least_hz(2 * edge, 20 * edge) == pytest.approx(3.55, rel=2e-3)


def test_normalized_resonance(normalized):
    assert normalized.resonance_hz() == pytest.approx(1.2742, rel=1e-3)
    assert normalized.edge_hz() / normalized.resonance_hz() == pytest.approx(1.018, abs=1e-3)


def test_scaled_figures(scaled):
    assert scaled.edge_hz() == pytest.approx(1.000e6, rel=1e-3)
    assert scaled.zero_hz() == pytest.approx(1.647e6, rel=1e-3)
    assert scaled.resonance_hz() == pytest.approx(982e3, rel=1e-3)
    assert scaled.stopband_db() == pytest.approx(22.2, abs=0.1)
    assert scaled.stopband_least_hz() == pytest.approx(2.74e6, rel=2e-3)


def test_edge_follows_gm(scaled):
    fast = with_cells(scaled, gm=2 * G)
    assert fast.edge_hz() / scaled.edge_hz() == pytest.approx(2.0, rel=1e-9)


def test_excess_phase_moves_edge(scaled):
    lagging = with_cells(scaled, phase_deg=1.0)
    assert lagging.edge_hz() / scaled.edge_hz() - 1 == pytest.approx(0.023, abs=1e-3)
    assert lagging.testmode_ratio() / scaled.testmode_ratio() - 1 == pytest.approx(0.025, abs=1e-3)


def test_output_conductance_lowers_edge_and_growth(scaled):
    lossy = with_cells(scaled, go=G / 200)
    assert lossy.edge_hz() < scaled.edge_hz()
    assert 0 < lossy.testmode_eigen()[0] < scaled.testmode_eigen()[0]


def test_noise_of_input_cell(scaled):
    density = 1e-24
    noisy = dataclasses.replace(scaled, xin=Cell(G, noise=density))
    expected = math.sqrt(density / G ** 2 * (1e6 - 10e3))
    assert noisy.noise_vin_rms() == pytest.approx(expected, rel=1e-4)
    assert with_cells(scaled, noise=density).noise_vin_rms() > 1.5 * expected
    assert scaled.noise_vin_rms() == 0


def test_noise_of_a_flat_spectrum_equals_white(scaled):
    density = 1e-24
    table = Spectrum((1e3, 1e7), (density, density), density=True)
    white = dataclasses.replace(scaled, xin=Cell(G, noise=density)).noise_vin_rms()
    assert dataclasses.replace(scaled, xin=Cell(G, noise=table)).noise_vin_rms() == pytest.approx(white, rel=1e-9)


def test_noise_of_a_flicker_spectrum(scaled):
    f = np.geomspace(1e3, 1e7, 9)
    table = Spectrum(tuple(f), tuple(1e-18 / f), density=True)
    noisy = dataclasses.replace(scaled, xin=Cell(G, noise=table))
    assert noisy.noise_vin_rms() == pytest.approx(math.sqrt(1e-18 / G ** 2 * math.log(100)), rel=1e-4)


def test_incoherent_outputs_add_power(scaled):
    density = 1e-24
    together = dataclasses.replace(scaled, xin=Cell(G, noise=density)).noise_vin_rms()
    apart = dataclasses.replace(scaled, xin=Cell(G, noise=density, coherence=0.0)).noise_vin_rms()
    assert apart == pytest.approx(together / math.sqrt(2), rel=1e-9)


def test_spectrum_outside_its_table_fails():
    table = Spectrum((1e4, 1e6), (1.0, 2.0))
    assert table(1e5) == pytest.approx(1.5)
    with pytest.raises(ModelError):
        table(2e6)
    with pytest.raises(ModelError):
        Spectrum((1e6, 1e4), (1.0, 2.0))
    with pytest.raises(ModelError):
        Spectrum((1e4, 1e6), (1.0, -2.0), density=True)


def test_output_b_of_its_own(scaled):
    unequal = dataclasses.replace(scaled, xin=Cell(G, gm_b=2 * G))
    assert unequal.dc_gain() == pytest.approx(1.5, rel=1e-9)
    assert unequal.xin.output("b").gm == 2 * G
    assert unequal.xin.output("a").gm == G


def test_output_stage_scales_the_response(scaled):
    f = np.geomspace(100, 1e8, 61)
    buffered = dataclasses.replace(scaled, output=Stage(tuple(f), tuple(0.5 / (1 + 1j * f / 10e6))))
    assert buffered.dc_gain() == pytest.approx(0.5 * scaled.dc_gain(), rel=1e-6)
    assert buffered.edge_hz() < scaled.edge_hz()
    with pytest.raises(ModelError):
        buffered.response([1e9])


def test_cell_admittance_signs(scaled):
    y = scaled.cell_admittance(1e3) / G
    expected = np.array([[1, 1, 0], [-1, 0, 1], [0, -1, 1]])
    assert np.real(y) == pytest.approx(expected, abs=1e-9)


def test_split_test_cell(scaled):
    split = Ladder.ideal(keep=0.5, split=True)
    assert split.xtest.gm - split.xtest_linear.gm == pytest.approx(G / 4)
    assert split.testmode_eigen()[0] == pytest.approx(2.23e5, rel=0.01)
    small = split.testmode_oscillation().amplitude_pp
    large = Ladder.ideal(keep=0.5, split=True, clip=30e-3).testmode_oscillation().amplitude_pp
    assert 0.035 < small < 0.060
    assert large / small == pytest.approx(2.0, rel=0.05)


def cubic_input(ladder, ratio):
    return dataclasses.replace(ladder, xin=Cell(G, gm3=ratio * G))


def test_hd3_of_input_cubic(scaled):
    ratio, peak = -9.0, 0.05
    low, high = np.abs(scaled.response([200e3, 600e3]))
    fundamental = 1 + 0.75 * ratio * peak ** 2
    expected = 20 * math.log10(high / low * abs(ratio) * peak ** 2 / 4 / abs(fundamental))
    assert cubic_input(scaled, ratio).hd3_dbc(0.1, 200e3) == pytest.approx(expected, abs=0.05)


def test_hd3_factor_of_two(scaled):
    single = cubic_input(scaled, -4.0).hd3_dbc()
    double = cubic_input(scaled, -8.0).hd3_dbc()
    assert double - single == pytest.approx(6.02, abs=0.15)


def test_long_spectrum_of_input_cubic(scaled):
    ladder = cubic_input(scaled, -9.0)
    frequency, level = ladder.tone_spectrum(0.1, 200e3, periods=64)
    assert frequency[64] == pytest.approx(200e3)
    assert level[64] == pytest.approx(0.0)
    assert level[192] == pytest.approx(ladder.hd3_dbc(0.1, 200e3), abs=0.1)
    assert level[128] < -150


def test_two_tone_im3(scaled):
    ratio, peak = -9.0, 0.05
    h = np.abs(scaled.response([140e3, 180e3, 220e3, 260e3]))
    tones = 0.5 * (h[1] + h[2]) * abs(1 + 2.25 * ratio * peak ** 2)
    expected = 20 * math.log10(0.75 * abs(ratio) * peak ** 2 * max(h[0], h[3]) / tones)
    assert cubic_input(scaled, ratio).two_tone_im3(0.1, 180e3, 220e3) == pytest.approx(expected, abs=0.05)
    with pytest.raises(ModelError):
        scaled.two_tone_im3(0.1, 180e3, 400e3)


# ------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------

def test_lossless_resonance_at_even_split(normalized):
    bare = dataclasses.replace(normalized, keep=0.5, xtest=Cell(0.0))
    growth, frequency = bare.testmode_eigen()
    assert abs(growth) < 1e-9 * 2 * math.pi * frequency
    assert frequency == pytest.approx(normalized.resonance_hz(), rel=1e-9)
    v1, _, v3 = bare.testmode_shape()
    assert v1 == pytest.approx(-v3, abs=1e-9)


def test_defined_loss_at_default_split(normalized):
    damped = dataclasses.replace(normalized, xtest=Cell(0.0))
    assert damped.testmode_eigen()[0] < 0


def test_growth_with_xtest(scaled):
    growth, frequency = scaled.testmode_eigen()
    assert growth > 0
    assert growth / (2 * math.pi) == pytest.approx(21.3e3, rel=1e-2)
    assert frequency == pytest.approx(981.8e3, rel=1e-3)


def test_in_phase_mode_keeps_dc_path(scaled):
    assert scaled.with_mode("test").dc_gain() == pytest.approx(1.0, rel=1e-6)


def test_testmode_ratio_linear(scaled):
    assert scaled.testmode_ratio() == pytest.approx(scaled.edge_hz() / scaled.testmode_eigen()[1], rel=1e-12)
    assert scaled.testmode_ratio() == pytest.approx(1.0186, abs=2e-4)


def test_testmode_transient(scaled):
    t, v3 = scaled.testmode_transient()
    assert t[-1] == pytest.approx(60e-6)
    assert np.all(np.isfinite(v3))
    result = scaled.testmode_oscillation()
    assert result.frequency == pytest.approx(scaled.testmode_eigen()[1], rel=2e-3)
    assert 0.08 < result.amplitude_pp < 0.16
    assert scaled.testmode_ratio(amplitude_aware=True) == pytest.approx(scaled.edge_hz() / result.frequency,
                                                                       rel=1e-12)


def test_amplitude_follows_current_limit(scaled):
    small = dataclasses.replace(scaled, xtest=Cell(G / 4, ilim=0.1e-6)).testmode_oscillation()
    large = scaled.testmode_oscillation()
    assert large.amplitude_pp / small.amplitude_pp == pytest.approx(2.0, rel=0.05)


def test_invalid_parameters():
    with pytest.raises(ModelError):
        Cell(-1e-6)
    with pytest.raises(ModelError):
        Cell(G, phase_deg=60)
    with pytest.raises(ModelError):
        dataclasses.replace(Ladder.ideal(), keep=1.2)
    with pytest.raises(ModelError):
        dataclasses.replace(Ladder.ideal(), keep=-0.1)
    assert dataclasses.replace(Ladder.ideal(), keep=0.499).keep == 0.499
    with pytest.raises(ModelError):
        dataclasses.replace(Ladder.ideal(), mode="bypass")


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "tatune.model"], capture_output=True, text=True,
                            timeout=60, cwd=Path(__file__).resolve().parents[1])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    figures = {name.strip(): float(value) for name, value in figures.items()}
    for name in ("edge_mhz", "stop_atten_db", "resonance_khz", "testmode_ratio", "testmode_growth_khz",
                 "testmode_fosc_khz", "testmode_amplitude_mvpp"):
        assert name in figures
    assert figures["edge_mhz"] == pytest.approx(1.0, rel=1e-3)
