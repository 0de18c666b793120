"""Power levels of the output slices, and the rf and model decks set to a level."""

import re

# fingers of 5/0.6 um on at each level, and the slices on: main (slice_on3), c, b, a
MAIN_FINGERS = 140
SLICE_FINGERS = {"main": 140, "c": 32, "b": 16, "a": 16}
LEVELS = {
    3: ("main",),
    2: ("c", "b", "a"),
    1: ("b", "a"),
    0: ("a",),
}
BITS = {3: "main", 2: "c", 1: "b", 0: "a"}
NAMES = {3: "the main slice alone", 2: "slices a, b and c", 1: "slices a and b", 0: "slice a alone"}

BLOCK = re.compile(r"^\* power level 3, the main slice alone\n((?:xbufs[0-3] .*\n){4})", re.M)
BUFFER = re.compile(r"^xbufs([0-3]) (slice_on[0-3]) (en_in|low_in) vdd 0 sg13g2_buf_2$")


class LevelError(RuntimeError):
    pass


def fingers(level):
    if level not in LEVELS:
        raise LevelError(f"no power level {level}")
    return sum(SLICE_FINGERS[name] for name in LEVELS[level])


def level_gate(level):
    """The gate node of a slice that is on at the level, as the core names it."""
    if level not in LEVELS:
        raise LevelError(f"no power level {level}")
    return "gate" if level == 3 else "xcore.gate_a"


def set_level(text, level):
    """The deck with its slice buffers tied to en_in for the slices on at the level, else to low_in."""
    if level not in LEVELS:
        raise LevelError(f"no power level {level}")
    match = BLOCK.search(text)
    if not match:
        raise LevelError("the deck has no power level 3 block of four slice buffers")
    lines = []
    for line in match.group(1).splitlines():
        buffer = BUFFER.match(line)
        if not buffer or buffer.group(2) != f"slice_on{buffer.group(1)}":
            raise LevelError(f"garbled slice buffer line {line!r}")
        bit = int(buffer.group(1))
        source = "en_in" if BITS[bit] in LEVELS[level] else "low_in"
        lines.append(f"xbufs{bit} slice_on{bit} {source} vdd 0 sg13g2_buf_2")
    block = f"* power level {level}, {NAMES[level]}\n" + "\n".join(lines) + "\n"
    return BLOCK.sub(lambda _: block, text, count=1)


PWR = re.compile(r"^\* power level 3\nvpwr1 pwr1_src 0 \{vdd\}\nvpwr0 pwr0_src 0 \{vdd\}\n", re.M)


def set_pwr(text, level):
    """The enable deck with its pwr inputs set to the level."""
    if level not in LEVELS:
        raise LevelError(f"no power level {level}")
    if not PWR.search(text):
        raise LevelError("the deck has no power level 3 block of pwr1 and pwr0 sources")
    bits = ["{vdd}" if level >> bit & 1 else "0" for bit in (1, 0)]
    block = f"* power level {level}\nvpwr1 pwr1_src 0 {bits[0]}\nvpwr0 pwr0_src 0 {bits[1]}\n"
    return PWR.sub(lambda _: block, text, count=1)
