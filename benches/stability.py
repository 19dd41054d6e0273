"""Loop gain of every feedback amplifier in the macro, each opened at its feedback input."""

import math
import sys
from pathlib import Path

import measure
import spice
from measure import MeasureError

# loop deck, loop name: (return node, opened input node, injection source)
LOOPS = {
    "vco_core": {"vi": ("sense", "opn_vi", "vinj_vi"), "clamp": ("replica", "opn_clamp", "vinj_clamp")},
    "cp": {"replica": ("y", "opn_rep", "vinj_rep")},
    "ref": {"bias": ("x", "opn_bias", "vinj_bias")},
}


def phase_margin(frequency, magnitude, phase):
    """Phase margin in degrees at the first fall of |T| through one; phase is T's continuous phase in radians."""
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 1.0 > magnitude[index]:
            share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            unity = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            return 180.0 + math.degrees(crossing), unity
    raise MeasureError("the loop gain never falls through one")


def loop_deck(block, loops):
    text = Path(spice.ROOT / "benches" / "loops" / f"{block}.sp").read_text()
    control = [".control", "op"]
    for name, (ret, opened, source) in loops.items():
        others = [s for n, (_, _, s) in loops.items() if n != name]
        control += [f"alter {source} ac = 1"] + [f"alter {s} ac = 0" for s in others]
        control += ["ac dec 40 1k 3g", f"let t_{name} = -v({ret})/v({opened})",
                    f"let mag_{name} = mag(t_{name})", f"let ph_{name} = cph(t_{name})",
                    f"wrdata {block}_{name}.txt mag_{name} ph_{name}"]
    return text + "\n".join(control) + "\n.endc\n"


def main():
    corner = spice.Corner()
    margins = []
    for block, loops in LOOPS.items():
        spice.run(corner, block, loop_deck(block, loops))
        for name in loops:
            table = spice.waves(corner, f"{block}_{name}", [f"mag_{name}", f"ph_{name}"], scale="frequency")
            try:
                margin, unity = phase_margin(table["frequency"], table[f"mag_{name}"], table[f"ph_{name}"])
            except MeasureError as error:
                raise MeasureError(f"{block} {name} loop: {error}, dc loop gain {table[f'mag_{name}'][0]:.3g}") from None
            print(f"{block}_{name}_margin_deg = {margin:.1f}")
            print(f"{block}_{name}_unity_mhz = {unity / 1e6:.2f}")
            margins.append(margin)
    print(f"phase_margin_deg = {measure.worst(margins, key=lambda x: -x):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stability: {error}")
