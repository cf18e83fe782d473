# ------------------------------------------------------------------
# characterise.py  Ladder model from block benches at one corner
# ------------------------------------------------------------------
import math
import re
import sys

import numpy as np

from . import measure, trim
from .cell_measure import current_limit, excess_phase, transconductance
from .model import Cell, Ladder, ModelError, Spectrum, Stage
from .raw import RawFileError, read_traces
from .run import ROOT, BenchError, Run, differential

REFERENCE_HZ  = 1e3
CAP_HZ        = 1e6
FIT_SPAN      = 0.1
FIT_ORDER     = 5
FIT_POINTS    = 11
NOISE_LOW     = 10e3
NOISE_HIGH    = 1e6
HD3_PEAK      = 0.05
HD3_HZ        = 200e3
CM_LIMIT      = 0.1
NODES         = ("n1", "nl", "n3")
INDEX         = {name: k for k, name in enumerate(NODES)}
CAPACITORS    = re.compile(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+(cap_cmim|cparasitic)\b.*$")
CAP_NODES     = {"n1p", "n1n", "n3p", "n3n", "vss"}


class CharacteriseError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Figures from traces
# ------------------------------------------------------------------

def at(frequency, values, target):
    """Complex value at one frequency of a sweep, interpolated in log f."""
    frequency = measure._sweep(frequency, "frequency")
    values = measure._samples(values, frequency, "trace").astype(complex)
    if not frequency[0] * (1 - 1e-9) <= target <= frequency[-1] * (1 + 1e-9):
        raise CharacteriseError(f"{target:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    x = np.log(frequency)
    return complex(np.interp(math.log(target), x, values.real) + 1j * np.interp(math.log(target), x, values.imag))


def capacitance(frequency, admittance, target=CAP_HZ):
    """Imaginary part of an admittance at target over omega."""
    return at(frequency, admittance, target).imag / (2 * math.pi * target)


def odd_fit(drive, current, span=FIT_SPAN, order=FIT_ORDER):
    """Linear and cubic coefficients of a least-squares odd polynomial within +-span of zero drive."""
    drive = measure._sweep(drive, "drive", minimum=FIT_POINTS)
    current = measure._samples(current, drive, "current").astype(float)
    if not (drive[0] <= -span and drive[-1] >= span):
        raise CharacteriseError(f"the sweep {drive[0]:g} to {drive[-1]:g} V does not cover +-{span:g} V")
    inside = np.abs(drive) <= span * (1 + 1e-9)
    if np.count_nonzero(inside & (drive > 0)) < FIT_POINTS // 2 or np.count_nonzero(inside & (drive < 0)) < FIT_POINTS // 2:
        raise CharacteriseError(f"too few sweep points within +-{span:g} V")

    # the even part (offset, common-mode drift) drops out of an odd fit
    v, i = drive[inside], current[inside]
    powers = np.arange(1, order + 1, 2)
    basis = np.column_stack([(v / span) ** p for p in powers])
    coefficients, *_ = np.linalg.lstsq(basis, i - np.mean(i), rcond=None)
    a1, a3 = coefficients[0] / span, coefficients[1] / span ** 3
    if a1 == 0:
        raise CharacteriseError("no linear term: the sweep shows no transconductance")
    return float(a1), float(a3)


def hd3_of_cubic(a1, a3, amplitude):
    """Third harmonic over the fundamental of i = a1 v + a3 v^3 at peak amplitude (small a3)."""
    if a1 == 0 or not amplitude > 0:
        raise CharacteriseError("HD3 needs a linear term and a positive amplitude")
    return abs(a3) * amplitude ** 2 / (4 * abs(a1))


def density(frequency, spectrum):
    """Model Spectrum (A^2/Hz) from an ngspice noise spectrum (V/sqrt(Hz) across 1 V/A)."""
    frequency = measure._sweep(frequency, "frequency")
    spectrum = measure._samples(spectrum, frequency, "noise spectrum")
    if np.iscomplexobj(spectrum):
        spectrum = spectrum.real
    if np.any(spectrum <= 0):
        raise CharacteriseError("noise spectrum holds values that are not positive")
    if frequency[0] > NOISE_LOW * (1 + 1e-9) or frequency[-1] < NOISE_HIGH * (1 - 1e-9):
        raise CharacteriseError(f"noise spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not span "
                                f"{NOISE_LOW:g} to {NOISE_HIGH:g} Hz")
    try:
        return Spectrum(tuple(frequency), tuple(np.asarray(spectrum, dtype=float) ** 2), density=True)
    except ModelError as error:
        raise CharacteriseError(f"noise spectrum: {error}") from None


def coherence(a, b, total):
    """Coherence of outputs a and b from the densities of each and of their sum."""
    if a.frequency != b.frequency or a.frequency != total.frequency:
        raise CharacteriseError("noise spectra on different frequencies")
    sa, sb, st = (np.array(x.value) for x in (a, b, total))
    if np.any(sa * sb <= 0):
        raise CharacteriseError("an output shows no noise")
    rho = (st - sa - sb) / (2 * np.sqrt(sa * sb))
    if np.any(np.abs(rho) > 1.02):
        raise CharacteriseError(f"coherence {rho[np.argmax(np.abs(rho))]:.3f} is not a coherence")
    return Spectrum(a.frequency, tuple(np.clip(rho, -1, 1)))


def rms(spectrum, low=NOISE_LOW, high=NOISE_HIGH, points=2001):
    """Root of a density integrated from low to high."""
    f = np.geomspace(low, high, points)
    return float(math.sqrt(np.trapezoid(spectrum(f), f)))


def stage(frequency, gain):
    """Output stage table from a buffer's response."""
    frequency = measure._sweep(frequency, "frequency")
    gain = measure._samples(gain, frequency, "gain").astype(complex)
    try:
        return Stage(tuple(frequency), tuple(gain))
    except ModelError as error:
        raise CharacteriseError(f"buffer response: {error}") from None


def figure(figures, name):
    """A printed figure that must be present and finite."""
    if name not in figures:
        raise CharacteriseError(f"no figure {name} printed")
    value = figures[name]
    if not (isinstance(value, float) and math.isfinite(value)):
        raise CharacteriseError(f"figure {name} = {value!r} is not a finite number")
    return value


def capacitor_lines(text):
    """Capacitor and wire-load lines of the ladder netlist, on n1, n3 and vss only."""
    lines = []
    for line in text.splitlines():
        match = CAPACITORS.match(line.strip())
        if match:
            nodes = {match[1].lower(), match[2].lower()}
            if not nodes <= CAP_NODES:
                raise CharacteriseError(f"ladder capacitor on {', '.join(sorted(nodes - CAP_NODES))}: {line.strip()}")
            lines.append(line.strip())
    if not lines:
        raise CharacteriseError("no cap_cmim or cparasitic line in the ladder netlist")
    return lines


# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

def show(name, value):
    if not math.isfinite(value):
        raise CharacteriseError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def show_cell(name, cell):
    for side in ("a", "b") if cell.gm_b is not None else ("a",):
        out = cell.output(side)
        show(f"{name}_gm_{side}_us", out.gm * 1e6)
        show(f"{name}_phase_{side}_deg", out.phase_deg)
        show(f"{name}_go_{side}_us", out.go * 1e6)
        show(f"{name}_gm3_{side}_ua_per_v3", out.gm3 * 1e6)
        if out.gm and out.gm3:
            show(f"{name}_hd3_{side}_dbc", 20 * math.log10(hd3_of_cubic(out.gm, out.gm3, HD3_PEAK)))
        if isinstance(out.noise, Spectrum):
            show(f"{name}_noise_{side}_10k_pa", math.sqrt(out.noise(NOISE_LOW)) * 1e12)
            show(f"{name}_noise_{side}_1m_pa", math.sqrt(out.noise(NOISE_HIGH)) * 1e12)
    if math.isfinite(cell.ilim):
        show(f"{name}_ilim_ua", cell.ilim * 1e6)
    if isinstance(cell.coherence, Spectrum):
        show(f"{name}_coherence_10k", float(cell.coherence(NOISE_LOW)))
        show(f"{name}_coherence_1m", float(cell.coherence(NOISE_HIGH)))


# ------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------

def pair(data, pin):
    """Differential current into a pin pair, (p - n) / 2."""
    return differential(data, f"i(v{pin}p)", f"i(v{pin}n)") / 2


def swept(run, raw, drive, pins):
    """A DC sweep's drive and the differential current into each pin pair."""
    names = [drive] + [f"i(v{pin}{side})" for pin in pins for side in "pn"]
    data = read_traces(run.folder / raw, names, sweep=False)
    return data[drive], {pin: pair(data, pin) for pin in pins}


def noise(run, raw):
    data = run.traces(raw, ["onoise_spectrum"])
    return density(data["frequency"], data["onoise_spectrum"])


def lag(frequency, current):
    """Excess phase in degrees at 1 MHz of a transadmittance of either sign."""
    return excess_phase(frequency, current, at=CAP_HZ)


def operating_point(run, vtune):
    """Common modes of n1, nl and n3 in the filter against vcm, with vtune as parameters for the decks."""
    figures = run.simulate("char_op", {"vtune": vtune})
    levels = {"vtune": vtune}
    for name in ("cm1", "cml", "cm3"):
        levels[name] = figure(figures, name)
        if abs(levels[name]) > CM_LIMIT:
            raise CharacteriseError(f"{name} sits {levels[name] * 1e3:.1f} mV from vcm")
        show(f"{name}_mv", levels[name] * 1e3)
    return levels


def output_pairs(run, levels):
    """gm_cell as xin and gm_return as xgl, each pin held at the common mode of its node."""
    outputs = [f"i(v{c}{o}{s})" for c in "cr" for o in "ab" for s in "pn"]
    run.simulate("char_cell", levels)
    drives = {"in": run.traces("char_cell_in.raw", ["i(vcip)", "i(vcin)", "i(vrip)", "i(vrin)"] + outputs),
              "a":  run.traces("char_cell_oa.raw", outputs),
              "b":  run.traces("char_cell_ob.raw", outputs)}
    f = drives["in"]["frequency"]
    drive, currents = swept(run, "char_cell_dc.raw", "v(si)", ["ca", "cb", "ra", "rb"])

    blocks = {}
    for prefix, name in (("c", "xin"), ("r", "xgl")):
        into = {(side, source): pair(data, prefix + side) for source, data in drives.items() for side in "ab"}
        block = {"y_out": np.array([[at(f, into[(i, j)], CAP_HZ) for j in "ab"] for i in "ab"]),
                 "y_in":  at(f, pair(drives["in"], prefix + "i"), CAP_HZ),
                 "y_gm":  np.array([at(f, into[(side, "in")], CAP_HZ) for side in "ab"])}
        for side in "ab":
            # the ammeters read the current into the cell, so its output current has the other sign
            gm = -into[(side, "in")]
            block[f"gm_{side}"] = transconductance(f, gm, REFERENCE_HZ)
            block[f"phase_{side}"] = lag(f, gm)
            block[f"go_{side}"] = transconductance(f, into[(side, side)], REFERENCE_HZ)
            block[f"gm3_{side}"] = odd_fit(drive, -currents[prefix + side])[1]
            block[f"noise_{side}"] = noise(run, f"char_cell_noise_{prefix}{side}.raw")
        block["noise_sum"] = noise(run, f"char_cell_noise_{prefix}s.raw")
        blocks[name] = block
    return blocks


def gyrator(run, levels):
    """Drawn gyrator as a three-port of n1, nl, n3, in normal and test mode."""
    pins = ["i(v1p)", "i(v1n)", "i(vlp)", "i(vln)", "i(v3p)", "i(v3n)"]
    run.simulate("char_gyrator", levels)
    block = {}
    for mode, prefix in (("normal", ""), ("test", "test_")):
        y = {}
        for j, port in enumerate(("n1", "nl", "n3")):
            data = run.traces(f"char_gyrator_{prefix}{port}.raw", pins)
            for i, pin in enumerate("1l3"):
                y[(i, j)] = pair(data, pin)
        block[mode] = (data["frequency"], y)
    drive1, into1 = swept(run, "char_gyrator_dc1.raw", "v(s1)", ["1", "l"])
    drive3, into3 = swept(run, "char_gyrator_dc3.raw", "v(s3)", ["3", "l"])
    block["gm3"] = {"xg1_a": odd_fit(drive1, -into1["l"])[1], "xg1_b": odd_fit(drive1, into1["1"])[1],
                    "xg3_a": odd_fit(drive3, into3["l"])[1], "xg3_b": odd_fit(drive3, into3["3"])[1]}
    block["noise"] = {key: noise(run, f"char_gyrator_noise_{key}.raw") for key in ("1", "l", "3", "1l", "3l")}
    return block


def test_cell(run, levels):
    """gm_test's two halves, off and in test mode."""
    pins = {"in": ("inp", "inn"), "ref": ("refp", "refn"), "a": ("opa", "ona"), "b": ("opb", "onb")}
    names = [f"i(v{pin})" for both in pins.values() for pin in both]
    run.simulate("char_xtest", levels)
    block = {}
    for mode in ("off", "on"):
        y = {}
        for source in ("n3", "n1", "out"):
            data = run.traces(f"char_xtest_{mode}_{source}.raw", names)
            for key, (positive, negative) in pins.items():
                y[(key, source)] = differential(data, f"i(v{positive})", f"i(v{negative})") / 2
        block[mode] = (data["frequency"], y)
    data = read_traces(run.folder / "char_xtest_dc.raw", ["v(sr)", "i(vopa)", "i(vona)", "i(vopb)", "i(vonb)"],
                       sweep=False)
    block["dc"] = (data["v(sr)"], -differential(data, "i(vopa)", "i(vona)") / 2,
                   differential(data, "i(vopb)", "i(vonb)") / 2)
    return block


def loads(run, levels):
    """CMFB, buffer and slicer inputs and the ladder capacitors, at 1 MHz."""
    top = run.folder / "char_loads_top.spice"
    lines = capacitor_lines((ROOT / "netlist" / "ladder.spice").read_text())
    top.write_text(f".include {ROOT / 'netlist' / 'tatune.spice'}\n"
                   ".subckt ladder_caps n1p n1n n3p n3n vss\n" + "\n".join(lines) + "\n.ends ladder_caps\n")
    run.simulate("char_loads", levels, top)

    n1 = run.traces("char_loads_n1.raw", ["i(vcmp)", "i(vcmn)", "i(vc1p)", "i(vc1n)", "i(vc3p)", "i(vc3n)"])
    n3 = run.traces("char_loads_n3.raw", ["i(vbfp)", "i(vbfn)", "i(vc1p)", "i(vc1n)", "i(vc3p)", "i(vc3n)",
                                          "v(boutp)", "v(boutn)"])
    f1, f3 = n1["frequency"], n3["frequency"]
    block = {
        "cmfb":   at(f1, pair(n1, "cm"), CAP_HZ),
        "buffer": at(f3, pair(n3, "bf"), CAP_HZ),
        "caps":   np.array([[at(f1, pair(n1, "c1"), CAP_HZ), at(f3, pair(n3, "c1"), CAP_HZ)],
                            [at(f1, pair(n1, "c3"), CAP_HZ), at(f3, pair(n3, "c3"), CAP_HZ)]]),
        "stage":  stage(n3["frequency"], differential(n3, "v(boutp)", "v(boutn)")),
    }

    # the slicer's gates sit on all four nodes, so n3 and n1 are each driven
    # differentially. In test mode it is read settled either way, and the two
    # are averaged.
    def slicer(mode):
        y = np.zeros((2, 2), dtype=complex)
        for j, node in enumerate(("t3", "t1")):
            data = run.traces(f"char_loads_{mode}_{node}.raw", ["i(vs3p)", "i(vs3n)", "i(vs1p)", "i(vs1n)"])
            y[0, j] = at(data["frequency"], pair(data, "s3"), CAP_HZ)
            y[1, j] = at(data["frequency"], pair(data, "s1"), CAP_HZ)
        return y

    block["slicer_off"] = slicer("off")
    block["slicer_on"] = (slicer("on") + slicer("flip")) / 2
    return block


# ------------------------------------------------------------------
# Cells and nodes
# ------------------------------------------------------------------

def pair_cell(block):
    """Cell of gm_cell or gm_return from its own bench."""
    return Cell(gm=block["gm_a"], phase_deg=block["phase_a"], go=block["go_a"], gm3=block["gm3_a"],
                noise=block["noise_a"],
                gm_b=block["gm_b"], phase_b=block["phase_b"], go_b=block["go_b"], gm3_b=block["gm3_b"],
                noise_b=block["noise_b"],
                coherence=coherence(block["noise_a"], block["noise_b"], block["noise_sum"]))


def gyrator_cells(block):
    """xg1, xg3 and the kept share of the terminations from the three-port.

    The termination's input and output share n1 (or n3), so its output
    conductance stays in its gm. Its lag is read from the share that test mode
    steers to the far node, where it stands apart from the node's capacitance.
    """
    f, y = block["normal"]
    _, test = block["test"]
    spectra = block["noise"]

    # port noise into cell outputs: nl carries both A outputs, n1 and n3 each B
    def cross(total, first, second):
        return (np.array(total.value) - np.array(first.value) - np.array(second.value)) / 2

    half = Spectrum(spectra["l"].frequency, tuple(np.array(spectra["l"].value) / 2), density=True)
    cells, shares = {}, []
    for name, own, far, sign in (("xg1", 0, 2, -1), ("xg3", 2, 0, 1)):
        port = "1" if own == 0 else "3"
        gm_a = -y[(1, own)] if name == "xg1" else y[(1, own)]
        gm_b = transconductance(f, y[(own, own)], REFERENCE_HZ)
        kept = transconductance(f, test[(own, own)], REFERENCE_HZ)
        steered = transconductance(f, test[(far, own)], REFERENCE_HZ)
        shares.append(kept / (kept + steered))
        noise_b = spectra[port]
        covariance = sign * cross(spectra[port + "l"], spectra[port], spectra["l"])
        rho = covariance / np.sqrt(np.array(half.value) * np.array(noise_b.value))
        if np.any(np.abs(rho) > 1.02):
            raise CharacteriseError(f"{name}: coherence {rho[np.argmax(np.abs(rho))]:.3f} is not a coherence")
        cells[name] = Cell(gm=transconductance(f, gm_a, REFERENCE_HZ), phase_deg=lag(f, gm_a),
                           go=transconductance(f, y[(1, 1)], REFERENCE_HZ) / 2, gm3=block["gm3"][f"{name}_a"],
                           noise=half,
                           gm_b=gm_b, phase_b=lag(f, test[(far, own)]), go_b=0.0, gm3_b=block["gm3"][f"{name}_b"],
                           noise_b=noise_b, coherence=Spectrum(half.frequency, tuple(np.clip(rho, -1, 1))))
    return cells["xg1"], cells["xg3"], float(np.mean(shares))


def test_cells(block):
    """Clipped and linear halves of xtest, each on the control (v3 - v1) / 2."""
    f, y = block["on"]
    clipped = -(y[("a", "n3")] - y[("a", "n1")])
    linear = y[("b", "n3")] - y[("b", "n1")]
    drive, clipped_dc, linear_dc = block["dc"]
    return (Cell(gm=transconductance(f, clipped, REFERENCE_HZ), phase_deg=lag(f, clipped),
                 go=transconductance(f, y[("a", "out")], REFERENCE_HZ), ilim=current_limit(drive, clipped_dc)),
            Cell(gm=transconductance(f, linear, REFERENCE_HZ), phase_deg=lag(f, linear),
                 go=transconductance(f, y[("b", "out")], REFERENCE_HZ), gm3=odd_fit(drive, linear_dc)[1],
                 ilim=current_limit(drive, linear_dc)))


def node_admittance(pairs, gyrator_block, xtest_block, load_block, mode):
    """Small-signal current drawn from n1, nl, n3 per volt on each at 1 MHz, every block summed."""
    n1, nl, n3 = (INDEX[name] for name in NODES)
    y = np.zeros((3, 3), dtype=complex)

    def add(rows, columns, block, signs):
        for i, row in enumerate(rows):
            for j, column in enumerate(columns):
                y[row, column] += signs[i] * signs[j] * block[i][j]

    # xin has both outputs on n1; xgl has A on n1 (reversed) and B on n3, its input on nl
    add((n1, n1), (n1, n1), pairs["xin"]["y_out"], (1, 1))
    add((n1, n3), (n1, n3), pairs["xgl"]["y_out"], (-1, 1))
    y[nl, nl] += pairs["xgl"]["y_in"]
    y[n1, nl] -= pairs["xgl"]["y_gm"][0]
    y[n3, nl] += pairs["xgl"]["y_gm"][1]

    f, ports = gyrator_block["normal" if mode == "normal" else "test"]
    y += np.array([[at(f, ports[(i, j)], CAP_HZ) for j in range(3)] for i in range(3)])

    # xtest: inputs and both outputs on n3, references on n1
    f, pins = xtest_block["off" if mode == "normal" else "on"]
    value = {key: at(f, trace, CAP_HZ) for key, trace in pins.items()}
    on_n3 = ("in", "a", "b")
    y[n3, n3] += sum(value[(pin, source)] for pin in on_n3 for source in ("n3", "out"))
    y[n3, n1] += sum(value[(pin, "n1")] for pin in on_n3)
    y[n1, n3] += value[("ref", "n3")] + value[("ref", "out")]
    y[n1, n1] += value[("ref", "n1")]

    y[n1, n1] += load_block["cmfb"]
    y[n3, n3] += load_block["cmfb"] + load_block["buffer"]
    add((n1, n3), (n1, n3), load_block["caps"], (1, 1))

    add((n3, n1), (n3, n1), load_block["slicer_off" if mode == "normal" else "slicer_on"], (1, 1))
    return y


def node_capacitors(admittance, cells_only):
    """c1, cl, c3, c2 from the summed admittance less what the cells draw, and the residue."""
    residue = admittance - cells_only.cell_admittance(CAP_HZ)
    c = residue.imag / (2 * math.pi * CAP_HZ)
    c2 = -(c[0, 2] + c[2, 0]) / 2
    return (c[0, 0] - c2, c[1, 1], c[2, 2] - c2, c2), residue


# ------------------------------------------------------------------
# Model of the ladder at the run's corner
# ------------------------------------------------------------------

def assemble(pairs, gyrator_block, xtest_block, load_block):
    """Ladder model and the residues of each node's admittance from the four block benches."""
    try:
        xin, xgl = pair_cell(pairs["xin"]), pair_cell(pairs["xgl"])
        xg1, xg3, keep = gyrator_cells(gyrator_block)
        clipped, linear = test_cells(xtest_block)

        # capacitors are what remains of each node's admittance once the cells are taken out
        cells_only = Ladder(xin=xin, xg1=xg1, xg3=xg3, xgl=xgl, xtest=clipped, xtest_linear=linear,
                            c1=1.0, cl=1.0, c3=1.0, c2=0.0, keep=keep)
        residues = {}
        capacitors = {}
        for mode in ("normal", "test"):
            capacitors[mode], residues[mode] = node_capacitors(
                node_admittance(pairs, gyrator_block, xtest_block, load_block, mode),
                cells_only.with_mode(mode))
        normal = capacitors["normal"]
        model = Ladder(xin=xin, xg1=xg1, xg3=xg3, xgl=xgl, xtest=clipped, xtest_linear=linear,
                       c1=normal[0], cl=normal[1], c3=normal[2], c2=normal[3], keep=keep,
                       caps_test=capacitors["test"], output=load_block["stage"])
    except (ModelError, measure.MeasureError) as error:
        raise CharacteriseError(f"characterised ladder: {error}") from None
    return model, residues


def ladder(run, vtune):
    """Ladder model from the block benches at the run's corner and tuning voltage."""
    levels = operating_point(run, vtune)
    pairs = output_pairs(run, levels)
    gyrator_block = gyrator(run, levels)
    xtest_block = test_cell(run, levels)
    load_block = loads(run, levels)
    model, residues = assemble(pairs, gyrator_block, xtest_block, load_block)

    for name, cell in model.cells().items():
        show_cell(name, cell)
    show("keep", model.keep)
    for name, value in zip(("c1", "cl", "c3", "c2"), (model.c1, model.cl, model.c3, model.c2)):
        show(f"{name}_pf", value * 1e12)
    for name, value in zip(("c1", "cl", "c3", "c2"), model.caps_test):
        show(f"{name}_test_pf", value * 1e12)

    # parts of each node's capacitance, differential
    omega = 2 * math.pi * CAP_HZ
    parts = {
        "ladder_c11": load_block["caps"][0, 0], "ladder_c13": load_block["caps"][0, 1],
        "ladder_c33": load_block["caps"][1, 1],
        "xin_out": pairs["xin"]["y_out"].sum(), "xgl_out_a": pairs["xgl"]["y_out"][0, 0],
        "xgl_out_b": pairs["xgl"]["y_out"][1, 1], "xgl_in": pairs["xgl"]["y_in"], "xin_in": pairs["xin"]["y_in"],
        "cmfb_in": load_block["cmfb"], "buffer_in": load_block["buffer"],
        "slicer_n3_off": load_block["slicer_off"][0, 0], "slicer_n1_off": load_block["slicer_off"][1, 1],
        "slicer_n3_on": load_block["slicer_on"][0, 0], "slicer_n1_on": load_block["slicer_on"][1, 1],
        "slicer_across_off": load_block["slicer_off"][0, 1], "slicer_across_on": load_block["slicer_on"][0, 1],
    }
    for name, value in parts.items():
        show(f"{name}_ff", value.imag / omega * 1e15)
    f, ports = gyrator_block["normal"]
    for (i, j), trace in sorted(ports.items()):
        value = at(f, trace, CAP_HZ)
        show(f"gyrator_y{NODES[i]}{NODES[j]}_us", value.real * 1e6)
        show(f"gyrator_c{NODES[i]}{NODES[j]}_ff", value.imag / omega * 1e15)
    for label, matrix in (("", residues["normal"]), ("test_", residues["test"])):
        for i, j in ((0, 0), (1, 1), (2, 2), (0, 1), (2, 1), (0, 2), (2, 0)):
            show(f"residue_{label}g{NODES[i]}{NODES[j]}_ns", matrix[i, j].real * 1e9)
        for i, j in ((0, 1), (1, 0), (2, 1), (1, 2)):
            show(f"residue_{label}c{NODES[i]}{NODES[j]}_ff", matrix[i, j].imag / omega * 1e15)
    stage = model.output
    show("buffer_gain_db", 20 * math.log10(stage.dc))
    show("buffer_droop_1m_db", 20 * math.log10(abs(stage(CAP_HZ)[()]) / stage.dc))
    show("buffer_phase_1m_deg", -math.degrees(np.angle(stage(CAP_HZ)[()])))
    return model


# ------------------------------------------------------------------
# Model against the filter
# ------------------------------------------------------------------

def circuit(run, vtune):
    """Edge, stopband, noise and HD3 of the filter's own benches at vtune."""
    run.simulate("ac", {"vtune": vtune})
    data = run.traces("ac.raw", ["v(voutp)", "v(voutn)"])
    response = differential(data, "v(voutp)", "v(voutn)")
    edge = measure.edge_3db(data["frequency"], response)
    stopband = measure.stopband_attenuation(data["frequency"], response)

    vin_rms = figure(run.simulate("noise", {"vtune": vtune}), "vin_rms")

    run.simulate("hd3", {"vtune": vtune})
    data = run.traces("hd3.raw", ["v(voutp)", "v(voutn)"])
    hd3 = measure.hd3_dbc(data["time"], differential(data, "v(voutp)", "v(voutn)"), HD3_HZ, 20e-6, 4)
    return edge, stopband, vin_rms, hd3


def compare(run):
    vtune = run.tune()
    model = ladder(run, vtune)
    edge, stopband, vin_rms, hd3 = circuit(run, vtune)

    model_edge = model.edge_hz()
    oscillation = model.testmode_oscillation()
    show("model_f3db_mhz", model_edge / 1e6)
    show("circuit_f3db_mhz", edge / 1e6)
    show("edge_error_pct", 100 * abs(model_edge - edge) / edge)
    show("model_stop_atten_db", model.stopband_db())
    show("circuit_stop_atten_db", stopband)
    show("model_noise_uv", model.noise_vin_rms() * 1e6)
    show("circuit_noise_uv", vin_rms * 1e6)
    show("model_hd3_dbc", model.hd3_dbc(2 * HD3_PEAK, HD3_HZ))
    show("circuit_hd3_dbc", hd3)
    show("model_testmode_ratio", model_edge / oscillation.frequency)
    show("model_testmode_ratio_linear", model.testmode_ratio())
    show("model_fosc_khz", oscillation.frequency / 1e3)
    show("model_amplitude_mvpp", oscillation.amplitude_pp * 1e3)
    show("model_start_us", oscillation.start_time * 1e6)
    show("model_growth_per_s", model.testmode_eigen()[0])


# ------------------------------------------------------------------
# Records on the model: intermodulation and a long spectrum
# ------------------------------------------------------------------

TONE_PAIRS    = ((400e3, 500e3), (900e3, 950e3))
TONE_VPP      = 0.05
LONG_HZ       = 200e3
LONG_VPP      = 0.1
LONG_PERIODS  = 1024
SPURS         = 9


def spurs(frequency, level, tone, count=SPURS):
    """Harmonics 2 to count of a coherent spectrum, and the median of the bins between them."""
    frequency = np.asarray(frequency, dtype=float)
    level = np.asarray(level, dtype=float)
    step = frequency[1] - frequency[0]
    periods = int(round(tone / step))
    if periods < 1 or abs(periods * step - tone) > 1e-6 * tone or count * periods >= frequency.size:
        raise CharacteriseError(f"the spectrum does not hold harmonic {count} of {tone:g} Hz on a bin")
    harmonics = {k: float(level[k * periods]) for k in range(2, count + 1)}
    between = np.ones(frequency.size, dtype=bool)
    between[::periods] = False
    between[0] = False
    return harmonics, float(np.median(level[between]))


def records(run):
    vtune = run.tune()
    model = ladder(run, vtune)
    for f1, f2 in TONE_PAIRS:
        show(f"im3_{f1 / 1e3:.0f}k_{f2 / 1e3:.0f}k_dbc", model.two_tone_im3(TONE_VPP, f1, f2))

    frequency, level = model.tone_spectrum(LONG_VPP, LONG_HZ, LONG_PERIODS)
    harmonics, floor = spurs(frequency, level, LONG_HZ)
    for k, value in harmonics.items():
        show(f"long_hd{k}_dbc", value)
    worst = max(harmonics, key=harmonics.get)
    show("long_worst_spur_dbc", harmonics[worst])
    show("long_worst_spur_khz", worst * LONG_HZ / 1e3)
    show("long_floor_dbc", floor)

    # the noise floor of the same record, from the model's noise density at v3
    bin_hz = frequency[1] - frequency[0]
    tone = (LONG_VPP / 2 * abs(model.with_mode("normal").response([LONG_HZ])[0])) ** 2 / 2
    for f in (100e3, 500e3):
        show(f"noise_floor_{f / 1e3:.0f}k_dbc_per_bin", 10 * math.log10(model.noise_density(f)[0] * bin_hz / tone))

    table = run.folder / "spectrum.csv"
    rows = ["frequency_hz,level_dbc"] + [f"{f:.6g},{db:.3f}" for f, db in zip(frequency, level)]
    table.write_text("\n".join(rows) + "\n")
    print(f"spectrum_bins = {frequency.size}")


COMMANDS = {"model": compare, "spectra": records}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in COMMANDS):
        print(f"usage: python3 -m tatune.characterise [{'|'.join(COMMANDS)}]", file=sys.stderr)
        return 2
    name = argv[0] if argv else "model"
    try:
        COMMANDS[name](Run())
    except (BenchError, CharacteriseError, ModelError, measure.MeasureError, trim.TrimError, RawFileError,
            RuntimeError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
