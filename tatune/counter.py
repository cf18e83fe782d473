# ------------------------------------------------------------------
# counter.py  Counter bench, reset test and testmode co-simulation
# ------------------------------------------------------------------
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .model import Ladder

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl" / "tatune_counter.sv"
BENCH   = ROOT / "rtl" / "tb" / "tatune_counter_tb.sv"
RESET   = ROOT / "rtl" / "tb" / "tatune_counter_reset_tb.sv"
WRAPPER = ROOT / "bench" / "counter_cosim.sv"

CLOCK_HZ      = 20e6
EDGE_LOW      = 0.96e6
EDGE_HIGH     = 1.04e6
EDGES_INSIDE  = (0.96e6, 1.00e6, 1.04e6)
EDGES_OUTSIDE = (0.90e6, 0.95e6, 1.05e6, 1.10e6)
WINDOW        = 20000
SHORT_WINDOW  = 2000
LONGEST       = 65535
COUNT_MAX     = 65535
TOOL_SECONDS  = 600

# slicer output as the testmode bench shows it: high for 47% of a period, 1.5 ns edges
DUTY   = 0.47
RISE   = 1.5e-9
FALL   = 1.5e-9
JITTER = 2e-9
SEED   = 20240
LEAD   = 2
TAIL   = 16


class CounterError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Frequencies and limits from the model
# ------------------------------------------------------------------

def model_ratio(ladder=None):
    """Edge over test-mode frequency of the ideal ladder, from its small-signal test mode."""
    return (ladder or Ladder.ideal()).testmode_ratio(amplitude_aware=False)


def testmode_frequencies(edges, ratio):
    """Test-mode frequency of a filter whose -3 dB edge sits at each of EDGES."""
    if not ratio > 0:
        raise CounterError(f"model ratio {ratio} is not positive")
    return np.asarray(edges, dtype=float) / ratio


def count_limits(window, ratio):
    """Tester limits for WINDOW clock cycles that accept every edge of the edge row's window."""
    low, high = testmode_frequencies([EDGE_LOW, EDGE_HIGH], ratio) * window / CLOCK_HZ
    return math.floor(low), min(math.ceil(high), COUNT_MAX)


# ------------------------------------------------------------------
# Slicer edges
# ------------------------------------------------------------------

def edge_times(frequency, duration, rng, duty=DUTY, jitter=JITTER, rise=RISE, fall=FALL):
    """Rising and falling threshold crossings of the slicer output, in seconds from 0.

    Each edge is a ramp whose logic level changes where it crosses mid-supply,
    half its rise or fall time after it starts. The first rising edge has a
    random phase against the clock, and every edge its own Gaussian jitter.
    """
    if frequency <= 0 or duration <= 0:
        raise CounterError("frequency and duration must be positive")
    if not 0 < duty < 1:
        raise CounterError(f"duty cycle {duty} lies outside 0 to 1")
    period = 1.0 / frequency
    phase = rng.uniform(0.0, period)
    cycles = max(int(math.ceil((duration - phase) * frequency)), 0)
    ideal = phase + period * np.arange(cycles)
    rising = ideal + rise / 2 + rng.normal(0.0, jitter, cycles)
    falling = ideal + duty * period + fall / 2 + rng.normal(0.0, jitter, cycles)
    if cycles and (rising[0] < 0 or np.any(falling <= rising) or np.any(rising[1:] <= falling[:-1])):
        raise CounterError("jitter reorders the slicer edges")
    return rising, falling


# ------------------------------------------------------------------
# Bench cases and vector file
# ------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    name: str
    window: int
    frequency: float
    limit_lo: int
    limit_hi: int
    expect_pass: int        # 1 must pass, 0 must fail
    restart_at: int = 0     # cycle of a start pulse inside the window, 0 for none


def bench_cases(ratio):
    inside = testmode_frequencies(EDGES_INSIDE, ratio)
    outside = testmode_frequencies(EDGES_OUTSIDE, ratio)
    middle = testmode_frequencies([1.00e6], ratio)[0]
    lo, hi = count_limits(WINDOW, ratio)
    cases = [Case(f"edge_{edge / 1e6:.2f}", WINDOW, f, lo, hi, 1) for edge, f in zip(EDGES_INSIDE, inside)]
    cases += [Case(f"outside_{edge / 1e6:.2f}", WINDOW, f, lo, hi, 0) for edge, f in zip(EDGES_OUTSIDE, outside)]

    # a cleared count after the longest window, then the shortest windows
    cases.append(Case("longest", LONGEST, inside[-1], *count_limits(LONGEST, ratio), 1))
    cases.append(Case("window_0", 0, middle, lo, hi, 0))
    cases.append(Case("window_1", 1, middle, 0, 1, 1))
    cases.append(Case("start_while_busy", SHORT_WINDOW, middle, *count_limits(SHORT_WINDOW, ratio), 1,
                      restart_at=SHORT_WINDOW // 3))
    cases.append(Case("restart", SHORT_WINDOW, inside[0], *count_limits(SHORT_WINDOW, ratio), 1))
    return cases


def write_vectors(path, cases, seed=SEED):
    """One header line per case, then its rising and falling edge times in ps."""
    rng = np.random.default_rng(seed)
    lines = [f"{len(cases)}"]
    for case in cases:
        duration = (LEAD + case.window + TAIL) / CLOCK_HZ
        rising, falling = edge_times(case.frequency, duration, rng)
        lines.append(f"{case.window} {case.limit_lo} {case.limit_hi} {case.expect_pass} "
                     f"{case.restart_at} {case.frequency:.4f} {rising.size}")
        lines += [f"{round(r * 1e12)} {round(f * 1e12)}" for r, f in zip(rising, falling)]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CounterError(f"{name} is not installed or not on PATH")
    return path


def execute(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        raise CounterError(f"{Path(command[0]).name} ran over {TOOL_SECONDS} s (see {log})") from None
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise CounterError(f"{Path(command[0]).name} exited {result.returncode} (see {log})")
    return text


def compile_sv(folder, output, top, sources, parameters=None):
    folder = Path(folder)
    for source in sources:
        if not Path(source).is_file():
            raise CounterError(f"{source}: no such source")
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command += [str(source) for source in sources]
    execute(command, folder, folder / f"{top}.compile.log")
    return Path(output)


def simulate(folder, image, arguments=()):
    folder = Path(folder)
    return execute([tool("vvp"), "-n", str(image), *arguments], folder, folder / f"{Path(image).stem}.log")


# ------------------------------------------------------------------
# Output parsers
# ------------------------------------------------------------------

NUMBER = r"[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
CASE_LINE = re.compile(
    rf"^case (\d+) window (\d+) frequency_hz ({NUMBER}) count (\d+) expected ({NUMBER}) "
    rf"error ({NUMBER}) cycles (-?\d+) pass ([01])$", re.M)
BENCH_END = "counter bench finished"
RESET_END = "reset test finished"


def _figure(text, name):
    found = re.findall(rf"^{name} = ({NUMBER})$", text, re.M)
    if len(found) != 1:
        raise CounterError(f"{name}: expected one line '{name} = N', found {len(found)}")
    return float(found[0])


def parse_bench(text, cases):
    """Failures, worst count error and case count from the bench's output."""
    if BENCH_END not in text.splitlines():
        raise CounterError("the counter bench did not finish")
    rows = CASE_LINE.findall(text)
    run = int(_figure(text, "cases"))
    if run != len(cases) or len(rows) != len(cases):
        raise CounterError(f"{len(cases)} cases written, {run} reported and {len(rows)} case lines")
    for case, row in zip(cases, rows):
        if int(row[1]) != case.window or abs(float(row[2]) - case.frequency) > 0.1:
            raise CounterError(f"case {row[0]}: bench read window {row[1]} at {row[2]} Hz, "
                               f"{case.window} at {case.frequency:.4f} Hz written")
    failures = int(_figure(text, "failures"))
    listed = len(re.findall(r"^FAIL\b", text, re.M))
    if listed != failures:
        raise CounterError(f"{failures} failures reported and {listed} FAIL lines")
    worst = max(abs(float(row[5])) for row in rows)
    return failures, worst, len(rows)


def parse_reset(text):
    """Unknown outputs and checked clock edges from the reset test's output."""
    if RESET_END not in text.splitlines():
        raise CounterError("the reset test did not finish")
    edges = int(_figure(text, "edges_checked"))
    if edges <= 0:
        raise CounterError("the reset test checked no clock edge")
    return int(_figure(text, "unknown_outputs")), edges


# ------------------------------------------------------------------
# Counter bench under signoff
# ------------------------------------------------------------------

def run_counter(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ratio = model_ratio()
    frequencies = testmode_frequencies(EDGES_INSIDE, ratio)
    cases = bench_cases(ratio)
    vectors = folder / "counter_vectors.txt"
    write_vectors(vectors, cases)

    image = compile_sv(folder, folder / "tatune_counter_tb.vvp", "tatune_counter_tb", [BENCH, RTL])
    failures, worst, run = parse_bench(simulate(folder, image, [f"+vectors={vectors}"]), cases)
    image = compile_sv(folder, folder / "tatune_counter_reset_tb.vvp", "tatune_counter_reset_tb", [RESET, RTL])
    unknown, edges = parse_reset(simulate(folder, image))

    lo, hi = count_limits(WINDOW, ratio)
    print(f"model_ratio = {ratio:.5f}")
    for name, frequency in zip(("low", "mid", "high"), frequencies):
        print(f"f_{name}_khz = {frequency / 1e3:.3f}")
    print(f"limit_lo = {lo}")
    print(f"limit_hi = {hi}")
    print(f"cases = {run}")
    print(f"worst_count_error = {worst:.4f}")
    print(f"failures = {failures}")
    print(f"reset_edges = {edges}")
    print(f"unknown_outputs = {unknown}")


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("counter: SIGNOFF_DIR is not set; run the bench through signoff", file=sys.stderr)
        return 1
    try:
        run_counter(folder)
    except (CounterError, OSError) as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1
    return 0


# ------------------------------------------------------------------
# Co-simulation in the testmode bench
# ------------------------------------------------------------------
# start goes high 12 us after the input step, past the slowest start time
# seen over corners and mismatch. Each clock cycle through the adc bridge
# adds about 65 time points (0.5 s at tt) to the transient, so the clock
# runs only from 1 us before start to 1 us after done, and the window is
# held to 600 cycles to keep the bench well within its 30 minutes.

COSIM_START   = 14e-6
COSIM_WINDOW  = 600
COSIM_MARGIN  = 20
COSIM_SETTLED = 2e-6
COSIM_EDGE    = 2e-9
COSIM_CLOCK   = "counter_clock.spice"
COSIM_BITS    = [f"v(c{bit})" for bit in range(15, -1, -1)]
COSIM_NODES   = ["v(done)", "v(pass)", *COSIM_BITS]


@dataclasses.dataclass
class Cosim:
    count: int
    passed: int
    done_time: float


def clock_source(vdd, first, cycles, period=1 / CLOCK_HZ, edge=COSIM_EDGE):
    """PWL tester clock: CYCLES periods from FIRST, rising at a quarter period past each whole period."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = first + (k + 0.25) * period - edge / 2
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    lines = ["vclk   clks  0  pwl("]
    lines += [f"+ {time:.6e} {level:.4g}" for time, level in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def cosim_setup(folder, vdd, ratio=None):
    """Compile the wrapper, write the clock for the testmode deck and return the deck's parameters."""
    folder = Path(folder)
    lo, hi = count_limits(COSIM_WINDOW, ratio or model_ratio())
    compile_sv(folder, folder / "counter_cosim.vvp", "counter_cosim", [WRAPPER, RTL],
               {"WINDOW": COSIM_WINDOW, "LIMIT_LO": lo, "LIMIT_HI": hi})
    first, cycles = cosim_clock()
    (folder / COSIM_CLOCK).write_text(clock_source(vdd, first, cycles))
    return {"counter_start": COSIM_START, "clock_period": 1 / CLOCK_HZ}


def cosim_clock():
    """Time of the clock's first period and its number of periods."""
    period = 1 / CLOCK_HZ
    first = math.floor(COSIM_START / period) - COSIM_MARGIN
    return first * period, COSIM_WINDOW + 2 * COSIM_MARGIN + 2


def cosim_window():
    return COSIM_WINDOW / CLOCK_HZ


def _logic(level, vdd, name):
    if np.any((level > 0.1 * vdd) & (level < 0.9 * vdd)):
        raise CounterError(f"{name} sits between the rails: the counter drives it unknown")
    return level > vdd / 2


def cosim_result(traces, vdd, settled=COSIM_SETTLED):
    """Count and verdict read back through the dac bridges, once done has risen.

    The outputs are sampled at the falling clock edges, half a period away from
    the bridges' 1 ns ramps, so a level between the rails means unknown.
    """
    time = traces["time"]
    grid = np.arange(math.ceil(settled * CLOCK_HZ), math.floor(time[-1] * CLOCK_HZ) + 1) / CLOCK_HZ
    if grid.size == 0 or time[0] > settled:
        raise CounterError("the record holds no clock cycle after reset")

    def sampled(name):
        return _logic(np.interp(grid, time, traces[name]), vdd, name)

    done = sampled("v(done)")
    risen = np.flatnonzero(done)
    if risen.size == 0:
        raise CounterError("done never rises: the counter's window did not end")
    first = risen[0]
    if not done[first:].all():
        raise CounterError("done falls again before the record ends")
    expected = COSIM_START + cosim_window()
    if abs(grid[first] - expected) > 2 / CLOCK_HZ:
        raise CounterError(f"done rises at {grid[first] * 1e6:.3f} us, {expected * 1e6:.3f} us expected")

    # count and pass must hold still from done to the end of the record
    bits = np.array([sampled(name)[first:] for name in COSIM_BITS], dtype=np.int64)
    counts = (1 << np.arange(15, -1, -1)) @ bits
    passed = sampled("v(pass)")[first:]
    if np.any(counts != counts[-1]) or np.any(passed != passed[-1]):
        raise CounterError("count or pass changes after done")
    return Cosim(int(counts[-1]), int(passed[-1]), float(grid[first]))


if __name__ == "__main__":
    sys.exit(main())
