"""Sources, loads and the trim search around the sevlock netlists."""

import math
import random

import measure
import spice
from measure import BIT_RATE, UI, MeasureError

TARGET = BIT_RATE * 1.0034
DATA_EDGE = 80e-12
TRIM_VDD = 1.2
TRIM_TEMP = 27
CODES = 32

# noise that starts the ring: 7.6 pA/rtHz at a ring node (.noise at tt), as a seeded gaussian
# PWL of 50 ps steps over the first 15 ns, because trrandom's breakpoints would hold the
# timestep at 50 ps for the whole run
KICK_DENSITY = 7.6e-12
KICK_STEP = 50e-12
KICK_SPAN = 15e-9
# Each 50 ps step is a PWL corner that the time step must land on. Runs that do not measure start-up take
# the first 2 ns only, which starts the ring as well (first rise at 5.5 ns either way) and took 27% off a
# 145 ns trim step (code 14, tt), whose frequency moved by 0.01%
SHORT_KICK_SPAN = 2e-9

# rshunt puts 10 Gohm from every node to ground, which draws only 100 pA a volt. reltol of 2e-3 moves
# the settled ring frequency by 0.04% and takes 22% off the VCO subset's CPU time
OPTIONS = ".options method=gear maxord=2 klu rshunt=1e10 reltol=2e-3"


def level(bit, vdd):
    return vdd if bit else 0.0


def supply(vdd, ripple=None):
    """Supply through 1 ohm of package and grid resistance, with an optional square ripple (vpp, hz)."""
    if ripple is None:
        source = f"vsup vsrc 0 dc {vdd}"
    else:
        vpp, hz = ripple
        period = 1 / hz
        edge = 1e-9
        source = (f"vsup vsrc 0 pulse({vdd - vpp / 2} {vdd + vpp / 2} 0 {edge} {edge} "
                  f"{period / 2 - edge} {period})")
    return f"{source}\nrsup vsrc vdd 1\n"


def bandgap(vbg, rbg, ramp=None):
    """The chip bandgap through its output resistance, rising with the supply when it ramps."""
    return f"vbgsrc vbgsrc 0 {held(vbg, ramp)}\nrbg vbgsrc vbg {rbg}\n"


def held(value, ramp):
    return f"pwl(0 0 {ramp} {value})" if ramp else f"dc {value}"


def pins(code, vdd, los_force, ramp=None):
    """Trim code and LOS_FORCE from CMOS drivers of about 1 kohm, rising with the supply when it ramps."""
    lines = []
    for bit in range(5):
        lines.append(f"vtrim{bit} trimsrc{bit} 0 {held(level(code >> bit & 1, vdd), ramp)}")
        lines.append(f"rtrim{bit} trimsrc{bit} trim{bit} 1k")
    lines.append(f"vforce forcesrc 0 {held(level(los_force, vdd), ramp)}")
    lines.append("rforce forcesrc los_force 1k")
    return "\n".join(lines) + "\n"


def data_pwl(bits, start, vdd, first=0, edge=DATA_EDGE, ramp=None, origin=0.0):
    """NRZ data from start, one bit a UI, with linear edges; the line rests at first from origin to start.
    With ramp, the driver's high level rises with the supply over the ramp."""
    def high(t):
        return vdd * min(1.0, t / ramp) if ramp else vdd

    if origin > start:
        raise MeasureError("the data must not start before its origin")
    points = [(origin, high(origin) * first)]
    previous = first
    for index, bit in enumerate(bits):
        if bit != previous:
            t = start + index * UI
            points.append((t, high(t) * previous))
            points.append((t + edge, high(t + edge) * bit))
            previous = bit
    return " ".join(f"{t:.9e} {v:.4f}" for t, v in points)


def data(bits, start, vdd, first=0):
    if bits:
        source = f"vdin dsrc 0 pwl({data_pwl(bits, start, vdd, first)})"
    else:
        source = f"vdin dsrc 0 dc {level(first, vdd)}"
    return f"{source}\nrdin dsrc din 500\n"


# ngspice's alter takes fewer than 1000 words, so data written during a run is shared out over sources
# in series, each within that limit
DATA_SOURCES = 3
ALTER_NUMBERS = 980


def data_at_rest(first, vdd, until, sources=DATA_SOURCES):
    """Data resting at first, from PWL sources in series with corners at 0 and until, the first at first and
    the others at 0. ngspice lands a time point on every PWL corner, and each corner that it lands on
    schedules the next, so the corner at until is what schedules the first corner of data written in later
    by data_written: data written after until would have its corners stepped over."""
    lines = []
    for index in range(sources):
        value = level(first, vdd) if index == 0 else 0.0
        plus = "dsrc" if index == 0 else f"dsrc{index}"
        minus = "0" if index == sources - 1 else f"dsrc{index + 1}"
        lines.append(f"vdin{index} {plus} {minus} pwl(0 {value:.4f} {until:.9e} {value:.4f})")
    return "\n".join(lines) + "\nrdin dsrc din 500\n"


def data_written(bits, start, vdd, first, paused, until, sources=DATA_SOURCES, numbers=ALTER_NUMBERS):
    """The alter commands that write NRZ data from start into the resting sources of data_at_rest, whose
    corners lie at until, the tran paused at a time paused. The first source holds the level up to its last
    edge, and each further one steps from zero by the changes of its share of the edges."""
    origin = start - DATA_EDGE
    if not paused < until < origin:
        raise MeasureError(f"the data's first corner at {origin * 1e9:.3f} ns must follow the resting corner at "
                           f"{until * 1e9:.3f} ns, which must follow the pause at {paused * 1e9:.3f} ns")
    values = [float(x) for x in data_pwl(bits, start, vdd, first, origin=origin).split()]
    corners = list(zip(values[0::2], values[1::2]))
    edges = [corners[index:index + 2] for index in range(1, len(corners), 2)]
    per_source = (numbers - 2) // 4
    shares = [edges[index:index + per_source] for index in range(0, len(edges), per_source)]
    if len(shares) > sources:
        raise MeasureError(f"{len(edges)} data edges need {len(shares)} sources, the deck has {sources}")
    commands = []
    held = level(first, vdd)
    for index, share in enumerate(shares):
        base = 0.0 if index == 0 else held
        points = [corners[0]] if index == 0 else []
        points += [corner for edge in share for corner in edge]
        text = " ".join(f"{t:.9e} {v - base:.4f}" for t, v in points)
        commands.append(f"alter @vdin{index}[pwl] = [ {text} ]")
        held = share[-1][-1][1]
    return commands


def kick(node, seed, start=0.0, span=KICK_SPAN):
    """Seeded noise current into one ring node from start for span, in place of the device noise that starts the
    ring on silicon. It is zero at the operating point, which a current into an unpowered node would otherwise set."""
    draw = random.Random(seed)
    sigma = KICK_DENSITY * math.sqrt(1 / (2 * KICK_STEP))
    steps = int(span / KICK_STEP)
    points = [(0.0, 0.0)] + [(start + index * KICK_STEP, draw.gauss(0.0, sigma)) for index in range(1, steps)]
    points.append((start + span + KICK_STEP, 0.0))
    text = " ".join(f"{t:.9e} {i:.4e}" for t, i in points)
    return f"ikick 0 {node} pwl({text})\n"


MACRO = ("xdut vdd 0 vbg din los_force trim4 trim3 trim2 trim1 trim0 rclk rdata los sevlock\n"
         "crclk rclk 0 50f\ncrdata rdata 0 50f\nclos los 0 20f\n"
         ".include cells/sevlock.sp\n")

BIAS_LOADS = ("xpvco ib_vco ib_vco vdd vdd sg13_lv_pmos w=4u l=2u\n"
              "xpcc1 ib_cc1 ib_cc1 vdd vdd sg13_lv_pmos w=4u l=2u\n"
              "xpcc2 ib_cc2 ib_cc2 vdd vdd sg13_lv_pmos w=4u l=2u\n")

# los with the ref and lf that it meets in the macro, the other bias lines loaded by their diodes
LOS_WITH_REF = ("xref vdd 0 vbg trim4 trim3 trim2 trim1 trim0 hold vctl vsw vth ib_vco ib_cc1 ib_cc2 ib_los vpor biasx biasx ref\n"
                "xlf vctl 0 lf\n" + BIAS_LOADS
                + "xlos vdd 0 din los_force vth ib_los hold los vpor los\nclos los 0 20f\n")

VCO_SUBSET = ("xdut vdd 0 vbg trim4 trim3 trim2 trim1 trim0 hold ck ckb vco_subset\n"
              ".include cells/vco_subset.sp\n")


def hold_on(vdd):
    return f"vhold holdsrc 0 dc {vdd}\nrhold holdsrc hold 1k\n"


# tail margin from labelled nets: each stage's source-drain voltage less the saturation voltage of
# a lone copy of the tail device whose terminals follow vdd, vp and cs1 through controlled sources,
# so that the copy loads nothing and draws its current from its own source
TAIL_COPY = ("etailsource tailsource 0 vdd 0 1\n"
             "etailgate tailgate 0 xdut.xvco.vp 0 1\n"
             "etaildrain taildrain 0 xdut.xvco.cs1 0 1\n"
             "xtailcopy taildrain tailgate tailsource tailsource sg13_lv_pmos w=40u l=1u ng=10\n")
TAIL_SOURCES = [f"v(xdut.xvco.cs{stage})" for stage in range(1, 5)]
TAIL_SATURATION = "@n.xtailcopy.nsg13_lv_pmos[vdss]"
HELD_VECTORS = ["v(ck)", "v(vdd)"] + TAIL_SOURCES + [TAIL_SATURATION]

# the bench's windows, each from a transient started at the operating point with the ring held stopped.
# Against the settled frequency from 1.0 to 1.5 us (holdover_settled, extracted vco_core): at tt the trim
# window reads 0.21 to 0.24% under and the held window 0.04 to 0.08% under, and at ff both read within
# 0.02%. At ss the clamp loop's crossover is about 1 MHz, and the trim window reads 1.2% under and the held
# window 0.5 to 0.9% under, so the bench's code and error at ss are not those of a part trimmed by the
# datasheet's procedure (signoff/pending, holdover_settled).
TRIM_SETTLE = 100e-9
TRIM_STOP = 145e-9
HELD_SETTLE = 150e-9
HELD_STOP = 200e-9
SHORT_WINDOWS = ((TRIM_SETTLE, TRIM_STOP), (HELD_SETTLE, HELD_STOP))

# settled windows for the recorded runs, which trim as the datasheet's procedure does, on a settled ring
SETTLED_SETTLE = 1.0e-6
SETTLED_STOP = 1.5e-6
SETTLED_WINDOWS = ((SETTLED_SETTLE, SETTLED_STOP), (SETTLED_SETTLE, SETTLED_STOP))


# the code that the search settles on at each process corner (holdover bench, extracted vco_core): the
# trim walks from it, and the skew and offset benches run at it
EXPECTED_CODES = {"tt": 14, "ss": 22, "ff": 6}


def expected_code(name):
    """The expected trim code of a corner or sample, by its process."""
    process = name.split("_")[0]
    if process not in EXPECTED_CODES:
        raise MeasureError(f"no expected trim code for corner {name}")
    return EXPECTED_CODES[process]


def search(frequency, target=TARGET, codes=CODES):
    """SAR from the MSB, keeping a bit when the frequency is at or below target, then the nearer of the code and the next."""
    code = 0
    for bit in reversed(range(codes.bit_length() - 1)):
        trial = code | 1 << bit
        if frequency(trial) <= target:
            code = trial
    if code + 1 < codes and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code


def settle(frequency, guess, target=TARGET, codes=CODES):
    """The code that search settles on for a rising map, found by walking from guess: the highest code at or
    below target (0 if none), then the nearer of it and the next code up. A right guess costs two frequencies
    against the search's five or six."""
    code = guess
    if frequency(code) <= target:
        while code + 1 < codes and frequency(code + 1) <= target:
            code += 1
    else:
        while code > 0 and frequency(code) > target:
            code -= 1
    if code + 1 < codes and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code


def check_rising(measured):
    """Fail unless the measured (code: frequency) points rise with the code, as settle needs."""
    codes = sorted(measured)
    for lower, upper in zip(codes, codes[1:]):
        if measured[upper] <= measured[lower]:
            raise MeasureError(f"code {upper} gave {measured[upper] / 1e6:.3f} MHz, not above code {lower}'s "
                               f"{measured[lower] / 1e6:.3f} MHz")


def ck_frequency(table, vdd, settle, stop=float("inf")):
    """Mean frequency of ck's rising edges after settle and before stop."""
    rises = [t for t in measure.crossings(table["time"], table["v(ck)"], vdd / 2, "rise", 0.1 * vdd) if settle < t < stop]
    if len(rises) < 4:
        raise MeasureError(f"ck gave {len(rises)} edges from {settle * 1e9:.0f} ns, the ring did not run")
    return measure.frequency(rises)


def tail_margin(table, settle, sources=TAIL_SOURCES, saturation=TAIL_SATURATION):
    """Least source-drain voltage of the stage tails less the copy's saturation voltage, after settle."""
    margins = [table["v(vdd)"][index] - table[source][index] - table[saturation][index]
               for index, t in enumerate(table["time"]) if t > settle for source in sources]
    if not margins:
        raise MeasureError("no sample after the settle time")
    return min(margins)


def set_code(code, vdd):
    return [f"alter vtrim{bit} dc = {level(code >> bit & 1, vdd)}" for bit in range(5)]


def set_supply(vdd):
    return [f"alter vsup dc = {vdd}", f"alter vforce dc = {vdd}", f"alter vhold dc = {vdd}"]


def subset_session(corner, name, held=(), cpu=None, log=print, windows=SHORT_WINDOWS):
    """Trim at 27 C and 1.2 V, then each held point (name, vdd, temp), in one ngspice session on the VCO subset.

    Every step is a transient from the operating point with hold forced, and the session keeps the
    sample's mismatch. The trim takes the code that the search settles on, walking from the corner's
    expected code on ck periods measured from the last waveform; the taps rise with the code (taps bench),
    and the measured codes are checked to rise."""
    body = (OPTIONS + "\n" + supply(TRIM_VDD) + bandgap(corner.vbg, corner.rbg) + pins(0, TRIM_VDD, 1)
            + hold_on(TRIM_VDD) + VCO_SUBSET + TAIL_COPY + kick("xdut.ringp", corner.seed, span=SHORT_KICK_SPAN))
    (trim_settle, trim_stop), (_, held_stop) = windows
    settled = windows != SHORT_WINDOWS
    measured = {}
    tables = {}
    with spice.Session(corner, name, body, temp=TRIM_TEMP, cpu=cpu) as session:
        session.command("save " + " ".join(HELD_VECTORS))

        def frequency(code):
            if code not in measured:
                wave = f"trim_{code:02d}"
                session.command(*set_code(code, TRIM_VDD), f"tran 0.5n {trim_stop:.4e} 0 100p", f"wrdata {wave}.txt v(ck)")
                table = spice.waves(corner, wave, ["v(ck)"])
                measured[code] = ck_frequency(table, TRIM_VDD, trim_settle)
                note = ""
                if settled:
                    short = ck_frequency(table, TRIM_VDD, TRIM_SETTLE, TRIM_STOP)
                    note = f" ({short / 1e6:.3f} MHz in the bench's window)"
                log(f"trim code {code}: {measured[code] / 1e6:.3f} MHz{note}")
            return measured[code]

        code = settle(frequency, expected_code(corner.name))
        check_rising(measured)

        # held points at the trimmed code
        for wave, vdd, temp in held:
            session.command(*set_supply(vdd), *set_code(code, vdd), f"option temp={temp}",
                            f"tran 0.5n {held_stop:.4e} 0 100p", f"wrdata {wave}.txt " + " ".join(HELD_VECTORS))
            tables[wave] = spice.waves(corner, wave, HELD_VECTORS)
    return code, tables


def trim_search(corner, cpu, log=print):
    """The code that the trim logic settles on at 27 C and 1.2 V, from measured periods."""
    return subset_session(corner, "trim", cpu=cpu, log=log)[0]
