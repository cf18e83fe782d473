# ------------------------------------------------------------------
# model.py  State equations of the gm-C elliptic ladder
# ------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

from tatune import measure

# normalized ladder, ripple edge at 1 rad/s
C1_NORMALIZED = 0.8740
C2_NORMALIZED = 0.2411
C3_NORMALIZED = 0.8740
L2_NORMALIZED = 0.9083

PHASE_REFERENCE_HZ = 1e6
CELLS = ("xin", "xg1", "xg3", "xgl", "xtest")
MODES = ("normal", "test", "open")
HALF_POWER = 0.5


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Tabulated spectra
# ------------------------------------------------------------------

# A density is interpolated on log-log axes, so a flicker slope between two
# points is exact; a coefficient (which may be negative) linearly in log f.
@dataclass(frozen=True)
class Spectrum:
    """Values over frequency, interpolated within the table only."""
    frequency: tuple
    value:     tuple
    density:   bool = False

    def __post_init__(self):
        f = np.asarray(self.frequency, dtype=float)
        v = np.asarray(self.value, dtype=float)
        if f.ndim != 1 or f.size < 2 or f.shape != v.shape:
            raise ModelError("a spectrum needs two or more frequencies, each with one value")
        if not (np.all(np.isfinite(f)) and np.all(np.isfinite(v)) and f[0] > 0 and np.all(np.diff(f) > 0)):
            raise ModelError("spectrum frequencies must be positive and increasing, its values finite")
        if self.density and np.any(v <= 0):
            raise ModelError("a density must be positive")
        object.__setattr__(self, "frequency", tuple(f))
        object.__setattr__(self, "value", tuple(v))

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(f < low * (1 - 1e-9)) or np.any(f > high * (1 + 1e-9)):
            raise ModelError(f"spectrum tabulated from {low:.4g} to {high:.4g} Hz only")
        x = np.log(f)
        if self.density:
            return np.exp(np.interp(x, np.log(self.frequency), np.log(self.value)))
        return np.interp(x, np.log(self.frequency), self.value)

    def least(self):
        return min(self.value)

    def greatest(self):
        return max(self.value)


def evaluate(quantity, f):
    """A constant or a Spectrum at frequencies f."""
    f = np.asarray(f, dtype=float)
    if isinstance(quantity, Spectrum):
        return quantity(f)
    return np.full(f.shape, float(quantity))


def _bounds(quantity):
    if isinstance(quantity, Spectrum):
        return quantity.least(), quantity.greatest()
    return float(quantity), float(quantity)


# ------------------------------------------------------------------
# Transconductors
# ------------------------------------------------------------------

class Output(NamedTuple):
    gm:        float
    phase_deg: float
    go:        float
    gm3:       float
    ilim:      float
    noise:     object

    def lag(self):
        """Time constant of the first-order lag that gives phase_deg at 1 MHz."""
        return math.tan(math.radians(self.phase_deg)) / (2 * math.pi * PHASE_REFERENCE_HZ)

    def current(self, u, linear=False):
        """Output current for control voltage u, soft-limited by tanh."""
        if linear:
            return self.gm * u
        i = self.gm * u + self.gm3 * u ** 3

        # tanh adds -i^3 / (3 ilim^2), so a finite limit shows in HD3 too
        if math.isfinite(self.ilim):
            i = self.ilim * math.tanh(i / self.ilim)
        return i


# Excess phase is a first-order lag on the control voltage rather than a delay,
# so the state space stays finite; the lag gives exactly phase_deg at 1 MHz.
# Output B takes output A's figures where its own are None. Noise is the
# differential current density of each output, and coherence the real part of
# their cross density over the geometric mean of the two.
@dataclass
class Cell:
    gm:        float                       # S, output A
    phase_deg: float = 0.0                 # degrees at 1 MHz
    go:        float = 0.0                 # S
    gm3:       float = 0.0                 # A/V^3, i = gm v + gm3 v^3
    ilim:      float = math.inf            # A, each output
    noise:     float | Spectrum = 0.0      # A^2/Hz
    gm_b:      float | None = None
    phase_b:   float | None = None
    go_b:      float | None = None
    gm3_b:     float | None = None
    noise_b:   float | Spectrum | None = None
    coherence: float | Spectrum = 1.0

    def __post_init__(self):
        for side in "ab":
            out = self.output(side)
            if not (math.isfinite(out.gm) and out.gm >= 0):
                raise ModelError(f"gm {out.gm} must not be negative")
            if not 0 <= out.phase_deg < 45:
                raise ModelError(f"excess phase {out.phase_deg} degrees is out of range")
            if not (out.go >= 0 and _bounds(out.noise)[0] >= 0):
                raise ModelError("output conductance and noise must not be negative")
            if not math.isfinite(out.gm3):
                raise ModelError("gm3 must be finite")
        if not self.ilim > 0:
            raise ModelError("current limit must be positive")
        low, high = _bounds(self.coherence)
        if not -1 <= low <= high <= 1:
            raise ModelError("coherence must lie in -1 to 1")

    def output(self, side):
        """Figures of output A or B."""
        if side == "a":
            return Output(self.gm, self.phase_deg, self.go, self.gm3, self.ilim, self.noise)
        if side != "b":
            raise ModelError(f"a cell has outputs a and b, not {side!r}")
        gm = self.gm if self.gm_b is None else self.gm_b
        if self.gm3_b is not None:
            gm3 = self.gm3_b
        else:
            gm3 = self.gm3 * gm / self.gm if self.gm else 0.0
        return Output(gm,
                      self.phase_deg if self.phase_b is None else self.phase_b,
                      self.go if self.go_b is None else self.go_b,
                      gm3, self.ilim,
                      self.noise if self.noise_b is None else self.noise_b)

    def lag(self):
        return self.output("a").lag()

    def current(self, u, linear=False):
        return self.output("a").current(u, linear)


# ------------------------------------------------------------------
# Output buffer
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """Unilateral stage after n3, tabulated as complex gain over frequency.

    Magnitude in dB and unwrapped phase are interpolated linearly in log f; the
    gain at DC is taken as that at the lowest frequency of the table.
    """
    frequency: tuple
    gain:      tuple

    def __post_init__(self):
        f = np.asarray(self.frequency, dtype=float)
        h = np.asarray(self.gain, dtype=complex)
        if f.ndim != 1 or f.size < 2 or f.shape != h.shape:
            raise ModelError("an output stage needs two or more frequencies, each with one gain")
        if not (np.all(np.isfinite(f)) and f[0] > 0 and np.all(np.diff(f) > 0)):
            raise ModelError("output stage frequencies must be positive and increasing")
        if not (np.all(np.isfinite(h)) and np.all(np.abs(h) > 0)):
            raise ModelError("output stage gain must be finite and nonzero")
        object.__setattr__(self, "frequency", tuple(f))
        object.__setattr__(self, "gain", tuple(h))

    @property
    def dc(self):
        return abs(self.gain[0])

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(f < low * (1 - 1e-9)) or np.any(f > high * (1 + 1e-9)):
            raise ModelError(f"output stage tabulated from {low:.4g} to {high:.4g} Hz only")
        h = np.array(self.gain)
        x = np.log(self.frequency)
        db = np.interp(np.log(f), x, 20 * np.log10(np.abs(h)))
        phase = np.interp(np.log(f), x, np.unwrap(np.angle(h)))
        return 10 ** (db / 20) * np.exp(1j * phase)


# ------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------

class Row(NamedTuple):
    cell:    str
    side:    str
    control: str
    weights: tuple          # share of the output current on n1, nl, n3


# Capacitances are differential values in F; c2 floats between n1 and n3.
# caps_test holds (c1, cl, c3, c2) in test mode, where xtest and the slicer
# are powered; the normal-mode values stand in when it is None.
@dataclass
class Ladder:
    xin:          Cell
    xg1:          Cell
    xg3:          Cell
    xgl:          Cell
    xtest:        Cell
    c1:           float
    cl:           float
    c3:           float
    c2:           float
    keep:         float = 0.525
    mode:         str   = "normal"
    xtest_linear: Cell | None = None
    caps_test:    tuple | None = None
    output:       Stage | None = None

    def __post_init__(self):
        if self.mode not in MODES:
            raise ModelError(f"mode {self.mode!r} is not one of {', '.join(MODES)}")
        for values in ((self.c1, self.cl, self.c3, self.c2), self.caps_test or (1, 1, 1, 0)):
            if len(values) != 4 or min(values[:3]) <= 0 or values[3] < 0:
                raise ModelError("node capacitances must be positive")
        # mismatch can steer a hair over half, so only a share outside 0 to 1 is refused
        if not 0 <= self.keep <= 1:
            raise ModelError(f"termination share {self.keep} must lie in 0 to 1")

    @classmethod
    def ideal(cls, G=40e-6, fp=770.7e3, ilim_test=0.2e-6, keep=0.525, split=False, clip=15e-3):
        """Design values: equal cells of G, capacitors scaled to the ripple edge fp.

        With split, xtest is a 3G/4 half clipped at clip and a linear G/2 half.
        """
        unit = G / (2 * math.pi * fp)
        if split:
            xtest, linear = Cell(0.75 * G, ilim=0.75 * G * clip), Cell(0.5 * G)
        else:
            xtest, linear = Cell(G / 4, ilim=ilim_test), None
        return cls(
            xin=Cell(G), xg1=Cell(G), xg3=Cell(G), xgl=Cell(G),
            xtest=xtest, xtest_linear=linear,
            c1=C1_NORMALIZED * unit,
            cl=L2_NORMALIZED * unit,
            c3=C3_NORMALIZED * unit,
            c2=C2_NORMALIZED * unit,
            keep=keep,
        )

    def with_mode(self, mode):
        return dataclasses.replace(self, mode=mode)

    def cells(self):
        found = {name: getattr(self, name) for name in CELLS}
        if self.xtest_linear is not None:
            found["xtest_linear"] = self.xtest_linear
        return found

    def capacitance(self):
        """Capacitance matrix of n1, nl, n3; C2 floats between n1 and n3."""
        c1, cl, c3, c2 = (self.caps_test if self.mode == "test" and self.caps_test
                          else (self.c1, self.cl, self.c3, self.c2))
        return np.array([
            [c1 + c2, 0.0, -c2],
            [0.0,     cl,  0.0],
            [-c2,     0.0, c3 + c2],
        ])

    # ------------------------------------------------------------------
    # State equations
    # ------------------------------------------------------------------

    def _terminations(self):
        """Share of each termination on its own node and on the far node."""
        if self.mode == "normal":
            return 1.0, 0.0
        if self.mode == "test":
            return self.keep, 1.0 - self.keep
        return 0.0, 0.0

    def _rows(self):
        """Every output that drives the ladder in this mode, with its control and node shares."""
        own, other = self._terminations()
        rows = [
            Row("xin", "a", "vin", (1, 0, 0)),
            Row("xin", "b", "vin", (1, 0, 0)),
            Row("xg1", "a", "v1",  (0, 1, 0)),
            Row("xg1", "b", "v1",  (-own, 0, -other)),
            Row("xg3", "a", "v3",  (0, -1, 0)),
            Row("xg3", "b", "v3",  (-other, 0, -own)),
            Row("xgl", "a", "vl",  (-1, 0, 0)),
            Row("xgl", "b", "vl",  (0, 0, 1)),
        ]
        if self.mode == "test":
            rows.append(Row("xtest", "a", "vt", (0, 0, 1)))
            if self.xtest_linear is not None:
                rows.append(Row("xtest_linear", "a", "vt", (0, 0, -1)))
        return [row for row in rows if any(row.weights)]

    def _system(self, linear=False):
        """Right-hand side x' = f(x, vin); x holds v1, vl, v3, then one lag per lagging output."""
        cells = self.cells()
        rows = self._rows()
        outputs = [cells[row.cell].output(row.side) for row in rows]
        weights = np.array([row.weights for row in rows], dtype=float)
        lagging = [k for k, out in enumerate(outputs) if out.phase_deg > 0]
        slot = {k: 3 + n for n, k in enumerate(lagging)}
        lags = {k: outputs[k].lag() for k in lagging}
        inverse = np.linalg.inv(self.capacitance())

        # output conductance on each node, shared as the current is
        conductance = np.diag(sum(out.go * np.abs(w) for out, w in zip(outputs, weights)))

        def derivatives(x, vin, inject=None):
            v = x[:3]

            # xtest senses n3p against n1p, half the differential difference
            control = {"vin": vin, "v1": v[0], "vl": v[1], "v3": v[2], "vt": (v[2] - v[0]) / 2}
            currents = -conductance @ v
            lag_rates = []
            for k, (row, out) in enumerate(zip(rows, outputs)):
                u = control[row.control]
                if k in slot:
                    lag_rates.append((u - x[slot[k]]) / lags[k])
                    u = x[slot[k]]
                currents = currents + weights[k] * out.current(u, linear)
            if inject is not None:
                currents = currents + inject

            dv = inverse @ currents
            return np.concatenate((dv, lag_rates))

        return derivatives, 3 + len(lagging), rows

    def state_space(self):
        """Linearised A, B and one noise input column per output; the output is state 2 (v3)."""
        derivatives, size, rows = self._system(linear=True)
        zero = np.zeros(size)
        a = np.column_stack([derivatives(column, 0.0) for column in np.eye(size)])
        b = derivatives(zero, 1.0)
        noise = {(row.cell, row.side): derivatives(zero, 0.0, np.array(row.weights, dtype=float))
                 for row in rows}
        return a, b, noise

    def eigenvalues(self):
        return np.linalg.eigvals(self.state_space()[0])

    def cell_admittance(self, f):
        """Small-signal current the cells draw from n1, nl, n3 per volt on each, without the capacitors."""
        cells = self.cells()
        sensed = {"v1": (1, 0, 0), "vl": (0, 1, 0), "v3": (0, 0, 1), "vt": (-0.5, 0, 0.5), "vin": (0, 0, 0)}
        s = 2j * math.pi * f
        y = np.zeros((3, 3), dtype=complex)
        for row in self._rows():
            out = cells[row.cell].output(row.side)
            w = np.array(row.weights, dtype=float)
            y += np.diag(out.go * np.abs(w))
            y -= np.outer(w, sensed[row.control]) * out.gm / (1 + s * out.lag())
        return y

    # ------------------------------------------------------------------
    # Small signal
    # ------------------------------------------------------------------

    def _transfer(self, f, a, column):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        size = a.shape[0]
        matrix = 2j * np.pi * f[:, None, None] * np.eye(size) - a
        right = np.broadcast_to(column.astype(complex), (f.size, size))[..., None]
        return np.linalg.solve(matrix, right)[:, 2, 0]

    def response(self, f):
        """Differential transfer vin to v3, through the output stage where there is one."""
        a, b, _ = self.state_space()
        h = self._transfer(f, a, b)
        if self.output is not None:
            h = h * self.output(np.atleast_1d(np.asarray(f, dtype=float)))
        return h

    def dc_gain(self):
        a, b, _ = self.state_space()
        gain = float(-np.linalg.solve(a, b)[2])
        return gain * self.output.dc if self.output is not None else gain

    def _scale_hz(self):
        return self.xg1.gm / (2 * math.pi * self.c1)

    def _span(self, low, high):
        """Search band, kept inside the output stage's table."""
        if self.output is not None:
            low = max(low, self.output.frequency[0])
            high = min(high, self.output.frequency[-1])
        if not low < high:
            raise ModelError("search band lies outside the output stage's table")
        return low, high

    def edge_hz(self):
        """Half-power frequency relative to the DC gain."""
        reference = self.dc_gain() ** 2

        def excess(log_f):
            return abs(self.response(math.exp(log_f))[0]) ** 2 / reference - HALF_POWER

        grid = np.geomspace(*self._span(self._scale_hz() / 100, self._scale_hz() * 100), 801)
        power = np.abs(self.response(grid)) ** 2 / reference
        below = np.flatnonzero(power < HALF_POWER)
        if below.size == 0 or below[0] == 0:
            raise ModelError("response has no -3 dB edge")
        k = below[0]
        return math.exp(brentq(excess, math.log(grid[k - 1]), math.log(grid[k]), xtol=1e-12))

    def _stopband(self, f_lo, f_hi):
        reference = abs(self.dc_gain())

        def gain_db(log_f):
            return 20 * math.log10(abs(self.response(math.exp(log_f))[0]) / reference)

        grid = np.geomspace(f_lo, f_hi, 2001)
        db = 20 * np.log10(np.abs(self.response(grid)) / reference)
        k = int(db.argmax())
        if 0 < k < grid.size - 1:
            best = minimize_scalar(lambda log_f: -gain_db(log_f), method="bounded",
                                   bounds=(math.log(grid[k - 1]), math.log(grid[k + 1])),
                                   options={"xatol": 1e-10})
            return -gain_db(best.x), math.exp(best.x)
        return -db[k], grid[k]

    def stopband_db(self, f_lo=2e6, f_hi=20e6):
        """Least attenuation from f_lo to f_hi relative to the DC gain."""
        return self._stopband(f_lo, f_hi)[0]

    def stopband_least_hz(self, f_lo=2e6, f_hi=20e6):
        """Frequency of the least attenuation from f_lo to f_hi."""
        return self._stopband(f_lo, f_hi)[1]

    def zero_hz(self):
        """Frequency of the deepest notch above the edge."""
        edge = self.edge_hz()
        grid = np.geomspace(edge, 10 * edge, 2001)
        k = int(np.abs(self.response(grid)).argmin())
        if not 0 < k < grid.size - 1:
            raise ModelError("no transmission zero between the edge and ten times the edge")
        best = minimize_scalar(lambda log_f: abs(self.response(math.exp(log_f))[0]), method="bounded",
                               bounds=(math.log(grid[k - 1]), math.log(grid[k + 1])),
                               options={"xatol": 1e-10})
        return math.exp(best.x)

    def resonance_hz(self):
        """Natural frequency of the resonator with both terminations removed."""
        roots = self.with_mode("open").eigenvalues()
        complex_roots = roots[roots.imag > 0]
        if complex_roots.size == 0:
            raise ModelError("open-ended ladder has no resonance")
        return float(complex_roots[np.argmin(np.abs(complex_roots))].imag / (2 * math.pi))

    def noise_density(self, f):
        """Differential noise density at v3 in V^2/Hz, from every output's current noise."""
        a, _, columns = self.state_space()
        f = np.atleast_1d(np.asarray(f, dtype=float))
        density = np.zeros(f.shape)
        for name, cell in self.cells().items():
            sides = [side for side in "ab" if (name, side) in columns]
            h = {side: self._transfer(f, a, columns[(name, side)]) for side in sides}
            power = {side: evaluate(cell.output(side).noise, f) for side in sides}
            for side in sides:
                density += power[side] * np.abs(h[side]) ** 2
            if len(sides) == 2:
                cross = evaluate(cell.coherence, f) * np.sqrt(power["a"] * power["b"])
                density += 2 * cross * np.real(h["a"] * np.conj(h["b"]))
        return density

    def noise_vin_rms(self, f_lo=10e3, f_hi=1e6, points=2001):
        """Input-referred differential noise in V rms from f_lo to f_hi."""
        a, b, _ = self.state_space()
        f = np.geomspace(f_lo, f_hi, points)
        signal = np.abs(self._transfer(f, a, b)) ** 2
        return float(math.sqrt(np.trapezoid(self.noise_density(f) / signal, f)))

    # ------------------------------------------------------------------
    # Test mode
    # ------------------------------------------------------------------

    def _oscillating_mode(self):
        roots, vectors = np.linalg.eig(self.with_mode("test").state_space()[0])
        candidates = np.flatnonzero(roots.imag > 0)
        if candidates.size == 0:
            raise ModelError("test mode has no oscillating mode")
        k = candidates[np.argmax(roots[candidates].real)]
        return roots[k], vectors[:, k]

    def testmode_eigen(self):
        """Growth rate (1/s) and frequency (Hz) of the oscillating mode, small signal."""
        root, _ = self._oscillating_mode()
        return float(root.real), float(root.imag / (2 * math.pi))

    def testmode_shape(self):
        """Complex v1, vl, v3 of the oscillating mode, scaled to v3 = 1."""
        _, vector = self._oscillating_mode()
        return vector[:3] / vector[2]

    def testmode_transient(self, vstep=10e-3, t_end=60e-6, samples=12001):
        """Test-mode v3 after a differential input step held from t = 0."""
        derivatives, size, _ = self.with_mode("test")._system()
        t = np.linspace(0.0, t_end, samples)
        solution = solve_ivp(lambda _, x: derivatives(x, vstep), (0.0, t_end), np.zeros(size),
                             method="LSODA", t_eval=t, rtol=1e-8, atol=1e-12, max_step=t_end / 2000)
        if not solution.success:
            raise ModelError(f"test-mode transient failed: {solution.message}")
        return solution.t, solution.y[2]

    def testmode_oscillation(self, vstep=10e-3, t_end=60e-6):
        """Frequency, amplitude and start time of the test-mode oscillation."""
        t, v3 = self.testmode_transient(vstep, t_end)
        return measure.oscillation(t, v3, 0.0)

    def testmode_ratio(self, amplitude_aware=False):
        """Normal-mode edge over the test-mode oscillation frequency."""
        if amplitude_aware:
            frequency = self.testmode_oscillation().frequency
        else:
            frequency = self.testmode_eigen()[1]
        return self.with_mode("normal").edge_hz() / frequency

    # ------------------------------------------------------------------
    # Distortion
    # ------------------------------------------------------------------

    def _drive(self, source, t_end, samples):
        derivatives, size, _ = self.with_mode("normal")._system()
        t = np.linspace(0.0, t_end, samples)
        solution = solve_ivp(lambda time, x: derivatives(x, source(time)), (0.0, t_end), np.zeros(size),
                             method="LSODA", t_eval=t, rtol=1e-10, atol=1e-14)
        if not solution.success:
            raise ModelError(f"transient failed: {solution.message}")
        return solution.t, solution.y[2]

    def hd3_dbc(self, amplitude_vpp=0.1, f=200e3, settle_periods=3, periods=2):
        """HD3 at v3 for a differential sine of amplitude_vpp at f."""
        peak = amplitude_vpp / 2
        t_end = (settle_periods + periods) / f
        t, v3 = self._drive(lambda time: peak * math.sin(2 * math.pi * f * time),
                            t_end, 256 * (settle_periods + periods) + 1)
        return measure.hd3_dbc(t, v3, f, settle_periods / f, periods)

    def two_tone_im3(self, amplitude_vpp=0.1, f1=180e3, f2=220e3, settle=15e-6):
        """Worse third-order product 2f1-f2 or 2f2-f1 in dBc, each tone at amplitude_vpp."""
        if round(f1) != f1 or round(f2) != f2 or not 0 < f1 < f2 < 2 * f1:
            raise ModelError("tones must be whole hertz with f1 < f2 < 2 f1")
        base = math.gcd(int(f1), int(f2))
        orders = [(2 * f1 - f2) / base, f1 / base, f2 / base, (2 * f2 - f1) / base]
        peak = amplitude_vpp / 2
        t_end = settle + 1 / base
        points = int(64 * (2 * f2 - f1) * t_end) + 1
        t, v3 = self._drive(
            lambda time: peak * (math.sin(2 * math.pi * f1 * time) + math.sin(2 * math.pi * f2 * time)),
            t_end, points)
        bins = np.abs(measure.harmonics(t, v3, base, settle, 1, int(orders[-1])))
        low, tone1, tone2, high = (bins[int(order)] for order in orders)
        return 20 * math.log10(max(low, high) / (0.5 * (tone1 + tone2)))

    def tone_spectrum(self, amplitude_vpp=0.1, f=200e3, periods=256, settle_periods=5, per_period=32):
        """Spectrum of v3 for one tone over a long record of whole periods, in dB against the tone.

        The record is sampled coherently, so every harmonic falls on a bin and
        no window is needed; the bins between show the integration's own floor.
        """
        if periods < 8 or per_period < 8:
            raise ModelError("a spectrum needs at least 8 periods of 8 samples")
        peak = amplitude_vpp / 2
        start = settle_periods / f
        t_end = start + periods / f
        samples = periods * per_period
        t, v3 = self._drive(lambda time: peak * math.sin(2 * math.pi * f * time),
                            t_end, settle_periods * per_period + samples + 1)
        record = v3[-samples - 1:-1]
        bins = np.abs(np.fft.rfft(record)) / samples
        if bins[periods] == 0:
            raise ModelError("no tone in the record")
        frequency = np.arange(bins.size) * f / periods
        return frequency, 20 * np.log10(np.maximum(bins, 1e-300) / bins[periods])


def main():
    ladder = Ladder.ideal()
    growth, linear_frequency = ladder.testmode_eigen()
    oscillation = ladder.testmode_oscillation()
    edge = ladder.edge_hz()
    figures = {
        "edge_mhz":                 edge / 1e6,
        "stop_atten_db":            ladder.stopband_db(),
        "zero_mhz":                 ladder.zero_hz() / 1e6,
        "resonance_khz":            ladder.resonance_hz() / 1e3,
        "testmode_ratio":           edge / oscillation.frequency,
        "testmode_ratio_linear":    edge / linear_frequency,
        "testmode_growth_khz":      growth / (2 * math.pi) / 1e3,
        "testmode_fosc_khz":        oscillation.frequency / 1e3,
        "testmode_fosc_linear_khz": linear_frequency / 1e3,
        "testmode_amplitude_mvpp":  oscillation.amplitude_pp * 1e3,
        "testmode_start_us":        oscillation.start_time * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
