"""Start-up of vco_core alone from a supply ramp, with its two clock converters' input stages as loads."""

import sys

import measure
import rig
import spice
from measure import MeasureError
from startup import full_swing_start

RAMP = 200e-9
STOP = 1.3e-6
BIAS = 5.25e-6
TAP = 0.52236
SETTLED = 300e-9
VECTORS = ["v(vdd)", "v(ringp)", "v(vsw)"]


def strings(corner):
    """The bandgap through its output resistance into the reference string (vsw at 0.70) and the trim
    string (vctl at code 16 through the tap mux and selector), all rising with the supply."""
    return (rig.bandgap(corner.vbg, corner.rbg, ramp=RAMP)
            + ".func rlen(r, w) {(r - 70e-6/w)*(w + 12n)/260}\n"
            + "xswtop vbg vsw 0 rppd w=1u l={rlen(18k, 1u)}\n"
            + "xswbottom vsw 0 0 rppd w=1u l={rlen(42k, 1u)}\n"
            + "xcsw vsw 0 cap_cmim w=36.5u l=36.5u\n"
            + f"xtrimtop vbg tap 0 rppd w=1u l={{rlen({(1 - TAP) * 30e3:.0f}, 1u)}}\n"
            + f"xtrimbottom tap 0 0 rppd w=1u l={{rlen({TAP * 30e3:.0f}, 1u)}}\n"
            + "xmux tap vctl 0 rppd w=1u l={rlen(5k, 1u)}\n")


def bias():
    """Bias lines sunk by long nmos from a diode, as in the reference block."""
    return (f"iref vdd nd pwl(0 0 {RAMP} {BIAS})\n"
            "xnd nd nd 0 0 sg13_lv_nmos w=4u l=8u\n"
            "xsvco ib_vco nd 0 0 sg13_lv_nmos w=4u l=8u\n"
            "xscc1 ib_cc1 nd 0 0 sg13_lv_nmos w=4u l=8u\n"
            "xscc2 ib_cc2 nd 0 0 sg13_lv_nmos w=4u l=8u\n")


def converter_input(name, inp, inn, ib):
    """The input stage of one clkconv, bias diode, tail, pair and rppd loads, as the ring's load."""
    return (f"x{name}bias {ib} {ib} vdd vdd sg13_lv_pmos w=2u l=0.5u\n"
            f"x{name}tail {name}_common {ib} vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8\n"
            f"x{name}in1 {name}_minus {inp} {name}_common {name}_common sg13_lv_pmos w=12u l=0.5u ng=4\n"
            f"x{name}in2 {name}_plus {inn} {name}_common {name}_common sg13_lv_pmos w=12u l=0.5u ng=4\n"
            f"x{name}load1 {name}_minus 0 0 rppd w=1u l=48u\n"
            f"x{name}load2 {name}_plus 0 0 rppd w=1u l=48u\n")


# clkconv has no layout yet, so the ring is loaded by copies of the converters' input stages,
# whose pair gates are all that the ring sees of them
DUT = ("xvco vdd 0 vctl vsw ib_vco ringp ringn icp visense visense clreplica clreplica vco_core\n"
       + converter_input("ck", "ringp", "ringn", "ib_cc1")
       + converter_input("ckb", "ringn", "ringp", "ib_cc2")
       + "xicpload icp icp 0 0 sg13_lv_nmos w=4u l=1u\n"
       "cw_vctl vctl 0 30f\ncw_vsw vsw 0 15f\ncw_ibvco ib_vco 0 15f\ncw_ibcc1 ib_cc1 0 10f\n"
       "cw_ibcc2 ib_cc2 0 10f\ncw_icp icp 0 10f\ncw_ringp ringp 0 5f\ncw_ringn ringn 0 5f\n")


def start_ns(time, supply, ring, swing, vdd):
    """Time from the supply reaching 90% to the start of full-swing running, in ns."""
    powered = measure.crossings(time, supply, 0.9 * vdd, "rise")
    if not powered:
        raise MeasureError("the supply never reached 90%")
    return (full_swing_start(time, ring, swing) - powered[0]) * 1e9


def settled_mhz(time, ring, swing, window=SETTLED):
    """Ring frequency over the last window of the run, in MHz."""
    rises = measure.crossings(time, ring, 0.5 * swing, "rise", hysteresis=0.3 * swing)
    rises = [t for t in rises if t >= time[-1] - window]
    return measure.frequency(rises) * 1e-6


def main():
    corner = spice.Corner()
    cpu = []
    body = (rig.OPTIONS + "\n"
            + f"vsup vsrc 0 pwl(0 0 {RAMP} {corner.vdd})\nrsup vsrc vdd 1\n"
            + strings(corner) + bias() + DUT + rig.kick("ringp", corner.seed, start=RAMP)
            + ".control\nsave " + " ".join(VECTORS) + "\n"
            + f"tran 20p {STOP} 0 50p\n"
            + "wrdata ring.txt " + " ".join(VECTORS) + "\n.endc\n")
    spice.run(corner, "ring", body, cpu=cpu)
    table = spice.waves(corner, "ring", VECTORS)
    start = start_ns(table["time"], table["v(vdd)"], table["v(ringp)"], table["v(vsw)"][-1], corner.vdd)
    print(f"start_ns = {start:.2f}")
    print(f"ring_mhz = {settled_mhz(table['time'], table['v(ringp)'], table['v(vsw)'][-1]):.2f}")
    print(f"vsw_end_v = {table['v(vsw)'][-1]:.4f}")
    print(f"cpu_s_per_us = {sum(cpu) / (STOP * 1e6):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ring: {error}")
