"""Wall time of each bench run of a sign-off, from its run folders (design review R10).

    python benches/bench_times.py [build/signoff/tamsel/spec]

signoff writes each run's command line (command.log.cmd) when the run starts and its output
(command.log) until it ends; the time between the two files' modification times is the run's
wall time. Prints one line a run (bench, point, minutes, and the run's sim_points and
ms_per_point where it printed them), then each bench's total and longest run. A run that printed
no cost lines failed or was stopped (a time-out): its line says so, and its time is only that to
its last output. A run folder without both files stops the script with an error.
"""

import re
import sys
from pathlib import Path


def main():
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tamsel/spec")
    if not spec.is_dir():
        raise SystemExit(f"bench_times: {spec} is missing")
    runs = []
    for cmd in sorted(spec.glob("*/*/command.log.cmd")):
        log = cmd.with_name("command.log")
        if not log.is_file():
            raise SystemExit(f"bench_times: {log} is missing")
        minutes = (log.stat().st_mtime - cmd.stat().st_mtime) / 60
        text = log.read_text(errors="replace")
        cost = dict(re.findall(r"^(sim_points|ms_per_point) = ([-0-9.eE+]+)$", text, re.M))
        runs.append((cmd.parent.parent.name, cmd.parent.name, minutes, cost))
    if not runs:
        raise SystemExit(f"bench_times: no runs under {spec}")
    print(f"== bench times (wall, from the run folders under {spec})")
    for bench, point, minutes, cost in runs:
        extra = ("  ".join(f"{k} {v}" for k, v in cost.items()) if "sim_points" in cost else
                 "no cost lines: failed or stopped; the time is to its last output")
        print(f"{bench:12s} {point:16s} {minutes:7.1f} min  {extra}")
    for bench in sorted({r[0] for r in runs}):
        mine = [r[2] for r in runs if r[0] == bench]
        print(f"{bench:12s} {len(mine)} runs, {sum(mine):7.1f} min in all, longest {max(mine):6.1f} min")


if __name__ == "__main__":
    main()
