import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import level_decks  # noqa: E402
import power_levels  # noqa: E402

BLOCK = """* power level 3, the main slice alone
xbufs3 slice_on3 en_in vdd 0 sg13g2_buf_2
xbufs2 slice_on2 low_in vdd 0 sg13g2_buf_2
xbufs1 slice_on1 low_in vdd 0 sg13g2_buf_2
xbufs0 slice_on0 low_in vdd 0 sg13g2_buf_2
"""


def sources(deck):
    return {line.split()[1]: line.split()[2] for line in deck.splitlines() if line.startswith("xbufs")}


def test_each_level_ties_its_slices_on():
    assert sources(power_levels.set_level(BLOCK, 2)) == {
        "slice_on3": "low_in", "slice_on2": "en_in", "slice_on1": "en_in", "slice_on0": "en_in"}
    assert sources(power_levels.set_level(BLOCK, 1)) == {
        "slice_on3": "low_in", "slice_on2": "low_in", "slice_on1": "en_in", "slice_on0": "en_in"}
    assert sources(power_levels.set_level(BLOCK, 0)) == {
        "slice_on3": "low_in", "slice_on2": "low_in", "slice_on1": "low_in", "slice_on0": "en_in"}
    assert power_levels.set_level(BLOCK, 3) == BLOCK


def test_fingers_fall_with_the_level():
    assert [power_levels.fingers(level) for level in (3, 2, 1, 0)] == [140, 64, 32, 16]


def test_unknown_level_fails():
    with pytest.raises(power_levels.LevelError, match="no power level 4"):
        power_levels.set_level(BLOCK, 4)
    with pytest.raises(power_levels.LevelError, match="no power level -1"):
        power_levels.fingers(-1)


def test_garbled_block_fails():
    swapped = BLOCK.replace("xbufs2 slice_on2", "xbufs2 slice_on1")
    with pytest.raises(power_levels.LevelError, match="garbled slice buffer"):
        power_levels.set_level(swapped, 1)
    with pytest.raises(power_levels.LevelError, match="no power level 3 block"):
        power_levels.set_level(BLOCK.replace("* power level 3, the main slice alone\n", ""), 1)


def test_written_decks_are_current():
    assert level_decks.main(["--check"]) == 0


def test_written_deck_keeps_the_title_first():
    deck = level_decks.level_deck("title line\n" + BLOCK, 0)
    assert deck.splitlines()[0] == "title line, power level 0"
    assert deck.splitlines()[1].startswith("* written by scripts/level_decks.py")


PWR = "* power level 3\nvpwr1 pwr1_src 0 {vdd}\nvpwr0 pwr0_src 0 {vdd}\n"


def test_pwr_bits_follow_the_level():
    assert "vpwr1 pwr1_src 0 0\nvpwr0 pwr0_src 0 0" in power_levels.set_pwr(PWR, 0)
    assert "vpwr1 pwr1_src 0 {vdd}\nvpwr0 pwr0_src 0 0" in power_levels.set_pwr(PWR, 2)
    assert "vpwr1 pwr1_src 0 0\nvpwr0 pwr0_src 0 {vdd}" in power_levels.set_pwr(PWR, 1)
    with pytest.raises(power_levels.LevelError, match="no power level 3 block of pwr1"):
        power_levels.set_pwr(PWR.replace("vpwr0", "vpwrx"), 0)
