import re

import pytest

import mismatch as mm
from test_mismatch import dac_volts, make_log, threshold_of


def test_count_follows_the_sampled_deviation_and_not_the_peak():
    text = "\n".join(mm.calibration_lines(1.2, 3.2e-3))
    limit = mm.SPLIT_SHARE * 3.2e-3
    assert re.search(rf"(?m)^if sampled < {limit:.6e}$", text)
    assert not re.search(r"(?m)^if residual <", text)
    # the deviation is taken on both sides of the CAL offset, after the leak is known
    order = [text.index(line) for line in ("let leak = (highest - lowest) / 2", "let sampled = abs(highest)",
                                           "if abs(lowest) > sampled", "echo cal_sampled_v", "if sampled <")]
    assert order == sorted(order)


def test_missing_sampled_deviation_fails():
    volts = dac_volts()
    text, _ = make_log(threshold_of(volts, 2e-3), volts)
    assert "cal_sampled_v = " in text
    with pytest.raises(mm.BenchError):
        mm.parse_log(text.replace("cal_sampled_v = 4.1E-05\n", ""))


def test_sampled_deviation_is_printed_in_millivolts():
    volts = dac_volts()
    text, _ = make_log(threshold_of(volts, 2e-3), volts)
    scalars, steps, recounts, measured = mm.parse_log(text)
    found = mm.figures(scalars, steps, recounts, measured, mm.dac.parse_log(text), 3e-3)
    assert found["cal_sampled_mv"] == pytest.approx(0.041)
    assert found["cal_residual_mv"] == pytest.approx(0.254703)


def test_recounts_follow_the_search_with_its_decisions_a_step():
    text = "\n".join(mm.calibration_lines(1.2, 3.2e-3))
    search_end = text.rindex("echo trim_step")
    recounts = [m.start() for m in re.finditer(r"(?m)^echo trim_recount ", text)]
    assert len(recounts) == 2 and search_end < recounts[0]
    rounding = text[search_end:]
    assert rounding.count("let decisions = kdec") == 2
    assert rounding.index("let trial = u\n") < rounding.index("let trial = upper\n") < recounts[1] - search_end
    # the sum is scaled once, after both counts, and compared with 64 strictly
    order = [rounding.index(line) for line in ("let total = summed * 64 / kdec", "if total > 64",
                                               "  let u = upper", "  let u = upper - 1", "echo trim_code")]
    assert order == sorted(order)
