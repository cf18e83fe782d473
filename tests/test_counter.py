# ------------------------------------------------------------------
# test_counter.py  Frequencies, edges and parsers of the counter bench
# ------------------------------------------------------------------
import numpy as np
import pytest

from tatune import counter
from tatune.bench import TESTMODE_RECORD
from tatune.measure import SETTLED_SHARE
from tatune.counter import (Case, CounterError, bench_cases, count_limits, cosim_result, edge_times,
                            main, model_ratio, parse_bench, parse_reset, run_counter, write_vectors)

RATIO = model_ratio()


# ---------------------------------------------------------------- frequencies and limits

def test_frequencies_sit_below_the_edge_by_the_model_ratio():
    low, middle, high = counter.testmode_frequencies(counter.EDGES_INSIDE, RATIO)
    # the ideal ladder oscillates about 1.8% below its edge in test mode
    assert 1.01 < RATIO < 1.03
    assert middle == pytest.approx(1e6 / RATIO)
    assert low == pytest.approx(0.96 * middle)
    assert high == pytest.approx(1.04 * middle)


def test_frequencies_reject_a_ratio_that_is_not_positive():
    with pytest.raises(CounterError):
        counter.testmode_frequencies([1e6], -RATIO)


def test_limits_of_a_unit_ratio():
    assert count_limits(20000, 1.0) == (960, 1040)
    assert count_limits(20000, 2.0) == (480, 520)


def test_cases_inside_pass_and_cases_outside_fail_the_limits():
    for case in bench_cases(RATIO):
        if case.window != counter.WINDOW:
            continue
        expected = case.window * case.frequency / counter.CLOCK_HZ
        inside = case.limit_lo <= expected <= case.limit_hi
        assert inside == bool(case.expect_pass), case.name


# ---------------------------------------------------------------- slicer edges

def test_edges_without_jitter_are_periodic():
    rising, falling = edge_times(1e6, 20e-6, np.random.default_rng(1), duty=0.4, jitter=0.0, rise=0.0, fall=0.0)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 1e-6), abs=1e-15)
    assert falling - rising == pytest.approx(np.full(rising.size, 0.4e-6), abs=1e-15)
    assert 0 <= rising[0] < 1e-6
    assert rising.size in (19, 20)


def test_edges_cross_at_half_their_ramp():
    plain = edge_times(1e6, 5e-6, np.random.default_rng(3), jitter=0.0, rise=0.0, fall=0.0)
    ramped = edge_times(1e6, 5e-6, np.random.default_rng(3), jitter=0.0, rise=4e-9, fall=2e-9)
    assert ramped[0] - plain[0] == pytest.approx(np.full(plain[0].size, 2e-9), abs=1e-15)
    assert ramped[1] - plain[1] == pytest.approx(np.full(plain[1].size, 1e-9), abs=1e-15)


def test_edges_are_seeded_and_jittered_by_the_given_amount():
    first = edge_times(1e6, 2e-3, np.random.default_rng(7), jitter=3e-9)
    again = edge_times(1e6, 2e-3, np.random.default_rng(7), jitter=3e-9)
    assert np.array_equal(first[0], again[0])
    # the difference of two independent draws has sqrt(2) times their spread
    deviation = np.diff(first[0]) - 1e-6
    assert np.std(deviation) == pytest.approx(np.sqrt(2) * 3e-9, rel=0.1)


def test_edges_reject_a_bad_duty_cycle():
    with pytest.raises(CounterError):
        edge_times(1e6, 5e-6, np.random.default_rng(1), duty=1.2)


def test_vector_file_holds_each_case_and_its_edges(tmp_path):
    cases = [Case("a", 40, 1e6, 1, 3, 1), Case("b", 0, 0.9e6, 0, 0, 1, restart_at=5)]
    path = tmp_path / "vectors.txt"
    write_vectors(path, cases, seed=1)
    lines = path.read_text().splitlines()
    assert lines[0] == "2"
    header = lines[1].split()
    assert header[:5] == ["40", "1", "3", "1", "0"]
    assert float(header[5]) == pytest.approx(1e6)
    edges = int(header[6])
    rises = [int(line.split()[0]) for line in lines[2:2 + edges]]
    assert np.diff(rises) == pytest.approx(np.full(edges - 1, 1e6), abs=20000)
    assert lines[2 + edges].split()[:5] == ["0", "0", "0", "1", "5"]


# ---------------------------------------------------------------- parsers

CASES = [Case("a", 20000, 981755.0996, 942, 1022, 1), Case("b", 0, 981755.0996, 942, 1022, 0)]
GOOD = """case 1 window 20000 frequency_hz 981755.0996 count 981 expected 981.7551 error -0.7551 cycles 20000 pass 1
case 2 window 0 frequency_hz 981755.0996 count 0 expected 0.0000 error 0.0000 cycles 0 pass 0
cases = 2
failures = 0
worst_count_error = 0.7551
counter bench finished
"""
RESET = """edges_checked = 993
unknown_outputs = 0
reset test finished
"""


def test_bench_output_parses():
    assert parse_bench(GOOD, CASES) == (0, pytest.approx(0.7551), 2)


def test_bench_failures_are_counted():
    text = GOOD.replace("failures = 0", "FAIL case 1: count 990\nfailures = 1")
    assert parse_bench(text, CASES)[0] == 1


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("counter bench finished\n", ""),
    lambda text: text.replace("failures = 0\n", ""),
    lambda text: text.replace("failures = 0", "failures = zero"),
    lambda text: text.replace("failures = 0", "failures = 2"),
    lambda text: text.replace("cases = 2", "cases = 3"),
    lambda text: "\n".join(text.splitlines()[1:]) + "\n",
    lambda text: text.replace("window 20000", "window 2000"),
    lambda text: text.replace("frequency_hz 981755.0996 count 981", "frequency_hz 491000.0 count 981"),
    lambda text: text[:len(text) // 2],
    lambda text: "",
])
def test_garbled_bench_output_fails(garble):
    with pytest.raises(CounterError):
        parse_bench(garble(GOOD), CASES)


def test_reset_output_parses():
    assert parse_reset(RESET) == (0, 993)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("reset test finished\n", ""),
    lambda text: text.replace("unknown_outputs = 0\n", ""),
    lambda text: text.replace("edges_checked = 993", "edges_checked = 0"),
    lambda text: text + "unknown_outputs = 0\n",
    lambda text: text.replace("unknown_outputs = 0", "unknown_outputs = x"),
])
def test_garbled_reset_output_fails(garble):
    with pytest.raises(CounterError):
        parse_reset(garble(RESET))


# ---------------------------------------------------------------- co-simulation read-back

def cosim_traces(count, done_at, vdd=1.2, undefined=None):
    time = np.arange(0, TESTMODE_RECORD, 5e-9)
    traces = {"time": time, "v(done)": np.where(time >= done_at, vdd, 0.0), "v(pass)": np.zeros_like(time)}
    for bit in range(16):
        level = vdd if count >> bit & 1 else 0.0
        traces[f"v(c{bit})"] = np.where(time >= done_at - 1e-6, level, 0.0)
    if undefined:
        traces[undefined] = np.full_like(time, vdd / 2)
    return traces


def test_cosim_count_reads_back():
    done_at = counter.COSIM_START + counter.cosim_window() + 26e-9
    result = cosim_result(cosim_traces(103, done_at), 1.2)
    assert result.count == 103
    assert result.passed == 0
    assert result.done_time == pytest.approx(done_at, abs=50e-9)


def test_cosim_without_done_fails():
    with pytest.raises(CounterError, match="done never rises"):
        cosim_result(cosim_traces(103, 1.0), 1.2)


def test_cosim_misplaced_done_fails():
    with pytest.raises(CounterError):
        cosim_result(cosim_traces(103, 50e-6), 1.2)


def test_cosim_unknown_bit_fails():
    done_at = counter.COSIM_START + counter.cosim_window()
    with pytest.raises(CounterError, match="between the rails"):
        cosim_result(cosim_traces(103, done_at, undefined="v(c3)"), 1.2)


def test_testmode_record_reads_its_tail_after_the_clock():
    first, cycles = counter.cosim_clock()
    last = first + cycles / counter.CLOCK_HZ
    assert first < counter.COSIM_START
    assert last > counter.COSIM_START + counter.cosim_window()
    assert (1 - SETTLED_SHARE) * TESTMODE_RECORD > last


def test_clock_source_has_its_cycles_and_period():
    text = counter.clock_source(1.2, 10e-6, 3)
    points = [tuple(map(float, line[1:].split())) for line in text.splitlines()[1:-1]]
    assert len(points) == 1 + 4 * 3
    rising = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1.2]
    assert np.diff(rising) == pytest.approx([50e-9, 50e-9], abs=1e-12)
    assert rising[0] + 1e-9 == pytest.approx(10e-6 + 12.5e-9, abs=1e-12)
    assert max(level for _, level in points) == 1.2
    assert np.all(np.diff([time for time, _ in points]) > 0)


# ---------------------------------------------------------------- the bench itself

def test_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CounterError, match="iverilog"):
        run_counter(tmp_path)


def test_counter_rtl_passes_its_bench(tmp_path, capsys):
    run_counter(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["failures"] == "0"
    assert figures["unknown_outputs"] == "0"
    assert int(figures["cases"]) == len(bench_cases(RATIO))
