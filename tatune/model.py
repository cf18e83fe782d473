# ------------------------------------------------------------------
# model.py  State equations of the gm-C elliptic ladder
# ------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass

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


# Excess phase is a first-order lag on the control voltage rather than a delay,
# so the state space stays finite; the lag gives exactly phase_deg at 1 MHz.
# Every output of a cell carries the same noise current, as the mirrors copy it.
@dataclass
class Cell:
    gm:        float                # S
    phase_deg: float = 0.0          # degrees at 1 MHz
    go:        float = 0.0          # S, each output
    gm3:       float = 0.0          # A/V^3, i = gm v + gm3 v^3
    ilim:      float = math.inf     # A, each output
    noise:     float = 0.0          # A^2/Hz, each output, white

    def __post_init__(self):
        if not (math.isfinite(self.gm) and self.gm >= 0):
            raise ModelError(f"gm {self.gm} must not be negative")
        if not 0 <= self.phase_deg < 45:
            raise ModelError(f"excess phase {self.phase_deg} degrees is out of range")
        if not (self.go >= 0 and self.noise >= 0):
            raise ModelError("output conductance and noise must not be negative")
        if not (self.ilim > 0 and math.isfinite(self.gm3)):
            raise ModelError("current limit must be positive and gm3 finite")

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


# Capacitances are differential values in F; c2 floats between n1 and n3.
@dataclass
class Ladder:
    xin:   Cell
    xg1:   Cell
    xg3:   Cell
    xgl:   Cell
    xtest: Cell
    c1:    float
    cl:    float
    c3:    float
    c2:    float
    keep:  float = 0.525
    mode:  str   = "normal"

    def __post_init__(self):
        if self.mode not in MODES:
            raise ModelError(f"mode {self.mode!r} is not one of {', '.join(MODES)}")
        if min(self.c1, self.cl, self.c3) <= 0 or self.c2 < 0:
            raise ModelError("node capacitances must be positive")
        if not 0.5 <= self.keep <= 1:
            raise ModelError(f"termination share {self.keep} must lie in 0.5 to 1")

    @classmethod
    def ideal(cls, G=40e-6, fp=770.7e3, ilim_test=0.2e-6, keep=0.525):
        """Design values: equal cells of G, capacitors scaled to the ripple edge fp."""
        unit = G / (2 * math.pi * fp)
        return cls(
            xin=Cell(G), xg1=Cell(G), xg3=Cell(G), xgl=Cell(G),
            xtest=Cell(G / 4, ilim=ilim_test),
            c1=C1_NORMALIZED * unit,
            cl=L2_NORMALIZED * unit,
            c3=C3_NORMALIZED * unit,
            c2=C2_NORMALIZED * unit,
            keep=keep,
        )

    def with_mode(self, mode):
        return dataclasses.replace(self, mode=mode)

    def cells(self):
        return {name: getattr(self, name) for name in CELLS}

    def capacitance(self):
        """Capacitance matrix of n1, nl, n3; C2 floats between n1 and n3."""
        return np.array([
            [self.c1 + self.c2, 0.0,     -self.c2],
            [0.0,               self.cl, 0.0],
            [-self.c2,          0.0,     self.c3 + self.c2],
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

    def _lagged(self):
        active = CELLS if self.mode == "test" else CELLS[:-1]
        return tuple(name for name in active if getattr(self, name).phase_deg > 0)

    def _system(self, linear=False):
        """Right-hand side x' = f(x, vin); x holds v1, vl, v3, then one lag per lagged cell."""
        cells = self.cells()
        own, other = self._terminations()
        test = 1.0 if self.mode == "test" else 0.0
        lagged = self._lagged()
        lags = [cells[name].lag() for name in lagged]
        inverse = np.linalg.inv(self.capacitance())
        xin, xg1, xg3, xgl, xtest = (cells[name] for name in CELLS)

        # output conductance on each node
        g1 = 2 * xin.go + own * xg1.go + other * xg3.go + xgl.go
        gl = xg1.go + xg3.go
        g3 = xgl.go + own * xg3.go + other * xg1.go + test * xtest.go

        def derivatives(x, vin, inject=None):
            v1, vl, v3 = x[0], x[1], x[2]

            # xtest senses n3p against n1p, half the differential difference
            control = {"xin": vin, "xg1": v1, "xg3": v3, "xgl": vl, "xtest": (v3 - v1) / 2}
            lag_rates = []
            for k, name in enumerate(lagged):
                lag_rates.append((control[name] - x[3 + k]) / lags[k])
                control[name] = x[3 + k]

            i = {name: cells[name].current(control[name], linear) for name in CELLS}
            if inject:
                for name, value in inject.items():
                    i[name] += value

            # node currents
            i1 = 2 * i["xin"] - own * i["xg1"] - other * i["xg3"] - i["xgl"] - g1 * v1
            il = i["xg1"] - i["xg3"] - gl * vl
            i3 = i["xgl"] - own * i["xg3"] - other * i["xg1"] + test * i["xtest"] - g3 * v3

            dv = inverse @ np.array([i1, il, i3])
            return np.concatenate((dv, lag_rates))

        return derivatives, 3 + len(lagged)

    def state_space(self):
        """Linearised A, B and the noise input columns; the output is state 2 (v3)."""
        derivatives, size = self._system(linear=True)
        zero = np.zeros(size)
        a = np.column_stack([derivatives(column, 0.0) for column in np.eye(size)])
        b = derivatives(zero, 1.0)
        noise = {name: derivatives(zero, 0.0, {name: 1.0}) for name in self._noisy()}
        return a, b, noise

    def _noisy(self):
        active = CELLS if self.mode == "test" else CELLS[:-1]
        return tuple(name for name in active if getattr(self, name).noise > 0)

    def eigenvalues(self):
        return np.linalg.eigvals(self.state_space()[0])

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
        """Differential transfer vin to v3 at frequencies f."""
        a, b, _ = self.state_space()
        return self._transfer(f, a, b)

    def dc_gain(self):
        a, b, _ = self.state_space()
        return float(-np.linalg.solve(a, b)[2])

    def _scale_hz(self):
        return self.xg1.gm / (2 * math.pi * self.c1)

    def edge_hz(self):
        """Half-power frequency relative to the DC gain."""
        reference = self.dc_gain() ** 2

        def excess(log_f):
            return abs(self.response(math.exp(log_f))[0]) ** 2 / reference - HALF_POWER

        grid = np.geomspace(self._scale_hz() / 100, self._scale_hz() * 100, 801)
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

    def noise_vin_rms(self, f_lo=10e3, f_hi=1e6, points=2001):
        """Input-referred differential noise in V rms from f_lo to f_hi."""
        a, b, noise = self.state_space()
        f = np.geomspace(f_lo, f_hi, points)
        signal = np.abs(self._transfer(f, a, b)) ** 2
        density = np.zeros_like(f)
        for name, column in noise.items():
            density += getattr(self, name).noise * np.abs(self._transfer(f, a, column)) ** 2
        return float(math.sqrt(np.trapezoid(density / signal, f)))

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
        derivatives, size = self.with_mode("test")._system()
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
        derivatives, size = self.with_mode("normal")._system()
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
