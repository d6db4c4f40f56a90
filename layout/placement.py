"""Placement of the core's fingers, shared by layout/core.py and tools/gen_core.py."""

# device: main drain (cascode source), main gate, cascode drain, cascode gate
DEVICES = {
    "mas": ("m", "ng", "mt", "ncas"),
    "rep": ("repl_src", "ng", "repl", "rgate"),
    "out1": ("src1", "ngf", "out1", "ncas"),
    "out2": ("src2", "ngf", "out2", "ncas"),
    "out3": ("src3", "ngf", "out3", "ncas"),
    "out4": ("src4", "ngf", "out4", "ncas"),
}

FINGERS = 10

# upper half of the main array, top row first; a unit is (left finger, right finger) around
# one shared source strip. The lower half is the point reflection, so every device has its
# fingers in pairs about the array centre.
UPPER_HALF = [
    [("out1", "out1"), ("mas", "mas"), ("rep", "rep"), ("out2", "out2"), ("out3", "out3")],
    [("out4", "out4"), ("out2", "out2"), ("out3", "out3"), ("rep", "rep"), ("out1", "out1")],
    [("out3", "out4"), ("mas", "mas"), ("mas", "rep"), ("out4", "out4"), ("out1", "out2")],
]

# cascode groups of five fingers, left to right, in the row above the array; the row below
# holds the reflection
UPPER_CASCODES = ["out1", "out2", "mas", "rep", "out3", "out4"]
CASCODE_GROUP = FINGERS // 2


def reflect(rows):
    return [[(right, left) for left, right in reversed(row)] for row in reversed(rows)]


def main_array():
    """Rows of the main array, bottom first, with a dummy row below and above. Each row is
    [end dummy, units, end dummy]; None is a dummy finger."""
    rows = (UPPER_HALF + reflect(UPPER_HALF))[::-1]
    dummy_row = [(None, None)] * len(rows[0])
    return [[None, *row, None] for row in [dummy_row, *rows, dummy_row]]


def cascode_rows():
    """The lower and the upper cascode row, left to right, a dummy finger (None) at each end."""
    return [None, *UPPER_CASCODES[::-1], None], [None, *UPPER_CASCODES, None]


def check():
    rows = [row[1:-1] for row in main_array()]
    counts = {}
    for row in rows:
        for unit in row:
            for device in unit:
                counts[device] = counts.get(device, 0) + 1
    del counts[None]
    assert counts == {device: FINGERS for device in DEVICES}, counts
    assert rows == reflect(rows)
    assert sorted(UPPER_CASCODES) == sorted(DEVICES)


check()
