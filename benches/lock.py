"""Lock from holdover to PRBS7 on the whole macro; with --ripple, the recovered clock's jitter under supply ripple."""

import argparse
import math
import sys

import measure
import rig
import spice
from measure import BIT_RATE, UI, MeasureError

HOLD_STOP = 160e-9
LOCK_BITS = 280
JITTER_BITS = 250
WINDOW = 1e-6
RIPPLE = (0.030, 10e6)
VECTORS = ["v(din)", "v(xdut.ck)", "v(xdut.ckb)", "v(rclk)", "v(rdata)", "v(xdut.vctl)", "v(vdd)", "i(vsup)"]


def macro_deck(corner, code, bits, start, rest, stop, ripple, vectors, name):
    return (rig.OPTIONS + "\n" + rig.supply(corner.vdd, ripple) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(code, corner.vdd, 0) + rig.data(bits, start, corner.vdd, rest)
            + rig.MACRO + rig.kick("xdut.ringp", corner.seed)
            + ".control\nsave " + " ".join(vectors) + "\n"
            + f"tran 20p {stop:.6e} 0 50p\n"
            + f"wrdata {name}.txt " + " ".join(vectors) + "\n.endc\n")


def start_phase(corner, code, ripple, cpu):
    """Run holdover alone and place the first transition 0.45 UI from a sampling edge, on the side that adds to the frequency error."""
    spice.run(corner, "holdover_phase", macro_deck(corner, code, [], 0, 0, HOLD_STOP, ripple, ["v(xdut.ck)"],
                                                    "holdover_phase"), cpu=cpu)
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
    held, phase, start = start_phase(corner, code, ripple, cpu)

    count = JITTER_BITS if args.ripple else LOCK_BITS
    sent = measure.prbs7(count)
    rest = 1 - sent[0]
    stop = start + count * UI
    before = len(cpu)
    spice.run(corner, "lock", macro_deck(corner, code, sent, start, rest, stop, ripple, VECTORS, "lock"), cpu=cpu)
    macro_rate = cpu[before] / (stop * 1e6)
    table = spice.waves(corner, "lock", VECTORS)
    report(table, corner.vdd, sent, start, phase, code, held, args.ripple)
    print(f"trim_cpu_s = {trim_cpu:.1f}")
    print(f"macro_cpu_s_per_us = {macro_rate:.1f}")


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


def report(table, vdd, sent, start, phase, code, held, ripple):
    """Figures of one lock run from its waveforms."""
    time = table["time"]
    stop = time[-1]
    half = vdd / 2

    transitions, clocks, rclk, phases, latency, flags = retiming(table, vdd, sent, start, start - UI)
    if not transitions or transitions[0] > start + UI:
        raise MeasureError("no data transition at the start")

    first = transitions[0]
    print(f"trim_code = {code}")
    print(f"holdover_mhz = {held / 1e6:.4f}")
    print(f"start_phase_ui = {phases[0][1]:.4f}")
    print(f"aimed_start_phase_ui = {phase:.2f}")
    print(f"retiming_latency_bits = {latency}")

    late = [p for t, p in phases if t > stop - WINDOW]
    inverted = measure.crossings(time, table["v(xdut.ckb)"], half, "rise", 0.1 * vdd)
    skew = measure.clock_skew([t for t in clocks if t > stop - WINDOW], inverted)
    print(f"clock_skew_ps = {skew * 1e12:.1f}")
    if ripple:
        edges = [t for t in rclk if t > stop - WINDOW]
        print(f"jitter_pp_ui = {measure.jitter_pp(edges):.4f}")
        print(f"phase_pp_ui = {max(late) - min(late):.4f}")
    else:
        locked = measure.lock_time(phases, flags, first)
        if locked is None:
            print("lock: the loop did not stay locked for a PRBS7 period before the end of the run")
        else:
            print(f"lock_time_us = {locked * 1e6:.4f}")
        print(f"errors_last_period = {sum(flag for _, flag in flags[-127:])}")
        print(f"phase_offset_ui = {measure.mean(late):.4f}")
        print(f"phase_pp_ui = {max(late) - min(late):.4f}")
        drawn = [-v * i for v, i in zip(table["v(vdd)"], table["i(vsup)"])]
        print(f"power_mw = {measure.average(time, drawn, stop - WINDOW, stop) * 1e3:.4f}")
    print(f"vctl_final_v = {table['v(xdut.vctl)'][-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"lock: {error}")
