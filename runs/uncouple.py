#!/usr/bin/env python3
# ------------------------------------------------------------------------
# uncouple.py              ground the n1 to n2 wire couplings
# ------------------------------------------------------------------------
"""Copies an extracted core netlist with every coupling capacitor between
the n1 group and the n2 group moved to ground at both ends."""

import sys

N1_GROUP = {"n1", "n1g", "n1f"}
N2_GROUP = {"n2", "n2h"}
GROUND = "vss"


def uncouple(lines):
    """The lines with each coupling between the groups split into two
    capacitors of the same value to ground, and the capacitance moved."""
    kept, moved = [], 0.0
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0][:1] in "Cc":
            ends = {fields[1], fields[2]}
            if ends & N1_GROUP and ends & N2_GROUP:
                try:
                    value = float(fields[3])
                except ValueError:
                    raise ValueError(f"capacitor line without a plain value: {line.strip()}") from None
                for index, node in enumerate((fields[1], fields[2])):
                    kept.append(f"{fields[0]}_{index} {node} {GROUND} {fields[3]}\n")
                moved += value
                continue
        kept.append(line)
    return kept, moved


def main():
    if len(sys.argv) != 3:
        print("usage: uncouple.py EXTRACTED OUT", file=sys.stderr)
        return 2
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    kept, moved = uncouple(lines)
    if moved <= 0:
        print(f"uncouple.py: no coupling between n1 and n2 in {sys.argv[1]}", file=sys.stderr)
        return 1
    with open(sys.argv[2], "w") as handle:
        handle.writelines(kept)
    print(f"uncouple.py: {moved * 1e15:.2f} fF moved to ground")
    return 0


if __name__ == "__main__":
    sys.exit(main())
