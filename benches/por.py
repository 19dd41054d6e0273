"""Power-on hold of los and ref with PRBS7 on DIN from the start of the supply ramp."""

import sys

import measure
import rig
import spice
from measure import UI, MeasureError

RAMP = 1e-6
STOP = 16e-6
FIRST = 6e-6
PAUSE = 0.5e-6
HELD = 0.3e-6
VALID = 0.95
VECTORS = ["v(vdd)", "v(hold)"]

# without the VCO the trim code only picks the tap that the selector puts on vctl, which los never sees,
# so the bench holds the middle code and runs no trim search
CODE = 16


def hold_after_valid(time, supply, hold, vdd, valid=VALID):
    """From the supply's first rise through valid x vdd to the last release of hold, which must stay released."""
    powered = measure.crossings(time, supply, valid * vdd, "rise")
    released = measure.crossings(time, hold, vdd / 2, "fall", 0.1 * vdd)
    if not powered:
        raise MeasureError("the supply never became valid")
    if not released or hold[-1] > vdd / 2:
        raise MeasureError("hold never released")
    return released[-1] - powered[0]


def released(table, vdd, held=HELD):
    """Whether hold has released after a valid supply and stayed released for held."""
    time = table["time"]
    try:
        after = hold_after_valid(time, table["v(vdd)"], table["v(hold)"], vdd)
    except MeasureError:
        return False
    powered = measure.crossings(time, table["v(vdd)"], VALID * vdd, "rise")[0]
    return time[-1] - (powered + after) >= held


def main():
    corner = spice.Corner()
    cpu = []
    sent = measure.prbs7(int(STOP / UI))
    driver = f"vdin dsrc 0 pwl({rig.data_pwl(sent, 0.0, corner.vdd, first=0, ramp=RAMP)})\nrdin dsrc din 500\n"
    body = (rig.OPTIONS + "\n" + f"vsup vsrc 0 pwl(0 0 {RAMP} {corner.vdd})\nrsup vsrc vdd 1\n"
            + rig.bandgap(corner.vbg, corner.rbg) + rig.pins(CODE, corner.vdd, 0, ramp=RAMP) + driver
            + rig.LOS_WITH_REF)

    # pause every 0.5 us from 6 us and end once hold has stayed released for 0.3 us; 16 us bounds the run.
    # Every data edge is a PWL corner that the step lands on, so a 1 ns step bound in between moves the
    # hold time by 0.001 us against a 200 ps bound (10.817 against 10.818 us at tt) for 42% less CPU
    stops = [FIRST + index * PAUSE for index in range(round((STOP - FIRST) / PAUSE) + 1)]
    before = len(cpu)
    with spice.Session(corner, "por", body, cpu=cpu) as session:
        session.command("save " + " ".join(VECTORS))
        session.transient(f"tran 1n {STOP:.9e} 0 1n", stops, "wrdata por.txt " + " ".join(VECTORS),
                          lambda: released(spice.waves(corner, "por", VECTORS), corner.vdd))
    table = spice.waves(corner, "por", VECTORS)
    after = hold_after_valid(table["time"], table["v(vdd)"], table["v(hold)"], corner.vdd)
    print(f"hold_us = {after * 1e6:.3f}")
    print(f"cpu_s_per_us = {sum(cpu[before:]) / (table['time'][-1] * 1e6):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"por: {error}")
