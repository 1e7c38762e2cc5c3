import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL_SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
UNIT_BENCHES = ("tb_hs_detector", "tb_hs_gearbox", "tb_hs_prbs", "tb_hs_log2", "tb_hs_place", "tb_hs_calibrate",
                "tb_hs_sequence")
FIGURE = re.compile(r"^(prbs_errors|prbs_bits|words) = (\d+)$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the logic benches cannot run"
    return path


def compile_bench(bench, folder):
    assert RTL_SOURCES, "no RTL sources found"
    output = folder / f"{bench}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "tb"), "-o", str(output), "-s", bench, str(ROOT / "tb" / f"{bench}.sv"), *RTL_SOURCES],
                   check=True, capture_output=True, text=True)
    return output


def run_vvp(image, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, timeout=600)


def figures(text):
    found = dict((name, int(value)) for name, value in FIGURE.findall(text))
    if set(found) != {"prbs_errors", "prbs_bits", "words"}:
        raise ValueError(f"playback printed {sorted(found)}, not all three figures")
    return found


@pytest.fixture(scope="module")
def playback(tmp_path_factory):
    return compile_bench("hs_playback", tmp_path_factory.mktemp("playback"))


def play(image, cycles, order, count_from, llr=CASES / "playback_llr.txt"):
    return run_vvp(image, f"+cycles={cycles}", f"+llr={llr}", f"+order={order}", f"+count_from={count_from}")


# UNIT BENCHES

@pytest.mark.parametrize("bench", UNIT_BENCHES)
def test_unit_bench(bench, tmp_path):
    result = run_vvp(compile_bench(bench, tmp_path))
    tally = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert tally, result.stdout
    passed, failed = map(int, tally[-1])
    assert passed > 0 and failed == 0, result.stdout


# PLAYBACK FIGURES

@pytest.mark.parametrize("case, order, count_from, errors, bits", [
    ("clean", "0", 3, 0, 352),
    ("flips", "0", 3, 7, 352),
    ("flips", "0", 0, 8, 384),
    ("flips", "0", 1, 8, 384),
    ("flips", "0", 24, 2, 16),
    ("flips", "0", 25, 0, 0),
    ("order", "4", 3, 0, 352),
])
def test_playback_figures(playback, case, order, count_from, errors, bits):
    result = play(playback, CASES / f"playback_{case}.txt", order, count_from)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"prbs_errors": errors, "prbs_bits": bits, "words": 25}


@pytest.mark.parametrize("case, order", [
    ("order", "0"),
    ("order", "8"),
    ("order", "C"),
    ("clean", "4"),
])
def test_playback_needs_the_right_order(playback, case, order):
    result = play(playback, CASES / f"playback_{case}.txt", order, 3)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["prbs_bits"] == 352
    assert found["prbs_errors"] > 16, found


# BROKEN INPUTS

def garble(source, target, line_number, text):
    lines = source.read_text().splitlines()
    lines[line_number] = text
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("line", ["04A0G5 04A045", "04A04 04A045", "04A045", "04A045 04A045 000000",
                                  "04A045,04A045", "004A045 04A045"])
def test_playback_rejects_garbled_cycles(playback, tmp_path, line):
    cycles = garble(CASES / "playback_clean.txt", tmp_path / "cycles.txt", 40, line)
    result = play(playback, cycles, "0", 3)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert not FIGURE.search(result.stdout)


@pytest.mark.parametrize("change", ["short", "long", "bad digit", "three digits"])
def test_playback_rejects_garbled_tables(playback, tmp_path, change):
    lines = (CASES / "playback_llr.txt").read_text().splitlines()
    if change == "short":
        lines = lines[:-1]
    elif change == "long":
        lines.append("00")
    elif change == "bad digit":
        lines[10] = "1G"
    else:
        lines[10] = "100"
    table = tmp_path / "llr.txt"
    table.write_text("\n".join(lines) + "\n")
    result = play(playback, CASES / "playback_clean.txt", "0", 3, llr=table)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


@pytest.mark.parametrize("plusargs", [
    ("+llr={llr}", "+order=0", "+count_from=3"),
    ("+cycles={cycles}", "+order=0", "+count_from=3"),
    ("+cycles={cycles}", "+llr={llr}", "+count_from=3"),
    ("+cycles={cycles}", "+llr={llr}", "+order=0"),
    ("+cycles={missing}", "+llr={llr}", "+order=0", "+count_from=3"),
    ("+cycles={cycles}", "+llr={missing}", "+order=0", "+count_from=3"),
    ("+cycles={empty}", "+llr={llr}", "+order=0", "+count_from=3"),
    ("+cycles={cycles}", "+llr={llr}", "+order=10", "+count_from=3"),
    ("+cycles={cycles}", "+llr={llr}", "+order=0", "+count_from=3x"),
])
def test_playback_rejects_missing_inputs(playback, tmp_path, plusargs):
    empty = tmp_path / "empty.txt"
    empty.write_text("# no cycles\n")
    names = {"cycles": CASES / "playback_clean.txt", "llr": CASES / "playback_llr.txt",
             "missing": tmp_path / "absent.txt", "empty": empty}
    result = run_vvp(playback, *(argument.format(**names) for argument in plusargs))
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


def test_figures_parser_rejects_partial_output():
    with pytest.raises(ValueError):
        figures("prbs_errors = 0\nprbs_bits = 352\n")
    assert figures("prbs_errors = 3\nprbs_bits = 16\nwords = 25\n") == {"prbs_errors": 3, "prbs_bits": 16, "words": 25}


# CASE FILES

def test_case_files_are_current(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_playback.py"), str(tmp_path)], check=True)
    for name in ("clean", "flips", "order", "llr"):
        assert (tmp_path / f"playback_{name}.txt").read_text() == (CASES / f"playback_{name}.txt").read_text(), name
