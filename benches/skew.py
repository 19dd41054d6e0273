"""ck-to-ckb skew of the VCO subset in hold with the skew loop settled in its fast mode, and the ring's own
share at ringp and ringn."""

import sys

import measure
import rig
import spice
from measure import UI, MeasureError

# the skew loop, in its fast mode throughout since hold is high, settles within about 380 ns of the reset
# that the testbench releases at 20 ns, once the ring runs
SETTLE = 400e-9
STOP = 470e-9
TRIM = "v(xdut.trim)"
VECTORS = ["v(ck)", "v(ckb)", "v(xdut.ringp)", "v(xdut.ringn)", TRIM]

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
            "low": low, "high": high, "ramp": ramp, "delay": measure.mean(delays)}


def main():
    corner = spice.Corner()
    cpu = []
    # the skew hardly moves across one or two codes, and a trim would double the run
    code = rig.expected_code(corner.name)
    body = (rig.OPTIONS + "\n" + rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(code, corner.vdd, 1) + rig.hold_on(corner.vdd) + rig.VCO_SUBSET + rig.power_on_reset(corner.vdd)
            + rig.kick("xdut.ringp", corner.seed, span=rig.SHORT_KICK_SPAN)
            + ".control\nsave " + " ".join(VECTORS) + "\n"
            + f"tran 20p {STOP} 0 50p\n"
            + "wrdata skew.txt " + " ".join(VECTORS) + "\n.endc\n")
    spice.run(corner, "skew", body, cpu=cpu)
    table = spice.waves(corner, "skew", VECTORS)
    ring = clock_figures(table, corner.vdd, "v(xdut.ringp)", "v(xdut.ringn)", SETTLE)
    trim = measure.average(table["time"], table[TRIM], SETTLE, STOP)
    print(f"trim_code = {code}")
    print(f"clock_skew_ps = {ring['clock_skew'] * 1e12:.2f}")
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
