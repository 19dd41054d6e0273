"""Power-up of the whole macro with PRBS7 on DIN from the start of the supply ramp."""

import sys

import measure
import rig
import spice
from measure import UI, MeasureError

RAMP = 200e-9
STOP = 1.2e-6
FIRST = 0.5e-6
PAUSE = 0.1e-6
LONGEST_GAP = 20e-9
HELD = 200e-9
VECTORS = ["v(vdd)", "v(xdut.ringp)", "v(xdut.vsw)", "v(xdut.vctl)", "v(xdut.hold)"]


def ramp(vdd):
    return f"vsup vsrc 0 pwl(0 0 {RAMP} {vdd})\nrsup vsrc vdd 1\n"


def full_swing_start(time, ring, swing, gap=LONGEST_GAP):
    """First ring rise after which every cycle reaches 20% and 80% of the swing, with no gap longer than gap."""
    rises = measure.crossings(time, ring, 0.5 * swing, "rise", hysteresis=0.3 * swing)
    if len(rises) < 4:
        raise MeasureError(f"the ring gave {len(rises)} full-swing cycles")
    start = rises[0]
    for earlier, later in zip(rises, rises[1:]):
        if later - earlier > gap:
            start = later
    if time[-1] - rises[-1] > gap:
        raise MeasureError("the ring stopped before the end of the run")
    return start


def started(table, vdd, held=HELD):
    """Time from the supply's 90% point to the ring's full swing, once the ring has held full swing for held."""
    time = table["time"]
    powered = measure.crossings(time, table["v(vdd)"], 0.9 * vdd, "rise")
    if not powered:
        raise MeasureError("the supply never reached 90%")
    start = full_swing_start(time, table["v(xdut.ringp)"], table["v(xdut.vsw)"][-1])
    if time[-1] - start < held:
        raise MeasureError(f"the ring reached full swing only {(time[-1] - start) * 1e9:.0f} ns before the end of the run")
    return start - powered[0]


def main():
    corner = spice.Corner()
    cpu = []
    code = rig.trim_search(corner, cpu)
    bits = measure.prbs7(int(STOP / UI))
    driver = (f"vdin dsrc 0 pwl({rig.data_pwl(bits, RAMP, corner.vdd)})\nrdin dsrc din 500\n")
    body = (rig.OPTIONS + "\n" + ramp(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg, ramp=RAMP)
            + rig.pins(code, corner.vdd, 0, ramp=RAMP) + driver + rig.MACRO + rig.kick("xdut.ringp", corner.seed, start=RAMP))

    def done():
        try:
            started(spice.waves(corner, "startup", VECTORS), corner.vdd)
        except MeasureError:
            return False
        return True

    # pause every 100 ns and end once the ring has held full swing for 200 ns
    stops = [FIRST + index * PAUSE for index in range(round((STOP - FIRST) / PAUSE) + 1)]
    before = len(cpu)
    with spice.Session(corner, "startup", body, cpu=cpu) as session:
        session.command("save " + " ".join(VECTORS))
        session.transient(f"tran 20p {STOP:.9e} 0 50p", stops, "wrdata startup.txt " + " ".join(VECTORS), done)
    table = spice.waves(corner, "startup", VECTORS)
    print(f"trim_code = {code}")
    print(f"start_ns = {started(table, corner.vdd) * 1e9:.2f}")
    print(f"vctl_end_v = {table['v(xdut.vctl)'][-1]:.4f}")
    print(f"cpu_s_per_us = {sum(cpu[before:]) / (table['time'][-1] * 1e6):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
