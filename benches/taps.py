"""Trim string tap at vctl for each of the 32 codes, through the mux and the selector, with hold high."""

import sys

import measure
import rig
import spice
from measure import MeasureError

LOADS = rig.BIAS_LOADS + "xplos ib_los ib_los vdd vdd sg13_lv_pmos w=4u l=2u\n"


def steps_pct(taps):
    """Step from each code to the next, in percent of the lower tap."""
    if len(taps) < 2:
        raise MeasureError("fewer than two taps")
    return [100.0 * (upper / lower - 1) for lower, upper in zip(taps, taps[1:])]


def read_taps(text, count=32):
    """Tap voltages from the 'tap CODE VALUE' lines of the run log, every code exactly once."""
    found = {}
    for line in text.splitlines():
        if line.startswith("tap "):
            fields = line.split()
            try:
                code, value = int(fields[1]), float(fields[2])
            except (IndexError, ValueError):
                raise MeasureError(f"unreadable line: {line}") from None
            if code in found or not 0 <= code < count:
                raise MeasureError(f"code {code} repeated or out of range")
            found[code] = value
    if sorted(found) != list(range(count)):
        raise MeasureError(f"{len(found)} taps, expected {count}")
    return [found[code] for code in range(count)]


def main():
    corner = spice.Corner()
    control = [".control", "let code = 0"]
    control += ["while code < 32"]
    for bit in range(5):
        control += [f"let b{bit} = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})",
                    f"alter vtrim{bit} dc = $&b{bit} * {corner.vdd}"]
    control += ["op", "let tap = v(vctl)", 'echo "tap $&code $&tap"', "let code = code + 1", "end", ".endc"]
    body = (rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg) + rig.pins(0, corner.vdd, 1)
            + rig.hold_on(corner.vdd)
            + "xref vdd 0 vbg trim4 trim3 trim2 trim1 trim0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor biasx biasx ref\n"
            + "xlf vctl 0 lf\n" + LOADS + "\n".join(control) + "\n")
    log = spice.run(corner, "taps", body, guess=False)
    taps = read_taps(log.read_text())
    steps = steps_pct(taps)
    print(f"tap0_v = {taps[0]:.4f}")
    print(f"tap31_v = {taps[-1]:.4f}")
    print(f"min_step_pct = {min(steps):.3f}")
    print(f"max_step_pct = {max(steps):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"taps: {error}")
