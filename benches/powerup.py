"""Power-up of the whole macro with PRBS7 on DIN from the start of a slow supply ramp, through the power-on hold to lock.

The power-on hold lasts 9 to 13 us after the supply is valid, so the run is 14 us long."""

import argparse
import sys

import lock
import measure
import rig
import spice
import startup
from measure import UI, MeasureError

RAMP = 2e-6
STOP = 20e-6
FIRST = 10e-6
PAUSE = 1e-6
PERIOD = 127
VECTORS = ["v(vdd)", "v(din)", "v(xdut.ck)", "v(rclk)", "v(rdata)", "v(xdut.hold)", "v(xdut.vctl)"]


def release_and_lock(table, vdd, sent):
    """Last fall of hold and the lock time after it, or None for each that has not happened yet."""
    time = table["time"]
    half = vdd / 2
    if table["v(xdut.hold)"][-1] > half:
        return None, None
    release = measure.crossings(time, table["v(xdut.hold)"], half, "fall", 0.1 * vdd)[-1]
    _, _, _, phases, _, flags = lock.retiming(table, vdd, sent, 0.0, release)
    return release, measure.lock_time(phases, flags, release)


def settled(table, vdd, sent):
    """Whether hold has released and the loop has held lock for a PRBS7 period since."""
    release, locked = release_and_lock(table, vdd, sent)
    return locked is not None and release + locked + PERIOD * UI <= table["time"][-1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", type=float, default=STOP, help="run length in seconds")
    stop = parser.parse_args().stop
    corner = spice.Corner()
    cpu = []
    code = rig.trim_search(corner, cpu)
    trim_cpu = sum(cpu)
    sent = measure.prbs7(int(stop / UI))
    driver = f"vdin dsrc 0 pwl({rig.data_pwl(sent, 0.0, corner.vdd, first=0, ramp=RAMP)})\nrdin dsrc din 500\n"
    body = (rig.OPTIONS + "\n" + f"vsup vsrc 0 pwl(0 0 {RAMP} {corner.vdd})\nrsup vsrc vdd 1\n"
            + rig.bandgap(corner.vbg, corner.rbg, ramp=RAMP) + rig.pins(code, corner.vdd, 0, ramp=RAMP) + driver
            + rig.MACRO + rig.kick("xdut.ringp", corner.seed, start=RAMP))
    stops = [t for t in (FIRST + index * PAUSE for index in range(round((stop - FIRST) / PAUSE))) if t < stop] + [stop]
    with spice.Session(corner, "powerup", body, cpu=cpu) as session:
        session.command("save " + " ".join(VECTORS))
        session.transient(f"tran 0.5n {stop:.9e} 0 100p", stops, "wrdata powerup.txt " + " ".join(VECTORS),
                          lambda: settled(spice.waves(corner, "powerup", VECTORS), corner.vdd, sent))
    table = spice.waves(corner, "powerup", VECTORS)
    time = table["time"]
    half = corner.vdd / 2
    valid = measure.crossings(time, table["v(vdd)"], 0.9 * corner.vdd, "rise")
    if not valid:
        raise MeasureError("the supply never became valid")
    clocks = measure.crossings(time, table["v(xdut.ck)"], half, "rise", 0.1 * corner.vdd)
    print(f"ring_full_swing_us = {startup.full_swing_start(time, table['v(xdut.ck)'], corner.vdd) * 1e6:.3f}")
    print(f"end_frequency_mhz = {measure.frequency([t for t in clocks if t > time[-1] - 200e-9]) / 1e6:.3f}")
    print(f"vctl_end_v = {table['v(xdut.vctl)'][-1]:.4f}")
    release, locked = release_and_lock(table, corner.vdd, sent)
    if release is None:
        print(f"powerup: hold still high {(time[-1] - valid[0]) * 1e6:.3f} us after the supply became valid")
    else:
        _, _, _, _, _, flags = lock.retiming(table, corner.vdd, sent, 0.0, release)
        print(f"hold_after_valid_us = {(release - valid[0]) * 1e6:.3f}")
        if locked is None:
            print("powerup: the loop did not stay locked for a PRBS7 period before the end of the run")
        else:
            print(f"lock_after_release_us = {locked * 1e6:.3f}")
        print(f"errors_last_period = {sum(flag for _, flag in flags[-PERIOD:])}")
    print(f"trim_code = {code}")
    print(f"simulated_us = {time[-1] * 1e6:.2f}")
    print(f"cpu_s_per_us = {(sum(cpu) - trim_cpu) / (time[-1] * 1e6):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"powerup: {error}")
