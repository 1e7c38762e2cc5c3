import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = [ROOT / "tb" / "tb_hs_logic.sv", ROOT / "tb" / "hs_lane_model.sv"]
TOP = "tb_hs_logic"
WORDS = 1024


# OUTPUT OF THE TESTBENCH

FIGURE = re.compile(r"^([A-Za-z][\w.]*) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ACCEPTED = (re.compile(r"^fail: \S.*$"), re.compile(r"^note: \S.*$"),
            re.compile(r"^- \S+:\d+: Verilog \$finish$"),
            re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$"))


def parse(text, required=("failures",)):
    """Figures and failure lines of one testbench run; any other line is an error."""
    figures, failed = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise ValueError(f"line {number}: {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
        elif any(pattern.match(line) for pattern in ACCEPTED):
            if line.startswith("fail: "):
                failed.append(line[6:])
        else:
            raise ValueError(f"line {number} is not understood: {line!r}")
    missing = [name for name in required if name not in figures]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    if figures.get("failures", len(failed)) != len(failed):
        raise ValueError(f"failures = {figures['failures']:g} but {len(failed)} failure lines")
    return figures, failed


def training_figures(figures, name):
    """Trims, offsets from the trims, codes, tables [slicer][prev][out], order and flags of a training run."""
    def take(key):
        full = f"{name}.{key}"
        if full not in figures:
            raise ValueError(f"run {name} printed no {key}")
        return int(figures[full])
    return {"trims": [take(f"trim_{k}") for k in range(12)],
            "offsets": [take(f"threshold_{k}") for k in range(12)],
            "codes": [take(f"code_{k}") for k in range(12)],
            "tables": np.array([take(f"table_{i}") for i in range(48)]).reshape(12, 2, 2),
            "order": take("order"), "flags": take("flags")}


# TOOLS

def tool(name):
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise RuntimeError("no RTL sources in rtl/")
    for path in TESTBENCH:
        if not path.is_file():
            raise RuntimeError(f"missing {path}")
    return [str(p) for p in TESTBENCH + rtl]


def build_icarus(folder):
    image = folder / "tb_hs_logic.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image), *sources()],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{done.stderr[-2000:]}")
    return [tool("vvp"), "-n", str(image)]


# Icarus runs the logic and the lane model at about 500 CKL cycles per CPU second here, and
# one training over +-45 codes is about 300,000 cycles, so the closed-loop cases run in
# Verilator. Verilator has two states, so the reset case with unknown inputs runs in Icarus.
def build_verilator(folder):
    done = subprocess.run([tool("verilator"), "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint",
                           "-Wno-style", "-Wno-ZERODLY", "-Wno-UNOPTFLAT", "--Mdir", str(folder / "obj"),
                           "--top-module", TOP, "-o", TOP, *sources()],
                          capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"verilator failed:\n{done.stderr[-2000:]}")
    return [str(folder / "obj" / TOP), "+verilator+quiet"]


def simulate(command, plusargs, log):
    done = subprocess.run([*command, *plusargs], capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"simulation exited {done.returncode} ({log}):\n{(done.stdout + done.stderr)[-1500:]}")
    return done.stdout
