import math
import random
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



def pwl_value(points, t):
    """Value of PWL points at t, held before the first and after the last."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def altered(command):
    numbers = [float(x) for x in command.split("= [")[1].split("]")[0].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_data_at_rest_puts_the_level_on_the_first_source():
    text = rig.data_at_rest(1, 1.2, 200e-9)
    assert "vdin0 dsrc dsrc1 pwl(0 1.2000 2.000000000e-07 1.2000)" in text
    assert "vdin1 dsrc1 dsrc2 pwl(0 0.0000 2.000000000e-07 0.0000)" in text
    assert "vdin2 dsrc2 0 pwl(0 0.0000 2.000000000e-07 0.0000)" in text
    assert "rdin dsrc din 500" in text


def test_data_written_follows_the_resting_corner():
    commands = rig.data_written([0, 1, 1, 0], 210e-9, 1.2, 1, 160e-9, 200e-9)
    assert len(commands) == 1 and commands[0].startswith("alter @vdin0[pwl]")
    points = altered(commands[0])
    times, values = [t for t, _ in points], [v for _, v in points]
    assert times[0] == pytest.approx(210e-9 - rig.DATA_EDGE) and values[0] == 1.2
    assert times[1:3] == pytest.approx([210e-9, 210e-9 + rig.DATA_EDGE]) and values[1:3] == [1.2, 0.0]
    assert times[3] == pytest.approx(210e-9 + UI) and values[3:5] == [0.0, 1.2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_data_written_shares_long_data_over_the_sources_in_series():
    bits = measure.prbs7(127 * 5)
    start = 210e-9
    commands = rig.data_written(bits, start, 1.2, 1 - bits[0], 160e-9, 200e-9, numbers=500)
    assert [command.split("[")[0] for command in commands] == ["alter @vdin0", "alter @vdin1", "alter @vdin2"]
    assert all(len(altered(command)) * 2 <= 500 for command in commands)
    sources = [altered(command) for command in commands]
    for index in range(len(bits)):
        t = start + (index + 0.5) * UI
        assert sum(pwl_value(points, t) for points in sources) == pytest.approx(1.2 * bits[index], abs=1e-9)
    assert sources[1][0][1] == 0.0 and sources[2][0][1] == 0.0
    with pytest.raises(MeasureError):
        rig.data_written(bits, start, 1.2, 1 - bits[0], 160e-9, 200e-9, numbers=300)


def test_data_written_before_the_resting_corner_or_pause_fails():
    with pytest.raises(MeasureError):
        rig.data_written([0, 1], 200e-9 + 0.5 * rig.DATA_EDGE, 1.2, 1, 160e-9, 200e-9)
    with pytest.raises(MeasureError):
        rig.data_written([0, 1], 210e-9, 1.2, 1, 205e-9, 200e-9)


def test_pins_encode_code_lsb_first():
    text = rig.pins(0b10010, 1.2, 1)
    assert "vtrim1 trimsrc1 0 dc 1.2" in text
    assert "vtrim4 trimsrc4 0 dc 1.2" in text
    assert "vtrim0 trimsrc0 0 dc 0.0" in text
    assert "vforce forcesrc 0 dc 1.2" in text


def recording(table, asked):
    """A code-to-frequency map from a table that records each code asked for."""
    def frequency(code):
        asked.append(code)
        return table[code]
    return frequency


def test_search_picks_nearer_code():
    table = [150e6 + 0.5e6 * code for code in range(32)]
    asked = []
    code = rig.search(recording(table, asked))
    assert code == min(range(32), key=lambda c: abs(table[c] - rig.TARGET))
    assert asked[:5] == [16, 8, 12, 14, 13] and len(set(asked)) == 5


def test_search_next_code_up_when_nearer():
    below = rig.TARGET * 0.99
    above = rig.TARGET * 1.002
    table = [below * (1 + 0.0001 * code) if code <= 12 else above * (1 + 0.01 * (code - 13)) for code in range(32)]
    assert rig.search(lambda code: table[code]) == 13
    table[13] = rig.TARGET * 1.02
    assert rig.search(lambda code: table[code]) == 12


def test_search_keeps_a_bit_at_target():
    table = [rig.TARGET + (code - 16) * 1e6 for code in range(32)]
    assert rig.search(lambda code: table[code]) == 16


def rising_map(seed):
    draw = random.Random(seed)
    table, frequency = [], 120e6
    for _ in range(32):
        frequency *= 1 + draw.uniform(0.002, 0.03)
        table.append(frequency)
    return table


def test_settle_gives_the_search_code_from_every_guess():
    for seed in range(6):
        table = rising_map(seed)
        for target in [table[0] * 0.9, table[31] * 1.1] + [(a + b) / 2 for a, b in zip(table, table[1:])] + table:
            expected = rig.search(lambda code: table[code], target)
            for guess in range(32):
                assert rig.settle(lambda code: table[code], guess, target) == expected


def test_settle_asks_two_codes_when_the_guess_is_right():
    table = [150e6 + 0.5e6 * code for code in range(32)]
    asked = []
    frequency = recording(table, asked)
    code = rig.settle(frequency, 12)
    assert code == rig.search(lambda c: table[c]) == 12
    assert sorted(set(asked)) == [12, 13]
    asked.clear()
    assert rig.settle(frequency, 20) == 12 and set(asked) == set(range(12, 21))
    asked.clear()
    assert rig.settle(frequency, 5) == 12 and set(asked) == set(range(5, 14))


def test_check_rising_fails_on_a_falling_pair():
    rig.check_rising({12: 150e6, 13: 151e6, 15: 154e6})
    with pytest.raises(MeasureError):
        rig.check_rising({12: 150e6, 13: 149e6})
    with pytest.raises(MeasureError):
        rig.check_rising({14: 152e6, 12: 153e6})

def clock_table(period, stop, start=20e-9, step=50e-12, vdd=1.2):
    time = [index * step for index in range(int(stop / step))]
    ck = [vdd if t > start and (t - start) % period < period / 2 else 0.0 for t in time]
    return {"time": time, "v(ck)": ck}


def test_ck_frequency_after_settle():
    table = clock_table(1 / 150e6, 120e-9)
    assert rig.ck_frequency(table, 1.2, 50e-9) == pytest.approx(150e6, rel=2e-3)
    table = clock_table(2 / 150e6, 120e-9)
    assert rig.ck_frequency(table, 1.2, 50e-9) == pytest.approx(75e6, rel=2e-3)


def test_ck_frequency_between_settle_and_stop():
    # 150 MHz up to 80 ns, then 75 MHz: each window reads its own part, in either order of the two
    slow_start = 80e-9
    table = clock_table(1 / 150e6, 200e-9)
    table["v(ck)"] = [1.2 if (t > 20e-9 and (t - 20e-9) % (1 / 150e6) < 0.5 / 150e6 and t < slow_start)
                      or (t >= slow_start and (t - slow_start) % (2 / 150e6) < 1 / 150e6) else 0.0
                      for t in table["time"]]
    assert rig.ck_frequency(table, 1.2, 25e-9, 78e-9) == pytest.approx(150e6, rel=2e-3)
    assert rig.ck_frequency(table, 1.2, 85e-9) == pytest.approx(75e6, rel=2e-3)
    table["v(ck)"] = table["v(ck)"][::-1]
    assert rig.ck_frequency(table, 1.2, 0.0, 115e-9) == pytest.approx(75e6, rel=2e-3)
    with pytest.raises(MeasureError):
        rig.ck_frequency(table, 1.2, 25e-9, 40e-9)


def test_ck_frequency_needs_a_running_ring():
    with pytest.raises(MeasureError):
        rig.ck_frequency(clock_table(1 / 150e6, 120e-9, start=100e-9), 1.2, 50e-9)


def test_tail_margin_least_stage_and_time():
    time = [index * 1e-9 for index in range(100)]
    table = {"time": time, "v(vdd)": [1.2] * 100, rig.TAIL_SATURATION: [0.2] * 100}
    for stage, source in enumerate(rig.TAIL_SOURCES):
        table[source] = [0.8 + 0.02 * stage if t < 70e-9 else 0.85 for t in time]
    assert rig.tail_margin(table, 60e-9) == pytest.approx(1.2 - 0.86 - 0.2)
    first, last = rig.TAIL_SOURCES[0], rig.TAIL_SOURCES[3]
    table[first], table[last] = table[last], table[first]
    assert rig.tail_margin(table, 60e-9) == pytest.approx(1.2 - 0.86 - 0.2)
    table[rig.TAIL_SATURATION] = [0.2 if t < 80e-9 else 0.4 for t in time]
    assert rig.tail_margin(table, 60e-9) == pytest.approx(1.2 - 0.85 - 0.4)
    with pytest.raises(MeasureError):
        rig.tail_margin(table, 200e-9)


def test_tail_copy_is_the_stage_tail():
    cell = (Path(__file__).resolve().parents[1] / "cells" / "vco_core.sp").read_text()
    tail = next(line for line in cell.splitlines() if line.startswith("xtail cs vp VDD VDD"))
    copy = next(line for line in rig.TAIL_COPY.splitlines() if line.startswith("xtailcopy"))
    assert tail.split("$")[0].split()[5:] == copy.split()[5:]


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


def test_opening_stays_open_against_a_high_impedance_output():
    import stability
    first = 1e3
    follower_output = 100e3
    assert 2 * math.pi * first * stability.OPENING_HENRY > 1000 * follower_output


def test_pump_loops_opened_at_their_ports():
    import stability
    cell = (Path(__file__).resolve().parents[1] / "cells" / "cp.sp").read_text()
    ports = next(line for line in cell.splitlines() if line.startswith(".subckt cp ")).split()[2:]
    for opened, expected in [("cp_replica", {"y": "cpy", "yfb": "cpyfb"}), ("ref_bias", {"y": "cpy", "yfb": "cpy"})]:
        line = next(line for line in stability.circuit(opened).splitlines() if line.startswith("xcp "))
        nodes = line.split()[1:-1]
        assert len(nodes) == len(ports)
        joined = dict(zip(ports, nodes))
        assert {port: joined[port] for port in expected} == expected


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
    assert times[-1] == pytest.approx(200e-9 + rig.KICK_SPAN + rig.KICK_STEP)


def test_short_kick_is_the_start_of_the_long_one():
    long = rig.kick("ringp", 3).split("pwl(")[1].split()
    short = rig.kick("ringp", 3, span=rig.SHORT_KICK_SPAN).split("pwl(")[1].split()
    assert len(short) == 2 * (int(rig.SHORT_KICK_SPAN / rig.KICK_STEP) + 1)
    assert short[:-2] == long[:len(short) - 2]
    assert float(short[-2]) == pytest.approx(rig.SHORT_KICK_SPAN + rig.KICK_STEP) and float(short[-1].rstrip(")")) == 0.0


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


# pwl sources

def pwl_times(text):
    values = [float(x) for x in text.split("pwl(")[1].split(")")[0].split()]
    return values[0::2]


def test_kick_times_increase_late_in_a_long_run():
    times = pwl_times(rig.kick("ringp", 3, start=13.7e-6))
    assert times[1] == pytest.approx(13.7e-6 + rig.KICK_STEP, abs=1e-15)
    assert all(later - earlier > 0.9 * rig.KICK_STEP for earlier, later in zip(times[1:], times[2:]))


def test_data_times_increase_late_in_a_long_run():
    bits = measure.prbs7(2400)
    times = [float(x) for x in rig.data_pwl(bits, 0.0, 1.2).split()[0::2]]
    assert all(later - earlier > 70e-12 for earlier, later in zip(times, times[1:]))
    assert times[-1] > 15e-6


def test_ngspice_pwl_warning_fails_a_run():
    import spice
    log = (Path(__file__).resolve().parent / "cases" / "pwl_warning.log").read_text()
    with pytest.raises(MeasureError):
        spice.check_output(log, "kick.sp")
    clean = "\n".join(line for line in log.splitlines() if "PWL" not in line)
    spice.check_output(clean, "kick.sp")
    with pytest.raises(MeasureError):
        spice.check_output(clean + "\nError: no such vector v(ck)\n", "kick.sp")


# ngspice sessions

class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* no models\n")
        self.netlist.write_text("* no cells\n")


RC = ".options klu rshunt=1e10\nvin in 0 pulse(0 1 1n 10p 10p 5n 10n)\nr1 in out 1k\nc1 out 0 1p\n"


def test_session_steps_keep_one_process(tmp_path):
    import spice
    cpu = []
    with spice.Session(FakeCorner(tmp_path), "rc", RC, cpu=cpu) as session:
        session.command("save v(out)", "tran 10p 4n", "wrdata first.txt v(out)")
        first = measure.read_table(tmp_path / "first.txt", ["v(out)"])
        session.command("alter r1 = 4k", "tran 10p 4n", "wrdata second.txt v(out)")
        second = measure.read_table(tmp_path / "second.txt", ["v(out)"])
    at = next(index for index, t in enumerate(first["time"]) if t >= 2e-9)
    assert first["v(out)"][at] == pytest.approx(1 - math.exp(-1), abs=0.02)
    at = next(index for index, t in enumerate(second["time"]) if t >= 2e-9)
    assert second["v(out)"][at] == pytest.approx(1 - math.exp(-0.25), abs=0.02)
    assert len(cpu) == 1 and cpu[0] > 0
    assert "alter r1" in (tmp_path / "rc.log").read_text()


def test_session_error_fails(tmp_path):
    import spice
    with pytest.raises(MeasureError):
        with spice.Session(FakeCorner(tmp_path), "rc", RC) as session:
            session.command("tran 10p 4n", "wrdata out.txt v(nothere)")


def done_after(path, after, pauses):
    """A done() for a session that records the time of each pause and holds once a pause lies past after."""
    def done():
        last = measure.read_table(path, ["v(out)"])["time"][-1]
        pauses.append(last)
        return last > after
    return done


def test_session_transient_ends_at_the_first_pause_that_is_done(tmp_path):
    import spice
    pauses = []
    with spice.Session(FakeCorner(tmp_path), "rc", RC) as session:
        session.transient("tran 10p 8n", [2e-9, 4e-9, 6e-9, 8e-9], "wrdata out.txt v(out)",
                          done_after(tmp_path / "out.txt", 3e-9, pauses))
    table = measure.read_table(tmp_path / "out.txt", ["v(out)"])
    assert pauses[0] == pytest.approx(2e-9, abs=0.05e-9)
    assert table["time"][-1] == pytest.approx(4e-9, abs=0.05e-9)

    with spice.Session(FakeCorner(tmp_path), "rc", RC) as session:
        session.transient("tran 10p 8n", [2e-9, 8e-9], "wrdata out.txt v(out)", lambda: False)
    assert measure.read_table(tmp_path / "out.txt", ["v(out)"])["time"][-1] == pytest.approx(8e-9)


def test_session_resume_after_an_alter_goes_on_from_the_pause(tmp_path):
    import spice
    pauses = []
    with spice.Session(FakeCorner(tmp_path), "rc", RC) as session:
        session.command("save v(out)", "stop when time > 3e-9", "tran 10p 8n", "wrdata out.txt v(out)")
        session.command("alter r1 = 4k")
        session.resume([4e-9, 6e-9, 8e-9], "wrdata out.txt v(out)", done_after(tmp_path / "out.txt", 5e-9, pauses))
    table = measure.read_table(tmp_path / "out.txt", ["v(out)"])
    assert table["time"][0] == 0.0
    assert pauses == pytest.approx([4e-9, 6e-9], abs=0.05e-9)
    assert table["time"][-1] == pytest.approx(6e-9, abs=0.05e-9)


def test_session_fails_on_an_alter_with_too_many_words(tmp_path):
    import spice
    long = " ".join(f"{index * 1e-10:.3e} 0" for index in range(500))
    with spice.Session(FakeCorner(tmp_path), "rc", RC) as session:
        session.command("alter @vin[pwl] = [ 0 0 1e-9 1 ]")
    with pytest.raises(MeasureError):
        with spice.Session(FakeCorner(tmp_path), "rc", RC) as session:
            session.command(f"alter @vin[pwl] = [ {long} ]")

# lock runs

def lock_table(stop, locked_at, start=50e-9, step=20e-12, vdd=1.2, settling=-0.12, settled=0.03, latency=2, wobble=0.0):
    """A lock run's waveforms: the clock samples 0.3 UI late until locked_at, then settles for 40 bits
    and moves by +-wobble at 10 MHz; the supply current is 1 mA over the last PRBS7 period and 2 mA before it."""
    sent = measure.prbs7(int((stop - start) / UI) + 2)
    settle_end = locked_at + 40 * UI

    def offset(t):
        if t < locked_at:
            return 0.3
        if t < settle_end:
            return settling
        return settled + (wobble if t % 100e-9 < 50e-9 else -wobble)

    rises = [start + (bit + 0.5 + offset(start + bit * UI)) * UI for bit in range(len(sent) + 1)]
    table = {name: [] for name in ["time", "v(din)", "v(xdut.ck)", "v(xdut.ckb)", "v(rclk)", "v(rdata)",
                                   "v(xdut.vctl)", "v(vdd)", "i(vsup)"]}
    cycle = 0
    for index in range(int(stop / step)):
        t = index * step
        bit = math.floor((t - start) / UI)
        din = sent[bit] if 0 <= bit < len(sent) else 1 - sent[0]
        while cycle + 1 < len(rises) and rises[cycle + 1] <= t:
            cycle += 1
        ck = vdd if rises[cycle] <= t < rises[cycle] + 0.5 * UI else 0.0
        table["time"].append(t)
        table["v(din)"].append(vdd * din)
        table["v(xdut.ck)"].append(ck)
        table["v(xdut.ckb)"].append(vdd - ck)
        table["v(rclk)"].append(ck)
        table["v(rdata)"].append(vdd * sent[bit - latency] if bit >= latency else 0.0)
        table["v(xdut.vctl)"].append(0.3)
        table["v(vdd)"].append(vdd)
        table["i(vsup)"].append(-1e-3 if t > stop - 127 * UI else -2e-3)
    return table, sent, start



def ring_clock(frequency, stop=170e-9, first=1e-9, step=10e-12, vdd=1.2):
    time = [index * step for index in range(int(stop / step))]
    return {"time": time, "v(xdut.ck)": [vdd if ((t - first) * frequency) % 1 < 0.5 else 0.0 for t in time]}


def test_start_phase_aims_at_the_side_of_the_frequency_error():
    import lock
    for frequency, aimed in ((measure.BIT_RATE * 0.99, 0.45), (measure.BIT_RATE * 1.01, -0.45)):
        held, phase, start = lock.start_phase(ring_clock(frequency), 1.2)
        assert held == pytest.approx(frequency, rel=1e-4)
        assert phase == aimed
        # the first transition lies (0.5 + phase) UI before a rise of the extrapolated clock
        edge = start + (0.5 + phase) * UI
        cycles = (edge - 1e-9) * frequency
        assert cycles == pytest.approx(round(cycles), abs=2e-3)
        assert lock.REST_UNTIL + UI <= edge < lock.REST_UNTIL + UI + 1 / frequency


def test_start_phase_without_a_running_ring_fails():
    import lock
    table = ring_clock(measure.BIT_RATE)
    table["v(xdut.ck)"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError):
        lock.start_phase(table, 1.2)


def test_checks_start_where_a_run_can_first_be_decided():
    import lock
    end = 3e-6
    stops = lock.checks(100e-9, False, end)
    assert stops[0] == pytest.approx(100e-9 + (lock.PERIOD + lock.LATENCY) * UI + lock.FIRST_SETTLE)
    assert stops[1] - stops[0] == pytest.approx(lock.CHECK_EVERY)
    assert stops[-1] == end and stops[-2] < end
    rippled = lock.checks(100e-9, True, end)
    assert rippled[0] == pytest.approx(stops[0] - lock.FIRST_SETTLE + lock.WINDOW)
    assert lock.checks(100e-9, True, 1e-6) == [1e-6]

def test_lock_decided_only_with_a_settled_period():
    import lock
    table, sent, start = lock_table(1.5e-6, 0.3e-6)
    first, locked = lock.lock_instant(table, 1.2, sent, start)
    assert first == pytest.approx(start, abs=0.1 * UI)
    assert locked == pytest.approx(0.3e-6, abs=1.1 * UI)
    assert lock.decided(table, 1.2, sent, start, ripple=False)
    short, sent, start = lock_table(0.3e-6 + 100 * UI, 0.3e-6)
    assert not lock.decided(short, 1.2, sent, start, ripple=False)
    # locked for a PRBS7 period, but its figures would include the settling after lock
    unsettled, sent, start = lock_table(0.3e-6 + lock.SETTLE + 120 * UI, 0.3e-6)
    assert lock.lock_instant(unsettled, 1.2, sent, start)[1] is not None
    assert not lock.decided(unsettled, 1.2, sent, start, ripple=False)
    # a fast lock still waits for the settling after the first transition
    fast, sent, start = lock_table(1.3e-6, 0.06e-6)
    assert 0.06e-6 + lock.SETTLE + 127 * UI < 1.3e-6
    assert not lock.decided(fast, 1.2, sent, start, ripple=False)
    fast, sent, start = lock_table(start + lock.FIRST_SETTLE + 130 * UI, 0.06e-6)
    assert lock.decided(fast, 1.2, sent, start, ripple=False)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_jitter_needs_its_window_after_the_deciding_period():
    import lock
    table, sent, start = lock_table(1.9e-6, 0.06e-6)
    assert lock.decided(table, 1.2, sent, start, ripple=True)
    table, sent, start = lock_table(1.9e-6, 0.2e-6)
    assert lock.decided(table, 1.2, sent, start, ripple=False)
    assert not lock.decided(table, 1.2, sent, start, ripple=True)


def test_jitter_report_over_the_last_microsecond(capsys):
    import lock
    table, sent, start = lock_table(1.9e-6, 0.06e-6, wobble=0.04)
    lock.report(table, 1.2, sent, start, 0.45, 17, 155e6, ripple=True)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ui"] == pytest.approx(0.08, abs=0.01)
    table, sent, start = lock_table(1.9e-6, 0.06e-6, wobble=0.02)
    lock.report(table, 1.2, sent, start, 0.45, 17, 155e6, ripple=True)
    assert figures(capsys.readouterr().out)["jitter_pp_ui"] == pytest.approx(0.04, abs=0.01)
    table, sent, start = lock_table(1.9e-6, 0.2e-6)
    lock.report(table, 1.2, sent, start, 0.45, 17, 155e6, ripple=True)
    printed = capsys.readouterr().out
    assert "too late" in printed and "jitter_pp_ui" not in printed


def test_lock_report_takes_the_last_period_after_lock(capsys):
    import lock
    table, sent, start = lock_table(1.4e-6, 0.3e-6)
    lock.report(table, 1.2, sent, start, 0.45, 17, 155e6, ripple=False)
    printed = figures(capsys.readouterr().out)
    assert printed["lock_time_us"] == pytest.approx(0.3 - start * 1e6, abs=0.01)
    assert printed["phase_offset_ui"] == pytest.approx(0.03, abs=0.002)
    assert printed["phase_pp_ui"] == pytest.approx(0.0, abs=0.005)
    assert printed["power_mw"] == pytest.approx(1.2, rel=0.02)
    assert printed["errors_last_period"] == 0
    table, sent, start = lock_table(1.4e-6, 0.3e-6, settled=-0.05)
    lock.report(table, 1.2, sent, start, 0.45, 17, 155e6, ripple=False)
    assert figures(capsys.readouterr().out)["phase_offset_ui"] == pytest.approx(-0.05, abs=0.002)


def test_lock_report_on_the_shortest_decided_run(capsys):
    import lock
    table, sent, start = lock_table(0.3e-6 + 127 * UI, 0.3e-6, settling=0.1, settled=0.1)
    lock.report(table, 1.2, sent, start, 0.45, 17, 155e6, ripple=False)
    printed = figures(capsys.readouterr().out)
    assert printed["phase_offset_ui"] == pytest.approx(0.1, abs=0.002)
    assert printed["phase_pp_ui"] < 0.01


def test_lock_report_without_lock_prints_no_lock_figures(capsys):
    import lock
    table, sent, start = lock_table(0.3e-6 + 100 * UI, 0.3e-6)
    lock.report(table, 1.2, sent, start, 0.45, 17, 155e6, ripple=False)
    printed = capsys.readouterr().out
    assert "did not stay locked" in printed
    assert "lock_time_us" not in printed and "phase_offset_ui" not in printed and "power_mw" not in printed


def test_between_needs_a_value():
    import lock
    pairs = [(1.0, 0.3), (2.0, 0.1), (3.0, 0.2)]
    assert lock.between(pairs, 1.0, 2.0) == [0.1]
    assert lock.between(pairs, 0.5, 3.0) == [0.3, 0.1, 0.2]
    with pytest.raises(MeasureError):
        lock.between(pairs, 4.0, 5.0)


# power-up runs

def startup_table(stop, full_from=400e-9, step=20e-12):
    time, wave = ring(6.4e-9, 0.4, 250e-9, stop, step=step, full_from=full_from)
    return {"time": time, "v(xdut.ringp)": wave, "v(xdut.vsw)": [0.4] * len(time),
            "v(vdd)": [min(1.2, 1.2 * t / startup.RAMP) for t in time]}


def test_started_from_the_supply_once_held():
    table = startup_table(700e-9)
    assert startup.started(table, 1.2) == pytest.approx(400e-9 - 0.9 * startup.RAMP, abs=6.5e-9)
    with pytest.raises(MeasureError):
        startup.started(startup_table(550e-9), 1.2)
    late = startup_table(700e-9, full_from=600e-9)
    with pytest.raises(MeasureError):
        startup.started(late, 1.2)


def por_table(stop, release=9e-6, step=0.05e-6):
    time = [index * step for index in range(int(stop / step) + 1)]
    return {"time": time, "v(vdd)": [min(1.2, 1.2 * t / 1e-6) for t in time],
            "v(hold)": [1.2 if 0.5e-6 < t < release else 0.0 for t in time]}


def test_released_only_after_hold_stays_low():
    import por
    assert por.released(por_table(9.5e-6), 1.2)
    assert not por.released(por_table(9.2e-6), 1.2)
    assert not por.released(por_table(8.5e-6), 1.2)


# loops with the ring running

def running_table(gain, tones, start=0.0, stop=5e-6, step=1e-9):
    """Both sides of a series injection into a loop of gain T(f): the amplifier input sees vinj / (1 + T)
    and the feedback node -T times that."""
    import stability
    time, driven, returned = [], [], []
    for index in range(round((stop - start) / step) + 1):
        t = start + index * step
        x = y = 0.0
        for mhz in tones:
            f = mhz * 1e6
            response = 1 / (1 + gain(f))
            rotation = complex(math.cos(2 * math.pi * f * t), math.sin(2 * math.pi * f * t))
            # sin(wt) is the real part of -j e^{jwt}
            x += (stability.tone_volts(mhz) * -1j * response * rotation).real
            y += (stability.tone_volts(mhz) * -1j * -gain(f) * response * rotation).real
        time.append(t)
        driven.append(0.3 + x)
        returned.append(0.3 + y)
    return time, driven, returned


def test_running_loop_gain_margin_of_two_pole_loop():
    import stability
    name = "vco_core_clamp"
    feedback, amplifier = stability.LOOPS[name]
    tones = stability.TONES_MHZ[name]

    def gain(f):
        return 300 / ((1 + 1j * f / 20e3) * (1 + 1j * f / 10e6))

    time, driven, returned = running_table(gain, tones)
    table = {"time": time, f"v({amplifier})": driven, f"v({feedback})": returned}
    frequency, magnitude, phase = stability.loop_gain(table, name)
    for f, m in zip(frequency, magnitude):
        assert m == pytest.approx(abs(gain(f)), rel=0.02)
    margin, unity = stability.phase_margin(frequency, magnitude, phase)
    exact_unity = next(f for f in (1e6 + step * 1e3 for step in range(20000)) if abs(gain(f)) < 1)
    exact = 180 - math.degrees(math.atan(exact_unity / 20e3) + math.atan(exact_unity / 10e6))
    assert margin == pytest.approx(exact, abs=3)
    assert unity == pytest.approx(exact_unity, rel=0.1)
    # the two sides swapped read the inverse loop gain, which never falls through one
    swapped = {"time": time, f"v({amplifier})": returned, f"v({feedback})": driven}
    with pytest.raises(MeasureError):
        stability.phase_margin(*stability.loop_gain(swapped, name))


def test_running_injection_in_series():
    import stability
    for name in stability.RUNNING_LOOPS:
        feedback, amplifier = stability.LOOPS[name]
        lines = stability.injection(name).splitlines()
        assert len(lines) == len(stability.TONES_MHZ[name])
        assert lines[0].split()[1] == amplifier
        assert lines[-1].split()[2] == feedback
        chain = [line.split()[1:3] for line in lines]
        assert all(upper[1] == lower[0] for upper, lower in zip(chain, chain[1:]))
