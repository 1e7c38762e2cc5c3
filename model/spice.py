import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"(?im)^(error|.*\berror:|.*fatal|.*singular matrix|.*timestep too small|.*no such|.*could not find)")


def kit_init():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise RuntimeError(f"no ngspice start-up file at {path}")
    return path.read_text() + "\nset num_threads=1\n"


def run(deck, folder, name, timeout=1800):
    """Run one deck in batch mode in its own folder; raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2")

    # signoff names its own start-up file; outside it the kit's is placed beside the deck
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text(kit_init())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        bad = ERROR.search(log)
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode}): "
                           + (bad[0].strip() if bad else log.strip()[-300:]))
    return log


def header_lines(header, netlist, *more):
    """Include lines for the corner header, the cells and any further files, all checked to exist."""
    lines = []
    for item in (header, netlist, *more):
        path = Path(item)
        if not path.is_file():
            raise RuntimeError(f"missing file {path}")
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines)


def corner_vdd(header):
    text = Path(header).read_text()
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise RuntimeError(f"{header}: expected one '.param vdd=' line, found {len(found)}")
    return float(found[0])
