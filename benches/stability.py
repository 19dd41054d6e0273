"""Loop gain of every feedback amplifier in the macro, each opened at its feedback input port."""

import math
import sys

import measure
import rig
import spice
from measure import MeasureError

# loop name: (feedback node, amplifier input)
LOOPS = {
    "vco_core_vi": ("visense", "vifb"),
    "vco_core_clamp": ("clreplica", "clampfb"),
    "cp_replica": ("cpy", "cpyfb"),
    "ref_bias": ("biasx", "biasfb"),
}

# The ring's balanced operating point is unstable, and an ac analysis about it mixes the ring's own
# poles into every loop that vp or vcl reaches. The bench holds the ring stopped with ringp at vsw and
# ringn at VSS, through 100 ohm, so that each stage steers its whole tail and half the outputs sit on
# their clamps, as they do while it runs.
HELD = "eheld heldp 0 vsw 0 1\nrheldp heldp ringp 100\nrheldn ringn 0 100\n"

# An amplifier's output can be a high-impedance node, about 100 kOhm at dc, against which a 1 H opening
# (6 kOhm at 1 kHz) closes the loop again; 1 GH is open over the whole sweep.
OPENING_HENRY = 1e9


def circuit(opened):
    """The blocks around the loops as the macro joins them, in hold, with one loop opened."""
    nodes = {}
    for name, (feedback, amplifier) in LOOPS.items():
        nodes[amplifier] = amplifier if name == opened else feedback
    return ("xvco vdd 0 vctl vsw ib_vco ringp ringn icp visense {vifb} clreplica {clampfb} vco_core\n"
            "xck vdd 0 ringp ringn ib_cc1 ck clkconv\n"
            "xckb vdd 0 ringn ringp ib_cc2 ckb clkconv\n"
            "xref vdd 0 vbg trim4 trim3 trim2 trim1 trim0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor"
            " biasx {biasfb} ref\n"
            "xlf vctl 0 lf\n"
            "xcp vdd 0 0 0 0 hold icp vctl cpy {cpyfb} cp\n"
            "xlosbias ib_los ib_los vdd vdd sg13_lv_pmos w=2u l=2u\n").format(**nodes) + HELD


def loop_deck(corner, name):
    feedback, amplifier = LOOPS[name]
    return (rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg) + rig.pins(16, corner.vdd, 1)
            + rig.hold_on(corner.vdd) + circuit(name)
            + "* opening: dc closed through the inductor, ac driven through the capacitor\n"
            + f"lopen {feedback} {amplifier} {OPENING_HENRY:g}\ncopen {amplifier} inject 1\nvinject inject 0 dc 0 ac 1\n"
            + ".control\nop\nac dec 40 1k 3g\n"
            + f"let t = -v({feedback})/v({amplifier})\nlet mag_t = mag(t)\nlet ph_t = cph(t)\n"
            + f"wrdata {name}.txt mag_t ph_t\n.endc\n")


def phase_margin(frequency, magnitude, phase):
    """Phase margin in degrees at the first fall of |T| through one; phase is T's continuous phase in radians."""
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 1.0 > magnitude[index]:
            share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            unity = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            return 180.0 + math.degrees(crossing), unity
    raise MeasureError("the loop gain never falls through one")


def main():
    corner = spice.Corner()
    margins = []
    for name in LOOPS:
        spice.run(corner, name, loop_deck(corner, name), guess=False)
        table = spice.waves(corner, name, ["mag_t", "ph_t"], scale="frequency")
        try:
            margin, unity = phase_margin(table["frequency"], table["mag_t"], table["ph_t"])
        except MeasureError as error:
            raise MeasureError(f"{name} loop: {error}, dc loop gain {table['mag_t'][0]:.3g}") from None
        print(f"{name}_margin_deg = {margin:.1f}")
        print(f"{name}_unity_mhz = {unity / 1e6:.2f}")
        print(f"{name}_dc_gain_db = {20 * math.log10(table['mag_t'][0]):.1f}")
        margins.append(margin)
    print(f"phase_margin_deg = {measure.worst(margins, key=lambda x: -x):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stability: {error}")
