"""ngspice runs for the command benches, inside the run folder that signoff gives."""

import os
import re
import resource
import subprocess
from pathlib import Path

from measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FATAL = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix)", re.IGNORECASE)

# colliding PWL times are only a warning in ngspice, and a command with too many words is skipped with a note
FATAL_WARNING = re.compile(r"non-increasing PWL time points|too many args", re.IGNORECASE)


class Corner:
    """The corner that signoff sets in the environment of a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vbg = float(environ["SIGNOFF_VBG"])
            self.rbg = float(environ["SIGNOFF_RBG"])
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.seed = int(environ.get("SIGNOFF_SEED") or 0)


def spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             "set wr_singlescale", "set wr_vecnames",
             f"setcs sourcepath = ( $sourcepath {models / 'models'} {ROOT} )"]
    lines += [f"osdi {models / 'osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(corner, name, body, temp=None):
    """Header, cells, top netlist and body as one deck in the run folder."""
    spiceinit(corner.folder)
    deck = corner.folder / f"{name}.sp"
    lines = [f"sevlock {name}", f".include {corner.header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".include {corner.netlist}", body, ".end"]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(corner, name, body, temp=None, cpu=None, guess=True):
    """Run one deck in batch mode and fail on any ngspice error."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if guess:
        body = guessed(corner, name, body, temp) + body
    deck = write_deck(corner, name, body, temp)
    log = corner.folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    check_output(result.stdout + result.stderr, deck)
    if cpu is not None:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
    return log


class Session:
    """One ngspice process on one deck, given its commands one step at a time, so that a bench can decide
    the next step from the waveforms of the last and keep the sample's mismatch across steps."""

    MARK = "@@sevlock step done"

    def __init__(self, corner, name, body, temp=None, cpu=None):
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.deck = write_deck(corner, name, guessed(corner, name, body, temp) + body, temp)
        self.log = (corner.folder / f"{name}.log").open("w")
        self.cpu = cpu
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=corner.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()

    def command(self, *lines):
        """Send the lines, wait until ngspice has done them, and fail on any error in what it printed."""
        self.process.stdin.write("".join(line + "\n" for line in lines) + f"echo {self.MARK}\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                break
            text.append(line)
        else:
            self.log.write("".join(text))
            raise MeasureError(f"{self.deck}: ngspice ended during: {'; '.join(lines)}")
        self.log.write("".join(text))
        self.log.flush()
        check_output("".join(text), self.deck)
        return "".join(text)

    def transient(self, tran, stops, write, done):
        """Run tran, whose stop time is the last of stops, pausing at each earlier one to write the waveforms,
        and end at the first pause where done() holds."""
        pause = [f"stop when time > {stops[0]:.9e}"] if len(stops) > 1 else []
        self.command(*pause, tran, write)
        if len(stops) > 1 and not done():
            self.resume(stops[1:], write, done)

    def resume(self, stops, write, done):
        """Go on with a paused tran, whose stop time is the last of stops, pausing at each earlier one to write
        the waveforms, and end at the first pause where done() holds."""
        for index, stop in enumerate(stops):
            last = index == len(stops) - 1
            pause = [] if last else [f"stop when time > {stop:.9e}"]
            self.command("delete all", *pause, "resume", write)
            if last or done():
                return

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        if self.process.wait() != 0:
            raise MeasureError(f"{self.deck}: ngspice exit {self.process.returncode}")
        check_output(rest, self.deck)
        if self.cpu is not None:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu.append(after.ru_utime + after.ru_stime - self.before.ru_utime - self.before.ru_stime)


def check_output(text, deck):
    """Fail on any ngspice error, and on the warnings that leave a wrong circuit running."""
    for line in text.splitlines():
        if FATAL_WARNING.search(line) or (FATAL.search(line) and "warning" not in line.lower()):
            raise MeasureError(f"{deck}: {line.strip()}")


NODE_VOLTAGE = re.compile(r"^\s*([a-z0-9_.]+) = (\S+)\s*$", re.IGNORECASE)


def node_voltages(text):
    """Node voltages from the lines that `print all` writes after an operating point, without the
    models' internal nodes and the branch currents."""
    voltages = {}
    for line in text.splitlines():
        match = NODE_VOLTAGE.match(line)
        if not match or match.group(1).lower().endswith("branch"):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"operating point: {line.strip()}") from None
        if value != value or abs(value) > 100:
            raise MeasureError(f"operating point: {line.strip()}")
        voltages[match.group(1).lower()] = value
    if not voltages:
        raise MeasureError("operating point: no node voltage printed")
    return voltages


def nodeset(voltages, per_line=6):
    """A .nodeset card for every node, continued over lines."""
    items = [f"v({node})={value:.6g}" for node, value in sorted(voltages.items())]
    lines = [" ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]
    return ".nodeset " + "\n+ ".join(lines) + "\n"


# The first Newton step of the macro's operating point from zero blows up to nan at some corners and
# not at others, whatever the shunt from every node to ground. Every deck therefore starts from a
# .nodeset of its own operating point solved with a larger shunt, the first of these that converges,
# and runs with the 10 Gohm of its options, which keeps the shunt currents under 0.01% of the taps.
SHUNT = "rshunt=1e10"
GUESS_SHUNTS = ("rshunt=1e8", "rshunt=3e8", "rshunt=3e7", "rshunt=1e9")
CONTROL = re.compile(r"^\.control$.*?^\.endc$\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def guessed(corner, name, body, temp=None, shunts=GUESS_SHUNTS):
    """A .nodeset of the deck's operating point with the first guess shunt that converges, control lines left out."""
    if body.count(SHUNT) != 1:
        raise MeasureError(f"{name}: the deck's options must set {SHUNT} once")
    failures = []
    for index, shunt in enumerate(shunts):
        deck = CONTROL.sub("", body).replace(SHUNT, shunt) + ".control\nop\nprint all\n.endc\n"
        try:
            log = run(corner, f"{name}_guess{index}", deck, temp, guess=False)
            return nodeset(node_voltages(log.read_text()))
        except MeasureError as error:
            failures.append(f"{shunt}: {error}")
    raise MeasureError(f"{name}: no operating point with any guess shunt; " + "; ".join(failures))


def waves(corner, name, vectors, scale="time"):
    return read_table(corner.folder / f"{name}.txt", vectors, scale)
