#!/usr/bin/env python3
"""Write the rf bench at power levels 2, 1 and 0 and the enable bench at level 0 from the level 3 decks."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from power_levels import LevelError, set_level, set_pwr  # noqa: E402

# written deck, its source, the level and how the level is set
DECKS = (
    ("rf_l2.sp", "rf.sp", 2, set_level),
    ("rf_l1.sp", "rf.sp", 1, set_level),
    ("rf_l0.sp", "rf.sp", 0, set_level),
    ("enable_l0.sp", "enable.sp", 0, set_pwr),
)


def level_deck(text, level, source="rf.sp", setter=set_level):
    title, rest = text.split("\n", 1)
    note = f"* written by scripts/level_decks.py from benches/{source}, do not edit\n"
    return f"{title}, power level {level}\n{note}" + setter(rest, level)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a written deck is out of date")
    args = parser.parse_args(argv)
    stale = []
    try:
        for name, source, level, setter in DECKS:
            path = ROOT / "benches" / name
            deck = level_deck((ROOT / "benches" / source).read_text(), level, source, setter)
            if not args.check:
                path.write_text(deck)
            elif not path.is_file() or path.read_text() != deck:
                stale.append(path.name)
    except (OSError, ValueError, LevelError) as error:
        print(f"level_decks: {error}", file=sys.stderr)
        return 1
    if stale:
        print(f"level_decks: out of date: {', '.join(stale)} (run make level-decks)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
