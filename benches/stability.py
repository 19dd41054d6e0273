"""Loop gain of every feedback amplifier in the macro, each opened at its feedback input port; with --running,
of the loops that the running ring reaches."""

import argparse
import cmath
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
# their clamps. The held ringp feeds its clamp from a stiff node and lowers the impedance at vcl, so the
# loops that the ring reaches are also taken with it running (--running).
HELD = "eheld heldp 0 vsw 0 1\nrheldp heldp ringp 100\nrheldn ringn 0 100\n"

# An amplifier's output can be a high-impedance node, about 100 kOhm at dc, against which a 1 H opening
# (6 kOhm at 1 kHz) closes the loop again; 1 GH is open over the whole sweep.
OPENING_HENRY = 1e9


def circuit(*opened):
    """The blocks around the loops as the macro joins them, in hold, with the named loops opened."""
    nodes = {}
    for name, (feedback, amplifier) in LOOPS.items():
        nodes[amplifier] = amplifier if name in opened else feedback
    return ("xvco vdd 0 vctl vsw ib_vco ringp ringn icp visense {vifb} clreplica {clampfb} vco_core\n"
            "xck vdd 0 ringp ringn ib_cc1 ck clkconv\n"
            "xckb vdd 0 ringn ringp ib_cc2 ckb clkconv\n"
            "xref vdd 0 vbg trim4 trim3 trim2 trim1 trim0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor"
            " biasx {biasfb} ref\n"
            "xlf vctl 0 lf\n"
            "xcp vdd 0 0 0 0 hold icp vctl cpy {cpyfb} cp\n"
            "xlosbias ib_los ib_los vdd vdd sg13_lv_pmos w=2u l=2u\n").format(**nodes)


def loop_deck(corner, name):
    feedback, amplifier = LOOPS[name]
    return (rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg) + rig.pins(16, corner.vdd, 1)
            + rig.hold_on(corner.vdd) + circuit(name) + HELD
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


# While the ring runs, every clamped output is fed by a current source and no longer holds vcl down, so
# the loops that the ring reaches are measured in a transient at the corner's trimmed code. Tones in series
# with each op-amp's feedback input are fitted on both sides over a window that starts once the loops have
# settled and resolves the lowest tone, far enough below the clamp loop's crossover at ss (about 1 MHz).
# Every tone lies on an odd multiple of the window's 0.25 MHz, so that no product of two tones lands on a
# third, and the low tones are larger because the loop leaves only vinj / (1 + T) at the amplifier input.
RUNNING_LOOPS = ("vco_core_clamp", "vco_core_vi")
TONES_MHZ = {
    "vco_core_clamp": (0.25, 0.75, 1.25, 2.25, 3.75, 5.75, 8.75, 13.25, 19.25, 27.25, 38.25),
    "vco_core_vi": (1.75, 2.75, 4.75, 7.25, 11.25, 16.75, 24.25, 34.25, 48.25),
}
TONE_VOLTS = 1e-3
TONE_GAIN_MHZ = 5.0
TONE_MOST = 4
WINDOW_START = 0.5e-6
WINDOW_STOP = 4.5e-6
RUNNING_VECTORS = ["v(ck)"] + [f"v({node})" for name in RUNNING_LOOPS for node in LOOPS[name]]


def tone_volts(mhz):
    return TONE_VOLTS * min(TONE_MOST, max(1.0, TONE_GAIN_MHZ / mhz))


def injection(name, tones=TONES_MHZ):
    """Sine sources in series from the loop's feedback node to its amplifier input, one for each tone."""
    feedback, amplifier = LOOPS[name]
    frequencies = tones[name]
    nodes = [amplifier] + [f"{name}_tone{index}" for index in range(1, len(frequencies))] + [feedback]
    return "".join(f"v{name}_tone{index} {nodes[index]} {nodes[index + 1]} sin(0 {tone_volts(mhz):.4g} {mhz:g}meg)\n"
                   for index, mhz in enumerate(frequencies))


def running_deck(corner):
    body = (rig.OPTIONS + "\n" + rig.supply(corner.vdd) + rig.bandgap(corner.vbg, corner.rbg)
            + rig.pins(rig.expected_code(corner.name), corner.vdd, 1) + rig.hold_on(corner.vdd)
            + circuit(*RUNNING_LOOPS) + "".join(injection(name) for name in RUNNING_LOOPS)
            + rig.kick("ringp", corner.seed, span=rig.SHORT_KICK_SPAN))
    return (body + ".control\nsave " + " ".join(RUNNING_VECTORS) + "\n"
            + f"tran 0.5n {WINDOW_STOP:.4e} 0 100p\nwrdata running.txt " + " ".join(RUNNING_VECTORS) + "\n.endc\n")


def loop_gain(table, name, start=WINDOW_START, stop=WINDOW_STOP, tones=TONES_MHZ):
    """Loop gain -v(feedback)/v(amplifier input) at each of the loop's tones, every tone in the table fitted,
    with its phase made continuous from the lowest tone's, taken between -360 and 0 degrees."""
    feedback, amplifier = LOOPS[name]
    every = sorted({mhz for loop in tones.values() for mhz in loop})
    returned = dict(zip(every, measure.tones(table["time"], table[f"v({feedback})"], [f * 1e6 for f in every], start, stop)))
    driven = dict(zip(every, measure.tones(table["time"], table[f"v({amplifier})"], [f * 1e6 for f in every], start, stop)))
    gains = [-returned[mhz] / driven[mhz] for mhz in tones[name]]
    phases = [cmath.phase(gains[0]) - (2 * math.pi if cmath.phase(gains[0]) > 0 else 0.0)]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        phases.append(phases[-1] + step - 2 * math.pi * round(step / (2 * math.pi)))
    return [mhz * 1e6 for mhz in tones[name]], [abs(gain) for gain in gains], phases


def running(corner):
    spice.run(corner, "running", running_deck(corner))
    table = spice.waves(corner, "running", RUNNING_VECTORS)
    print(f"ring_mhz = {rig.ck_frequency(table, corner.vdd, WINDOW_START) / 1e6:.2f}")
    margins = []
    for name in RUNNING_LOOPS:
        frequency, magnitude, phase = loop_gain(table, name)
        try:
            margin, unity = phase_margin(frequency, magnitude, phase)
        except MeasureError as error:
            raise MeasureError(f"{name} loop with the ring running: {error}, gain {magnitude[0]:.3g} at the "
                               f"lowest tone") from None
        print(f"{name}_margin_deg = {margin:.1f}")
        print(f"{name}_unity_mhz = {unity / 1e6:.2f}")
        print(f"{name}_low_gain_db = {20 * math.log10(magnitude[0]):.1f}")
        margins.append(margin)
    print(f"phase_margin_deg = {measure.worst(margins, key=lambda x: -x):.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--running", action="store_true")
    corner = spice.Corner()
    if parser.parse_args().running:
        running(corner)
        return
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
