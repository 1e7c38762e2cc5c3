import re

import slicer_char
import samples


def tran_step(deck):
    found = re.findall(r"(?m)^tran (\S+) \S+$", deck)
    assert len(found) == 1, "one transient a deck"
    return float(found[0])


def test_staircases_step_at_most_the_staircase_step():
    sweep = slicer_char.sweep_deck("header.spice", "cells.spice", [0, 31], [[-0.01, 0.0, 0.01]] * 2, "t.txt")
    sample = samples.staircase_deck("header.spice", "cells.spice", [31] * 12, [[0.09, 0.1, 0.11]] * 12, "t.txt",
                                    0.78)
    assert tran_step(sweep) == tran_step(sample) == slicer_char.STAIRCASE_STEP == 25e-12


def test_timing_decks_keep_the_fine_step():
    delay = slicer_char.delay_deck("header.spice", "cells.spice", [0.0, 0.1e-9, 0.2e-9], [0.0, 0.1e-9, 0.2e-9],
                                   "t.txt")
    assert tran_step(delay) == 10e-12
