import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import logic
import logic_tb

ROOT = Path(__file__).resolve().parents[1]
LANE_MODEL = ROOT / "tb" / "hs_lane_model.sv"

GOOD = """place_cycles = 64
range_codes = 45
typical.trim_0 = -1
note: typical ended in a fault with status code 4
fail: typical.locked no lock
failures = 1
- /work/main/tb/tb_hs_logic.sv:627: Verilog $finish
"""


# FIGURE PARSING

def test_parse_reads_figures_and_failures():
    figures, failed = logic_tb.parse(GOOD, ("failures", "range_codes"))
    assert figures["typical.trim_0"] == -1
    assert figures["range_codes"] == 45
    assert failed == ["typical.locked no lock"]


def test_parse_takes_icarus_finish_line():
    figures, _ = logic_tb.parse("failures = 0\ntb.sv:12: $finish called at 5000 (1ps)\n")
    assert figures["failures"] == 0


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 1\n", ""),                      # missing figure
    GOOD.replace("range_codes = 45", "range_codes = 4x5"),   # garbled number
    GOOD + "WARNING: something unexpected\n",                # unparsed line
    GOOD.replace("failures = 1", "failures = 0"),            # count disagrees with the lines
    GOOD + "range_codes = 45\n",                             # printed twice
])
def test_parse_refuses_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        logic_tb.parse(text, ("failures", "range_codes"))


def test_training_figures_need_every_entry():
    figures = {f"run.{name}_{k}": 0.0 for name in ("trim", "threshold", "code") for k in range(12)}
    figures.update({f"run.table_{i}": 0.0 for i in range(47)})
    figures.update({"run.order": 0.0, "run.flags": 0.0})
    with pytest.raises(ValueError):
        logic_tb.training_figures(figures, "run")
    figures["run.table_47"] = 5.0
    assert logic_tb.training_figures(figures, "run")["tables"][11, 1, 1] == 5


# JUDGING

def test_flags_follow_the_range_on_either_side():
    trims = [0] * 12
    trims[3], trims[7] = 19, -20
    assert logic.flags_of(trims, 45) == (1 << 3) | (1 << 7)
    trims[3], trims[7] = 18, -19
    assert logic.flags_of(trims, 45) == 0


def test_model_flags_follow_the_offsets_on_either_side():
    slicers = [(0.0, 3e-3)] * 12
    slicers[2] = (0.060, 3e-3)     # trim -20 leaves -65 below the range
    slicers[9] = (-0.057, 3e-3)    # trim 19 leaves 64 above it
    assert logic.model_flags(slicers, 45) == (1 << 2) | (1 << 9)
    slicers[2] = (0.054, 3e-3)     # trim -18
    slicers[9] = (-0.051, 3e-3)    # trim 17
    assert logic.model_flags(slicers, 45) == 0


@pytest.mark.parametrize("offset", [0.0561, -0.0555])
def test_model_flags_refuse_a_trim_at_the_boundary(offset):
    slicers = [(0.0, 3e-3)] * 12
    slicers[4] = (offset, 3e-3)    # trims of -18.7 and 18.5, within a code of -19 and 18
    with pytest.raises(ValueError):
        logic.model_flags(slicers, 45)


def test_half_speed_lane_has_the_long_pattern(tmp_path):
    path, slicers = logic.half_lane_file(tmp_path, "half", logic.load("typical"))
    lines = path.read_text().splitlines()
    assert lines[0] == "hs_lane 254"
    assert len(slicers) == 12
    assert lines[255] == "slicers 12"
    # symbol j fills UIs 2j and 2j + 1
    bits = [line.split()[0] for line in lines[1:255]]
    assert bits[0::2] == bits[1::2]


def test_trims_are_judged_against_one_step():
    slicers = [(0.010, 0.003)] * 12
    trims = [-3] * 12          # 10 - 9 = 1 mV left: inside a step
    assert logic.judge_trims(trims, slicers, 0) == []
    trims[5] = -5              # -5 mV left
    assert len(logic.judge_trims(trims, slicers, 0)) == 1
    assert logic.judge_trims(trims, slicers, 1 << 5) == []


# LANE MODEL NOISE

SPLIT = {"front": 0.8e-3, "slicer": 1.27e-3, "correlation": 0.86, "jitter": 8e-12}

TOP = """`timescale 1ps / 1ps
module noise_top;
    logic [83:0] D = '0;
    logic [23:0] Q;
    logic CKL;
    hs_lane_model lane (.D(D), .EN(1'b0), .CAL(1'b1), .HALF(1'b0), .BSEL(1'b1), .Q(Q), .CKL(CKL));
    initial begin
        int file;
        lane.load("lane.txt");
        file = $fopen("draws.txt", "w");
        lane.seed = 7;
        repeat (4000) begin
            lane.draw();
            $fwrite(file, "%e %e %e", lane.front_a, lane.front_b, lane.jitter);
            for (int i = 0; i < 6; i++)
                $fwrite(file, " %e", lane.own[i]);
            $fwrite(file, "\\n");
        end
        $fclose(file);
        $finish;
    end
endmodule
"""


def iverilog():
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on PATH, so the lane model cannot be checked"


def test_noise_split_draws(tmp_path):
    iverilog()
    (tmp_path / "top.sv").write_text(TOP)
    write_lane(tmp_path / "lane.txt")
    subprocess.run(["iverilog", "-g2012", "-o", "noise.vvp", "top.sv", str(LANE_MODEL)], cwd=tmp_path,
                   check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", "noise.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True,
                   timeout=120)
    draws = np.loadtxt(tmp_path / "draws.txt")
    assert draws.shape == (4000, 9)
    front_a, front_b, jitter, own = draws[:, 0], draws[:, 1], draws[:, 2], draws[:, 3:]
    # 4000 draws give the rms within about 2% and the correlation within about 0.01
    assert np.std(front_a) == pytest.approx(0.8e-3, rel=0.05)
    assert np.std(front_b) == pytest.approx(0.8e-3, rel=0.05)
    assert np.corrcoef(front_a, front_b)[0, 1] == pytest.approx(0.86, abs=0.02)
    assert np.std(jitter) == pytest.approx(8.0, rel=0.05)
    assert np.std(own) == pytest.approx(1.27e-3, rel=0.05)
    assert np.max(np.abs(np.corrcoef(own.T) - np.eye(6))) < 0.06
    assert abs(np.corrcoef(front_a, own[:, 0])[0, 1]) < 0.06
    total = front_a[:, None] + own[:, :3]
    assert np.std(total) == pytest.approx(1.5e-3, rel=0.05)


GARBLED_TOP = """`timescale 1ps / 1ps
module load_top;
    logic [23:0] Q;
    logic CKL;
    hs_lane_model lane (.D(84'd0), .EN(1'b0), .CAL(1'b0), .HALF(1'b0), .BSEL(1'b1), .Q(Q), .CKL(CKL));
    initial begin
        lane.load("lane.txt");
        $display("loaded");
        $finish;
    end
endmodule
"""


def write_lane(path, drop_slicer=False):
    bits = np.zeros(127, dtype=int)
    values = np.zeros((4, 127))
    slicers = [(0.0, 3e-3)] * (11 if drop_slicer else 12)
    logic.training.write_lane(path, bits, values, values, slicers, SPLIT)
    if drop_slicer:
        text = path.read_text().replace("slicers 11", "slicers 12")
        path.write_text(text)


@pytest.mark.parametrize("garbled", [False, True])
def test_lane_file_is_read_or_refused(tmp_path, garbled):
    iverilog()
    (tmp_path / "top.sv").write_text(GARBLED_TOP)
    write_lane(tmp_path / "lane.txt", drop_slicer=garbled)
    subprocess.run(["iverilog", "-g2012", "-o", "load.vvp", "top.sv", str(LANE_MODEL)], cwd=tmp_path,
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", "load.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    if garbled:
        assert done.returncode != 0 or "loaded" not in done.stdout
    else:
        assert done.returncode == 0 and "loaded" in done.stdout
