"""LOS assertion after data stops high and low, and false assertions during PRBS7."""

import sys

import measure
import rig
import spice
from measure import UI, MeasureError

START = 20e-9
LIVE = (156, 62)
STUCK = 78
VECTORS = ["v(din)", "v(los)"]


def pattern():
    """PRBS7, stuck high, PRBS7 again, stuck low; returns the bits and each stuck run's first bit."""
    source = measure.prbs7(sum(LIVE))
    bits = source[:LIVE[0]] + [1] * STUCK + source[LIVE[0]:] + [0] * STUCK
    return bits, (LIVE[0], LIVE[0] + STUCK + LIVE[1])


def assert_bits(transitions, rises, stuck_at):
    """Bit periods from the last transition before a stuck run to the LOS rise that follows it."""
    last = max((t for t in transitions if t < stuck_at + UI), default=None)
    if last is None:
        raise MeasureError("no transition before the stuck run")
    following = [t for t in rises if t > last]
    if not following or following[0] > stuck_at + STUCK * UI:
        raise MeasureError("LOS did not assert while data was stuck")
    return (following[0] - last) / UI


def false_asserts(transitions, rises, live_windows):
    return sum(1 for t in rises for start, stop in live_windows if start < t < stop)


def main():
    corner = spice.Corner()
    bits, stuck = pattern()
    stop = START + len(bits) * UI
    body = (rig.OPTIONS + "\n" + rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(16, corner.vdd, 0) + rig.data(bits, START, corner.vdd, 1 - bits[0])
            + rig.LOS_WITH_REF
            + ".control\nsave " + " ".join(VECTORS) + "\n"
            + f"tran 20p {stop:.6e} 0 100p\n"
            + "wrdata los.txt " + " ".join(VECTORS) + "\n.endc\n")
    cpu = []
    spice.run(corner, "los", body, cpu=cpu)
    table = spice.waves(corner, "los", VECTORS)
    time = table["time"]
    half = corner.vdd / 2
    transitions = measure.crossings(time, table["v(din)"], half, "both", 0.1 * corner.vdd)
    rises = measure.crossings(time, table["v(los)"], half, "rise", 0.1 * corner.vdd)
    falls = measure.crossings(time, table["v(los)"], half, "fall", 0.1 * corner.vdd)
    if not falls:
        raise MeasureError("LOS never released")

    stuck_times = [START + index * UI for index in stuck]
    worst = measure.worst([assert_bits(transitions, rises, t) for t in stuck_times], key=lambda x: x)
    live = [(falls[0], max(t for t in transitions if t < stuck_times[0] + UI)),
            (stuck_times[0] + STUCK * UI, max(t for t in transitions if t < stuck_times[1] + UI))]
    print(f"assert_bits = {worst:.2f}")
    print(f"false_asserts = {false_asserts(transitions, rises, live)}")
    print(f"release_ns = {(falls[0] - transitions[0]) * 1e9:.2f}")
    print(f"cpu_s_per_us = {sum(cpu) / (stop * 1e6):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"los: {error}")
