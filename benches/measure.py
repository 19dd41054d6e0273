"""Waveform measurements shared by the sevlock testbenches."""

import math
from pathlib import Path

import numpy

BIT_RATE = 155.52e6
UI = 1.0 / BIT_RATE


class MeasureError(Exception):
    pass


def read_table(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in [scale] + list(names):
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = header.index(name.lower())
    table = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan")
        for name, index in columns.items():
            table[name].append(values[index])
    axis = table[scale]
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise MeasureError(f"{path}: {scale} does not increase")
    return table


def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Interpolated times at which value crosses level, armed only after it leaves level +- hysteresis."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(edge)
    high = level + hysteresis
    low = level - hysteresis
    state = "high" if value[0] >= high and value[0] > level else "low" if value[0] <= low and value[0] < level else None
    last = None
    found = []
    for index in range(1, len(time)):
        v0, v1 = value[index - 1], value[index]
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            last = time[index - 1] + (level - v0) * (time[index] - time[index - 1]) / (v1 - v0)
        if v1 >= high and v1 > level:
            if state == "low" and last is not None and edge in ("rise", "both"):
                found.append(last)
            state = "high"
        elif v1 <= low and v1 < level:
            if state == "high" and last is not None and edge in ("fall", "both"):
                found.append(last)
            state = "low"
    return found


def frequency(rises):
    if len(rises) < 2:
        raise MeasureError("fewer than two edges")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def error_pct(measured, target=BIT_RATE):
    return 100.0 * abs(measured - target) / target


def pushing_pct_per_v(f1, v1, f2, v2):
    if v1 == v2:
        raise MeasureError("equal supply voltages")
    return 100.0 * abs(f2 - f1) / (0.5 * (f1 + f2)) / abs(v2 - v1)


def sampling_phases(transitions, clock_rises, ui=UI):
    """Sampling phase from the eye centre for each data transition, in UI, in (-0.5, 0.5]."""
    phases = []
    start = 0
    for transition in transitions:
        while start < len(clock_rises) and clock_rises[start] <= transition:
            start += 1
        if start == len(clock_rises):
            break
        delay = clock_rises[start] - transition
        if delay > ui:
            continue
        phases.append((transition, delay / ui - 0.5))
    return phases


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1 sequence, one bit a call of the shift register."""
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def retimed_bits(rises, time, value, threshold):
    """Level of value at each clock rise."""
    bits = []
    index = 0
    for rise in rises:
        while index < len(time) - 1 and time[index + 1] < rise:
            index += 1
        bits.append(1 if value[index] > threshold else 0)
    return bits


def bit_errors(rises, samples, sent, start, ui=UI, latencies=range(0, 6)):
    """Error flags of the retimed samples at the latency that fits best."""
    best = None
    for latency in latencies:
        flags = []
        for rise, sample in zip(rises, samples):
            bit = math.floor((rise - start) / ui) - latency
            if bit < 0:
                continue
            if bit >= len(sent):
                break
            flags.append((rise, sample != sent[bit]))
        if not flags:
            continue
        count = sum(flag for _, flag in flags[len(flags) // 2:])
        if best is None or count < best[0]:
            best = (count, latency, flags)
    if best is None:
        raise MeasureError("no retimed sample falls in the sent pattern")
    return best[1], best[2]


def lock_time(phases, errors, start, window=0.15, settled=127):
    """Time from start after which every phase lies within window and no retimed bit is in error."""
    bad = [time for time, phase in phases if abs(phase) > window]
    bad += [time for time, flag in errors if flag]
    last_bad = max(bad, default=None)
    after = [time for time, _ in errors if last_bad is None or time > last_bad]
    if len(after) < settled:
        return None
    if last_bad is None or last_bad < start:
        return 0.0
    return last_bad - start


def clock_skew(rises, inverted_rises):
    """Mean delay from each rise of a clock to the next rise of its inverse, less half the local period."""
    offsets = []
    index = 0
    for rise, following in zip(rises, rises[1:]):
        while index < len(inverted_rises) and inverted_rises[index] <= rise:
            index += 1
        if index == len(inverted_rises) or inverted_rises[index] >= following:
            raise MeasureError("the inverse clock has no rise in a period")
        offsets.append(inverted_rises[index] - rise - 0.5 * (following - rise))
    return mean(offsets)


def differential_skew(time, positive, negative, after):
    """Duty error of a differential clock: from each rising zero crossing to the next falling one, less half the period."""
    difference = [p - n for p, n in zip(positive, negative)]
    swing = max(difference) - min(difference)
    rises = [t for t in crossings(time, difference, 0.0, "rise", 0.1 * swing) if t > after]
    falls = crossings(time, difference, 0.0, "fall", 0.1 * swing)
    if len(rises) < 3:
        raise MeasureError("the differential clock has fewer than three rises")
    return clock_skew(rises, falls), frequency(rises), rises


def levels(time, value, after):
    """Settled low and high levels and the mean 20-80% ramp time of a clock."""
    settled = [v for t, v in zip(time, value) if t > after]
    if not settled:
        raise MeasureError("no settled samples")
    low, high = min(settled), max(settled)
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    starts = [t for t in crossings(time, value, lower, "rise") if t > after]
    ends = crossings(time, value, upper, "rise")
    # a ring that misses its clamp (ff, 85 C) has peaks below the highest one, and their
    # rises are left out rather than paired with the next cycle's
    ramps = []
    for start in starts:
        later = [end for end in ends if start < end < start + 0.5 * UI]
        if later:
            ramps.append(later[0] - start)
    return low, high, mean(ramps) / 0.6


def jitter_pp(rises, ui=UI):
    """Peak-to-peak deviation of clock edges from an ideal clock at the bit rate, in UI."""
    if len(rises) < 3:
        raise MeasureError("fewer than three edges")
    residual = [rise - rises[0] - index * ui for index, rise in enumerate(rises)]
    return (max(residual) - min(residual)) / ui


def mean(values):
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return sum(values) / len(values)


def average(time, value, start, stop):
    """Time average of a waveform between start and stop, trapezoidal."""
    if not time or start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("window outside the waveform")
    area = 0.0
    for index in range(1, len(time)):
        t0, t1 = max(time[index - 1], start), min(time[index], stop)
        if t1 <= t0:
            continue
        slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
        v0 = value[index - 1] + slope * (t0 - time[index - 1])
        v1 = value[index - 1] + slope * (t1 - time[index - 1])
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def worst(values, key=abs):
    """The value that is largest by key; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=key)


def tones(time, value, frequencies, start, stop, step=50e-12):
    """Complex amplitude (cosine less j times sine, phase from time zero) of each tone in value between start
    and stop, fitted by least squares together with a parabola that takes up slow settling."""
    span = stop - start
    if not time or start < time[0] or stop > time[-1] or span <= 0:
        raise MeasureError("window outside the waveform")
    ordered = sorted(frequencies)
    if not ordered or ordered[0] <= 0:
        raise MeasureError("tones must have positive frequencies")
    if any(upper - lower < 1 / span for lower, upper in zip(ordered, ordered[1:])) or ordered[0] < 1 / span:
        raise MeasureError(f"tones closer than {1e-6 / span:.3g} MHz cannot be told apart in a {span * 1e6:.3g} us window")
    grid = numpy.arange(start, stop, step)
    samples = numpy.interp(grid, time, value)
    reduced = 2 * (grid - start) / span - 1
    columns = [numpy.ones_like(grid), reduced, reduced ** 2]
    for frequency in frequencies:
        columns += [numpy.cos(2 * math.pi * frequency * grid), numpy.sin(2 * math.pi * frequency * grid)]
    fit = numpy.linalg.lstsq(numpy.stack(columns, axis=1), samples, rcond=None)[0]
    return [complex(fit[3 + 2 * index], -fit[4 + 2 * index]) for index in range(len(frequencies))]
