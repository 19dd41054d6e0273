import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import los  # noqa: E402
import measure  # noqa: E402
import rig  # noqa: E402
import startup  # noqa: E402
from measure import UI, MeasureError  # noqa: E402


# loss of signal

def test_assert_bits_counts_from_last_transition():
    transitions = [index * UI for index in range(10)]
    stuck_at = 10 * UI
    rises = [9 * UI + 20 * UI]
    assert los.assert_bits(transitions, rises, stuck_at) == pytest.approx(20.0)


def test_assert_bits_missing_assertion_fails():
    transitions = [index * UI for index in range(10)]
    with pytest.raises(MeasureError):
        los.assert_bits(transitions, [], 10 * UI)
    with pytest.raises(MeasureError):
        los.assert_bits(transitions, [9 * UI + (los.STUCK + 5) * UI], 10 * UI)


def test_assert_bits_worst_of_high_and_low():
    transitions = [index * UI for index in range(10)] + [(200 + index) * UI for index in range(10)]
    high = los.assert_bits(transitions, [30 * UI, 240 * UI], 10 * UI)
    low = los.assert_bits(transitions, [30 * UI, 240 * UI], 210 * UI)
    assert (high, low) == (pytest.approx(21.0), pytest.approx(31.0))
    assert measure.worst([high, low], key=lambda x: x) == low
    assert measure.worst([low, high], key=lambda x: x) == low


def test_false_asserts_only_inside_live_windows():
    rises = [5.0, 15.0, 25.0, 35.0]
    assert los.false_asserts([], rises, [(0.0, 10.0), (20.0, 30.0)]) == 2
    assert los.false_asserts([], rises, [(40.0, 50.0)]) == 0


def test_pattern_has_stuck_runs():
    bits, stuck = los.pattern()
    assert bits[stuck[0]:stuck[0] + los.STUCK] == [1] * los.STUCK
    assert bits[stuck[1]:] == [0] * los.STUCK


# start-up

def ring(period, swing, start, stop, step=20e-12, full_from=0.0):
    time, value = [], []
    for index in range(int(stop / step)):
        t = index * step
        amplitude = 1.0 if t >= full_from else 0.5
        wave = 0.5 + 0.5 * amplitude * math.sin(2 * math.pi * (t - start) / period) if t >= start else 0.5
        time.append(t)
        value.append(swing * wave)
    return time, value


def test_full_swing_start_after_small_swing():
    time, value = ring(6.4e-9, 0.35, 10e-9, 400e-9, full_from=200e-9)
    start = startup.full_swing_start(time, value, 0.35)
    assert 200e-9 <= start <= 200e-9 + 6.4e-9


def test_full_swing_start_never_full_fails():
    time, value = ring(6.4e-9, 0.35, 10e-9, 400e-9, full_from=1.0)
    with pytest.raises(MeasureError):
        startup.full_swing_start(time, value, 0.35)


def test_full_swing_start_stopped_ring_fails():
    time, value = ring(6.4e-9, 0.35, 10e-9, 400e-9)
    value = [v if t < 300e-9 else 0.0 for t, v in zip(time, value)]
    with pytest.raises(MeasureError):
        startup.full_swing_start(time, value, 0.35)


# sources

def test_data_pwl_edges_at_bit_boundaries():
    text = rig.data_pwl([1, 1, 0], 100e-9, 1.2, first=0)
    numbers = [float(x) for x in text.split()]
    times = numbers[0::2]
    assert times[1] == pytest.approx(100e-9)
    assert times[3] == pytest.approx(100e-9 + 2 * UI)


def test_pins_encode_code_lsb_first():
    text = rig.pins(0b10010, 1.2, 1)
    assert "vtrim1 trimsrc1 0 dc 1.2" in text
    assert "vtrim4 trimsrc4 0 dc 1.2" in text
    assert "vtrim0 trimsrc0 0 dc 0.0" in text
    assert "vforce forcesrc 0 dc 1.2" in text


def test_trim_search_picks_nearer_code(monkeypatch):
    table = [150e6 + 0.5e6 * code for code in range(32)]
    monkeypatch.setattr(rig, "subset_frequency", lambda corner, code, *args, **kwargs: table[code])
    code, measured = rig.trim_search(None, [], log=lambda text: None)
    best = min(range(32), key=lambda c: abs(table[c] - rig.TARGET))
    assert code == best
    assert len(measured) <= 7


# loop gain

def two_pole(gain, first, second, points=400):
    frequency, magnitude, phase = [], [], []
    for index in range(points):
        f = 1e3 * 10 ** (index / 40)
        value = gain / ((1 + 1j * f / first) * (1 + 1j * f / second))
        frequency.append(f)
        magnitude.append(abs(value))
        phase.append(math.atan2(value.imag, value.real))
    return frequency, magnitude, phase


def test_phase_margin_of_two_pole_loop():
    import stability
    frequency, magnitude, phase = two_pole(1000, 1e4, 2e7)
    unity = next(f for f, m in zip(frequency, magnitude) if m < 1)
    margin, found = stability.phase_margin(frequency, magnitude, phase)
    exact = 180 - math.degrees(math.atan(found / 1e4) + math.atan(found / 2e7))
    assert margin == pytest.approx(exact, abs=0.5)
    assert 40 < margin < 70
    assert found == pytest.approx(unity, rel=0.07)


def test_phase_margin_lower_for_closer_second_pole():
    import stability
    wide = stability.phase_margin(*two_pole(1000, 1e4, 1e8))[0]
    close = stability.phase_margin(*two_pole(1000, 1e4, 5e6))[0]
    assert wide > 80 > close
    assert measure.worst([wide, close], key=lambda x: -x) == close
    assert measure.worst([close, wide], key=lambda x: -x) == close


def test_phase_margin_needs_a_crossing():
    import stability
    with pytest.raises(MeasureError):
        stability.phase_margin(*two_pole(0.5, 1e4, 1e8))


# trim taps

def test_taps_steps_and_order():
    import taps
    assert taps.steps_pct([0.25, 0.255, 0.26]) == pytest.approx([2.0, 100 * (0.26 / 0.255 - 1)])
    swapped = taps.steps_pct([0.25, 0.26, 0.255])
    assert min(swapped) < 0 < max(swapped)


def test_read_taps_needs_every_code():
    import taps
    text = "\n".join(f"tap {code} {0.25 + code * 0.004}" for code in range(32))
    assert taps.read_taps(text)[31] == pytest.approx(0.25 + 31 * 0.004)
    with pytest.raises(MeasureError):
        taps.read_taps("\n".join(text.splitlines()[:31]))
    with pytest.raises(MeasureError):
        taps.read_taps(text + "\ntap 3 0.2")
    with pytest.raises(MeasureError):
        taps.read_taps(text.replace("tap 5 ", "tap 5 x"))


# power-on hold

def test_hold_after_valid_counts_from_valid_supply():
    import por
    time = [index * 0.1e-6 for index in range(200)]
    supply = [min(1.2, 1.2 * t / 2e-6) for t in time]
    hold = [1.2 if t < 9e-6 else 0.0 for t in time]
    after = por.hold_after_valid(time, supply, hold, 1.2)
    assert after == pytest.approx(9e-6 - 0.95 * 2e-6, abs=0.11e-6)


def test_hold_after_valid_fails_without_release():
    import por
    time = [index * 0.1e-6 for index in range(200)]
    supply = [1.2 for _ in time]
    supply[0] = 0.0
    with pytest.raises(MeasureError):
        por.hold_after_valid(time, supply, [1.2 for _ in time], 1.2)
    rising_again = [1.2 if t < 5e-6 or t > 15e-6 else 0.0 for t in time]
    with pytest.raises(MeasureError):
        por.hold_after_valid(time, supply, rising_again, 1.2)


def test_kick_is_zero_at_the_operating_point_and_seeded():
    text = rig.kick("ringp", 3, start=200e-9)
    values = [float(x) for x in text.split("pwl(")[1].rstrip(")\n").split()]
    times, currents = values[0::2], values[1::2]
    assert currents[0] == 0.0 and currents[-1] == 0.0
    assert times[1] == pytest.approx(200e-9 + rig.KICK_STEP)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert rig.kick("ringp", 3) == rig.kick("ringp", 3)
    assert rig.kick("ringp", 3) != rig.kick("ringp", 4)
    sigma = (sum(i * i for i in currents[1:-1]) / len(currents[1:-1])) ** 0.5
    assert sigma == pytest.approx(rig.KICK_DENSITY * (1 / (2 * rig.KICK_STEP)) ** 0.5, rel=0.25)


# ring start-up of the drawn vco_core

def ramp(time, vdd, rise):
    return [vdd * min(1.0, t / rise) for t in time]


def test_ring_start_counts_from_supply_at_90_percent():
    import ring as ring_bench
    time, value = ring(6.4e-9, 0.35, 10e-9, 600e-9, full_from=400e-9)
    start = ring_bench.start_ns(time, ramp(time, 1.2, 200e-9), value, 0.35, 1.2)
    assert 220.0 <= start <= 220.0 + 2 * 6.4


def test_ring_start_later_supply_shortens_the_figure():
    import ring as ring_bench
    time, value = ring(6.4e-9, 0.35, 10e-9, 600e-9, full_from=400e-9)
    early = ring_bench.start_ns(time, ramp(time, 1.2, 100e-9), value, 0.35, 1.2)
    late = ring_bench.start_ns(time, ramp(time, 1.2, 300e-9), value, 0.35, 1.2)
    assert early - late == pytest.approx(180.0, abs=0.5)


def test_ring_start_supply_never_up_fails():
    import ring as ring_bench
    time, value = ring(6.4e-9, 0.35, 10e-9, 600e-9, full_from=400e-9)
    with pytest.raises(MeasureError):
        ring_bench.start_ns(time, ramp(time, 1.0, 200e-9), value, 0.35, 1.2)


def test_ring_settled_frequency_of_known_clock():
    import ring as ring_bench
    time, value = ring(6.4e-9, 0.35, 10e-9, 600e-9)
    assert ring_bench.settled_mhz(time, value, 0.35) == pytest.approx(156.25, rel=2e-3)
    time, value = ring(12.8e-9, 0.35, 10e-9, 600e-9)
    assert ring_bench.settled_mhz(time, value, 0.35) == pytest.approx(78.125, rel=2e-3)


def test_ring_settled_frequency_reads_the_end_of_the_run():
    import ring as ring_bench
    time, value = ring(6.4e-9, 0.35, 10e-9, 600e-9)
    _, slow_value = ring(12.8e-9, 0.35, 10e-9, 600e-9)
    value = [v if t > 250e-9 else s for t, v, s in zip(time, value, slow_value)]
    assert ring_bench.settled_mhz(time, value, 0.35) == pytest.approx(156.25, rel=2e-3)


def test_ring_settled_frequency_stopped_ring_fails():
    import ring as ring_bench
    time, value = ring(6.4e-9, 0.35, 10e-9, 600e-9)
    value = [v if t < 250e-9 else 0.0 for t, v in zip(time, value)]
    with pytest.raises(MeasureError):
        ring_bench.settled_mhz(time, value, 0.35)
