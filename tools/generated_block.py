"""The generated block of a cell file: replaced between its BEGIN and END marker lines, or checked."""

import sys


def write_block(cell, tool, marker, block, check):
    """Put block (a list of lines, markers included) in place of the lines from the one starting
    '* BEGIN <marker>' to the one starting '* END <marker>' in cell; with check, only compare."""
    with open(cell) as f:
        lines = f.read().split("\n")
    try:
        i = next(n for n, s in enumerate(lines) if s.startswith(f"* BEGIN {marker}"))
        j = next(n for n, s in enumerate(lines) if s.startswith(f"* END {marker}"))
    except StopIteration:
        sys.exit(f"{tool}: {cell} has no generated-block markers")
    if j < i:
        sys.exit(f"{tool}: {cell}: END marker before BEGIN")
    new = lines[:i] + block + lines[j + 1:]
    if check:
        if new != lines:
            sys.exit(f"{tool}: {cell} differs from the generated block")
        print(f"{cell}: generated block up to date")
        return
    with open(cell, "w") as f:
        f.write("\n".join(new))
    print(f"wrote {cell}: {len(block) - 2} generated lines")
