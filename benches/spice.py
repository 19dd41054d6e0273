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


def run(corner, name, body, temp=None, cpu=None):
    """Write header, cells, top netlist and body as one deck, run it, and fail on any ngspice error."""
    folder = corner.folder
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    lines = [f"sevlock {name}", f".include {corner.header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".include {corner.netlist}", body, ".end"]
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise MeasureError(f"{deck}: {line.strip()}")
    if cpu is not None:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
    return log


def waves(corner, name, vectors, scale="time"):
    return read_table(corner.folder / f"{name}.txt", vectors, scale)
