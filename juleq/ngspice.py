"""ngspice runs"""

import dataclasses
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "juleq.limits.toml"
UPPER_LEVELS = [ROOT / "spice" / "juleq.spice", ROOT / "benches" / "mixer_load.spice"]
LEAVES = ["tank_core", "coupler", "gm_in", "gm_out", "bias", "power_down", "prescaler"]
OPTIONS = "method=trap reltol=1e-4"

# A singular matrix alone is not listed, because ngspice recovers from it by gmin stepping (the extracted core's
# merged tails show it at ss_cold). A recovery that fails still ends in one of the messages below.
ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|too (few|many) parameters|could not find|"
    r"unknown (subckt|model)|no such command", re.I | re.M)


class SimulationError(RuntimeError):
    """An ngspice run failed, so none of its figures can be used."""


@dataclasses.dataclass
class Setup:
    folder: Path
    header: str
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: int = 0


def from_signoff():
    """The run that the sign-off command set up for this corner and sample."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not started by the sign-off command: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return Setup(folder=Path(os.environ["SIGNOFF_DIR"]), header=header, netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                 corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                 temp=float(os.environ["SIGNOFF_TEMP"]), seed=int(os.environ.get("SIGNOFF_SEED") or 0))


def corners():
    """The specification's corners, by name."""
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def model_lines(corner, mismatch=False):
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = [("MOSlv", f"mos_{process}{end}"), ("MOShv", f"mos_{process}{end}"),
                ("RES", f"res_{corner.get('res', 'typ')}{end}"), ("CAP", f"cap_{corner.get('cap', 'typ')}{end}"),
                ("HBT", f"hbt_{corner.get('hbt', 'typ')}{end}"), ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections]


def from_corner(name, folder, seed=0, schematic=False):
    """A stand-alone run at one of the specification's corners, outside the sign-off command.

    The tank core is its extraction (make extract) unless schematic is set."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name}; the corners are {', '.join(table)}")
    corner = table[name]
    parts = [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in LEAVES]
    if not schematic:
        parts[LEAVES.index("tank_core")] = ROOT / "build" / "pex" / "tank_core.spice"
    absent = [str(part) for part in parts if not part.exists()]
    if absent:
        raise SimulationError(f"netlists missing ({', '.join(absent)}); run make netlist extract")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(part.read_text() for part in parts))
    header = "\n".join(model_lines(corner, bool(seed)) + [f".option seed={seed or 1} {OPTIONS}", f".temp {corner['temp']}",
                                                          f".param vdd={corner['vdd']}"]) + "\n"
    return Setup(folder=folder, header=header, netlist=netlist, corner=name, vdd=float(corner["vdd"]),
                 temp=float(corner["temp"]), seed=seed)


def _spiceinit(folder):
    """Write a start-up file beside the deck when the sign-off command has not given one."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    osdi += sorted((ROOT / "build" / "model").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def _deck(setup, name, body, upper_levels=True, title=None):
    folder = setup.folder
    folder.mkdir(parents=True, exist_ok=True)
    includes = [f'.include "{setup.netlist}"'] + [f'.include "{path}"' for path in UPPER_LEVELS if upper_levels]
    deck = folder / f"{name}.sp"
    title = title or f"* {name} at {setup.corner}"
    deck.write_text(f"{title}\n{setup.header}\n" + "\n".join(includes) + f"\n{body}\n.end\n")
    return deck


def write_deck(setup, name, body):
    """Write a deck with its start-up file, for a run by hand."""
    deck = _deck(setup, name, body)
    _spiceinit(setup.folder)
    return deck


def _environment(folder):
    return dict(os.environ) | _spiceinit(folder) | {"OPENBLAS_NUM_THREADS": "1"}


def _check(log, where):
    found = ERROR.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.end())]
        raise SimulationError(f"ngspice reported '{line.strip()}' in {where}")


def run(setup, name, body, upper_levels=True, title=None):
    """Run one deck in the setup's folder and return its log. Any error raises SimulationError."""
    deck = _deck(setup, name, body, upper_levels, title)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, env=_environment(setup.folder),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (setup.folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck}: {_tail(log)}")
    _check(log, deck)
    return log


class Sessions:
    """Base of the classes that keep one ngspice session open across many analyses. A subclass sets session and
    log, and says what it did in summary()."""

    session = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.session is not None:
            session, self.session = self.session, None
            session.close()
            self.log(self.summary())

    def summary(self):
        return "ngspice session closed"


class Session:
    """One ngspice process in pipe mode that keeps a deck loaded, so the kit's models are read only once."""

    def __init__(self, setup, name, body):
        self.deck = _deck(setup, name, body)
        self.log = setup.folder / f"{name}.log"
        self.log.write_text("")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=setup.folder,
                                        env=_environment(setup.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # Wait for the deck to load, and stop ngspice on any error in it
        try:
            self.command(["set noaskquit"])
        except SimulationError:
            if self.process is not None:
                self.process.kill()
                self.process.wait()
                self.process = None
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def command(self, lines):
        """Send control lines, wait until ngspice has done them, and return what it printed."""
        if self.process is None:
            raise SimulationError(f"ngspice session of {self.deck} is closed")
        self.count += 1
        marker = f"juleq_done_{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._stopped([])

        # Read up to the marker
        printed = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            self._stopped(printed)
        self._append(printed)
        text = "".join(printed)
        _check(text, self.deck)
        return text

    def _stopped(self, printed):
        self._append(printed + [self.process.stdout.read()])
        self.process.wait()
        self.process = None
        raise SimulationError(f"ngspice stopped early on {self.deck}: {_tail(self.log.read_text())}")

    def _append(self, printed):
        with self.log.open("a") as log:
            log.write("".join(printed))

    def close(self):
        """Quit ngspice. A non-zero exit raises SimulationError."""
        if self.process is None:
            return
        process, self.process = self.process, None
        try:
            rest, _ = process.communicate("quit\n")
        except BrokenPipeError:
            rest = process.stdout.read()
            process.wait()
        self._append([rest])
        if process.returncode != 0:
            raise SimulationError(f"ngspice exited {process.returncode} on {self.deck}: {_tail(rest)}")


def _tail(log, lines=4):
    return " | ".join(line.strip() for line in log.strip().split("\n")[-lines:])


def read_table(path, columns=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames. Returns (names, array)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name} has an unreadable line: {error}") from None
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} is ragged or holds nan")
    if columns is not None and data.shape[1] != columns:
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, expected {columns}")
    return names, data
