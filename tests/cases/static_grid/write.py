"""Writes the static bench's table of unequal inputs, once, with a fixed seed.

Usage: python3 tests/cases/static_grid/write.py > tests/cases/static_grid/unequal.csv
"""
import random
import sys

POINTS = 24
STEPS = 8
SEED = 20


def points(seed=SEED):
    draw = random.Random(seed)
    rows = []
    while len(rows) < POINTS:
        x = [draw.randint(0, STEPS) for _ in range(4)]
        w = [draw.randint(0, STEPS) for _ in range(4)]
        # the equal-input grid holds the rest
        if len(set(x)) == 1 and len(set(w)) == 1:
            continue
        rows.append(x + w)
    return rows


def table(rows):
    lines = ["# x1 to x4 and w1 to w4 in steps of I_ref/8, written by tests/cases/static_grid/write.py with seed 20",
             "x1,x2,x3,x4,w1,w2,w3,w4"]
    lines += [",".join(str(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(table(points()))
