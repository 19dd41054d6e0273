"""Ring frequency at fixed vctl and vsw at 0, 27 and 85 C, the ring's own share of the holdover drift."""

import sys

import measure
import rig
import spice
from measure import MeasureError

VCTL = 0.30
VSW = 0.40
TEMPERATURES = (0, 27, 85)
STOP = 110e-9
SETTLE = 40e-9


def ring_frequency(corner, temp, cpu):
    name = f"ring_{temp}"
    body = (rig.OPTIONS + "\n" + rig.supply(corner.vdd)
            + f"vctlsrc vctlsrc 0 dc {VCTL}\nrctl vctlsrc vctl 7k\ncctl vctl 0 2p\n"
            + f"vswsrc vswsrc 0 dc {VSW}\nrsw vswsrc vsw 10k\n"
            + "xvco vdd 0 vctl vsw ib_vco ringp ringn icp visense visense clreplica clreplica vco_core\n"
            + "xck vdd 0 ringp ringn ib_cc1 ck clkconv\nxckb vdd 0 ringn ringp ib_cc2 ckb clkconv\n"
            + "cck ck 0 15f\ncckb ckb 0 10f\nxicpload icp icp 0 0 sg13_lv_nmos w=4u l=1u\n"
            + "ibvco ib_vco 0 5u\nibcc1 ib_cc1 0 5u\nibcc2 ib_cc2 0 5u\n"
            + rig.kick("ringp", corner.seed)
            + ".control\nsave v(ck)\n" + f"tran 0.5n {STOP} 0 100p\n" + f"wrdata {name}.txt v(ck)\n.endc\n")
    spice.run(corner, name, body, temp=temp, cpu=cpu)
    table = spice.waves(corner, name, ["v(ck)"])
    rises = measure.crossings(table["time"], table["v(ck)"], corner.vdd / 2, "rise", 0.1 * corner.vdd)
    return measure.frequency([t for t in rises if t > SETTLE])


def main():
    corner = spice.Corner()
    cpu = []
    found = {temp: ring_frequency(corner, temp, cpu) for temp in TEMPERATURES}
    for temp, frequency in found.items():
        print(f"ring_{temp}c_mhz = {frequency / 1e6:.3f}")
    for temp in (0, 85):
        print(f"drift_{temp}c_pct = {100 * (found[temp] / found[27] - 1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ring_temperature: {error}")
