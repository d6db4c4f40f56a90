#!/usr/bin/env python3
"""Print a short summary of `signoff sim ... cal` runs from their logs.

Usage: cal_summary.py RUN_FOLDER

Every run.log under RUN_FOLDER is one calibration at one corner. Its figures are the lines
`name = value` that benches/cal.sp prints; the full log stays where signoff wrote it.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
TARGET_UA = 100.0
OUTPUTS = ["i1", "i2", "i3", "i4"]


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def summary(corner, found):
    missing = [name for name in OUTPUTS + ["code", "done_us", "idd_ua"] if name not in found]
    if missing:
        return f"{corner}: no calibration figure ({', '.join(missing)} missing from the log)", False
    lines = [f"corner {corner}: code {int(found['code'])}, DONE at {found['done_us']:.2f} us, "
             f"supply current {found['idd_ua']:.1f} uA (outputs excluded)"]
    for name in OUTPUTS:
        current = found[name]
        error = 100.0 * (current - TARGET_UA) / TARGET_UA
        lines.append(f"  IOUT{name[1:]} {current:8.3f} uA  {error:+.3f}%")
    return "\n".join(lines), True


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    logs = sorted(Path(sys.argv[1]).rglob("run.log"))
    if not logs:
        sys.exit(f"no run.log under {sys.argv[1]}")
    good = True
    for log in logs:
        corner = log.parent.name.replace("_rspread_", ", rspread ")
        text, ok = summary(corner, figures(log))
        print(text)
        good &= ok
    print(f"full logs: {', '.join(str(log) for log in logs)}")
    sys.exit(0 if good else 1)


if __name__ == "__main__":
    main()
