import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import UI, MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, duty=0.5, cycles=20, step=10e-12, delay=0.0, rise=50e-12, high=1.2):
    time, value = [], []
    count = int(cycles * period / step)
    for index in range(count):
        t = index * step
        phase = ((t - delay) % period) / period
        if t < delay:
            level = 0.0
        elif phase < rise / period:
            level = high * phase * period / rise
        elif phase < duty:
            level = high
        elif phase < duty + rise / period:
            level = high * (1 - (phase - duty) * period / rise)
        else:
            level = 0.0
        time.append(t)
        value.append(level)
    return time, value


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


# reading waveforms

def test_read_table_columns(tmp_path):
    write_table(tmp_path / "w.txt", {"time": [0, 1e-9, 2e-9], "v(ck)": [0, 0.6, 1.2]})
    table = measure.read_table(tmp_path / "w.txt", ["v(ck)"])
    assert table["v(ck)"] == [0, 0.6, 1.2]
    assert table["time"][1] == 1e-9


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt", ["v(ck)"])


def test_read_table_missing_column(tmp_path):
    write_table(tmp_path / "w.txt", {"time": [0, 1e-9, 2e-9], "v(ck)": [0, 0.6, 1.2]})
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "w.txt", ["v(rclk)"])


@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "short_row_wrdata.txt"])
def test_read_table_garbled(case):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / case, ["v(ck)", "v(din)"])


def test_read_table_time_must_rise(tmp_path):
    write_table(tmp_path / "w.txt", {"time": [0, 2e-9, 1e-9], "v(ck)": [0, 0.6, 1.2]})
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "w.txt", ["v(ck)"])


# edges and frequency

def test_crossings_rise_and_fall_times():
    time, value = square(4e-9, duty=0.25, cycles=3, rise=100e-12)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    assert rises[1] == pytest.approx(4e-9 + 50e-12, abs=2e-12)
    assert falls[0] == pytest.approx(1e-9 + 50e-12, abs=2e-12)
    assert len(measure.crossings(time, value, 0.6, "both")) == len(rises) + len(falls)


def test_crossings_hysteresis_rejects_glitch():
    time = [0, 1, 2, 3, 4, 5, 6]
    value = [0, 0.65, 0.55, 0.65, 1.2, 0.0, 0.0]
    assert len(measure.crossings(time, value, 0.6, "rise")) == 2
    assert len(measure.crossings(time, value, 0.6, "rise", hysteresis=0.1)) == 1


def test_frequency_of_known_clock():
    time, value = square(1 / 155.52e6, cycles=30)
    f = measure.frequency(measure.crossings(time, value, 0.6))
    assert f == pytest.approx(155.52e6, rel=1e-4)
    time, value = square(2 / 155.52e6, cycles=15)
    assert measure.frequency(measure.crossings(time, value, 0.6)) == pytest.approx(77.76e6, rel=1e-4)


def test_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])


def test_error_and_pushing():
    assert measure.error_pct(155.52e6 * 1.02) == pytest.approx(2.0)
    assert measure.error_pct(155.52e6 * 0.97) == pytest.approx(3.0)
    assert measure.pushing_pct_per_v(100e6, 1.08, 101e6, 1.13) == pytest.approx(100 * 1e6 / 100.5e6 / 0.05)
    assert measure.pushing_pct_per_v(101e6, 1.32, 100e6, 1.27) == pytest.approx(100 * 1e6 / 100.5e6 / 0.05)
    with pytest.raises(MeasureError):
        measure.pushing_pct_per_v(1, 1.2, 2, 1.2)


# sampling phase, retiming and lock

def test_sampling_phase_sign():
    transitions = [index * 3 * UI for index in range(10)]
    late = [t + 0.6 * UI for t in transitions]
    early = [t + 0.4 * UI for t in transitions]
    assert all(p == pytest.approx(0.1) for _, p in measure.sampling_phases(transitions, late))
    assert all(p == pytest.approx(-0.1) for _, p in measure.sampling_phases(transitions, early))


def test_sampling_phase_takes_next_clock_edge():
    clocks = [(index + 0.5) * UI for index in range(10)]
    phases = measure.sampling_phases([2 * UI + 0.2 * UI], clocks)
    assert phases[0][1] == pytest.approx(-0.2)


def test_prbs7_period_and_runs():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    longest, run = 1, 1
    for previous, bit in zip(bits, bits[1:]):
        run = run + 1 if bit == previous else 1
        longest = max(longest, run)
    assert longest == 7


def retimed_case(latency, flip=None):
    sent = measure.prbs7(300)
    start = 100e-9
    rises = [start + (index + 0.5) * UI for index in range(300)]
    samples = [sent[index - latency] if index >= latency else 0 for index in range(300)]
    if flip is not None:
        samples[flip] ^= 1
    return sent, start, rises, samples


def test_bit_errors_finds_latency():
    sent, start, rises, samples = retimed_case(3)
    latency, flags = measure.bit_errors(rises, samples, sent, start)
    assert latency == 3
    assert not any(flag for _, flag in flags)


def test_bit_errors_counts_flipped_bit():
    sent, start, rises, samples = retimed_case(2, flip=250)
    latency, flags = measure.bit_errors(rises, samples, sent, start)
    assert latency == 2
    bad = [time for time, flag in flags if flag]
    assert bad == [rises[250]]


def test_retimed_bits_samples_level():
    time = [0, 1, 2, 3, 4]
    value = [0, 0, 1.2, 1.2, 0]
    assert measure.retimed_bits([0.5, 2.5, 4.0], time, value, 0.6) == [0, 1, 1]


def test_lock_time_last_violation():
    start = 1e-6
    phases = [(start + index * 10e-9, 0.3 if index < 50 else 0.05) for index in range(300)]
    errors = [(start + index * 10e-9, False) for index in range(300)]
    assert measure.lock_time(phases, errors, start) == pytest.approx(49 * 10e-9)


def test_lock_time_error_after_phase_settles():
    start = 0.0
    phases = [(index * 1e-8, 0.0) for index in range(400)]
    errors = [(index * 1e-8, index == 100) for index in range(400)]
    assert measure.lock_time(phases, errors, start) == pytest.approx(100e-8)
    assert measure.lock_time(list(reversed(phases)), list(reversed(errors)), start) == pytest.approx(100e-8)


def test_lock_time_negative_phase_counts():
    phases = [(index * 1e-8, -0.2 if index == 10 else 0.1) for index in range(400)]
    errors = [(index * 1e-8, False) for index in range(400)]
    assert measure.lock_time(phases, errors, 0.0) == pytest.approx(10e-8)


def test_lock_time_none_without_settled_tail():
    phases = [(index * 1e-8, 0.3) for index in range(400)]
    errors = [(index * 1e-8, False) for index in range(400)]
    assert measure.lock_time(phases, errors, 0.0) is None


# jitter, averages and worst case

def test_jitter_of_modulated_clock():
    rises = [index * UI + 0.05 * UI * math.sin(2 * math.pi * index / 16) for index in range(160)]
    assert measure.jitter_pp(rises) == pytest.approx(0.1, rel=0.02)


def test_jitter_of_clock_off_frequency():
    rises = [index * UI * 1.001 for index in range(101)]
    assert measure.jitter_pp(rises) == pytest.approx(0.1, rel=1e-6)


def test_average_constant_and_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    assert measure.average(time, [2.0, 2.0, 2.0, 2.0], 0.5, 2.5) == pytest.approx(2.0)
    assert measure.average(time, [0.0, 1.0, 2.0, 3.0], 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.average(time, [0, 1, 2, 3], 2.0, 4.0)


def test_worst_in_both_orders():
    assert measure.worst([0.02, -0.07, 0.05]) == -0.07
    assert measure.worst([0.05, -0.07, 0.02]) == -0.07
    assert measure.worst([1.0, 3.0], key=lambda x: x) == 3.0
    assert measure.worst([3.0, 1.0], key=lambda x: x) == 3.0
    with pytest.raises(MeasureError):
        measure.worst([])


def test_clock_skew_sign_and_size():
    rises = [index * UI for index in range(20)]
    late = [t + 0.5 * UI + 20e-12 for t in rises]
    early = [t + 0.5 * UI - 30e-12 for t in rises]
    assert measure.clock_skew(rises, late) == pytest.approx(20e-12, abs=1e-15)
    assert measure.clock_skew(rises, early) == pytest.approx(-30e-12, abs=1e-15)


def test_clock_skew_missing_inverse_fails():
    rises = [index * UI for index in range(20)]
    with pytest.raises(MeasureError):
        measure.clock_skew(rises, [0.5 * UI])


# tone fit

def tone_signal(parts, start=0.0, stop=4e-6, step=0.1e-9, drift=0.0, ripple=0.0):
    """Sum of cosines (frequency, amplitude, phase), a slow parabolic drift and a ring-rate square ripple."""
    time, value = [], []
    for index in range(round((stop - start) / step) + 1):
        t = start + index * step
        v = 0.4 + drift * (t / stop) ** 2
        v += sum(amplitude * math.cos(2 * math.pi * f * t + phase) for f, amplitude, phase in parts)
        v += ripple if (t * 155.52e6) % 1 < 0.5 else -ripple
        time.append(t)
        value.append(v)
    return time, value


def test_tones_amplitude_and_phase():
    parts = [(0.5e6, 1e-3, 0.3), (5e6, 0.4e-3, -2.0)]
    time, value = tone_signal(parts, stop=4.5e-6, drift=20e-3, ripple=10e-3)
    found = measure.tones(time, value, [f for f, _, _ in parts], 0.5e-6, 4.5e-6)
    for (_, amplitude, phase), fitted in zip(parts, found):
        assert abs(fitted) == pytest.approx(amplitude, rel=0.02)
        assert math.atan2(fitted.imag, fitted.real) == pytest.approx(phase, abs=0.02)


def test_tones_sine_lags_cosine():
    time = [index * 1e-9 for index in range(4001)]
    value = [1e-3 * math.sin(2 * math.pi * 1e6 * t) for t in time]
    found = measure.tones(time, value, [1e6], 0.0, 4e-6)[0]
    assert found == pytest.approx(-1e-3j, abs=1e-6)


def test_tones_window_and_spacing_checked():
    time, value = tone_signal([(1e6, 1e-3, 0.0)], stop=2e-6)
    with pytest.raises(MeasureError):
        measure.tones(time, value, [1e6], 1e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.tones(time, value, [1e6, 1.2e6], 0.0, 2e-6)
    with pytest.raises(MeasureError):
        measure.tones(time, value, [0.0], 0.0, 2e-6)
    with pytest.raises(MeasureError):
        measure.tones([], [], [1e6], 0.0, 2e-6)
