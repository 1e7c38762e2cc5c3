import pytest

import lane_deck


# SHORTER DECKS

def test_delay_line_is_taken_out_of_both_legs(tmp_path):
    channel = tmp_path / "channel.spice"
    channel.write_text(".subckt hs_channel TXP TXN RXP RXN\n"
                       "rloss_P TXP line_P 5\ntline_P line_P 0 line_P_end 0 z0=50 td=1.1e-07 rel=10\n"
                       "lout_P line_P_end RXP 1n\n"
                       "rloss_N TXN line_N 5\ntline_N line_N 0 line_N_end 0 z0=50 td=1.1e-07 rel=10\n"
                       "lout_N line_N_end RXN 1n\n.ends hs_channel\n")
    text = lane_deck.channel_without_delay(tmp_path / "run", channel).read_text()
    assert "td=" not in text and "_end" not in text
    assert "lout_P line_P RXP 1n" in text and "lout_N line_N RXN 1n" in text
    assert "rloss_N TXN line_N 5" in text


def test_channel_without_its_line_raises(tmp_path):
    channel = tmp_path / "channel.spice"
    channel.write_text("rloss_P TXP line_P 5\ntline_P line_P 0 line_P_end 0 z0=50 td=1.1e-07\n")
    with pytest.raises(lane_deck.DeckError):
        lane_deck.channel_without_delay(tmp_path / "run", channel)


def test_project_channel_loses_exactly_its_two_lines(tmp_path):
    original = lane_deck.CHANNEL.read_text().splitlines()
    shortened = lane_deck.channel_without_delay(tmp_path).read_text().splitlines()
    assert len(original) - len(shortened) == 2
    assert not any(line.lower().startswith("tline") for line in shortened)


def test_changed_lane_deck_raises():
    with pytest.raises(lane_deck.DeckError):
        lane_deck.replace_once("vcka cka_s 0 0\nvcka cka_s 0 0\n", "vcka cka_s 0 0", "x")
    with pytest.raises(lane_deck.DeckError):
        lane_deck.replace_once("vckb ckb_s 0 0\n", "vcka cka_s 0 0", "x")
