# ----------------------------------------------------------------------------
# patterns.py  writes the macro test patterns as vector files
# ----------------------------------------------------------------------------
"""Writes the vector files of tests/cases/ that the macro benches run.

A vector file holds one statement a line:
    init ROW HEX      initial Q of the 16 cells of a row, bit c is column c
    W ROW WORD HEX    write a 4-bit word
    R ROW WORD HEX    read a word and expect this value
    R ROW WORD -      read a word, nothing expected
    high NS           the next cycle's clock stays high this long
    stop NS           the clock stops low this long after the last cycle
Column c of the array holds bit c // 4 of word c % 4.
"""

import os
import random
import sys

ROWS = 16
WORDS = 4
BITS = 4
SEED = 2026


def column(word, bit):
    return BITS * bit + word


def word_bits(row_value, word):
    """The 4-bit word stored at `word` of a row whose 16 Q values are row_value."""
    return sum(((row_value >> column(word, bit)) & 1) << bit for bit in range(BITS))


def set_word(row_value, word, data):
    for bit in range(BITS):
        mask = 1 << column(word, bit)
        row_value = (row_value | mask) if (data >> bit) & 1 else (row_value & ~mask)
    return row_value


def random_rows(seed=SEED):
    generator = random.Random(seed)
    return [generator.getrandbits(ROWS) for _ in range(ROWS)]


def flipped_init(rows, writes):
    """Initial rows with every written word the complement of its first write."""
    rows = list(rows)
    seen = set()
    for row, word, data in writes:
        if (row, word) not in seen:
            rows[row] = set_word(rows[row], word, data ^ 0xF)
            seen.add((row, word))
    return rows


def checkerboard():
    """Physical checkerboard: cell (r, c) stores (r + c) % 2, so word w of row r
    is 1111 or 0000 by the parity of r + w. Every word is written, then read."""
    writes = [(r, w, 0xF if (r + w) % 2 else 0x0) for r in range(ROWS) for w in range(WORDS)]
    init = flipped_init([0] * ROWS, writes)
    lines = [f"init {r} {v:04x}" for r, v in enumerate(init)]
    lines += [f"W {r} {w} {d:x}" for r, w, d in writes]
    lines += [f"R {r} {w} {d:x}" for r, w, d in writes]
    return "physical checkerboard over all 64 words", lines


def pattern_writes(full_row=10):
    """All four words of one row with walking ones, then in each other row the
    word r % 4 holding the row number, so aliased rows read back wrong."""
    writes = [(full_row, w, 1 << w) for w in range(WORDS)]
    writes += [(r, r % WORDS, r) for r in range(ROWS) if r != full_row]
    return writes


def pattern():
    writes = pattern_writes()
    init = flipped_init(random_rows(), writes)
    lines = [f"init {r} {v:04x}" for r, v in enumerate(init)]
    for polarity in (0x0, 0xF):
        lines += [f"W {r} {w} {d ^ polarity:x}" for r, w, d in writes]
        lines += [f"R {r} {w} {d ^ polarity:x}" for r, w, d in writes]
    return "one full row, one word in every other row, both polarities", lines


def order():
    """The pattern's first write (word 0 of row 10, WLB on column 0 and WLA on
    columns 4, 8 and 12) and its first read of the same word, back to back,
    from the pattern's own initial state."""
    writes = pattern_writes()
    init = flipped_init(random_rows(), writes)
    row, word, data = writes[0]
    lines = [f"init {r} {v:04x}" for r, v in enumerate(init)]
    lines += [f"W {row} {word} {data:x}", f"R {row} {word} {data:x}"]
    return "the pattern's first write and read, for the orderings of the access", lines


def read_access():
    """Row 6 stores all zeros (QB = 1 in all 16 cells, the largest VVSS current),
    row 9 all ones; reads alternate between them so DOUT moves both ways."""
    init = random_rows()
    init[6] = 0x0000
    init[9] = 0xFFFF
    lines = [f"init {r} {v:04x}" for r, v in enumerate(init)]
    lines += ["R 9 0 f", "R 6 1 0", "R 9 2 f", "R 6 3 0"]
    return "reads of a row of zeros and a row of ones", lines


def power():
    """Alternating writes and reads, every other row storing zeros, so each
    write's WLA columns meet stored zeros in 15 rows."""
    init = [0] * ROWS
    generator = random.Random(SEED)
    lines = [f"init {r} {v:04x}" for r, v in enumerate(init)]
    rows = init[:]
    for cycle in range(8):
        row, word = (3 + 5 * cycle) % ROWS, cycle % WORDS
        data = 0x0 if cycle % 4 == 0 else generator.getrandbits(BITS)
        lines.append(f"W {row} {word} {data:x}")
        rows[row] = set_word(rows[row], word, data)
        lines.append(f"R {row} {word} {word_bits(rows[row], word):x}")
    return "alternating writes and reads over rows of zeros", lines


def hold():
    init = random_rows()
    lines = [f"init {r} {v:04x}" for r, v in enumerate(init)]
    lines += ["W 5 2 a", "R 5 2 a", "W 12 1 5", "R 12 1 5", "stop 4000"]
    return "a few accesses, then the clock stopped low", lines


HALF_SELECT_ROWS = (4, 11, 2)


def half_select():
    """Word 1 (columns 1, 5, 9, 13) is written in rows 4, 11 and 2 with
    alternating data, so each column sees WLA after WLB and WLB after WLA. The
    other rows store alternating values down each column, so both stored
    values sit on the power-gated side. The last write holds the clock high
    for 15 us."""
    init = []
    for r in range(ROWS):
        init.append(0x5555 if r % 2 else 0xAAAA)
    writes = [(4, 1, 0xA), (11, 1, 0x5), (2, 1, 0xA), (4, 1, 0x5)]
    lines = [f"init {r} {v:04x}" for r, v in enumerate(init)]
    for index, (row, word, data) in enumerate(writes):
        if index == len(writes) - 1:
            lines.append("high 15000")
        lines.append(f"W {row} {word} {data:x}")
    lines.append("R 7 1 -")
    return "column and row half-select, including a 15 us clock high", lines


PATTERNS = {
    "checkerboard": checkerboard,
    "pattern": pattern,
    "order": order,
    "read": read_access,
    "power": power,
    "hold": hold,
    "half_select": half_select,
}


def write_vectors(name, folder):
    title, lines = PATTERNS[name]()
    text = [
        f"# {name}.vec  {title}",
        "# Generated by scripts/patterns.py; edit that script, not this file.",
    ] + lines
    with open(os.path.join(folder, f"{name}.vec"), "w") as handle:
        handle.write("\n".join(text) + "\n")


def main(argv):
    folder = argv[1] if len(argv) > 1 else "tests/cases"
    for name in PATTERNS:
        write_vectors(name, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
