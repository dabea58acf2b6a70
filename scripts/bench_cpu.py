"""Print the CPU time of every bench run that a sign-off run left in its folder.

Each deck prints its own ngspice CPU time as `cpu_s`, and the loop bench one `cpu_NAME_s`
for each of its decks. The model bench prints its parts and their total as `cpu_s`, so a run
that prints `cpu_s` counts that line alone, and the parts are added only where no total is
printed. This script adds them up by bench and corner and prints a table. It judges nothing:
a run that printed no CPU time is listed as such.

    python3 scripts/bench_cpu.py [build/signoff/klavet]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^\s*cpu(?P<part>_\w+)?_s\s*=\s*(?P<value>[0-9.eE+-]+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+?)_sample_\d+$")


def run_seconds(folder):
    """CPU seconds that the logs of one run folder print, or None where none is printed."""
    totals, parts = [], []
    for log in ("run.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                (parts if match.group("part") else totals).append(float(match.group("value")))
    if totals:
        return sum(totals)
    return sum(parts) if parts else None


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/klavet") / "spec"
    if not root.is_dir():
        print(f"bench CPU: no run folders under {root}")
        return
    rows = defaultdict(lambda: [0.0, 0, 0])
    for bench in sorted(p for p in root.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            match = SAMPLE.match(run.name)
            corner = match.group("corner") if match else run.name
            seconds = run_seconds(run)
            row = rows[bench.name, corner]
            row[1] += 1
            if seconds is None:
                row[2] += 1
            else:
                row[0] += seconds
    print(f"{'bench':<16}{'corner':<10}{'runs':>6}{'CPU s':>10}  note")
    total = 0.0
    for (bench, corner), (seconds, runs, missing) in sorted(rows.items()):
        note = f"{missing} of {runs} runs printed no CPU time" if missing else ""
        print(f"{bench:<16}{corner:<10}{runs:>6}{seconds:>10.0f}  {note}")
        total += seconds
    print(f"{'all benches':<26}{sum(r[1] for r in rows.values()):>6}{total:>10.0f}  "
          f"({total / 60:.0f} CPU minutes)")


if __name__ == "__main__":
    main()
