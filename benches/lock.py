"""Lock from holdover to PRBS7 on the whole macro; with --ripple, the recovered clock's jitter under supply ripple."""

import argparse
import math
import sys

import measure
import rig
import spice
from measure import BIT_RATE, UI, MeasureError

HOLD_STOP = 160e-9
REST_UNTIL = HOLD_STOP + 2 * UI
PERIOD = 127
LATENCY = 8
LOCK_LIMIT = 2.0e-6
# the sampling phase still settles after lock, to within 0.01 UI of its final value about 0.6 us after the
# first transition, or 0.35 us after a later lock (design notes, simulation), so the static figures take
# the PRBS7 period that starts at the later of the two
FIRST_SETTLE = 0.6e-6
SETTLE = 0.35e-6
CHECK_EVERY = 50e-9
WINDOW = 1e-6
RIPPLE = (0.030, 10e6)
VECTORS = ["v(din)", "v(xdut.ck)", "v(xdut.ckb)", "v(rclk)", "v(rdata)", "v(xdut.vctl)", "v(vdd)", "i(vsup)"]


def macro_body(corner, code, rest, ripple):
    """The macro with its data at rest until the holdover run has placed the first transition."""
    return (rig.OPTIONS + "\n" + rig.supply(corner.vdd, ripple) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(code, corner.vdd, 0) + rig.data_at_rest(rest, corner.vdd, REST_UNTIL)
            + rig.MACRO + rig.kick("xdut.ringp", corner.seed, span=rig.SHORT_KICK_SPAN))


def start_phase(table, vdd):
    """From the ring's clock in holdover, a first transition 0.45 UI from a sampling edge after REST_UNTIL,
    on the side that adds to the frequency error."""
    rises = measure.crossings(table["time"], table["v(xdut.ck)"], vdd / 2, "rise", 0.1 * vdd)
    rises = [t for t in rises if t > HOLD_STOP / 2]
    if len(rises) < 6:
        raise MeasureError("the ring did not run in holdover")
    held = measure.frequency(rises)
    phase = 0.45 if held < BIT_RATE else -0.45
    cycles = math.ceil((REST_UNTIL + UI - rises[-1]) * held)
    edge = rises[-1] + cycles / held
    return held, phase, edge - (0.5 + phase) * UI


def checks(start, ripple, end):
    """Pauses every CHECK_EVERY from the earliest time that can decide the run to end, which ends the list:
    lock needs a PRBS7 period of retimed bits after it, and the figures either a PRBS7 period after the
    settling or, with ripple, the jitter window after the PRBS7 period that decides lock."""
    first = start + (PERIOD + LATENCY) * UI + (WINDOW if ripple else FIRST_SETTLE)
    count = max(0, math.ceil((end - first) / CHECK_EVERY))
    return [first + index * CHECK_EVERY for index in range(count)] + [end]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ripple", action="store_true")
    args = parser.parse_args()
    corner = spice.Corner()
    cpu = []

    code = rig.trim_search(corner, cpu)
    trim_cpu = sum(cpu)
    ripple = RIPPLE if args.ripple else None
    rest = 1 - measure.prbs7(1)[0]
    # the first transition lies within two UI of REST_UNTIL, and the run ends where lock at 2 us is decided
    end = REST_UNTIL + 2 * UI + LOCK_LIMIT + (PERIOD + LATENCY) * UI + (WINDOW if args.ripple else 0.0)
    write = "wrdata lock.txt " + " ".join(VECTORS)
    before = len(cpu)
    with spice.Session(corner, "lock", macro_body(corner, code, rest, ripple), cpu=cpu) as session:
        session.command("save " + " ".join(VECTORS))
        session.command(f"stop when time > {HOLD_STOP:.9e}", f"tran 20p {end:.9e} 0 50p", write)
        table = spice.waves(corner, "lock", VECTORS)
        held, phase, start = start_phase(table, corner.vdd)
        sent = measure.prbs7(math.ceil((end - start) / UI))
        session.command(*rig.data_written(sent, start, corner.vdd, rest, table["time"][-1], REST_UNTIL))
        session.resume(checks(start, args.ripple, end), write,
                       lambda: decided(spice.waves(corner, "lock", VECTORS), corner.vdd, sent, start, args.ripple))
    table = spice.waves(corner, "lock", VECTORS)
    simulated = table["time"][-1]
    report(table, corner.vdd, sent, start, phase, code, held, args.ripple)
    print(f"trim_cpu_s = {trim_cpu:.1f}")
    print(f"macro_cpu_s_per_us = {sum(cpu[before:]) / (simulated * 1e6):.1f}")


def retiming(table, vdd, sent, start, after):
    """Data transitions and clock edges after a time, sampling phases, and the retimed bits' error flags."""
    time = table["time"]
    half = vdd / 2
    transitions = [t for t in measure.crossings(time, table["v(din)"], half, "both", 0.1 * vdd) if t >= after]
    clocks = measure.crossings(time, table["v(xdut.ck)"], half, "rise", 0.1 * vdd)
    phases = measure.sampling_phases(transitions, clocks)
    rclk = [t for t in measure.crossings(time, table["v(rclk)"], half, "rise", 0.1 * vdd) if t > after]
    samples = measure.retimed_bits(rclk, time, table["v(rdata)"], half)
    latency, flags = measure.bit_errors(rclk, samples, sent, start)
    return transitions, clocks, rclk, phases, latency, flags


def lock_instant(table, vdd, sent, start):
    """First returning transition, and the time from which the loop stays locked (None while undecided)."""
    transitions, _, _, phases, _, flags = retiming(table, vdd, sent, start, start - UI)
    if not transitions or transitions[0] > start + UI:
        raise MeasureError("no data transition at the start")
    locked = measure.lock_time(phases, flags, transitions[0])
    return transitions[0], None if locked is None else transitions[0] + locked


def decided(table, vdd, sent, start, ripple):
    """Whether the run so far holds a lock and the window of its figures: a PRBS7 period from FIRST_SETTLE
    after the first transition or SETTLE after lock, whichever is later, or, with ripple, the jitter window
    after the period that decides lock."""
    first, locked = lock_instant(table, vdd, sent, start)
    if locked is None:
        return False
    if ripple:
        return locked + PERIOD * UI <= table["time"][-1] - WINDOW
    return max(first + FIRST_SETTLE, locked + SETTLE) + PERIOD * UI <= table["time"][-1]


def between(pairs, begin, end):
    """Values of (time, value) pairs whose time lies in (begin, end], which must hold at least one."""
    values = [value for time, value in pairs if begin < time <= end]
    if not values:
        raise MeasureError(f"no value between {begin * 1e6:.3f} and {end * 1e6:.3f} us")
    return values


def report(table, vdd, sent, start, phase, code, held, ripple):
    """Figures of one lock run from its waveforms."""
    time = table["time"]
    stop = time[-1]
    half = vdd / 2

    transitions, clocks, rclk, phases, latency, flags = retiming(table, vdd, sent, start, start - UI)
    first, locked = lock_instant(table, vdd, sent, start)
    print(f"trim_code = {code}")
    print(f"holdover_mhz = {held / 1e6:.4f}")
    print(f"start_phase_ui = {phases[0][1]:.4f}")
    print(f"aimed_start_phase_ui = {phase:.2f}")
    print(f"retiming_latency_bits = {latency}")

    if locked is None:
        print(f"lock: the loop did not stay locked for a PRBS7 period within {(stop - first) * 1e6:.2f} us of the first transition")
    elif ripple:
        if locked + PERIOD * UI > stop - WINDOW:
            print(f"lock: locked {(locked - first) * 1e6:.3f} us after the first transition, too late for a {WINDOW * 1e6:.0f} us window")
        else:
            window = (stop - WINDOW, stop)
            late = between(phases, *window)
            inverted = measure.crossings(time, table["v(xdut.ckb)"], half, "rise", 0.1 * vdd)
            print(f"clock_skew_ps = {measure.clock_skew([t for t in clocks if t >= window[0]], inverted) * 1e12:.1f}")
            print(f"jitter_pp_ui = {measure.jitter_pp([t for t in rclk if t >= window[0]]):.4f}")
            print(f"phase_pp_ui = {max(late) - min(late):.4f}")
    else:
        # the last PRBS7 period, which starts after the settling unless lock came too late for that
        window = (stop - PERIOD * UI, stop)
        settled = between(phases, *window)
        inverted = measure.crossings(time, table["v(xdut.ckb)"], half, "rise", 0.1 * vdd)
        drawn = [-v * i for v, i in zip(table["v(vdd)"], table["i(vsup)"])]
        print(f"lock_time_us = {(locked - first) * 1e6:.4f}")
        print(f"clock_skew_ps = {measure.clock_skew([t for t in clocks if window[0] < t <= window[1]], inverted) * 1e12:.1f}")
        print(f"phase_offset_ui = {measure.mean(settled):.4f}")
        print(f"phase_pp_ui = {max(settled) - min(settled):.4f}")
        print(f"power_mw = {measure.average(time, drawn, *window) * 1e3:.4f}")
    if not ripple:
        print(f"errors_last_period = {sum(flag for _, flag in flags[-PERIOD:])}")
    print(f"vctl_final_v = {table['v(xdut.vctl)'][-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lock: {error}")
