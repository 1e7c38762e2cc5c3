import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|cannot open|could not find|^Too (few|many) parameters for subcircuit|"
    r"singular matrix",
    re.I | re.M)


class SimulationError(RuntimeError):
    pass


def kit_init():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise SimulationError(f"no ngspice start-up file at {path}")
    return path.read_text() + "\nset num_threads=1\n"


def check_log(text):
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if found:
        raise SimulationError("ngspice reported: " + "; ".join(found[:3]))


def run(deck, folder, name):
    """Run one deck in batch mode in its own folder; raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the path")
    env = dict(os.environ, PDK="ihp-sg13g2")

    # signoff names its own start-up file; outside it the kit's is placed beside the deck
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text(kit_init())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                          text=True)
    log = done.stdout + "\n" + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}")
    return log


def header_lines(header, netlist, *more):
    """Include lines for the corner header, the cells and any further files, all checked to exist."""
    lines = []
    for item in (header, netlist, *more):
        path = Path(item)
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines)


def corner_vdd(header):
    text = Path(header).read_text()
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise SimulationError(f"{header}: expected one '.param vdd=' line, found {len(found)}")
    return float(found[0])


def bench_cpu_seconds():
    """User and system CPU of this process and every child it has waited for, ngspice runs included."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)
