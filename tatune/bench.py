# ------------------------------------------------------------------
# bench.py  Tuned transistor benches run under signoff
# ------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import counter, measure, trim
from .characterise import ladder
from .raw import read_traces
from .run import ROOT, BenchError, Run, differential


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

MATCH_POINTS = (("500k", 500e3), ("900k", 900e3))


def ac(run):
    vtune = run.tune()
    run.simulate("ac", {"vtune": vtune})
    data = run.traces("ac.raw", ["v(voutp)", "v(voutn)"])
    response = differential(data, "v(voutp)", "v(voutn)")
    edge = measure.edge_3db(data["frequency"], response)
    print(f"f3db_mhz = {edge / 1e6:.5f}")
    print(f"stop_atten_db = {measure.stopband_attenuation(data['frequency'], response):.3f}")
    print(f"dc_gain_db = {20 * np.log10(abs(response[0])):.3f}")

    # points for the I/Q match of two channels
    for label, frequency in MATCH_POINTS:
        point = measure.response_at(data["frequency"], response, frequency)
        print(f"gain_{label}_db = {point.gain_db:.4f}")
        print(f"phase_{label}_deg = {point.phase_deg:.4f}")


# ------------------------------------------------------------------
# Input common mode
# ------------------------------------------------------------------
# The driving stage may sit up to 30 mV off vcm. The tuning is set at vcm,
# because the replica takes its input from vcm and not from the pins.

INCM_SHIFTS = (-0.03, 0.0, 0.03)
INCM_FIGURES = ["vcm_v", "xin_source_v", "n1_cm_v", "n3_cm_v"]


def incm_label(shift):
    return f"{'minus' if shift < 0 else 'plus'}{abs(shift) * 1e3:.0f}mv" if shift else "vcm"


def incm(run):
    vtune = run.tune()
    gains, edges = {}, {}
    for shift in INCM_SHIFTS:
        label = incm_label(shift)
        levels = printed(run, "incm", {"vtune": vtune, "incm": shift}, INCM_FIGURES)
        (run.folder / "incm.raw").replace(run.folder / f"incm_{label}.raw")
        data = run.traces(f"incm_{label}.raw", ["v(voutp)", "v(voutn)"])
        response = differential(data, "v(voutp)", "v(voutn)")
        gains[shift] = 20 * np.log10(abs(response[0]))
        edges[shift] = measure.edge_3db(data["frequency"], response)
        print(f"dc_gain_{label}_db = {gains[shift]:.4f}")
        print(f"f3db_{label}_mhz = {edges[shift] / 1e6:.5f}")
        for name, level in zip(INCM_FIGURES, levels):
            print(f"{name.removesuffix('_v')}_{label}_v = {level:.4f}")
        print(f"xin_triode_vgs_{label}_v = {vtune - levels[1]:.4f}")

    gain = max(abs(gains[shift] - gains[0.0]) for shift in INCM_SHIFTS)
    edge = max(abs(edges[shift] / edges[0.0] - 1) for shift in INCM_SHIFTS)
    print(f"gain_move_db = {gain:.4f}")
    print(f"edge_move_pct = {edge * 100:.4f}")


def printed(run, deck, params, names):
    """Run a deck and return the figures it must print."""
    figures = run.simulate(deck, params)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{deck} deck printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def noise(run):
    vin_rms, = printed(run, "noise", {"vtune": run.tune()}, ["vin_rms"])
    print(f"vin_rms_uv = {vin_rms * 1e6:.2f}")


def hd3(run):
    vtune = run.tune()
    run.simulate("hd3", {"vtune": vtune})
    data = run.traces("hd3.raw", ["v(voutp)", "v(voutn)"])
    out = differential(data, "v(voutp)", "v(voutn)")
    print(f"hd3_dbc = {measure.hd3_dbc(data['time'], out, 200e3, 20e-6, 4):.2f}")


TONE_LOW   = 900e3
TONE_HIGH  = 950e3
TONE_START = 10e-6


def twotone(run):
    vtune = run.tune()
    run.simulate("twotone", {"vtune": vtune})
    data = run.traces("twotone.raw", ["v(voutp)", "v(voutn)"])
    out = differential(data, "v(voutp)", "v(voutn)")
    products = measure.intermodulation(data["time"], out, TONE_LOW, TONE_HIGH, TONE_START)
    print(f"tone_low_mv = {products.tone_low * 1e3:.3f}")
    print(f"tone_high_mv = {products.tone_high * 1e3:.3f}")
    print(f"im3_low_mv = {products.product_low * 1e3:.4f}")
    print(f"im3_high_mv = {products.product_high * 1e3:.4f}")
    print(f"im3_low_dbc = {products.low_dbc:.2f}")
    print(f"im3_high_dbc = {products.high_dbc:.2f}")
    print(f"im3_dbc = {products.worst_dbc:.2f}")


def function(run):
    vtune = run.tune()
    run.simulate("function", {"vtune": vtune})
    data = run.traces("function.raw", ["v(dp)", "v(dn)", "v(voutp)", "v(voutn)"])
    time = data["time"]
    source = differential(data, "v(dp)", "v(dn)")
    out = differential(data, "v(voutp)", "v(voutn)")
    passband = measure.tone_gain_db(time, source, out, 200e3, 15e-6)
    stopband = measure.tone_gain_db(time, source, out, 3e6, 15e-6)
    print(f"pass_db = {passband:.3f}")
    print(f"reject_db = {passband - stopband:.3f}")


def power(run):
    current, = printed(run, "power", {"vtune": run.tune()}, ["supply_current"])
    print(f"p_mw = {current * run.vdd * 1e3:.4f}")


def testmode(run):
    vtune = run.tune()
    run.simulate("ac", {"vtune": vtune})
    data = run.traces("ac.raw", ["v(voutp)", "v(voutn)"])
    edge = measure.edge_3db(data["frequency"], differential(data, "v(voutp)", "v(voutn)"))

    # growth while the envelope is small, from the pole pair of the linearised test mode
    top = testmode_top(run)
    run.simulate("testmode_ac", {"vtune": vtune}, top)
    data = run.traces("testmode_ac.raw", ["v(x1.n3p)", "v(x1.n1p)"])
    growth = measure.resonance_growth(data["frequency"], differential(data, "v(x1.n3p)", "v(x1.n1p)"),
                                      RESONANCE_LOW, RESONANCE_HIGH)

    # counter under d_cosim, compiled here and read back at the end
    cosim = counter.cosim_setup(run.folder, run.vdd)
    counter_section(run, True)

    run.simulate("testmode", {"vtune": vtune, "step": TESTMODE_LEVEL, "record": TESTMODE_RECORD, **cosim}, top)
    data = run.traces("testmode.raw", TESTMODE_NODES)
    time = data["time"]
    check_test_pin(time, data["v(test)"], run.vdd)
    swing = measure.oscillation(time, differential(data, "v(x1.n3p)", "v(x1.n1p)"), TESTMODE_STEP)
    across = measure.oscillation(time, differential(data, "v(x1.n3p)", "v(x1.n3n)"), TESTMODE_STEP)
    counted = measure.oscillation(time, data["v(osc)"] - run.vdd / 2, TESTMODE_STEP)
    periods = measure.period_settling(time, data["v(osc)"], TESTMODE_STEP)

    # trip levels while it oscillates, read on the slicer's own input
    sliced = slicer_input(data)
    sliced_swing = measure.oscillation(time, sliced, TESTMODE_STEP)
    trips = measure.trip_band(time, sliced, data["v(osc)"], TESTMODE_STEP)
    peaks = measure.settled_peaks(time, sliced, TESTMODE_STEP)

    # ratio of the model characterised at this corner and tuning, at its settled amplitude
    model = ladder(run, vtune)
    oscillation = model.testmode_oscillation()
    ratio = model.edge_hz() / oscillation.frequency
    error = 100 * abs(counted.frequency * ratio - edge) / edge
    print(f"f3db_mhz = {edge / 1e6:.5f}")
    print(f"fosc_khz = {counted.frequency / 1e3:.3f}")
    print(f"model_ratio = {ratio:.5f}")
    print(f"model_fosc_khz = {oscillation.frequency / 1e3:.3f}")
    print(f"model_amplitude_mvpp = {oscillation.amplitude_pp * 1e3:.2f}")
    print(f"edge_error_pct = {error:.3f}")
    print(f"start_us = {(swing.start_time - TESTMODE_STEP) * 1e6:.3f}")
    print(f"period_settle_us = {periods.time * 1e6:.3f}")
    print(f"amplitude_mvpp = {swing.amplitude_pp * 1e3:.2f}")
    print(f"amplitude_n3_mvpp = {across.amplitude_pp * 1e3:.2f}")
    print(f"growth_per_s = {growth.growth:.4g}")
    print(f"resonance_khz = {growth.frequency / 1e3:.3f}")

    print(f"slicer_swing_mvpp = {sliced_swing.amplitude_pp * 1e3:.2f}")
    print(f"slicer_peak_high_mv = {peaks.high * 1e3:.3f}")
    print(f"slicer_peak_low_mv = {peaks.low * 1e3:.3f}")
    print(f"slicer_rise_mv = {trips.rising * 1e3:.3f}")
    print(f"slicer_fall_mv = {trips.falling * 1e3:.3f}")
    print(f"slicer_margin_mv = {min(peaks.high - trips.rising, trips.falling - peaks.low) * 1e3:.3f}")
    print(f"slicer_band_mv = {trips.band * 1e3:.3f}")
    print(f"slicer_band_share = {trips.band / sliced_swing.amplitude_pp:.4f}")

    # the slicer alone, static and at this swing and frequency
    static = slicer_alone(run, sliced_swing.amplitude_pp, counted.frequency)
    print(f"slicer_hysteresis_share = {static.band / sliced_swing.amplitude_pp:.4f}")

    # counter under d_cosim: its count against the slicer's measured frequency
    result = counter.cosim_result(run.traces("testmode.raw", counter.COSIM_NODES), run.vdd)
    expected = counted.frequency * counter.cosim_window()
    print(f"counter_count = {result.count}")
    print(f"counter_expected = {expected:.3f}")
    print(f"counter_error = {result.count - expected:.3f}")
    print(f"counter_pass = {result.passed}")


def start(run):
    vtune = run.tune()
    counter_section(run, False)
    run.simulate("testmode", {"vtune": vtune, "step": TESTMODE_LEVEL, "record": START_RECORD},
                 testmode_top(run), tag="start")
    data = run.traces("testmode.raw", TESTMODE_NODES)
    time = data["time"]
    check_test_pin(time, data["v(test)"], run.vdd)
    swing = measure.oscillation(time, differential(data, "v(x1.n3p)", "v(x1.n1p)"), TESTMODE_STEP)
    across = measure.oscillation(time, differential(data, "v(x1.n3p)", "v(x1.n3n)"), TESTMODE_STEP)
    print(f"start_us = {(swing.start_time - TESTMODE_STEP) * 1e6:.3f}")
    print(f"amplitude_mvpp = {swing.amplitude_pp * 1e3:.2f}")
    print(f"amplitude_n3_mvpp = {across.amplitude_pp * 1e3:.2f}")
    print(f"swing_khz = {swing.frequency / 1e3:.3f}")


# ---------------------------------------------------------------- test-mode set-up
# Under mismatch the test pin's own edge rings the resonance above half of
# xtest's clip point, so the initial growth comes from the linearised test
# mode rather than from a small-step transient.
#
# The record ends at 60 us so that its last fifth, where the amplitude,
# period and trip levels are read, starts after the counter's clock stops
# (45.1 us). At ff_hot, the slowest start, the envelope is within 0.2% of
# its final swing by 28 us, so the start bench, which has no counter, stops
# at 30 us.

TESTMODE_NODES   = ["v(x1.n3p)", "v(x1.n3n)", "v(x1.n1p)", "v(x1.n1n)", "v(osc)", "v(test)"]
TESTMODE_STEP    = 2e-6
TESTMODE_LEVEL   = 10e-3
TESTMODE_RECORD  = 60e-6
TESTMODE_COUNTER = "testmode_counter.spice"
START_RECORD     = 30e-6
TEST_ASSERTED    = 0.5e-6
RESONANCE_LOW    = 0.6e6
RESONANCE_HIGH   = 1.4e6
STANDARD_CELLS   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def testmode_top(run):
    """Top level plus the kit's standard cells, for the inverter that drives test."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not cells.is_file():
        raise BenchError(f"{cells}: no standard-cell netlist in the PDK")
    top = run.folder / "testmode_top.spice"
    top.write_text(f".include {ROOT / 'netlist' / 'tatune.spice'}\n.include {cells}\n")
    return top


def counter_section(run, counted):
    """The testmode deck's counter in the run folder, or a comment in its place."""
    text = (ROOT / "bench" / TESTMODE_COUNTER).read_text() if counted else "* no counter in this run\n"
    (run.folder / TESTMODE_COUNTER).write_text(text)


def slicer_input(data):
    """Mean of the slicer's a gates (n3p, n1n) less the mean of its b gates (n1p, n3n)."""
    return (data["v(x1.n3p)"] + data["v(x1.n1n)"] - data["v(x1.n1p)"] - data["v(x1.n3n)"]) / 2


def check_test_pin(time, level, vdd):
    """The driver must hold test low before its edge and high from the step on."""
    before = level[time < TEST_ASSERTED]
    after = level[time >= TESTMODE_STEP]
    if before.size == 0 or after.size == 0:
        raise BenchError("record does not span the test edge and the step")
    if before.max() > 0.1 * vdd:
        raise BenchError(f"test pin reaches {before.max():.3f} V before it is asserted")
    if after.min() < 0.9 * vdd:
        raise BenchError(f"test pin falls to {after.min():.3f} V in test mode, below 90% of vdd")


# ---------------------------------------------------------------- slicer alone
# The static deck holds n3 10 mV above n1, so an offset that follows the
# common modes shows. Alone, the sine runs at the typical settled swing and
# near the oscillation frequency.

SLICER_SPLIT = 10e-3
SLICER_SWING = 61e-3
SLICER_TONE  = 0.98e6


def slicer_alone(run, swing, frequency):
    """Static trip band from a slow triangle, and the band on a sine of this swing and frequency."""
    run.simulate("slicer", {"split": SLICER_SPLIT, "swing": swing, "tone": frequency})
    data = run.traces("slicer.raw", ["v(sig)", "v(osc)", "v(tone)", "v(osct)"])
    time = data["time"]
    static = measure.trip_band(time, data["v(sig)"], data["v(osc)"], 0.0, share=1.0, minimum=2)
    moving = measure.trip_band(time, data["v(tone)"], data["v(osct)"], 0.0)
    print(f"slicer_hysteresis_mv = {static.band * 1e3:.3f}")
    print(f"slicer_offset_mv = {(static.rising + static.falling) / 2 * 1e3:.3f}")
    print(f"slicer_alone_rise_mv = {moving.rising * 1e3:.3f}")
    print(f"slicer_alone_fall_mv = {moving.falling * 1e3:.3f}")
    print(f"slicer_alone_band_mv = {moving.band * 1e3:.3f}")
    print(f"slicer_alone_band_share = {moving.band / swing:.4f}")
    return static


def slicer(run):
    static = slicer_alone(run, SLICER_SWING, SLICER_TONE)
    print(f"slicer_hysteresis_share = {static.band / SLICER_SWING:.4f}")


def deck_only(name, figures):
    def bench(run):
        for figure, value in zip(figures, printed(run, name, {"vtune": run.tune()}, figures)):
            print(f"{figure} = {value:.6g}")
    return bench


# ------------------------------------------------------------------
# Loop gain by Middlebrook's method
# ------------------------------------------------------------------

BREAK = """vinj {net}_drive {net} dc 0 ac {{vac}}
iinj 0 {net} dc 0 ac {{iac}}
"""


def break_loop(text, subckt, instance, net):
    """Move NET of INSTANCE inside SUBCKT to NET_drive and insert the injection sources."""
    match = subcircuit(text, subckt)
    body = match[1]
    line = re.compile(r"(?im)^(%s\s.*)$" % re.escape(instance))
    found = line.search(body)
    if not found or not re.search(r"\s%s(\s|$)" % re.escape(net), found[1]):
        raise BenchError(f"{instance} in {subckt} does not drive {net}")
    words = found[1].split()
    driven = [word if word != net else f"{net}_drive" for word in words]
    body = body.replace(found[1], " ".join(driven))
    return text[:match.start()] + body + BREAK.format(net=net) + match[2] + text[match.end(2):]


def loop_margin(frequency, voltage_ratio, current_ratio):
    """Phase margin in degrees from Middlebrook's two injections; T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return loop_crossing(frequency, voltage_ratio, current_ratio)[1]


def loop_crossing(frequency, voltage_ratio, current_ratio):
    """Unity-gain frequency and phase margin of the loop from both injections.

    The margin is 180 degrees plus the loop's phase at the crossing, taken
    in (-360, 0]. In test mode the ladder's own resonance near 1 MHz, which
    is meant to oscillate, lies inside every xtest loop and turns its phase
    through a full turn within a few points of the sweep, so a phase
    unwrapped from the sweep's start can land a turn off; at the crossing,
    tens of MHz above it, the loop's phase is read where it stands."""
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise BenchError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: no loop to measure")
    cross = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if cross.size == 0:
        raise BenchError("loop gain never falls below 1 in the sweep")
    k = cross[0]
    phase = np.unwrap(np.angle(gain[k:k + 2]))
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    at_cross = np.degrees(phase[0] + share * (phase[1] - phase[0]))
    at_cross -= 360.0 * np.ceil(at_cross / 360.0)
    crossing = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    return crossing, 180.0 + at_cross


def loop_gain_peak(voltage_ratio, current_ratio):
    """Largest loop-gain magnitude over the sweep, from both injections."""
    return float(np.abs((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)).max())


def clipped_crossing(frequency, voltage_ratio, current_ratio):
    """As loop_crossing, or None for a loop whose gain stays below 1 over the whole sweep.

    Near the clip the starved sink carries a tenth of its current, and at
    some corners its follower loop no longer reaches a gain of 1: a loop
    below unity at every frequency cannot ring, so it has no margin to
    measure. Anywhere the gain exceeds 1 the margin is measured as usual."""
    if loop_gain_peak(voltage_ratio, current_ratio) < 1:
        return None
    return loop_crossing(frequency, voltage_ratio, current_ratio)


def middlebrook(run, deck, params, netlist, driver, line, current, tag, cells=None, sources=("vac", "iac")):
    """Voltage and current injection runs; returns frequency and both ratios."""
    voltage_source, current_source = sources
    run.simulate(deck, {**params, voltage_source: 1, current_source: 0}, netlist, f"{tag}_v", cells)
    (run.folder / f"{deck}.raw").replace(run.folder / f"{tag}_v.raw")
    run.simulate(deck, {**params, voltage_source: 0, current_source: 1}, netlist, f"{tag}_i", cells)
    (run.folder / f"{deck}.raw").replace(run.folder / f"{tag}_i.raw")
    voltage = run.traces(f"{tag}_v.raw", [driver, line])
    injected = run.traces(f"{tag}_i.raw", [current])
    voltage_ratio = -voltage[driver] / voltage[line]
    current_ratio = -injected[current] / (1 + injected[current])
    return voltage["frequency"], voltage_ratio, current_ratio


CM_LOOPS = [
    ("ladder", "xcm1", "cmfb1", "x1.xlad"),
    ("ladder", "xcm3", "cmfb3", "x1.xlad"),
    ("gyrator", "xcml", "cmfbl", "x1.xlad.xgy"),
]


def subcircuit(text, name):
    """Match of subcircuit NAME: group 1 its header and body, group 2 its .ends line."""
    match = re.search(r"(?ims)^(\.subckt\s+%s\b.*?)(^\.ends\b[^\n]*)" % re.escape(name), text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlists")
    return match


def break_flat(text, subckt, instance, net):
    """Break NET in an extracted SUBCKT at the devices of INSTANCE, whose nets carry its prefix.

    An extraction is flat, so the amplifier's devices are those on a net named
    INSTANCE_*, plus its output diode, whose gate and one channel end sit on NET.
    """
    match = subcircuit(text, subckt)
    prefix = f"{instance}_"
    lines, moved = [], 0
    for line in match[0].splitlines():
        words = line.split()
        terminals = words[1:5] if words and words[0][0] in "xX" and len(words) > 5 else []
        own = any(word.startswith(prefix) for word in terminals)
        diode = len(terminals) == 4 and terminals[1] == net and net in (terminals[0], terminals[2])
        if net in terminals and (own or diode):
            words[1:5] = [f"{net}_drive" if word == net else word for word in terminals]
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise BenchError(f"no device of {instance} drives {net} in {subckt}")
    body = "\n".join(lines[:-1]) + "\n" + BREAK.format(net=net) + lines[-1]
    return text[:match.start()] + body + text[match.end():]


def cmfb(run):
    vtune = run.tune()
    cells = run.netlist.read_text()
    margins = []
    for subckt, instance, net, path in CM_LOOPS:
        folder = run.folder / f"break_{net}"
        folder.mkdir(exist_ok=True)
        broken = cells
        for name in ("tatune.spice", "ladder.spice"):
            text = (ROOT / "netlist" / name).read_text()
            if subckt == "ladder" and name == "ladder.spice":
                text = break_loop(text, subckt, instance, net)
            (folder / name).write_text(text)

        # the gyrator comes from the cells, drawn and extracted or as its schematic
        if subckt == "gyrator":
            body = subcircuit(cells, subckt)[0]
            if re.search(r"(?im)^%s\s" % instance, body):
                broken = break_loop(cells, subckt, instance, net)
            else:
                broken = break_flat(cells, subckt, instance, net)
        (folder / "cells.spice").write_text(broken)

        frequency, tv, ti = middlebrook(run, "cmfb", {"vtune": vtune}, folder / "tatune.spice",
                                        f"v({path}.{net}_drive)", f"v({path}.{net})",
                                        f"i(v.{path}.vinj)", f"cmfb_{net}", folder / "cells.spice")
        margin = loop_margin(frequency, tv, ti)
        print(f"pm_{net}_deg = {margin:.2f}")
        margins.append(margin)
    print(f"pm_min_deg = {min(margins):.2f}")


def probe_cell(run):
    """gm_cell as gm_cell_probe, its X node broken between M1P's drain and the mirror gates."""
    text = run.netlist.read_text()
    match = re.search(r"(?ims)^\.subckt\s+gm_cell\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError("gm_cell is not in the netlist")
    cell = match[0].replace(".subckt gm_cell", ".subckt gm_cell_probe", 1)
    cell = re.sub(r"(?im)^\.ends\b.*$", ".ends gm_cell_probe", cell)
    lines = []
    for line in cell.splitlines():
        words = line.split()
        if words and words[0].upper() in ("XM3P", "XM5AP", "XM5BP"):
            words[2] = "xpl"
            line = " ".join(words)
        lines.append(line)
    cell = "\n".join(lines).replace(".ends gm_cell_probe", BREAK.format(net="xpl").replace("xpl_drive", "xp") + ".ends gm_cell_probe")
    path = run.folder / "gm_cell_probe.spice"
    path.write_text(cell + "\n")
    return path


def probe_buffer(run):
    """buffer as buffer_probe, its p-side follower loop broken at the feedback gate."""
    text = run.netlist.read_text()
    match = re.search(r"(?ims)^\.subckt\s+buffer\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError("buffer is not in the netlist")
    lines = []
    for line in match[0].splitlines():
        words = line.split()
        if words and words[0].upper() == "XM1P":
            if words[2] != "outp":
                raise BenchError("the buffer's feedback device XM1p no longer takes its gate from outp")
            words[2] = "feedback"
            line = " ".join(words)
        lines.append(line)
    cell = "\n".join(lines).replace(".subckt buffer", ".subckt buffer_probe", 1)
    cell = re.sub(r"(?im)^\.ends\b.*$", "", cell)
    cell += "\nvinj outp feedback dc 0 ac {vac}\niinj 0 feedback dc 0 ac {iac}\n.ends buffer_probe\n"
    path = run.folder / "buffer_probe.spice"
    path.write_text(cell)
    return path


def loops(run):
    vtune = run.tune()
    probe = probe_cell(run)
    buffer = probe_buffer(run)
    top = run.folder / "loops_top.spice"
    top.write_text(f".include {ROOT / 'netlist' / 'tatune.spice'}\n.include {probe}\n.include {buffer}\n")
    crossings = {}
    frequency, tv, ti = middlebrook(run, "loops", {"vtune": vtune, "drive": 0}, top,
                                    "v(xdut.xp)", "v(xdut.xpl)", "i(v.xdut.vinj)", "loops_x")
    crossings["gm_x"] = loop_crossing(frequency, tv, ti)
    frequency, tv, ti = middlebrook(run, "loops", {"vtune": vtune, "drive": 0}, top,
                                    "v(bop)", "v(xbuf.feedback)", "i(v.xbuf.vinj)", "loops_buffer")
    crossings["buffer"] = loop_crossing(frequency, tv, ti)

    run.simulate("loops", {"vtune": vtune, "drive": 1, "vac": 0, "iac": 0}, top, "loops_gm")
    data = run.traces("loops.raw", ["i(voap)", "i(voan)"])
    gm = (data["i(voap)"] - data["i(voan)"]) / 2
    frequency = data["frequency"]
    phase = np.degrees(np.unwrap(np.angle(gm)))
    lag = phase[0] - np.interp(6.0, np.log10(frequency), phase)

    crossings.update(ladder_loops(run, vtune))
    for name, (unity, margin) in crossings.items():
        print(f"ugf_{name}_mhz = {unity / 1e6:.2f}")
        print(f"pm_{name}_deg = {margin:.2f}")
    print(f"gm_us = {abs(np.interp(3.0, np.log10(frequency), np.abs(gm))) * 1e6:.3f}")
    print(f"gm_excess_deg = {lag:.3f}")
    worst = min(crossings, key=lambda name: crossings[name][1])
    print(f"loops worst: {worst}, {crossings[worst][1]:.2f} deg at {crossings[worst][0] / 1e6:.2f} MHz")
    print(f"pm_min_deg = {crossings[worst][1]:.2f}")


# ------------------------------------------------------------------
# Follower loops inside the ladder
# ------------------------------------------------------------------
# Each cell's X node is broken between its drivers and the gates it feeds:
# every MOS with its gate on X and neither channel end on it moves to
# X_line, so the diode of X stays on the driver side, as in gm_cell_probe.
# Every probe stays in the netlist as an ideal 0 V source and a 0 A source,
# and the runs excite one at a time.

PROBE = """vinj_{name} {node} {node}_line dc 0 ac {{vac_{name}}}
iinj_{name} 0 {node}_line dc 0 ac {{iac_{name}}}
"""

# name, parent, instance, X node
NORMAL_LOOPS = [
    ("term_xg1_p", "gyrator", "xg1", "xp"),
    ("term_xg1_n", "gyrator", "xg1", "xn"),
    ("term_xg3_p", "gyrator", "xg3", "xp"),
    ("term_xg3_n", "gyrator", "xg3", "xn"),
    ("return_p",   "ladder",  "xgl", "xp"),
    ("return_n",   "ladder",  "xgl", "xn"),
]
TEST_LOOPS = [
    ("xtest_clipped_p", "ladder", "xtest", "xap"),
    ("xtest_clipped_n", "ladder", "xtest", "xan"),
    ("xtest_linear_p",  "ladder", "xtest", "xbp"),
    ("xtest_linear_n",  "ladder", "xtest", "xbn"),
    ("xtest_servo",     "ladder", "xtest", "kg"),
]

# The clipped half reaches its limit when the sink of its starved side
# (gate on X, drain on S) runs dry, so "near the clip" is the input offset
# at which that sink keeps a tenth of its quiescent current.
TEST_PATH     = "x1.xlad.xtest"
TEST_INPUTS   = (("inp", 1), ("inn", -1))
CLIPPED_SINKS = (("xap", "sap"), ("xan", "san"))
CLIP_SHARE    = 0.1
OFFSET_SPAN   = 0.08
OFFSET_STEP   = 0.5e-3
LOOPS_SWEEP   = "1k 1g"


class Probe(NamedTuple):
    name: str
    driver: str
    line: str
    current: str


def mos_words(line):
    """Words of a MOS line (name, drain, gate, source, bulk, model, ...), or None."""
    words = line.split()
    if len(words) > 5 and words[0][0] in "xX" and MOS_MODEL.match(words[5].lower()):
        return words
    return None


def break_gates(text, subckt, node, name):
    """Move the gates that NODE of SUBCKT feeds to NODE_line, and insert the probe between them."""
    match = subcircuit(text, subckt)
    lines, moved, driven = [], 0, 0
    for line in match[1].splitlines():
        words = mos_words(line)
        if words:
            ends = (words[1].lower(), words[3].lower())
            if words[2].lower() == node and node not in ends:
                words[2] = f"{node}_line"
                line = " ".join(words)
                moved += 1
            elif node in ends:
                driven += 1
        lines.append(line)
    if moved == 0 or driven == 0:
        raise BenchError(f"{node} in {subckt} has {moved} gates and {driven} drivers to break between")
    body = "\n".join(lines) + "\n" + PROBE.format(name=name, node=node)
    return text[:match.start()] + body + match[2] + text[match.end(2):]


def instance_child(text, parent, instance):
    """Subcircuit that INSTANCE of PARENT calls, or None when PARENT has no such instance."""
    for line in subcircuit(text, parent)[1].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == instance:
            return words[-1].lower()
    return None


def probe_loop(cells, tops, name, parent, instance, node):
    """Break NODE of INSTANCE in place; returns the cells and the probe's vectors.

    A parent among the cells gets a copy of the child for this instance (or,
    when drawn and extracted flat, the break on the instance's own net). A
    parent above the cells needs a child used by that instance alone.
    """
    path = {"gyrator": "x1.xlad.xgy", "ladder": "x1.xlad"}[parent]
    if parent == "ladder":
        child = instance_child(tops, parent, instance)
        calls = re.findall(r"(?im)^x\S*\s.*\s%s\s*$" % re.escape(child or "-"), cells + "\n" + tops)
        if child is None or len(calls) != 1:
            raise BenchError(f"{instance} in {parent} is not the only instance of its cell")
        cells = break_gates(cells, child, node, name)
        where = f"{path}.{instance}"
        return cells, Probe(name, f"v({where}.{node})", f"v({where}.{node}_line)", f"i(v.{where}.vinj_{name})")

    child = instance_child(cells, parent, instance)
    if child is None:
        flat = f"{instance}_{node}"
        cells = break_gates(cells, parent, flat, name)
        return cells, Probe(name, f"v({path}.{flat})", f"v({path}.{flat}_line)", f"i(v.{path}.vinj_{name})")

    copy = f"{child}_{instance}"
    if not re.search(r"(?im)^\.subckt\s+%s\s" % re.escape(copy), cells):
        body = subcircuit(cells, child)
        cells += "\n" + re.sub(r"(?i)^(\.subckt\s+)%s\b" % re.escape(child), rf"\g<1>{copy}", body[1], count=1)
        cells += f".ends {copy}\n"
        match = subcircuit(cells, parent)
        head = re.sub(r"(?im)^(%s\s.*\s)%s(\s*)$" % (re.escape(instance), re.escape(child)),
                      rf"\g<1>{copy}\g<2>", match[1], count=1)
        cells = cells[:match.start()] + head + cells[match.end(1):]
    cells = break_gates(cells, copy, node, name)
    where = f"{path}.{instance}"
    return cells, Probe(name, f"v({where}.{node})", f"v({where}.{node}_line)", f"i(v.{where}.vinj_{name})")


def offset_inputs(cells, subckt="gm_test"):
    """An ideal DC offset in series with the gates on the cell's inputs, set by xtest_offset."""
    match = subcircuit(cells, subckt)
    lines, moved = [], 0
    signs = dict(TEST_INPUTS)
    for line in match[1].splitlines():
        words = mos_words(line)
        if words and words[2].lower() in signs:
            words[2] = f"{words[2].lower()}_offset"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise BenchError(f"no gate of {subckt} sits on {' or '.join(signs)}")
    added = ["voffset offset 0 dc {xtest_offset}"]
    added += [f"eoffset_{port} {port}_offset {port} offset 0 {sign}" for port, sign in TEST_INPUTS]
    body = "\n".join(lines + added) + "\n"
    return cells[:match.start()] + body + match[2] + cells[match.end(2):]


def clipped_sinks(cells, subckt="gm_test"):
    """Devices of each clipped side's sink, by their gate on X and a channel end on S."""
    sinks = []
    for node, source in CLIPPED_SINKS:
        names = []
        for line in subcircuit(cells, subckt)[1].splitlines():
            words = mos_words(line)
            if words and words[2].lower() == node and source in (words[1].lower(), words[3].lower()):
                names.append(f"@n.{TEST_PATH}.{words[0].lower()}.n{words[5].lower()}[ids]")
        if not names:
            raise BenchError(f"no sink of {subckt} between {node} and {source}")
        sinks.append(names)
    return sinks


def loops_control(run, probes, sweep=None):
    """The analysis of loops_ladder: the ac sweep of every probe, or the offset sweep of the sinks."""
    if sweep:
        lines = [".control", f"save v({TEST_PATH}.offset) " + " ".join(name for names in sweep for name in names),
                 f"dc v.{TEST_PATH}.voffset 0 {OFFSET_SPAN:g} {OFFSET_STEP:g}",
                 "write loops_ladder.raw", ".endc"]
    else:
        vectors = " ".join(vector for probe in probes for vector in probe[1:])
        lines = [".control", f"ac dec 20 {LOOPS_SWEEP}", f"write loops_ladder.raw {vectors}", ".endc"]
    (run.folder / "loops_ladder_control.spice").write_text("\n".join(lines) + "\n")


def near_clip(run, top, cells, params, sinks):
    """Input offset at which the starved sink of the clipped half keeps CLIP_SHARE of its current."""
    loops_control(run, [], sinks)
    run.simulate("loops_ladder", params, top, "loops_offset", cells)
    names = [f"i({name})" for group in sinks for name in group]
    data = read_traces(run.folder / "loops_ladder.raw", [f"v({TEST_PATH}.offset)"] + names, sweep=False)
    offset = data[f"v({TEST_PATH}.offset)"]
    shares = []
    for group in sinks:
        current = np.abs(sum(data[f"i({name})"] for name in group))
        if current[0] <= 0:
            raise BenchError("a sink of the clipped half carries no current at the operating point")
        shares.append(current / current[0])
    least = np.minimum(*shares)
    below = np.flatnonzero(least <= CLIP_SHARE)
    if below.size == 0 or below[0] == 0:
        raise BenchError(f"the clipped half keeps {least.min():.2f} of its sink current over the offset sweep")
    k = below[0]
    share = (least[k - 1] - CLIP_SHARE) / (least[k - 1] - least[k])
    return offset[k - 1] + share * (offset[k] - offset[k - 1])


def ladder_loops(run, vtune):
    """Unity-gain frequency and margin of every follower loop inside the ladder, by name."""
    top = testmode_top(run)
    cells = run.netlist.read_text()
    sinks = clipped_sinks(cells)
    tops = "\n".join(path.read_text() for path in (ROOT / "netlist" / "tatune.spice", ROOT / "netlist" / "ladder.spice",
                                                    ROOT / "bench" / "replica.spice"))
    probes = []
    for name, parent, instance, node in NORMAL_LOOPS + TEST_LOOPS:
        cells, probe = probe_loop(cells, tops, name, parent, instance, node)
        probes.append(probe)
    cells = offset_inputs(cells)
    path = run.folder / "loops_cells.spice"
    path.write_text(cells)

    quiet = {f"{kind}_{probe.name}": 0 for probe in probes for kind in ("vac", "iac")}
    normal = {"vtune": vtune, "testmode": 0, "xtest_offset": 0, **quiet}
    test = {**normal, "testmode": 1}
    offset = near_clip(run, top, path, test, sinks)
    print(f"xtest_offset_mv = {offset * 1e3:.2f}")
    clip = {**test, "xtest_offset": offset}

    loops_control(run, probes)
    found = {}
    runs = [(probes[:len(NORMAL_LOOPS)], normal, ""), (probes[len(NORMAL_LOOPS):], test, ""),
            (probes[len(NORMAL_LOOPS):], clip, "_clip")]
    for chosen, params, suffix in runs:
        for probe in chosen:
            name = probe.name + suffix
            frequency, tv, ti = middlebrook(run, "loops_ladder", params, top, probe.driver, probe.line,
                                            probe.current, f"loops_{name}", path,
                                            (f"vac_{probe.name}", f"iac_{probe.name}"))
            if not suffix:
                found[name] = loop_crossing(frequency, tv, ti)
                continue
            print(f"peak_gain_{name} = {loop_gain_peak(tv, ti):.4g}")
            crossing = clipped_crossing(frequency, tv, ti)
            if crossing is None:
                print(f"loops: {name} stays below a gain of 1, so it has no margin to measure")
            else:
                found[name] = crossing
    return found


# ------------------------------------------------------------------
# Follower headroom
# ------------------------------------------------------------------

# Follower devices of each cell, as named in its schematic
FOLLOWERS = {
    "gm_cell":   ("xm1p", "xm1n"),
    "gm_term":   ("xm1p", "xm1n"),
    "gm_return": ("xm1p", "xm1n"),
    "bias":      ("xmfollower",),
}

# In the extracted gyrator a follower is any NMOS from a fold node to a source node
EXTRACTED_FOLLOWER = (re.compile(r"^xg[13]_d[pn]$"), re.compile(r"^xg[13]_s[pn]$"))
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def instances(text):
    """Subcircuit name to its list of (instance, subcircuit or model, terminals)."""
    table, current = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] in "*+":
            continue
        if match := SUBCKT.match(line):
            current = table.setdefault(match[1].lower(), [])
        elif ENDS.match(line):
            current = None
        elif current is not None and line[0] in "xX":
            words = [word for word in line.split() if "=" not in word]
            current.append((words[0].lower(), words[-1].lower(), [word.lower() for word in words[1:-1]]))
    return table


def follower_paths(text, top="tuned", prefix="x1"):
    """Device paths of every follower below TOP, with the cell that holds each."""
    table = instances(text)
    if top not in table:
        raise BenchError(f"no subcircuit {top} in the netlists")
    found = []

    def extracted_follower(cell, terminals):
        if cell != "gyrator" or len(terminals) != 4:
            return False
        fold, source = EXTRACTED_FOLLOWER
        ends = (terminals[0], terminals[2])
        return any(fold.match(a) and source.match(b) for a, b in (ends, ends[::-1]))

    def walk(cell, path):
        for name, child, terminals in table.get(cell, []):
            if child == "sg13_lv_nmos" and (name in FOLLOWERS.get(cell, ()) or extracted_follower(cell, terminals)):
                found.append((f"{path}.{name}", "gm_term" if cell == "gyrator" else cell))
            elif child in table:
                walk(child, f"{path}.{name}")

    walk(top, prefix)
    cells = {cell for _, cell in found}
    missing = [cell for cell in FOLLOWERS if cell not in cells]
    if missing:
        raise BenchError(f"no follower found in {', '.join(missing)}")
    return found


def headroom(run):
    vtune = run.tune()
    text = run.netlist.read_text()
    for name in ("tatune.spice", "ladder.spice"):
        text += "\n" + (ROOT / "netlist" / name).read_text()
    text += "\n" + (ROOT / "bench" / "replica.spice").read_text()
    paths = follower_paths(text)

    probes = [".control", "op"]
    for path, _ in paths:
        device = f"@n.{path}.nsg13_lv_nmos"
        probes.append(f"print {device}[vds] {device}[vdss]")
    probes.append(".endc")
    (run.folder / "headroom_probes.spice").write_text("\n".join(probes) + "\n")

    run.simulate("headroom", {"vtune": vtune})
    log = (run.folder / "headroom.log").read_text()
    margins = []
    for path, cell in paths:
        device = re.escape(f"@n.{path}.nsg13_lv_nmos")
        values = {}
        for quantity in ("vds", "vdss"):
            match = re.search(r"^%s\[%s\]\s*=\s*(\S+)" % (device, quantity), log, re.M | re.I)
            if not match:
                raise BenchError(f"no {quantity} printed for {path}")
            values[quantity] = float(match[1])
        margins.append((values["vds"] - values["vdss"], path, cell))
    for cell in FOLLOWERS:
        least = min(margin for margin, _, owner in margins if owner == cell)
        print(f"{cell}_margin_mv = {least * 1e3:.1f}")
    margin = min(margins)[0]
    print(f"follower_count = {len(margins)}")
    print(f"follower_margin_mv = {margin * 1e3:.1f}")

    mirror_swing(run, vtune, text)


# ------------------------------------------------------------------
# Mirror headroom with signal
# ------------------------------------------------------------------
# Every MOS of the ladder's transconductors must stay saturated over the
# swing, except triode pairs, diodes, test switches and dummies. Devices are
# told apart by their nets, so the check follows the cells through redesign.

MOS_MODEL       = re.compile(r"^sg13_(?:lv|hv)_[np]mos$")
COMPLEMENT_NAME = re.compile(r"(?:^|_)testb$")
LADDER          = "ladder"
TRANSCONDUCTORS = ("gm_cell", "gm_return", "gm_term")
TUNE_NET        = "vtune"
TEST_NET        = "test"
SWING_HZ        = 900e3
SWING_PEAK      = 0.05
SWING_SETTLE    = 10e-6
SWING_CYCLES    = 9
SWING_STEP      = 10e-9

# The margins settle within 0.1 mV 5 us after the input starts, so nine
# cycles from 10 us are read. A 10 ns step puts 111 points on a cycle.


class Subcircuit(NamedTuple):
    ports: list
    lines: list


class Mos(NamedTuple):
    path: str
    model: str
    cell: object
    drain: str
    gate: str
    source: str
    bulk: str


def subcircuits(text):
    """Subcircuit name to its ports and its (instance, subcircuit or model, nets) lines."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    table, current = {}, None
    for line in joined:
        words = [word.lower() for word in line.split()]
        if SUBCKT.match(line):
            nets = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = table.setdefault(words[1], Subcircuit(nets, []))
        elif ENDS.match(line):
            current = None
        elif current is not None and words[0][0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            current.lines.append((words[0], nets[-1], nets[:-1]))
    return table


def flat_owners(flat, schematic, cells=()):
    """Instances of SCHEMATIC that hold each MOS of its flat extraction FLAT.

    Magic names a net inside an instance with the instance's name and an
    underscore, and a net it cannot name net_*. Such unnamed nets join their
    devices into groups, and a group belongs to the instances that every one
    of its named nets reaches in the schematic. An instance can hold devices
    if it is of one of CELLS or lends its name to a net.
    """
    devices = [(name, nets) for name, model, nets in flat.lines if MOS_MODEL.match(model) and len(nets) == 4]
    every_net = {net for _, nets in devices for net in nets}
    candidates = [name for name, child, _ in schematic.lines
                  if child in cells or any(net.startswith(f"{name}_") for net in every_net)]
    known = set(schematic.ports) | {net for _, _, nets in schematic.lines for net in nets}

    def owners(net):
        for name in candidates:
            if net.startswith(f"{name}_"):
                return {name}
        if net in known:
            reached = {name for name, _, nets in schematic.lines if name in candidates and net in nets}
            return reached or None
        return None

    group = list(range(len(devices)))

    def root(k):
        while group[k] != k:
            group[k] = group[group[k]]
            k = group[k]
        return k

    unnamed = {}
    for k, (_, nets) in enumerate(devices):
        for net in nets[:3]:
            if owners(net) is None:
                if net in unnamed:
                    group[root(k)] = root(unnamed[net])
                else:
                    unnamed[net] = k

    shared = {}
    for k, (_, nets) in enumerate(devices):
        for net in nets[:3]:
            reached = owners(net)
            if reached is not None:
                shared[root(k)] = shared.get(root(k), reached) & reached
    return {name: shared.get(root(k), set()) for k, (name, _) in enumerate(devices)}


def mos_devices(text, schematic="", top="tuned", prefix="x1"):
    """Every MOS below the ladder, nets named from TOP, with the transconductor cell that holds it.

    The cell is "" outside the transconductors and None where a flat
    extraction leaves it unclear.
    """
    table = subcircuits(text)
    reference = subcircuits(schematic)
    if top not in table:
        raise BenchError(f"no subcircuit {top} in the netlists")
    found = []

    def walk(cell, path, nets, owner, inside):
        subcircuit = table[cell]

        def named(net):
            return nets.get(net, net if net == "0" else f"{path}.{net}")

        # a flat extraction of a block that holds transconductors in its schematic
        flat = {}
        if inside and not owner and cell in reference:
            cells = {name: child for name, child, _ in reference[cell].lines}
            if any(child in TRANSCONDUCTORS for child in cells.values()):
                owners = flat_owners(subcircuit, reference[cell], set(table) | set(TRANSCONDUCTORS))
                for name, reached in owners.items():
                    held = {cells[instance] for instance in reached}
                    if held and not held & set(TRANSCONDUCTORS):
                        flat[name] = ""
                    else:
                        flat[name] = held.pop() if len(held) == 1 else None

        for name, child, terminals in subcircuit.lines:
            if MOS_MODEL.match(child) and len(terminals) == 4:
                if inside:
                    holder = flat.get(name, "") if flat else owner
                    found.append(Mos(f"{path}.{name}", child, holder, *map(named, terminals)))
            elif child in table:
                ports = table[child].ports
                if len(ports) != len(terminals):
                    raise BenchError(f"{path}.{name} has {len(terminals)} nets, {child} {len(ports)} ports")
                below = dict(zip(ports, map(named, terminals)))
                holder = child if child in TRANSCONDUCTORS else owner
                walk(child, f"{path}.{name}", below, holder, inside or child == LADDER)

    walk(top, prefix, {port: port for port in table[top].ports}, "", top == LADDER)
    return found


def complements(devices, test=TEST_NET):
    """Nets that carry the inverse of TEST: an inverter's output, or a net named testb."""
    ends = {"n": set(), "p": set()}
    for device in devices:
        if device.gate == test:
            ends[device.model[-4]] |= {device.drain, device.source}
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    return (ends["n"] & ends["p"]) | {net for net in nets if COMPLEMENT_NAME.search(net.rsplit(".", 1)[-1])}


def mos_kind(device, inverse, tune=TUNE_NET, test=TEST_NET):
    """dummy, triode, switch, diode or saturated, from the device's nets."""
    if device.drain == device.gate == device.source == device.bulk:
        return "dummy"
    if device.gate == tune:
        return "triode"
    if device.gate == test or device.gate in inverse:
        return "switch"

    # an extraction may swap drain and source
    if device.gate in (device.drain, device.source):
        return "diode"
    return "saturated"


def saturated_devices(text, schematic=""):
    """The MOS of the ladder's transconductors that must stay saturated."""
    devices = mos_devices(text, schematic)
    inverse = complements(devices)
    chosen = []
    for device in devices:
        if device.cell == "" or mos_kind(device, inverse) != "saturated":
            continue
        if device.cell is None:
            raise BenchError(f"{device.path}: the extraction does not show which cell holds this device")
        chosen.append(device)
    missing = [cell for cell in TRANSCONDUCTORS if not any(device.cell == cell for device in chosen)]
    if missing:
        raise BenchError(f"no saturated device found in {', '.join(missing)}")
    return chosen


def least_margins(margins):
    """Least margin of each cell and overall, from (margin, time, device) entries."""
    by_cell = {}
    for entry in margins:
        cell = entry[2].cell
        if cell not in by_cell or entry[0] < by_cell[cell][0]:
            by_cell[cell] = entry
    if not by_cell:
        raise BenchError("no margin to compare")
    return by_cell, min(by_cell.values(), key=lambda entry: entry[0])


def probe(device, quantity):
    return f"@n.{device.path}.n{device.model}[{quantity}]"


def mirror_swing(run, vtune, text):
    devices = saturated_devices(text, (ROOT / "netlist" / "gyrator.spice").read_text())

    # only the devices' own quantities are saved
    record = SWING_SETTLE + SWING_CYCLES / SWING_HZ
    control = [".control"]
    control += [f"save {probe(device, 'vds')} {probe(device, 'vdss')}" for device in devices]
    control += [f"tran {SWING_STEP:g} {record:g} 0 {SWING_STEP:g}", "write swing.raw", ".endc"]
    (run.folder / "swing_probes.spice").write_text("\n".join(control) + "\n")

    run.simulate("swing", {"vtune": vtune, "swing_peak": SWING_PEAK, "swing_hz": SWING_HZ})
    names = [f"v({probe(device, quantity)})" for device in devices for quantity in ("vds", "vdss")]
    data = run.traces("swing.raw", names)

    # magnitudes, so that a PMOS or an extracted device with drain and source swapped reads the same
    margins = []
    for device in devices:
        margin = np.abs(data[f"v({probe(device, 'vds')})"]) - np.abs(data[f"v({probe(device, 'vdss')})"])
        least, when = measure.least_over_cycles(data["time"], margin, SWING_HZ, SWING_SETTLE)
        margins.append((least, when, device))

    by_cell, worst = least_margins(margins)
    for cell in TRANSCONDUCTORS:
        print(f"mirror_margin_{cell}_mv = {by_cell[cell][0] * 1e3:.1f}")
    print(f"mirror_count = {len(devices)}")
    print(f"mirror_margin_mv = {worst[0] * 1e3:.1f}")
    least, when, device = worst
    print(f"mirror worst: {device.path} ({device.cell}, {device.model}, drain {device.drain}, "
          f"gate {device.gate}, source {device.source}) {least * 1e3:.1f} mV at {when * 1e6:.3f} us")


# ------------------------------------------------------------------
# Start-up and recovery
# ------------------------------------------------------------------

NODES = [("v(x1.n1p)", "v(x1.n1n)"), ("v(x1.xlad.nlp)", "v(x1.xlad.nln)"), ("v(x1.n3p)", "v(x1.n3n)")]
SETTLED = 0.01
SETTLED_SHARE = 0.8


def settling(time, signals, after):
    """Last time after AFTER at which any signal lies further than SETTLED from its final value."""
    last = after
    for signal in signals:
        outside = np.flatnonzero((np.abs(signal - signal[-1]) > SETTLED) & (time >= after))
        if outside.size:
            last = max(last, time[outside[-1] + 1])

    # a level still moving near the end has no final value to settle to
    if last > time[0] + SETTLED_SHARE * (time[-1] - time[0]):
        raise BenchError("a node is still moving in the last fifth of the record")
    return last


def common_modes(data):
    return [0.5 * (data[p] + data[n]) for p, n in NODES]


def startup(run):
    vtune = run.tune()
    run.simulate("startup", {"vtune": vtune})
    names = ["v(vdd)", "v(vcm)", "v(voutp)", "v(voutn)", "v(x1.vbp)", "v(x1.vbn)"] + [n for pair in NODES for n in pair]
    data = run.traces("startup.raw", names)
    time = data["time"]
    ninety = time[np.flatnonzero(data["v(vdd)"] >= 0.9 * run.vdd)[0]]
    signals = common_modes(data) + [data["v(vcm)"], data["v(x1.vbp)"], data["v(x1.vbn)"],
                                    0.5 * (data["v(voutp)"] + data["v(voutn)"])]
    print(f"settle_us = {(settling(time, signals, ninety) - ninety) * 1e6:.3f}")
    print(f"vcm_v = {data['v(vcm)'][-1]:.4f}")


DIP_END = 6.05e-6


def cmdip(run):
    vtune = run.tune()
    run.simulate("cmdip", {"vtune": vtune})
    data = run.traces("cmdip.raw", ["v(vcm)"] + [n for pair in NODES for n in pair])
    time = data["time"]
    print(f"recover_us = {(settling(time, common_modes(data), DIP_END) - DIP_END) * 1e6:.3f}")


BENCHES = {
    "ac": ac,
    "incm": incm,
    "noise": noise,
    "hd3": hd3,
    "twotone": twotone,
    "function": function,
    "power": power,
    "testmode": testmode,
    "start": start,
    "slicer": slicer,
    "offset": deck_only("offset", ["vout_offset_mv"]),
    "cmfb": cmfb,
    "loops": loops,
    "startup": startup,
    "cmdip": cmdip,
    "headroom": headroom,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m tatune.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](Run())
    except (BenchError, measure.MeasureError, trim.TrimError, RuntimeError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
