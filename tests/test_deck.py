"""Tests of nyameas.deck.read_deck: includes read in from the including file's folder, $ROOT set, and a missing
include or an include loop refused."""
from pathlib import Path

import pytest

from nyameas.deck import DeckError, read_deck

CASES = Path(__file__).parent / "cases" / "agree_deck"


def test_read_deck_includes_and_root(tmp_path):
    text = read_deck(CASES / "top.sp", root=tmp_path)
    # the relative include of sub/part.sp counts from sub/, not from top.sp's folder
    assert "xa in 0 0 vdd vdd out sky130_fd_sc_hd__buf_1" in text
    assert f'sim_args=["{tmp_path}/build/rtl/nyacap_seq.vvp"]' in text
    assert "$ROOT" not in text
    assert ".include" not in text.lower().replace("* ---- ", "")


def test_read_deck_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include nothere.sp\n")
    with pytest.raises(DeckError):
        read_deck(tmp_path / "deck.sp")


def test_read_deck_include_loop(tmp_path):
    (tmp_path / "a.sp").write_text("* a\n.include b.sp\n")
    (tmp_path / "b.sp").write_text("* b\n.include a.sp\n")
    with pytest.raises(DeckError):
        read_deck(tmp_path / "a.sp")
