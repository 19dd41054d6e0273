"""ck-to-ckb skew of the VCO subset in hold, and the ring's own share at ringp and ringn."""

import sys

import measure
import rig
import spice
from measure import BIT_RATE, UI, MeasureError

SETTLE = 40e-9
STOP = 110e-9
BIAS = ["v(xdut.vctl)", "v(xdut.xvco.vp)", "v(xdut.xref.xbias.nd)"]
VECTORS = ["v(ck)", "v(ckb)", "v(xdut.ringp)", "v(xdut.ringn)"] + BIAS

# trim code that the lock bench's search picks at each process corner; the skew hardly moves
# across one or two codes, and a search would triple the run
CODES = {"tt": 17, "ss": 26, "ff": 7}


def corner_code(name):
    process = name.split("_")[0]
    if process not in CODES:
        raise MeasureError(f"no trim code for corner {name}")
    return CODES[process]


def ring_run(corner, name, cpu):
    """The subset in hold: ck and ring skew, ring frequency, levels and ramp, converter delay and bias voltages."""
    code = corner_code(corner.name)
    body = (rig.OPTIONS + "\n" + rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(code, corner.vdd, 1) + rig.hold_on(corner.vdd) + rig.VCO_SUBSET
            + rig.kick("xdut.ringp", corner.seed)
            + ".control\nsave " + " ".join(VECTORS) + "\n"
            + f"tran 20p {STOP} 0 50p\n"
            + f"wrdata {name}.txt " + " ".join(VECTORS) + "\n.endc\n")
    spice.run(corner, name, body, cpu=cpu)
    table = spice.waves(corner, name, VECTORS)
    time = table["time"]
    half = corner.vdd / 2
    clock = [t for t in measure.crossings(time, table["v(ck)"], half, "rise", 0.1 * corner.vdd) if t > SETTLE]
    if len(clock) < 6:
        raise MeasureError(f"ck gave {len(clock)} settled rises, the ring did not run")
    inverse = measure.crossings(time, table["v(ckb)"], half, "rise", 0.1 * corner.vdd)
    ring_skew, frequency, crossings = measure.differential_skew(time, table["v(xdut.ringp)"],
                                                               table["v(xdut.ringn)"], SETTLE)
    low, high, ramp = measure.levels(time, table["v(xdut.ringp)"], SETTLE)
    delays = []
    for crossing in crossings:
        later = [t for t in clock if t > crossing]
        if later and later[0] - crossing < 0.5 * UI:
            delays.append(later[0] - crossing)
    settled = {name: measure.average(time, table[name], SETTLE, time[-1]) for name in BIAS}
    return {"code": code, "clock_skew": measure.clock_skew(clock, inverse), "skew": ring_skew,
            "frequency": frequency, "low": low, "high": high, "ramp": ramp, "delay": measure.mean(delays),
            "locked_vctl": settled["v(xdut.vctl)"] * BIT_RATE / frequency,
            "vp": settled["v(xdut.xvco.vp)"], "nd": settled["v(xdut.xref.xbias.nd)"]}


def main():
    corner = spice.Corner()
    cpu = []
    ring = ring_run(corner, "skew", cpu)
    print(f"trim_code = {ring['code']}")
    print(f"clock_skew_ps = {ring['clock_skew'] * 1e12:.2f}")
    print(f"ring_skew_ps = {ring['skew'] * 1e12:.2f}")
    print(f"ring_mhz = {ring['frequency'] / 1e6:.3f}")
    print(f"ring_low_v = {ring['low']:.4f}")
    print(f"ring_high_v = {ring['high']:.4f}")
    print(f"ring_ramp_ps = {ring['ramp'] * 1e12:.0f}")
    print(f"converter_delay_ps = {ring['delay'] * 1e12:.1f}")
    print(f"cpu_s = {sum(cpu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"skew: {error}")
