"""Static sampling-phase offset of the converters, detector and pump on a clock at exactly the bit rate."""

import sys

import measure
import rig
import skew
import spice
from measure import BIT_RATE, UI, MeasureError

WARMUP_BITS = 8
GUARD_BITS = 4
PATTERN_BITS = 127
DATA_EDGE = 80e-12
CLOCK_SOURCE = "1k"
VCTL_SOURCE = "2k"

# aimed sampling phases of the two segments, about the offsets seen in the lock runs
PHASES = (-0.10, 0.15)

OFFSET_VECTORS = ["v(din)", "v(ck)", "v(ckb)", "v(up1)", "v(dn)", "v(up2)", "i(vpump)"]

# The converter bias sinks and the pump reference are the macro's devices (ref's 4/8 um NMOS
# sinks, vco_core's 8/1 um PMOS mirror), their gates held at the sample's own bias voltages
# from the ring run.
CIRCUIT = """xck vdd 0 ringp ringn ib_cc1 ck clkconv
xckb vdd 0 ringn ringp ib_cc2 ckb clkconv
xlf vctl 0 lf
xpd vdd 0 din ck ckb hold up1 up2 dn rclk rdata pd
xcp vdd 0 up1 up2 dn hold icp pump cpy cpy cp
vpump pump vctl 0
xmcc1 ib_cc1 nd 0 0 sg13_lv_nmos w=4u l=8u
xmcc2 ib_cc2 nd 0 0 sg13_lv_nmos w=4u l=8u
xicp icp vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
crclk rclk 0 50f
crdata rdata 0 50f
cw_vctl vctl 0 30f
cw_ibcc1 ib_cc1 0 10f
cw_ibcc2 ib_cc2 0 10f
cw_icp icp 0 10f
cw_ringp ringp 0 5f
cw_ringn ringn 0 5f
cw_ck ck 0 8f
cw_ckb ckb 0 8f
cw_up1 up1 0 5f
cw_up2 up2 0 5f
cw_dn dn 0 5f
cw_hold hold 0 30f
cw_din din 0 10f
"""


def clock_pwl(transitions, first, second, ramp):
    """PWL text of a clock that starts at first and moves to the other level through its midpoint at each transition."""
    points = [(0.0, first)]
    level, other = first, second
    for t in transitions:
        points += [(t - ramp / 2, level), (t + ramp / 2, other)]
        level, other = other, level
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise MeasureError("clock ramps overlap")
    return " ".join(f"{t:.9e} {v:.4f}" for t, v in points)


def clock_transitions(first, count, skews):
    """Rises at the bit rate from first, each fall half a UI later plus the skew of its period."""
    if len(skews) != count:
        raise MeasureError("one skew a period")
    transitions = []
    for index, skew in enumerate(skews):
        transitions += [first + index * UI, first + (index + 0.5) * UI + skew]
    return transitions


def segment_plan(phases, delay, first_rise):
    """Bit start times for the warm-up and each segment, the transitions placed (0.5 + phase) UI before a ck rise."""
    starts = []
    windows = []
    bit = 0
    for index, phase in enumerate(phases):
        count = (WARMUP_BITS if index == 0 else 0) + GUARD_BITS + PATTERN_BITS
        shift = delay - (0.5 + phase) * UI
        for _ in range(count):
            starts.append(first_rise + bit * UI + shift)
            bit += 1
        windows.append((starts[-PATTERN_BITS], starts[-PATTERN_BITS] + PATTERN_BITS * UI))
    return starts, windows


def data_pwl(bits, starts, vdd, edge=DATA_EDGE):
    """NRZ data with each bit from its own start time, linear edges, low before the first bit."""
    if len(bits) != len(starts):
        raise MeasureError("one start time a bit")
    if any(later - earlier < 2 * edge for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("bit shorter than its edges")
    points = [(0.0, 0.0)]
    previous = 0
    for bit, start in zip(bits, starts):
        if bit != previous:
            points += [(start, vdd * previous), (start + edge, vdd * bit)]
            previous = bit
    return " ".join(f"{t:.9e} {v:.4f}" for t, v in points)


def segment_charge(time, current, window):
    start, stop = window
    return measure.average(time, current, start, stop) * (stop - start)


def zero_phase(phases, charges):
    """Least-squares line through charge against phase: the phase of zero charge and the charge per UI."""
    if len(phases) != len(charges) or len(phases) < 2:
        raise MeasureError("need two or more phase steps")
    mean_phase = sum(phases) / len(phases)
    mean_charge = sum(charges) / len(charges)
    spread = sum((p - mean_phase) ** 2 for p in phases)
    if spread == 0:
        raise MeasureError("phase steps are equal")
    slope = sum((p - mean_phase) * (q - mean_charge) for p, q in zip(phases, charges)) / spread
    if slope <= 0:
        raise MeasureError(f"pump charge does not rise with phase ({slope:.3g} C/UI)")
    return mean_phase - mean_charge / slope, slope


def segment_phase(transitions, clock_rises, window):
    """Mean sampling phase of the transitions inside a window."""
    inside = [t for t in transitions if window[0] <= t < window[1]]
    phases = [phase for _, phase in measure.sampling_phases(inside, clock_rises)]
    return measure.mean(phases)


def pulse_widths(time, value, level, window):
    """Widths of the high pulses that start inside a window."""
    rises = [t for t in measure.crossings(time, value, level, "rise") if window[0] <= t < window[1]]
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    index = 0
    for rise in rises:
        while index < len(falls) and falls[index] <= rise:
            index += 1
        if index == len(falls):
            break
        widths.append(falls[index] - rise)
    if not widths:
        raise MeasureError("no pulse in the window")
    return widths


def deck(corner, ring, clock, bits, starts, stop):
    """Converters from the clock, detector and pump into lf with vctl held at the locked value."""
    return (rig.OPTIONS + "\n" + rig.supply(corner.vdd)
            + "vhold holdsrc 0 dc 0\nrhold holdsrc hold 1k\n"
            + f"vctlsrc ctlsrc 0 dc {ring['locked_vctl']:.6f}\nrctl ctlsrc vctl {VCTL_SOURCE}\n"
            + f"vndsrc ndsrc 0 dc {ring['nd']:.6f}\nrnd ndsrc nd 10k\n"
            + f"vvpsrc vpsrc 0 dc {ring['vp']:.6f}\nrvp vpsrc vp 1k\n"
            + f"vcleanp cleanp 0 {clock[0]}\nvcleann cleann 0 {clock[1]}\n"
            + f"rcleanp cleanp ringp {CLOCK_SOURCE}\nrcleann cleann ringn {CLOCK_SOURCE}\n"
            + f"vdin dsrc 0 pwl({data_pwl(bits, starts, corner.vdd)})\nrdin dsrc din 500\n"
            + CIRCUIT
            + ".control\nsave " + " ".join(OFFSET_VECTORS) + "\n"
            + f"tran 20p {stop:.9e} 0 50p\n"
            + "wrdata offset.txt " + " ".join(OFFSET_VECTORS) + "\n.endc\n")


def main():
    corner = spice.Corner()
    cpu = []
    ring = skew.ring_run(corner, "ring", cpu)

    phases = list(PHASES)
    first_rise = 2 * UI
    starts, windows = segment_plan(phases, ring["delay"], first_rise)
    count = len(starts) + 2
    transitions = clock_transitions(first_rise, count, [ring["skew"]] * count)
    positive = "pwl(" + clock_pwl(transitions, ring["low"], ring["high"], ring["ramp"]) + ")"
    negative = "pwl(" + clock_pwl(transitions, ring["high"], ring["low"], ring["ramp"]) + ")"
    bits = (measure.prbs7(PATTERN_BITS) * 4)[:len(starts)]
    stop = windows[-1][1] + UI
    spice.run(corner, "offset", deck(corner, ring, (positive, negative), bits, starts, stop), cpu=cpu)
    table = spice.waves(corner, "offset", OFFSET_VECTORS)
    report(table, corner.vdd, windows, ring)
    print(f"cpu_s = {sum(cpu):.1f}")


def report(table, vdd, windows, ring):
    time = table["time"]
    half = vdd / 2
    transitions = measure.crossings(time, table["v(din)"], half, "both", 0.1 * vdd)
    clock = measure.crossings(time, table["v(ck)"], half, "rise", 0.1 * vdd)
    inverse = measure.crossings(time, table["v(ckb)"], half, "rise", 0.1 * vdd)
    phases = [segment_phase(transitions, clock, window) for window in windows]
    counts = [len([t for t in transitions if window[0] <= t < window[1]]) for window in windows]
    charges = [segment_charge(time, table["i(vpump)"], window) / count for window, count in zip(windows, counts)]
    offset, gain = zero_phase(phases, charges)
    for phase, charge in zip(phases, charges):
        print(f"phase {phase:+.4f} UI: {charge * 1e15:+.3f} fC a transition")
    skew = measure.clock_skew([t for t in clock if windows[0][0] <= t < windows[-1][1]], inverse)
    widths = {name: measure.mean(pulse_widths(time, table[f"v({name})"], half, windows[0])) for name in ("up1", "dn", "up2")}

    print(f"offset_ui = {offset:.4f}")
    print(f"gain_c_per_ui = {gain:.4e}")
    print(f"ring_skew_ps = {ring['skew'] * 1e12:.2f}")
    print(f"clock_skew_ps = {skew * 1e12:.2f}")
    print(f"ring_mhz = {ring['frequency'] / 1e6:.3f}")
    print(f"locked_vctl_v = {ring['locked_vctl']:.4f}")
    print(f"converter_delay_ps = {ring['delay'] * 1e12:.1f}")
    # command widths at the first phase step, less the ideal of 0.5 UI for dn and up2
    print(f"up1_width_ps = {widths['up1'] * 1e12:.1f}")
    print(f"dn_excess_ps = {(widths['dn'] - 0.5 * UI) * 1e12:.1f}")
    print(f"up2_excess_ps = {(widths['up2'] - 0.5 * UI) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"offset: {error}")
