"""Holdover frequency and supply pushing of the trimmed VCO subset at the run's supply and temperature."""

import sys

import measure
import rig
import spice
from measure import MeasureError

STEP = 0.05


def main():
    corner = spice.Corner()
    cpu = []
    code, _ = rig.trim_search(corner, cpu)

    held, margin = rig.subset_frequency(corner, code, corner.vdd, corner.temp, "hold", cpu, probes=[rig.TAIL_MARGIN])
    stepped_vdd = corner.vdd + STEP if corner.vdd < 1.2 + 1e-9 else corner.vdd - STEP
    stepped = rig.subset_frequency(corner, code, stepped_vdd, corner.temp, "hold_step", cpu)

    print(f"trim_code = {code}")
    print(f"holdover_mhz = {held / 1e6:.4f}")
    print(f"error_pct = {measure.error_pct(held):.4f}")
    print(f"pushing_pct_per_v = {measure.pushing_pct_per_v(held, corner.vdd, stepped, stepped_vdd):.4f}")
    print(f"tail_margin_v = {margin:.4f}")
    print(f"cpu_s = {sum(cpu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"holdover: {error}")
