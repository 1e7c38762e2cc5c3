import math
import re

import numpy as np
import pytest

import dac
from codes import to_bits


def dac_log(outputs, codes=None):
    codes = list(dac.CODES) if codes is None else codes
    return "\n".join(f"dac code={code} volts={value:.6g}" for code, value in zip(codes, outputs)) + "\n"


def linear(lsb=7e-3):
    return lsb * np.arange(-64, 64)


# CODE BITS

def evaluate(expression, value):
    return eval(expression.replace("floor", "math.floor"), {"math": math}, {"u": value})


@pytest.mark.parametrize("code", [-64, -33, -32, -1, 0, 1, 31, 63])
def test_bit_formula_gives_twos_complement(code):
    bits = [evaluate(dac.bit_formula(bit, "u"), code + 64) for bit in range(6, -1, -1)]
    assert bits == to_bits(code)


def test_deck_drives_every_bit_from_the_swept_code(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    text = dac.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    sources = dict(re.findall(r"(?m)^bcode(\d) \S+ 0 v = 1\.2 \* \((.*)\)$", text))
    assert sorted(sources) == [str(bit) for bit in range(7)]
    for u in range(128):
        bits = [evaluate(sources[str(bit)].replace("v(code)", "u"), u) for bit in range(6, -1, -1)]
        assert bits == to_bits(u - 64)
    assert "dc vcode 0 127 1" in text


def test_bit_formula_refuses_a_missing_bit():
    with pytest.raises(dac.BenchError):
        dac.bit_formula(7, "u")


# LOG

def test_parse_log_reads_every_code_in_order():
    outputs = linear()
    found = dac.parse_log("Circuit: x\n" + dac_log(outputs[::-1], list(dac.CODES)[::-1]))
    assert np.allclose(found, outputs, atol=1e-9)


def test_parse_log_missing_code_fails():
    with pytest.raises(dac.BenchError, match="missing"):
        dac.parse_log(dac_log(linear()[1:], list(dac.CODES)[1:]))


def test_parse_log_repeated_code_fails():
    text = dac_log(linear()) + "dac code=5 volts=0.1\n"
    with pytest.raises(dac.BenchError, match="twice"):
        dac.parse_log(text)


@pytest.mark.parametrize("line", ["dac code=5 volts=abc", "dac code=5", "dac code=5 volts=0.1 extra=2",
                                  "dac code=5 volts=nan"])
def test_parse_log_garbled_line_fails(line):
    text = dac_log(linear()).replace(re.search(r"dac code=5 .*", dac_log(linear())).group(0), line)
    with pytest.raises(dac.BenchError):
        dac.parse_log(text)


def test_parse_log_code_out_of_range_fails():
    with pytest.raises(dac.BenchError, match="outside"):
        dac.parse_log(dac_log(linear()) + "dac code=64 volts=0.5\n")


def test_empty_log_fails():
    with pytest.raises(dac.BenchError):
        dac.parse_log("")


# FIGURES

def test_linear_dac_has_no_faults():
    result = dac.figures(linear(7e-3))
    assert result["nonmonotonic_steps"] == 0
    assert result["dnl_worst_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["step_min_lsb"] == pytest.approx(1)
    assert result["lsb_mv"] == pytest.approx(7.0)
    assert result["step_min_mv"] == pytest.approx(7.0)
    assert result["span_mv"] == pytest.approx(127 * 7.0)


def test_flat_and_falling_steps_are_counted():
    outputs = linear()
    outputs[70] = outputs[69]               # flat step into code 6
    outputs[100:] -= 0.010                  # falls by 3 mV into code 36
    result = dac.figures(outputs)
    assert result["nonmonotonic_steps"] == 2
    assert result["step_min_mv"] == pytest.approx(-3.0, abs=1e-6)


def test_falling_dac_counts_every_step():
    assert dac.figures(-linear())["nonmonotonic_steps"] == 127


@pytest.mark.parametrize("first, second, worst", [(0.6, -0.8, 0.8), (-0.8, 0.6, 0.8), (0.9, -0.3, 0.9)])
def test_worst_dnl_is_the_largest_magnitude_in_either_order(first, second, worst):
    lsb = 7e-3
    steps = np.full(127, lsb)
    steps[20] += first * lsb
    steps[90] += second * lsb
    steps[50] -= (first + second) * lsb     # keeps the end points, so the mean step stays one LSB
    outputs = np.concatenate(([0.0], np.cumsum(steps)))
    result = dac.figures(outputs)
    assert result["dnl_worst_lsb"] == pytest.approx(max(worst, abs(first + second)), abs=1e-9)


def test_wrong_length_or_flat_output_fails():
    with pytest.raises(dac.BenchError):
        dac.figures(linear()[:100])
    with pytest.raises(dac.BenchError):
        dac.figures(np.zeros(128))
    outputs = linear()
    outputs[3] = np.inf
    with pytest.raises(dac.BenchError):
        dac.figures(outputs)


def test_deck_holds_each_inverted_input_at_the_complement_of_its_code_input(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    text = dac.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.2)
    sources = dict(re.findall(r"(?m)^bcode(\d) \S+ 0 v = (.*)$", text))
    holds = dict(re.findall(r"(?m)^bhold(\d) xslicer\.d\1b 0 v = (.*)$", text))
    assert sorted(holds) == sorted(sources) == [str(bit) for bit in range(7)]
    for u in (0, 1, 63, 64, 127):
        for bit in range(7):
            code_input = evaluate(sources[str(bit)].replace("v(code)", "u"), u)
            held = evaluate(holds[str(bit)].replace(f"v(code{bit}_s)", str(code_input)), u)
            assert {code_input, held} == {0.0, 1.2}


def test_conditional_hold_draws_no_current_while_its_condition_is_false():
    lines = dac.complement_lines("xslicer", 1.2, "v(code{bit}_s)", "v(sweep) > -0.5")
    assert len(lines) == 7
    for bit, line in enumerate(lines):
        assert line.startswith(f"bhold{bit} xslicer.d{bit}b 0 i = v(sweep) > -0.5 ? ")
        assert line.endswith(" : 0")


MERGED = """* two cells
.subckt hs_slicer A B VSSA
XM5 sink6 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u as=9.9687e-14 ad=9.5e-14 ps=9.3e-07 pd=8.8e-07 m=3
XM6 a b VSSA VSSA sg13_lv_nmos w=2u l=0.13u m=1
C1 a 0 1f
.ends hs_slicer
.subckt hs_bias A VSSA
xidac0 A g VSSA VSSA sg13_lv_nmos w=2u l=1u m=4
.ends hs_bias
"""


def test_merged_fingers_of_the_slicer_become_separate_transistors():
    text, split = dac.separate_fingers(MERGED)
    lines = text.splitlines()
    assert split == 1
    fingers = [line for line in lines if line.startswith("XM5_f")]
    assert len(fingers) == 3
    assert all(line.endswith(" m=1") and "m=3" not in line and "w=0.5u l=4u" in line for line in fingers)
    assert "XM6 a b VSSA VSSA sg13_lv_nmos w=2u l=0.13u m=1" in lines
    assert "C1 a 0 1f" in lines
    # other cells keep their multipliers
    assert "xidac0 A g VSSA VSSA sg13_lv_nmos w=2u l=1u m=4" in lines


@pytest.mark.parametrize("text", [MERGED.replace("hs_slicer", "hs_other"),
                                  MERGED.replace("m=3", "m=2.5"),
                                  MERGED.replace("m=3", "m=3 m=2")])
def test_separating_fingers_refuses_what_it_cannot_read(text):
    with pytest.raises(dac.BenchError):
        dac.separate_fingers(text)
