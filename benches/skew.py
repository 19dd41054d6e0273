"""ck-to-ckb skew of the VCO subset in hold with the skew loop settled in its fast mode, and the ring's own
share at ringp and ringn."""

import argparse
import sys

import measure
import rig
import spice
from measure import UI, MeasureError

# The testbench releases the skew loop's reset at 20 ns, once the ring runs. The loop, in its fast mode
# throughout since hold is high, must be within 5 ps of its final width 160 ns later.
RELEASE = 20e-9
SETTLE = RELEASE + 160e-9
STOP = 350e-9
FINAL = STOP - 100e-9
TRIM = "v(xdut.trim)"
SENSE = "v(xdut.sense)"
# with --modes, hold falls once the fast mode has settled and rises again 2 us later
FALL = FINAL
RISE = FALL + 2e-6
MODES_STOP = RISE + 300e-9
WINDOW = 100e-9
# The replica's two toggle states give widths about 100 ps apart, so every width is a mean over
# whole pairs of sense pulses.
PAIRS = 3
VECTORS = ["v(ck)", "v(ckb)", "v(xdut.ringp)", "v(xdut.ringn)", TRIM, SENSE]

STAGES = {"ck": ("v(xdut.ckplus)", "v(xdut.ckminus)"), "ckb": ("v(xdut.ckbplus)", "v(xdut.ckbminus)")}


def following(starts, ends, limit=0.5 * UI):
    """Delay from each start to the first end after it, where that end comes within limit."""
    delays = []
    for start in starts:
        later = [t for t in ends if t > start]
        if later and later[0] - start < limit:
            delays.append(later[0] - start)
    return delays


def converter_split(table, vdd, positive, negative, settle):
    """Converter share of the ck-to-ckb skew (ckb's delay from the ring's falling crossing less ck's from
    its rising one), split at each converter's first-stage crossing, and each first stage's mean level."""
    time = table["time"]
    difference = [p - n for p, n in zip(table[positive], table[negative])]
    swing = max(difference) - min(difference)
    ring = {"ck": [t for t in measure.crossings(time, difference, 0.0, "rise", 0.1 * swing) if t > settle],
            "ckb": [t for t in measure.crossings(time, difference, 0.0, "fall", 0.1 * swing) if t > settle]}
    split = {}
    for clock, (plus, minus) in STAGES.items():
        stage = [p - m for p, m in zip(table[plus], table[minus])]
        stage_swing = max(stage) - min(stage)
        first = measure.crossings(time, stage, 0.0, "rise", 0.1 * stage_swing)
        edges = measure.crossings(time, table[f"v({clock})"], vdd / 2, "rise", 0.1 * vdd)
        to_stage = following(ring[clock], first, 0.25 * UI)
        to_clock = following([t for t in first if t > settle], edges, 0.25 * UI)
        if len(to_stage) < 3 or len(to_clock) < 3:
            raise MeasureError(f"the {clock} converter's first stage does not follow the ring within a quarter UI")
        level = [0.5 * (p + m) for t, p, m in zip(time, table[plus], table[minus]) if t > settle]
        split[clock] = (measure.mean(to_stage), measure.mean(to_clock), measure.mean(level))
    return {"first": split["ckb"][0] - split["ck"][0], "later": split["ckb"][1] - split["ck"][1],
            "ck_level": split["ck"][2], "ckb_level": split["ckb"][2]}


def clock_figures(table, vdd, positive, negative, settle):
    """ck and ring skew, ring frequency, levels and ramp, and the converter delay, after settle."""
    time = table["time"]
    half = vdd / 2
    clock = [t for t in measure.crossings(time, table["v(ck)"], half, "rise", 0.1 * vdd) if t > settle]
    if len(clock) < 6:
        raise MeasureError(f"ck gave {len(clock)} settled rises, the ring did not run")
    inverse = measure.crossings(time, table["v(ckb)"], half, "rise", 0.1 * vdd)
    ring_skew, frequency, crossings = measure.differential_skew(time, table[positive], table[negative], settle)
    low, high, ramp = measure.levels(time, table[positive], settle)
    delays = following(crossings, clock)
    return {"clock_skew": measure.clock_skew(clock, inverse), "skew": ring_skew, "frequency": frequency,
            "low": low, "high": high, "ramp": ramp, "delay": measure.mean(delays),
            "period": (clock[-1] - clock[0]) / (len(clock) - 1)}


def pulse_width(time, sense, vdd, start, pairs=PAIRS):
    """Mean of each sense pulse's high time less half its own period, over the first pairs of whole pulses
    that rise after start. Each pulse's own period is used because the ring's frequency still drifts by up
    to 0.8% at ss, which would otherwise read as width."""
    rises = [t for t in measure.crossings(time, sense, vdd / 2, "rise", 0.1 * vdd) if t > start]
    falls = measure.crossings(time, sense, vdd / 2, "fall", 0.1 * vdd)
    widths = []
    for rise, following in zip(rises, rises[1:]):
        ends = [t for t in falls if rise < t < following]
        if not ends:
            break
        widths.append(ends[0] - rise - (following - rise) / 2)
        if len(widths) == 2 * pairs:
            return measure.mean(widths)
    raise MeasureError(f"fewer than {2 * pairs} whole sense pulses after {start * 1e9:.0f} ns")


def width_steps(table, vdd, period):
    """The replica's width before hold falls, and its largest move from that value in the 2 us after hold
    falls and in the time after hold rises, from windows of WINDOW."""
    time, sense = table["time"], table[SENSE]
    pairs = int(WINDOW / period / 2)
    before = pulse_width(time, sense, vdd, FALL - WINDOW, pairs)
    slow = [pulse_width(time, sense, vdd, FALL + WINDOW * step, pairs) - before
            for step in range(int((RISE - FALL) / WINDOW) - 1)]
    back = [pulse_width(time, sense, vdd, RISE + WINDOW * step, pairs) - before
            for step in range(int((MODES_STOP - RISE) / WINDOW) - 1)]
    return before, measure.worst(slow), measure.worst(back)


def trim_range(corner, body, vectors, null, pairs, cpu):
    """The replica's width with trim forced to each rail, less its width at the loop's null."""
    for name, level in (("low", 0.0), ("high", corner.vdd)):
        forced = body.replace(".control", f"vforcetrim forcetrim 0 dc {level}\nrforcetrim forcetrim xdut.trim 1\n.control", 1)
        forced = forced.replace("wrdata skew.txt", f"wrdata skew_{name}.txt")
        spice.run(corner, f"skew_{name}", forced, cpu=cpu)
        table = spice.waves(corner, f"skew_{name}", vectors)
        width = pulse_width(table["time"], table[SENSE], corner.vdd, FINAL, pairs)
        print(f"trim_{name}_width_ps = {(width - null) * 1e12:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--modes", action="store_true")
    parser.add_argument("--range", action="store_true", help="also run with trim forced to each rail")
    args = parser.parse_args()
    corner = spice.Corner()
    cpu = []
    # the skew hardly moves across one or two codes, and a trim would double the run
    code = rig.expected_code(corner.name)
    vectors = VECTORS + [name for pair in STAGES.values() for name in pair]
    hold = rig.hold_on(corner.vdd)
    stop = STOP
    if args.modes:
        hold = (f"vhold holdsrc 0 pwl(0 {corner.vdd} {FALL:.4e} {corner.vdd} {FALL + 1e-9:.4e} 0 {RISE:.4e} 0 "
                f"{RISE + 1e-9:.4e} {corner.vdd})\nrhold holdsrc hold 1k\n")
        stop = MODES_STOP
    body = (rig.OPTIONS + "\n" + rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(code, corner.vdd, 1) + hold + rig.VCO_SUBSET + rig.power_on_reset(corner.vdd, RELEASE)
            + rig.kick("xdut.ringp", corner.seed, span=rig.SHORT_KICK_SPAN)
            + ".control\nsave " + " ".join(vectors) + "\n"
            + f"tran 20p {stop} 0 50p\n"
            + "wrdata skew.txt " + " ".join(vectors) + "\n.endc\n")
    spice.run(corner, "skew", body, cpu=cpu)
    table = spice.waves(corner, "skew", vectors)
    ring = clock_figures(table, corner.vdd, "v(xdut.ringp)", "v(xdut.ringn)", SETTLE)
    split = converter_split(table, corner.vdd, "v(xdut.ringp)", "v(xdut.ringn)", SETTLE)
    if args.modes:
        fast, fall, rise = width_steps(table, corner.vdd, ring["period"])
        print(f"fast_width_ps = {fast * 1e12:.2f}")
        print(f"hold_fall_step_ps = {fall * 1e12:.2f}")
        print(f"hold_rise_step_ps = {rise * 1e12:.2f}")
        print(f"cpu_s = {sum(cpu):.1f}")
        return
    trim = measure.average(table["time"], table[TRIM], FINAL, STOP)

    # the replica's DN width, which the loop nulls
    final_pairs = int((STOP - FINAL) / ring["period"] / 2) - 1
    width = pulse_width(table["time"], table[SENSE], corner.vdd, FINAL, final_pairs)
    early = pulse_width(table["time"], table[SENSE], corner.vdd, SETTLE)
    if args.range:
        trim_range(corner, body, vectors, width, final_pairs, cpu)
    print(f"trim_code = {code}")
    print(f"clock_skew_ps = {ring['clock_skew'] * 1e12:.2f}")
    print(f"sense_width_ps = {width * 1e12:.2f}")
    print(f"settle_width_ps = {early * 1e12:.2f}")
    print(f"settle_error_ps = {(early - width) * 1e12:.2f}")
    print(f"ring_skew_ps = {ring['skew'] * 1e12:.2f}")
    print(f"ring_mhz = {ring['frequency'] / 1e6:.3f}")
    print(f"ring_low_v = {ring['low']:.4f}")
    print(f"ring_high_v = {ring['high']:.4f}")
    print(f"ring_ramp_ps = {ring['ramp'] * 1e12:.0f}")
    print(f"converter_delay_ps = {ring['delay'] * 1e12:.1f}")
    print(f"converter_share_ps = {(ring['clock_skew'] - ring['skew']) * 1e12:.2f}")
    print(f"first_stage_share_ps = {split['first'] * 1e12:.2f}")
    print(f"later_stage_share_ps = {split['later'] * 1e12:.2f}")
    print(f"ck_first_stage_v = {split['ck_level']:.4f}")
    print(f"ckb_first_stage_v = {split['ckb_level']:.4f}")
    print(f"trim_v = {trim:.4f}")
    print(f"cpu_s = {sum(cpu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"skew: {error}")
