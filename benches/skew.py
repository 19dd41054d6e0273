"""ck-to-ckb skew of the VCO subset in hold, and the ring's own share at ringp and ringn."""

import sys

import measure
import rig
import spice
from measure import UI, MeasureError

SETTLE = 40e-9
STOP = 110e-9
VECTORS = ["v(ck)", "v(ckb)", "v(xdut.ringp)", "v(xdut.ringn)"]
STAGES = {"ck": ("v(xdut.xck.plus)", "v(xdut.xck.minus)"), "ckb": ("v(xdut.xckb.plus)", "v(xdut.xckb.minus)")}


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
            "low": low, "high": high, "ramp": ramp, "delay": measure.mean(delays)}


def main():
    corner = spice.Corner()
    cpu = []
    # the skew hardly moves across one or two codes, and a trim would double the run
    code = rig.expected_code(corner.name)
    vectors = VECTORS + [name for pair in STAGES.values() for name in pair]
    body = (rig.OPTIONS + "\n" + rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(code, corner.vdd, 1) + rig.hold_on(corner.vdd) + rig.VCO_SUBSET
            + rig.kick("xdut.ringp", corner.seed, span=rig.SHORT_KICK_SPAN)
            + ".control\nsave " + " ".join(vectors) + "\n"
            + f"tran 20p {STOP} 0 50p\n"
            + "wrdata skew.txt " + " ".join(vectors) + "\n.endc\n")
    spice.run(corner, "skew", body, cpu=cpu)
    table = spice.waves(corner, "skew", vectors)
    ring = clock_figures(table, corner.vdd, "v(xdut.ringp)", "v(xdut.ringn)", SETTLE)
    split = converter_split(table, corner.vdd, "v(xdut.ringp)", "v(xdut.ringn)", SETTLE)
    print(f"trim_code = {code}")
    print(f"clock_skew_ps = {ring['clock_skew'] * 1e12:.2f}")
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
    print(f"cpu_s = {sum(cpu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"skew: {error}")
