#!/usr/bin/env python3
# ============================================================================
# scripts/results.py         results table of the last bench runs
# ============================================================================

import sys
from pathlib import Path

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def main(benches):
    missing = []
    rows = []
    for bench in benches:
        table = Path(f"build/signoff/dievra.sim.{bench}/spec/table.md")
        if not table.is_file():
            missing.append(bench)
            continue
        for line in table.read_text().splitlines():
            if line.startswith("|") and line != HEADER and not line.startswith("|---"):
                rows.append(f"| {bench} " + line)

    print("| Bench " + HEADER)
    print("|---" * 9 + "|")
    for row in rows:
        print(row)
    if missing:
        print(f"results: no table for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
