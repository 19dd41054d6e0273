import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import offset  # noqa: E402
import rig  # noqa: E402
import skew  # noqa: E402
from measure import UI, MeasureError  # noqa: E402


def pwl_points(text):
    numbers = [float(x) for x in text.split()]
    return numbers[0::2], numbers[1::2]


# clock and data sources

def test_clock_pwl_crosses_midpoint_at_each_transition():
    transitions = offset.clock_transitions(10e-9, 4, [0.0, 0.0, 20e-12, 20e-12])
    time, value = pwl_points(offset.clock_pwl(transitions, 0.0, 0.4, 1.8e-9))
    rises = measure.crossings(time, value, 0.2, "rise")
    falls = measure.crossings(time, value, 0.2, "fall")
    assert rises == pytest.approx([10e-9 + index * UI for index in range(4)], abs=1e-15)
    assert falls[2] - rises[2] == pytest.approx(0.5 * UI + 20e-12, abs=1e-15)
    assert falls[0] - rises[0] == pytest.approx(0.5 * UI, abs=1e-15)


def test_clock_pwl_complement_starts_high():
    transitions = offset.clock_transitions(10e-9, 3, [0.0] * 3)
    _, positive = pwl_points(offset.clock_pwl(transitions, 0.0, 0.4, 1e-9))
    _, negative = pwl_points(offset.clock_pwl(transitions, 0.4, 0.0, 1e-9))
    assert positive[0] == 0.0 and negative[0] == 0.4
    assert [p + n for p, n in zip(positive, negative)] == pytest.approx([0.4] * len(positive))


def test_clock_pwl_ramps_too_long_fail():
    transitions = offset.clock_transitions(10e-9, 2, [0.0, 0.0])
    with pytest.raises(MeasureError):
        offset.clock_pwl(transitions, 0.0, 0.4, 0.6 * UI)
    with pytest.raises(MeasureError):
        offset.clock_transitions(10e-9, 3, [0.0])


def test_segment_plan_places_transitions_before_the_clock():
    delay = 1.2e-9
    starts, windows = offset.segment_plan([-0.1, 0.2], delay, 2 * UI)
    first = offset.WARMUP_BITS + offset.GUARD_BITS + offset.PATTERN_BITS
    assert len(starts) == first + offset.GUARD_BITS + offset.PATTERN_BITS
    # the clock rise that samples bit k comes delay after the source's k-th rise
    assert 2 * UI + delay - starts[0] == pytest.approx((0.5 - 0.1) * UI)
    assert 2 * UI + first * UI + delay - starts[first] == pytest.approx((0.5 + 0.2) * UI)
    assert windows[0][1] - windows[0][0] == pytest.approx(offset.PATTERN_BITS * UI)
    assert windows[1][0] == pytest.approx(starts[-offset.PATTERN_BITS])


def test_data_pwl_edges_only_at_changes():
    starts = [0.0, UI, 2 * UI + 100e-12, 3 * UI]
    time, value = pwl_points(offset.data_pwl([1, 1, 0, 1], [t + 10e-9 for t in starts], 1.2))
    assert time[1] == pytest.approx(10e-9) and value[2] == 1.2
    assert time[3] == pytest.approx(10e-9 + 2 * UI + 100e-12) and value[4] == 0.0
    assert len(time) == 7


def test_data_pwl_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        offset.data_pwl([1, 0], [0.0], 1.2)
    with pytest.raises(MeasureError):
        offset.data_pwl([1, 0], [0.0, 100e-12], 1.2)


# charge and the phase of zero charge

def test_zero_phase_of_known_line():
    gain = 64e-15
    assert offset.zero_phase(0.0, gain * (0.0 - 0.03), gain) == pytest.approx(0.03)
    assert offset.zero_phase(0.1, gain * (0.1 + 0.05), gain) == pytest.approx(-0.05)
    assert offset.zero_phase(0.0, -2e-15, 32e-15) == pytest.approx(2 * offset.zero_phase(0.0, -2e-15, 64e-15))


def test_zero_phase_falling_charge_fails():
    with pytest.raises(MeasureError):
        offset.zero_phase(0.0, 1e-15, -64e-15)
    with pytest.raises(MeasureError):
        offset.zero_phase(0.0, 1e-15, 0.0)


def pump_current(transitions, up=10e-6, crowded=6e-6, delay=2e-9, step=10e-12):
    """UP1 pulses of half a UI after each transition whose current ramps up over delay, lower where the
    previous transition is under 3 UI before, and the UP1 falls."""
    stop = transitions[-1] + 2 * UI
    time = [index * step for index in range(int(stop / step))]
    current = [0.0] * len(time)
    for earlier, transition in zip([-1.0] + transitions, transitions):
        level = up if transition - earlier >= 3 * UI else crowded
        for index, t in enumerate(time):
            if transition <= t < transition + 0.5 * UI:
                current[index] = level * min(1.0, (t - transition) / delay)
    return time, current, [t + 0.5 * UI for t in transitions]


def test_up_current_reads_the_end_of_quiet_pulses():
    transitions = [index * UI for index in (2, 6, 7, 11, 12, 13, 17, 21, 22, 26, 30)]
    time, current, falls = pump_current(transitions)
    window = (0.0, 40 * UI)
    assert offset.up_current(time, current, transitions, falls, window) == pytest.approx(10e-6, rel=1e-3)
    time, current, falls = pump_current(transitions, up=20e-6)
    assert offset.up_current(time, current, transitions, falls, window) == pytest.approx(20e-6, rel=1e-3)


def test_up_current_needs_quiet_transitions_and_their_pulses():
    transitions = [index * UI for index in range(2, 30)]
    time, current, falls = pump_current(transitions)
    with pytest.raises(MeasureError):
        offset.up_current(time, current, transitions, falls, (0.0, 40 * UI))
    spaced = [index * UI for index in (2, 6, 10, 14, 18)]
    time, current, falls = pump_current(spaced)
    with pytest.raises(MeasureError):
        offset.up_current(time, current, spaced, falls, (30 * UI, 40 * UI))
    with pytest.raises(MeasureError):
        offset.up_current(time, current, spaced, falls[:2], (0.0, 40 * UI))


def test_segment_charge_of_pulses():
    time, current = [], []
    step = 10e-12
    for index in range(int(100e-9 / step)):
        t = index * step
        time.append(t)
        current.append(10e-6 if (t % 10e-9) < 2e-9 else 0.0)
    charge = offset.segment_charge(time, current, (0.0, 50e-9))
    assert charge == pytest.approx(5 * 10e-6 * 2e-9, rel=0.02)
    with pytest.raises(MeasureError):
        offset.segment_charge(time, current, (50e-9, 200e-9))


def test_segment_phase_sign_follows_the_lock_bench():
    clock = [index * UI for index in range(1, 20)]
    late = [t - 0.5 * UI - 0.04 * UI for t in clock]
    assert offset.segment_phase(late, clock, (0.0, 20 * UI)) == pytest.approx(0.04)
    early = [t - 0.5 * UI + 0.04 * UI for t in clock]
    assert offset.segment_phase(early, clock, (0.0, 20 * UI)) == pytest.approx(-0.04)
    with pytest.raises(MeasureError):
        offset.segment_phase(late, clock, (30 * UI, 40 * UI))


def test_pulse_widths():
    time, value = [], []
    step = 5e-12
    for index in range(int(40e-9 / step)):
        t = index * step
        time.append(t)
        value.append(1.2 if (t % 10e-9) < 3e-9 and t > 1e-9 else 0.0)
    widths = offset.pulse_widths(time, value, 0.6, (5e-9, 40e-9))
    assert widths == pytest.approx([3e-9] * 3, abs=2 * step)
    with pytest.raises(MeasureError):
        offset.pulse_widths(time, [0.0] * len(time), 0.6, (0.0, 40e-9))


# ring duty error and levels

def differential(skew, cycles=12, step=5e-12, ramp=1.8e-9):
    transitions = offset.clock_transitions(5e-9, cycles, [skew] * cycles)
    tp, vp = pwl_points(offset.clock_pwl(transitions, 0.04, 0.38, ramp))
    tn, vn = pwl_points(offset.clock_pwl(transitions, 0.38, 0.04, ramp))
    time = [index * step for index in range(int((5e-9 + cycles * UI) / step))]

    def sample(tt, vv, t):
        for index in range(1, len(tt)):
            if tt[index] >= t:
                share = (t - tt[index - 1]) / (tt[index] - tt[index - 1])
                return vv[index - 1] + share * (vv[index] - vv[index - 1])
        return vv[-1]
    return time, [sample(tp, vp, t) for t in time], [sample(tn, vn, t) for t in time]


@pytest.mark.parametrize("duty", [25e-12, -40e-12])
def test_differential_skew_sign_and_size(duty):
    time, positive, negative = differential(duty)
    found, frequency, _ = measure.differential_skew(time, positive, negative, 0.0)
    assert found == pytest.approx(duty, abs=1e-12)
    assert frequency == pytest.approx(1 / UI, rel=1e-4)
    swapped, _, _ = measure.differential_skew(time, negative, positive, 0.0)
    assert swapped == pytest.approx(-duty, abs=1e-12)


def test_differential_skew_needs_a_running_clock():
    time = [index * 10e-12 for index in range(1000)]
    with pytest.raises(MeasureError):
        measure.differential_skew(time, [0.2] * 1000, [0.2] * 1000, 0.0)


def test_levels_of_a_ring_like_clock():
    time, positive, _ = differential(0.0, ramp=1.8e-9)
    low, high, ramp = measure.levels(time, positive, 3e-9)
    assert (low, high) == pytest.approx((0.04, 0.38), abs=1e-3)
    assert ramp == pytest.approx(1.8e-9, rel=0.02)
    with pytest.raises(MeasureError):
        measure.levels(time, positive, 1.0)


def test_expected_code_by_process():
    assert rig.expected_code("ss_1p08V_0C") == 22
    assert rig.expected_code("ff_1p32V_85C") == 6
    assert rig.expected_code("tt_1p20V_27C_sample_3") == 14
    with pytest.raises(MeasureError):
        rig.expected_code("sf_1p20V_27C")


def test_sampling_phase_units():
    assert math.isclose(UI, 1 / 155.52e6)


def test_clock_figures_of_a_known_ring_and_converters():
    time, positive, negative = differential(12e-12)
    delay = 1.2e-9
    clock_skew = -20e-12

    def square(shift):
        return [1.2 if ((t - 5e-9 - delay - shift) % UI) < 0.5 * UI and t > 5e-9 + delay + shift else 0.0
                for t in time]
    table = {"time": time, "v(ringp)": positive, "v(ringn)": negative,
             "v(ck)": square(0.0), "v(ckb)": square(0.5 * UI + clock_skew)}
    figures = skew.clock_figures(table, 1.2, "v(ringp)", "v(ringn)", 2e-9)
    assert figures["skew"] == pytest.approx(12e-12, abs=1e-12)
    assert figures["clock_skew"] == pytest.approx(clock_skew, abs=5e-12)
    assert figures["delay"] == pytest.approx(delay, abs=6e-12)
    assert figures["frequency"] == pytest.approx(1 / UI, rel=1e-4)
    stopped = dict(table, **{"v(ck)": [0.0] * len(time)})
    with pytest.raises(MeasureError):
        skew.clock_figures(stopped, 1.2, "v(ringp)", "v(ringn)", 2e-9)


def shifted(time, wave, shift):
    return [wave[max(0, min(len(wave) - 1, index - round(shift / (time[1] - time[0]))))] for index in range(len(time))]


@pytest.mark.parametrize("first, later", [((30e-12, 90e-12), (400e-12, 350e-12)), ((90e-12, 30e-12), (350e-12, 400e-12))])
def test_converter_split_sign_and_size(first, later):
    time, positive, negative = differential(0.0)
    ring = [p - n for p, n in zip(positive, negative)]
    ck_stage, ckb_stage = shifted(time, ring, first[0]), shifted(time, [-r for r in ring], first[1])

    def square(stage, delay):
        return [1.2 if value > 0 else 0.0 for value in shifted(time, stage, delay)]
    table = {"time": time, "v(ringp)": positive, "v(ringn)": negative,
             "v(xdut.xck.plus)": [0.25 + 0.5 * v for v in ck_stage], "v(xdut.xck.minus)": [0.25 - 0.5 * v for v in ck_stage],
             "v(xdut.xckb.plus)": [0.27 + 0.5 * v for v in ckb_stage], "v(xdut.xckb.minus)": [0.27 - 0.5 * v for v in ckb_stage],
             "v(ck)": square(ck_stage, later[0]), "v(ckb)": square(ckb_stage, later[1])}
    split = skew.converter_split(table, 1.2, "v(ringp)", "v(ringn)", 2e-9)
    assert split["first"] == pytest.approx(first[1] - first[0], abs=6e-12)
    assert split["later"] == pytest.approx(later[1] - later[0], abs=6e-12)
    assert (split["ck_level"], split["ckb_level"]) == pytest.approx((0.25, 0.27), abs=1e-3)


def test_converter_split_needs_a_following_stage():
    time, positive, negative = differential(0.0)
    flat = [0.25] * len(time)
    table = {"time": time, "v(ringp)": positive, "v(ringn)": negative, "v(ck)": flat, "v(ckb)": flat,
             "v(xdut.xck.plus)": flat, "v(xdut.xck.minus)": flat, "v(xdut.xckb.plus)": flat, "v(xdut.xckb.minus)": flat}
    with pytest.raises(MeasureError):
        skew.converter_split(table, 1.2, "v(ringp)", "v(ringn)", 2e-9)
    with pytest.raises(KeyError):
        skew.converter_split({"time": time}, 1.2, "v(ringp)", "v(ringn)", 2e-9)


def test_command_share_weights_and_sign():
    assert offset.command_share(0.0, 0.0, -0.01 * UI) == pytest.approx(0.01)
    assert offset.command_share(0.0, 0.01 * UI, 0.0) == pytest.approx(0.02)
    assert offset.command_share(0.01 * UI, 0.0, 0.0) == pytest.approx(-0.01)


def test_levels_skip_low_peaks():
    time, value = [], []
    step = 10e-12
    for index in range(int(20 * UI / step)):
        t = index * step
        cycle, phase = divmod(t, UI)
        peak = 0.42 if int(cycle) % 2 else 0.30
        rise = phase / (0.5 * UI)
        value.append(peak * (rise if rise < 1 else 2 - rise))
        time.append(t)
    low, high, ramp = measure.levels(time, value, 2 * UI)
    assert high == pytest.approx(0.42, abs=2e-3)
    assert ramp == pytest.approx(0.5 * UI, rel=0.03)
