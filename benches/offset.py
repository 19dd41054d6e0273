"""Static sampling-phase offset of the converters, detector and pump on a clock at exactly the bit rate."""

import argparse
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

# one PRBS7 segment at the eye centre; the detector gain is the UP1 current times a UI, read just before
# UP1 ends after a quiet stretch, where a phase step moves its edge, so that one segment gives the phase
# of zero charge. The switched-source UP current takes about 2 ns to rise, so its start is no guide.
PHASE = 0.0
QUIET_BITS = 3
BEFORE_END = (0.15, 0.03)

OFFSET_VECTORS = ["v(din)", "v(ck)", "v(ckb)", "v(up1)", "v(dn)", "v(up2)", "i(vpump)"]

# Both runs list the converters, lf, pd and cp first and in the same order, so that they draw
# the same mismatch in each. The ring run adds vco_core and ref behind them, whose draws are then
# independent of the blocks under test. The offset run replaces those two by the macro's own bias
# devices (ref's 4/8 um NMOS sinks, vco_core's 8/1 um PMOS pump mirror) with their gates held at
# the voltages of the ring run.
BLOCKS = """xck vdd 0 ringp ringn ib_cc1 ck clkconv
xckb vdd 0 ringn ringp ib_cc2 ckb clkconv
xlf vctl 0 lf
xpd vdd 0 din ck ckb hold up1 up2 dn rclk rdata pd
xcp vdd 0 up1 up2 dn hold icp pump cpy cpy cp
vpump pump vctl 0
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

RING = """xvco vdd 0 vctl vsw ib_vco ringp ringn icp visense visense clreplica clreplica vco_core
xref vdd 0 vbg trim4 trim3 trim2 trim1 trim0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor biasx biasx ref
xlosbias ib_los ib_los vdd vdd sg13_lv_pmos w=2u l=2u
cw_vsw vsw 0 15f
cw_vth vth 0 15f
cw_ibvco ib_vco 0 15f
cw_iblos ib_los 0 15f
cw_vpor vpor 0 15f
"""

BIAS = """xmcc1 ib_cc1 nd 0 0 sg13_lv_nmos w=4u l=8u
xmcc2 ib_cc2 nd 0 0 sg13_lv_nmos w=4u l=8u
xicp icp vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
"""

HOLD_RELEASE = 5e-9
GUESS_VCTL = 0.30
RING_STOP = 110e-9
RING_SETTLE = 40e-9
RING_VECTORS = ["v(ck)", "v(ckb)", "v(ringp)", "v(ringn)", "v(vctl)", "v(xvco.vp)", "v(xref.xbias.nd)"]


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


def command_share(up1, dn, up2):
    """Offset in UI that excess widths of the commands give at weights 1, 2 and 1."""
    return -(up1 - 2 * dn + up2) / UI


def segment_charge(time, current, window):
    start, stop = window
    return measure.average(time, current, start, stop) * (stop - start)


def zero_phase(phase, charge, gain):
    """Phase of zero charge on the detector's line through one measured point."""
    if gain <= 0:
        raise MeasureError(f"pump charge does not rise with phase ({gain:.3g} C/UI)")
    return phase - charge / gain


def up_current(time, current, transitions, up_falls, window, quiet=QUIET_BITS * UI, before=BEFORE_END):
    """Mean pump current just before the end of UP1, after each transition in the window that follows a
    quiet stretch, where UP1 runs alone."""
    levels = []
    for earlier, transition in zip(transitions, transitions[1:]):
        if not (window[0] <= transition < window[1] and transition - earlier >= quiet):
            continue
        end = next((fall for fall in up_falls if fall > transition), None)
        if end is None or end - transition < before[0] * UI:
            raise MeasureError(f"no UP1 pulse after the transition at {transition * 1e9:.2f} ns")
        levels.append(measure.average(time, current, end - before[0] * UI, end - before[1] * UI))
    if len(levels) < 4:
        raise MeasureError(f"{len(levels)} transitions after a quiet stretch, too few for the UP1 current")
    return measure.mean(levels)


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


def common(corner, vctl):
    # hold is high at the operating point, as los holds it in the macro, because a free
    # detector with its clocks at mid-rail leaves the operating point unsolved at ss
    return (rig.OPTIONS + "\n" + rig.supply(corner.vdd)
            + f"vhold holdsrc 0 pwl(0 {corner.vdd} {HOLD_RELEASE} {corner.vdd} {HOLD_RELEASE + 100e-12} 0)\n"
            + "rhold holdsrc hold 1k\n"
            + f"vctlsrc ctlsrc 0 dc {vctl:.6f}\nrctl ctlsrc vctl {VCTL_SOURCE}\n")


def transient(name, vectors, stop):
    return (".control\nsave " + " ".join(vectors) + "\n"
            + f"tran 20p {stop:.9e} 0 50p\n"
            + f"wrdata {name}.txt " + " ".join(vectors) + "\n.endc\n")


def ring_run(corner, cpu):
    """The blocks with the ring at a guessed vctl and DIN low: clock figures, bias voltages and the locked vctl."""
    # the trimmed tap sits near the held vctl, so the selector's closing under hold barely moves it
    code = rig.expected_code(corner.name)
    trim = "".join(f"vtrim{bit} trim{bit} 0 dc {rig.level(code >> bit & 1, corner.vdd)}\n" for bit in range(5))
    body = (common(corner, GUESS_VCTL) + rig.bandgap(corner.vbg, corner.rbg) + trim
            + "vdin din 0 dc 0\n" + BLOCKS + RING + rig.kick("ringp", corner.seed, span=rig.SHORT_KICK_SPAN)
            + transient("ring", RING_VECTORS, RING_STOP))
    spice.run(corner, "ring", body, cpu=cpu)
    table = spice.waves(corner, "ring", RING_VECTORS)
    figures = skew.clock_figures(table, corner.vdd, "v(ringp)", "v(ringn)", RING_SETTLE)
    time = table["time"]
    settled = {name: measure.average(time, table[name], RING_SETTLE, time[-1]) for name in RING_VECTORS[4:]}
    figures["locked_vctl"] = settled["v(vctl)"] * BIT_RATE / figures["frequency"]
    figures["vp"] = settled["v(xvco.vp)"]
    figures["nd"] = settled["v(xref.xbias.nd)"]
    return figures


def offset_run(corner, ring, clock, bits, starts, stop, cpu):
    """The blocks from the clock at the bit rate, vctl held at the locked value."""
    body = (common(corner, ring["locked_vctl"])
            + f"vndsrc ndsrc 0 dc {ring['nd']:.6f}\nrnd ndsrc nd 10k\n"
            + f"vvpsrc vpsrc 0 dc {ring['vp']:.6f}\nrvp vpsrc vp 1k\n"
            + f"vcleanp cleanp 0 {clock[0]}\nvcleann cleann 0 {clock[1]}\n"
            + f"rcleanp cleanp ringp {CLOCK_SOURCE}\nrcleann cleann ringn {CLOCK_SOURCE}\n"
            + f"vdin dsrc 0 pwl({data_pwl(bits, starts, corner.vdd)})\nrdin dsrc din 500\n"
            + BLOCKS + BIAS + transient("offset", OFFSET_VECTORS, stop))
    spice.run(corner, "offset", body, cpu=cpu)
    return spice.waves(corner, "offset", OFFSET_VECTORS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--skew", type=float, default=0.0, help="duty error in ps added to the ring's own")
    args = parser.parse_args()
    corner = spice.Corner()
    cpu = []
    ring = ring_run(corner, cpu)
    applied = ring["skew"] + args.skew * 1e-12

    first_rise = 2 * UI
    starts, windows = segment_plan((PHASE,), ring["delay"], first_rise)
    count = len(starts) + 2
    transitions = clock_transitions(first_rise, count, [applied] * count)
    positive = "pwl(" + clock_pwl(transitions, ring["low"], ring["high"], ring["ramp"]) + ")"
    negative = "pwl(" + clock_pwl(transitions, ring["high"], ring["low"], ring["ramp"]) + ")"
    bits = (measure.prbs7(PATTERN_BITS) * 4)[:len(starts)]
    stop = windows[-1][1] + UI
    table = offset_run(corner, ring, (positive, negative), bits, starts, stop, cpu)
    report(table, corner.vdd, windows[0], ring)
    print(f"applied_skew_ps = {applied * 1e12:.2f}")
    print(f"ring_cpu_s = {cpu[0]:.1f}")
    print(f"cpu_s = {sum(cpu):.1f}")


def report(table, vdd, window, ring):
    time = table["time"]
    half = vdd / 2
    transitions = measure.crossings(time, table["v(din)"], half, "both", 0.1 * vdd)
    clock = measure.crossings(time, table["v(ck)"], half, "rise", 0.1 * vdd)
    inverse = measure.crossings(time, table["v(ckb)"], half, "rise", 0.1 * vdd)
    phase = segment_phase(transitions, clock, window)
    count = len([t for t in transitions if window[0] <= t < window[1]])
    charge = segment_charge(time, table["i(vpump)"], window) / count
    up_falls = measure.crossings(time, table["v(up1)"], half, "fall", 0.1 * vdd)
    gain = up_current(time, table["i(vpump)"], transitions, up_falls, window) * UI
    offset = zero_phase(phase, charge, gain)
    print(f"phase {phase:+.4f} UI: {charge * 1e15:+.3f} fC a transition")
    skew = measure.clock_skew([t for t in clock if window[0] <= t < window[1]], inverse)
    widths = {name: measure.mean(pulse_widths(time, table[f"v({name})"], half, window)) for name in ("up1", "dn", "up2")}

    print(f"offset_ui = {offset:.4f}")
    print(f"gain_c_per_ui = {gain:.4e}")
    print(f"ring_skew_ps = {ring['skew'] * 1e12:.2f}")
    print(f"ring_clock_skew_ps = {ring['clock_skew'] * 1e12:.2f}")
    print(f"clock_skew_ps = {skew * 1e12:.2f}")
    print(f"ring_mhz = {ring['frequency'] / 1e6:.3f}")
    print(f"locked_vctl_v = {ring['locked_vctl']:.4f}")
    print(f"converter_delay_ps = {ring['delay'] * 1e12:.1f}")
    # command widths against their ideals, and the offset that they alone would give; the rest is the pump's own
    excess = {"up1": widths["up1"] - (0.5 + phase) * UI, "dn": widths["dn"] - 0.5 * UI,
              "up2": widths["up2"] - 0.5 * UI}
    command = command_share(excess["up1"], excess["dn"], excess["up2"])
    for name in ("up1", "dn", "up2"):
        print(f"{name}_excess_ps = {excess[name] * 1e12:.1f}")
    print(f"command_share_ui = {command:.4f}")
    print(f"pump_share_ui = {offset - command:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"offset: {error}")
