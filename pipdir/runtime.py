"""Run time of each bench of a sign-off run, from the analysis time that every deck prints to its log.

ngspice's "Total analysis time" is elapsed time, not CPU time. With one run a core and nothing else on the machine,
as in CI, the two are close; where more runs than cores share the machine, the elapsed time is longer.
"""

import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.M)


def bench_times(spec):
    """{bench: (runs, seconds)} from the run logs under a sign-off run's spec folder."""
    found = {}
    for log in sorted(Path(spec).glob("*/*/run.log")):
        times = TIME.findall(log.read_text(errors="replace"))
        if not times:
            raise ValueError(f"{log}: no analysis time, so the run did not finish")
        runs, seconds = found.get(log.parent.parent.name, (0, 0.0))
        found[log.parent.parent.name] = (runs + 1, seconds + sum(map(float, times)))
    if not found:
        raise ValueError(f"{spec}: no run logs")
    return found


def main(spec):
    times = bench_times(spec)
    total = sum(seconds for _, seconds in times.values())
    print(f"{'bench':<16} {'runs':>5} {'run min':>9} {'share':>6}")
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{bench:<16} {runs:>5} {seconds / 60:>9.1f} {100 * seconds / total:>5.0f}%")
    print(f"{'all':<16} {sum(runs for runs, _ in times.values()):>5} {total / 60:>9.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except ValueError as error:
        print(f"runtime: {error}", file=sys.stderr)
        sys.exit(1)
