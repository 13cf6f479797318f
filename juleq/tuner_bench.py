"""Tuner testbench and reset test in Icarus"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from . import ngspice

ROOT = ngspice.ROOT
TABLES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "benches" / "tuner_master.sv", ROOT / "rtl" / "tuner.sv"]
BENCHES = {
    "tuner_tb": (ROOT / "benches" / "tuner_tb.sv", ("checks", "failures")),
    "tuner_reset_tb": (ROOT / "benches" / "tuner_reset_tb.sv", ("reset_samples", "reset_unknowns")),
}
FOLDER = ROOT / "build" / "tuner_bench"


class BenchError(RuntimeError):
    """A testbench could not be compiled or run, or gave no complete summary."""


def say(message):
    print(message, file=sys.stderr, flush=True)


def summary(text, names):
    """The bench's closing figures, each a whole number on a line of its own, exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"the summary has {len(lines)} lines for {name}, not one")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} reads '{value}', not a count")
        found[name] = int(value)
    return found


def compile_bench(folder, top, source):
    compiler = shutil.which("iverilog")
    if not compiler:
        raise BenchError("iverilog is not installed")
    missing = [str(path) for path in [source, *SOURCES, TABLES / "tuner_tables.svh"] if not path.exists()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    vvp = folder / f"{top}.vvp"
    vvp.unlink(missing_ok=True)
    done = subprocess.run([compiler, "-g2012", "-I", str(TABLES), "-s", top, "-o", str(vvp), *map(str, SOURCES),
                           str(source)], capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()}")
    return vvp


def run_bench(folder, top, source, names):
    vvp = compile_bench(folder, top, source)
    say(f"tuner bench: running {top}")
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(text)
    for line in text.splitlines():
        if not re.match(r"^\w+ = ", line):
            say(line)
    if done.returncode != 0:
        raise BenchError(f"vvp exited {done.returncode} on {top}")
    figures = summary(done.stdout, names)
    printed = len(re.findall(r"^FAIL at ", done.stdout, re.M))
    if "failures" in figures and figures["failures"] != printed:
        raise BenchError(f"{top} counts {figures['failures']} failures but printed {printed}")
    return figures


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or FOLDER).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = {}
        for top, (source, names) in BENCHES.items():
            figures |= run_bench(folder, top, source, names)
        if figures["checks"] == 0 or figures["reset_samples"] == 0:
            raise BenchError("a bench checked nothing")
    except BenchError as error:
        say(f"tuner bench: {error}")
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in ("checks", "failures", "reset_samples", "reset_unknowns"):
        print(f"{name} = {figures[name]}", flush=True)
    say(f"tuner bench: {usage.ru_utime + usage.ru_stime:.1f} s of CPU in iverilog and vvp")
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
