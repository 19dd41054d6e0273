"""Holdover frequency and supply pushing of the trimmed VCO subset at the run's supply and temperature.

With --settled the trim and the held points are read from 1.0 to 1.5 us, once the clamp loop has settled
at every corner, as a part trimmed by the datasheet's procedure is: a recorded run, too long for CI."""

import argparse
import sys

import measure
import rig
import spice
from measure import MeasureError

STEP = 0.05


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settled", action="store_true", help="trim and hold on windows from 1.0 to 1.5 us")
    windows = rig.SETTLED_WINDOWS if parser.parse_args().settled else rig.SHORT_WINDOWS
    settle = windows[1][0]
    corner = spice.Corner()
    cpu = []
    stepped_vdd = corner.vdd + STEP if corner.vdd < 1.2 + 1e-9 else corner.vdd - STEP
    held = [("hold", corner.vdd, corner.temp), ("hold_step", stepped_vdd, corner.temp)]
    code, tables = rig.subset_session(corner, "holdover", held, cpu, windows=windows)

    frequency = rig.ck_frequency(tables["hold"], corner.vdd, settle)
    stepped = rig.ck_frequency(tables["hold_step"], stepped_vdd, settle)
    margin = rig.tail_margin(tables["hold"], settle)
    if windows != rig.SHORT_WINDOWS:
        for (wave, vdd, temp), settled in zip(held, (frequency, stepped)):
            short = rig.ck_frequency(tables[wave], vdd, rig.HELD_SETTLE, rig.HELD_STOP)
            print(f"held {wave} at {vdd:.2f} V, {temp:g} C: {settled / 1e6:.3f} MHz ({short / 1e6:.3f} MHz in the bench's window)")

    print(f"trim_code = {code}")
    print(f"holdover_mhz = {frequency / 1e6:.4f}")
    print(f"error_pct = {measure.error_pct(frequency):.4f}")
    print(f"pushing_pct_per_v = {measure.pushing_pct_per_v(frequency, corner.vdd, stepped, stepped_vdd):.4f}")
    print(f"tail_margin_v = {margin:.4f}")
    print(f"cpu_s = {sum(cpu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"holdover: {error}")
