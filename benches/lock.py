"""Lock from holdover to PRBS7 on the whole macro; with --ripple, the recovered clock's jitter under supply ripple."""

import argparse
import math
import sys

import measure
import rig
import spice
from measure import BIT_RATE, UI, MeasureError

HOLD_STOP = 160e-9
PERIOD = 127
LATENCY = 8
LOCK_LIMIT = 2.0e-6
LOCK_FIRST = 1.4e-6
JITTER_FIRST = 1.9e-6
WINDOW = 1e-6
RIPPLE = (0.030, 10e6)
VECTORS = ["v(din)", "v(xdut.ck)", "v(xdut.ckb)", "v(rclk)", "v(rdata)", "v(xdut.vctl)", "v(vdd)", "i(vsup)"]


def macro_body(corner, code, bits, start, rest, ripple):
    return (rig.OPTIONS + "\n" + rig.supply(corner.vdd, ripple) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(code, corner.vdd, 0) + rig.data(bits, start, corner.vdd, rest)
            + rig.MACRO + rig.kick("xdut.ringp", corner.seed))


def start_phase(corner, code, rest, ripple, cpu):
    """Run holdover alone and place the first transition 0.45 UI from a sampling edge, on the side that adds to the frequency error."""
    body = (macro_body(corner, code, [], 0, rest, ripple) + ".control\nsave v(xdut.ck)\n"
            + f"tran 20p {HOLD_STOP:.9e} 0 50p\nwrdata holdover_phase.txt v(xdut.ck)\n.endc\n")
    spice.run(corner, "holdover_phase", body, cpu=cpu)
    table = spice.waves(corner, "holdover_phase", ["v(xdut.ck)"])
    rises = measure.crossings(table["time"], table["v(xdut.ck)"], corner.vdd / 2, "rise", 0.1 * corner.vdd)
    rises = [t for t in rises if t > HOLD_STOP / 2]
    if len(rises) < 6:
        raise MeasureError("the ring did not run in holdover")
    held = measure.frequency(rises)
    phase = 0.45 if held < BIT_RATE else -0.45
    cycles = math.ceil((HOLD_STOP + UI - rises[-1]) * held)
    edge = rises[-1] + cycles / held
    return held, phase, edge - (0.5 + phase) * UI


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
    held, phase, start = start_phase(corner, code, rest, ripple, cpu)

    # on past the first stop only while lock is undecided; the jitter window follows the PRBS7 period
    # that decides lock, because the phase still settles for about 0.5 us after lock
    if args.ripple:
        stops = [start + JITTER_FIRST, start + LOCK_LIMIT + (PERIOD + LATENCY) * UI + WINDOW]
    else:
        stops = [start + LOCK_FIRST, start + LOCK_LIMIT + (PERIOD + LATENCY) * UI]
    sent = measure.prbs7(math.ceil((stops[-1] - start) / UI))
    before = len(cpu)
    with spice.Session(corner, "lock", macro_body(corner, code, sent, start, rest, ripple), cpu=cpu) as session:
        session.command("save " + " ".join(VECTORS))
        session.transient(f"tran 20p {stops[-1]:.9e} 0 50p", stops, "wrdata lock.txt " + " ".join(VECTORS),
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
    """Whether the run so far holds a lock and, with ripple, the jitter window after the period that decides it."""
    _, locked = lock_instant(table, vdd, sent, start)
    if locked is None:
        return False
    return not ripple or locked + PERIOD * UI <= table["time"][-1] - WINDOW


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
        # the last PRBS7 period follows lock by the lock criterion; right after lock the phase still settles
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
