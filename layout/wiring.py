# ---------------------------------------------------------------------------
# wiring.py  wiring capacitance of a block's nets, from its extraction
# ---------------------------------------------------------------------------

import re
import sys
from collections import defaultdict

# EXTRACTED.spice as signoff extract writes it (build/extracted/CELL.spice)
USAGE = "Usage: python3 layout/wiring.py EXTRACTED.spice [NET ...]"


def wiring(path):
    text = open(path).read()
    head = re.search(r"(?im)^\.subckt\s+\S+\s+(.*)$", text)
    if not head:
        sys.exit(f"{path}: no .subckt line")
    ports = head.group(1).split()

    # capacitance by net pair, devices named cap* left out
    pairs = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and not words[0].lower().startswith("cap"):
            value = float(re.sub(r"[fF]$", "e-15", words[3]))
            pairs[tuple(sorted(words[1:3]))] += value
    return ports, pairs


def main(path, nets):
    ports, pairs = wiring(path)

    # total and largest share of each net, as a Markdown table
    print("| Net | Wiring (fF) | Largest share (fF) |")
    print("|---|---:|---|")
    for net in nets or ports:  # the subcircuit's ports by default
        mine = {(b if a == net else a): v for (a, b), v in pairs.items() if net in (a, b)}
        total = sum(mine.values())
        other, share = max(mine.items(), key=lambda kv: kv[1], default=("-", 0.0))
        print(f"| {net} | {total * 1e15:.0f} | {other} {share * 1e15:.0f} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(USAGE)
    main(sys.argv[1], sys.argv[2:])
