"""Runs ngspice decks for the command benches, one thread and one folder each."""

import os
import re
import subprocess
from collections import namedtuple
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


Run = namedtuple("Run", "log cpu_s folder")


def workers():
    """ngspice runs that a command bench may have going at once.

    signoff counts a command bench as one core, so CI sets BENCH_WORKERS to 1
    and gives signoff every core; a hand run takes two.
    """
    text = os.environ.get("BENCH_WORKERS", "2")
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"BENCH_WORKERS must be a whole number of 1 or more, not {text!r}")
    return int(text)


def corner():
    """The corner that signoff set, or typical for a hand run."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "header": os.environ.get("SIGNOFF_HEADER", ""),
        "netlist": os.environ.get("SIGNOFF_NETLIST", ""),
        "dir": Path(os.environ.get("SIGNOFF_DIR", "build/hand")),
    }


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI]
    lines.append("set num_threads=1")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(body, folder, name, header=None, netlist=None):
    """Write header, cells and body into folder/name.sp, run it, return a Run.

    The body carries its own .control section and ends with .end. A run that
    ngspice stops, or whose log holds an error, raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    here = corner()
    header = header or here["header"]
    netlist = netlist or here["netlist"]
    if not header or not Path(header).is_file():
        raise SimulationError(f"no model header: {header!r}")
    if not netlist or not Path(netlist).is_file():
        raise SimulationError(f"no cell netlist: {netlist!r}")

    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* {name}\n"
        f".include {Path(header).resolve()}\n"
        f".include {Path(netlist).resolve()}\n"
        f"{body}"
    )
    log = folder / f"{name}.log"
    # wait4 gives this child's own CPU time, also with two runs side by side
    with open(log, "w") as out:
        child = subprocess.Popen(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=out,
            stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if child.returncode != 0:
        raise SimulationError(f"ngspice exited {child.returncode} on {deck}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal error" in low or "simulation(s) aborted" in low:
            raise SimulationError(f"{deck}: {line.strip()}")
    return Run(text, cpu, folder)



def load_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name to array; the first column is 'time' or
    whatever scale ngspice named it.
    """
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table {path}")
    lines = path.read_text(errors="replace").splitlines()
    names = lines[0].split() if lines else []
    rows = [line for line in lines[1:] if line.strip()]
    if not names or not rows:
        raise SimulationError(f"{path}: no row of names or no data")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: NaN or infinity in the table")
    return {name: data[:, column] for column, name in enumerate(names)}


# Lines for a .control section: tables with one time column and a name row.
WRDATA_SETUP = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"


# DRAWN VCO
def subcircuit(text, name):
    """The lines of one subcircuit's body; a netlist without it raises."""
    body = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif head.startswith(".ends") and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise SimulationError(f"no complete subcircuit {name} in the netlist")


def vco_is_flat(text):
    """True when vco holds its devices itself, as the extraction does, not rbias and dcells."""
    for line in subcircuit(text, "vco"):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].lower() == "x" and words[-1].lower() in ("rbias", "dcell"):
            return False
    return True


def inner_net(path, flat):
    """A net inside vco by its schematic path (xvco.xbias.nb), as the netlist names it.

    The extraction is flat, with each lower level's instance name joined to the
    net by an underscore (xvco.xbias_nb).
    """
    top, _, rest = path.partition(".")
    if not rest or not flat:
        return path
    return f"{top}.{rest.replace('.', '_')}"


PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """ngspice in pipe mode, so that one transient can be paused, read and resumed."""

    MARK = "@@mark"

    def __init__(self, body, folder, name, header=None, netlist=None, init=()):
        here = corner()
        header = header or here["header"]
        netlist = netlist or here["netlist"]
        for path, what in ((header, "model header"), (netlist, "cell netlist")):
            if not path or not Path(path).is_file():
                raise SimulationError(f"no {what}: {path!r}")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(f"* {name}\n.include {Path(header).resolve()}\n"
                             f".include {Path(netlist).resolve()}\n{body}\n.end\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.cpu = None
        self.child = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
            env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.command(f"source {self.deck.name}", *init)

    def command(self, *lines):
        """Send lines and wait until ngspice has done them; an error raises."""
        self.count += 1
        mark = f"{self.MARK}{self.count}"
        try:
            for line in (*lines, f"echo {mark}"):
                self.log.write(f"> {line}\n")
                self.child.stdin.write(line + "\n")
            self.child.stdin.flush()
        except BrokenPipeError:
            self.stop()
            raise SimulationError(f"ngspice ended before {lines[0]!r} on {self.deck}") from None
        said = []
        while True:
            line = self.child.stdout.readline()
            if not line:
                self.stop()
                raise SimulationError(f"ngspice ended during {lines[0]!r} on {self.deck}")
            self.log.write(line)
            if line.strip() == mark:
                break
            said.append(line)
        for line in said:
            low = PROMPT.sub("", line.lower()).strip()
            if (low.startswith("error") or "fatal error" in low or "aborted" in low
                    or "timestep too small" in low):
                self.stop()
                raise SimulationError(f"{self.deck}: {line.strip()}")
        return said

    def stop(self):
        """Ends ngspice and returns its CPU time in seconds."""
        if self.cpu is not None:
            return self.cpu
        try:
            self.child.stdin.write("quit\n")
            self.child.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.child.stdout.read())
        _, status, usage = os.wait4(self.child.pid, 0)
        self.child.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        self.cpu = usage.ru_utime + usage.ru_stime
        return self.cpu
