#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# par_gen.py
# Wrong parity outputs over the 256-word sweep
# ------------------------------------------------------------------------------

import bisect
import os
import sys

SWEEP  = 21e-9
WORD   = 2e-9
SAMPLE = 1.9e-9
WORDS  = 256
BITS   = 8


def fail(message):
    print(f"par_gen: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    try:
        # wrdata writes a time column before every vector
        times = [float(row[0]) for row in rows]
        values = [[float(value) for value in row[1::2]] for row in rows]
    except (ValueError, IndexError):
        fail(f"{path} is not a table of numbers")
    if not values or len(values[0]) != BITS + 1:
        fail(f"{path} does not hold P and SD0 to SD7")
    return times, values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set")
    times, values = read(os.path.join(folder, "parity.txt"))
    if times[-1] < SWEEP + (WORDS - 1) * WORD + SAMPLE:
        fail(f"the run ends at {times[-1]:.3g} s, before the last word")

    errors = 0
    for word in range(WORDS):
        at = SWEEP + word * WORD + SAMPLE
        row = values[min(bisect.bisect_left(times, at), len(times) - 1)]
        high = [value > vdd / 2 for value in row]
        applied = sum(1 << bit for bit in range(BITS) if high[1 + bit])
        if applied != word:
            fail(f"SD holds {applied} at {at:.3g} s, not {word}")
        expected = (bin(word).count("1") + 1) % 2
        errors += high[0] != bool(expected)
    print(f"errors = {errors}")


main()
