"""ck-to-ckb skew of the VCO subset in hold with the skew loop settled in its fast mode, and the ring's own
share at ringp and ringn."""

import argparse
import sys

import measure
import rig
import spice
from measure import UI, MeasureError

# the skew loop, in its fast mode throughout since hold is high, settles within 160 ns of the reset that
# the testbench releases at 20 ns, once the ring runs
SETTLE = 180e-9
STOP = 250e-9
TRIM = "v(xdut.trim)"
SENSE = "v(xdut.sense)"
# with --modes, hold falls once the fast mode has settled and rises again 2 us later
FALL = SETTLE + 20e-9
RISE = FALL + 2e-6
MODES_STOP = RISE + 300e-9
WINDOW = 100e-9
VECTORS = ["v(ck)", "v(ckb)", "v(xdut.ringp)", "v(xdut.ringn)", TRIM, SENSE]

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
    delays = []
    for crossing in crossings:
        later = [t for t in clock if t > crossing]
        if later and later[0] - crossing < 0.5 * UI:
            delays.append(later[0] - crossing)
    return {"clock_skew": measure.clock_skew(clock, inverse), "skew": ring_skew, "frequency": frequency,
            "low": low, "high": high, "ramp": ramp, "delay": measure.mean(delays),
            "period": (clock[-1] - clock[0]) / (len(clock) - 1)}


def width_steps(table, vdd, period):
    """The replica's width in windows of WINDOW: its settled value in fast mode, and its largest move from
    that value in the 2 us after hold falls and in the time after hold rises."""
    time, sense = table["time"], table[SENSE]

    def width(start):
        # half a period in, so that the cut at the window's start is not taken for a pulse
        window = [v if start <= t < start + WINDOW + period else 0.0 for t, v in zip(time, sense)]
        return measure.high_time(time, window, vdd / 2, start + period / 2) - period / 2

    fast = width(SETTLE)
    slow = [width(SETTLE + WINDOW * step) - fast for step in range(1, int((RISE - SETTLE) / WINDOW))]
    back = width(RISE + WINDOW) - fast
    return fast, measure.worst(slow), back


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--modes", action="store_true")
    args = parser.parse_args()
    corner = spice.Corner()
    cpu = []
    # the skew hardly moves across one or two codes, and a trim would double the run
    code = rig.expected_code(corner.name)
    hold = rig.hold_on(corner.vdd)
    stop = STOP
    if args.modes:
        hold = (f"vhold holdsrc 0 pwl(0 {corner.vdd} {FALL:.4e} {corner.vdd} {FALL + 1e-9:.4e} 0 {RISE:.4e} 0 "
                f"{RISE + 1e-9:.4e} {corner.vdd})\nrhold holdsrc hold 1k\n")
        stop = MODES_STOP
    body = (rig.OPTIONS + "\n" + rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(code, corner.vdd, 1) + hold + rig.VCO_SUBSET + rig.power_on_reset(corner.vdd)
            + rig.kick("xdut.ringp", corner.seed, span=rig.SHORT_KICK_SPAN)
            + ".control\nsave " + " ".join(VECTORS) + "\n"
            + f"tran 20p {stop} 0 50p\n"
            + "wrdata skew.txt " + " ".join(VECTORS) + "\n.endc\n")
    spice.run(corner, "skew", body, cpu=cpu)
    table = spice.waves(corner, "skew", VECTORS)
    ring = clock_figures(table, corner.vdd, "v(xdut.ringp)", "v(xdut.ringn)", SETTLE)
    if args.modes:
        fast, fall, rise = width_steps(table, corner.vdd, ring["period"])
        print(f"fast_width_ps = {fast * 1e12:.2f}")
        print(f"hold_fall_step_ps = {fall * 1e12:.2f}")
        print(f"hold_rise_step_ps = {rise * 1e12:.2f}")
        print(f"cpu_s = {sum(cpu):.1f}")
        return
    trim = measure.average(table["time"], table[TRIM], SETTLE, STOP)
    # the replica's DN width, which the loop nulls
    width = measure.high_time(table["time"], table[SENSE], corner.vdd / 2, SETTLE) - ring["period"] / 2
    print(f"trim_code = {code}")
    print(f"clock_skew_ps = {ring['clock_skew'] * 1e12:.2f}")
    print(f"sense_width_ps = {width * 1e12:.2f}")
    print(f"ring_skew_ps = {ring['skew'] * 1e12:.2f}")
    print(f"ring_mhz = {ring['frequency'] / 1e6:.3f}")
    print(f"ring_low_v = {ring['low']:.4f}")
    print(f"ring_high_v = {ring['high']:.4f}")
    print(f"ring_ramp_ps = {ring['ramp'] * 1e12:.0f}")
    print(f"converter_delay_ps = {ring['delay'] * 1e12:.1f}")
    print(f"trim_v = {trim:.4f}")
    print(f"cpu_s = {sum(cpu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"skew: {error}")
