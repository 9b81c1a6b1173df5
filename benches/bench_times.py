import re
import sys
from pathlib import Path

BUDGET_TOTAL_MIN = 400
BUDGET_RUN_MIN = 40


# A run's wall time: from its command line (command.log.cmd, written at its start) to its last
# output (command.log). A run that printed no cost lines failed or was stopped. A run that
# printed core_minutes (its own and its simulations' processor time) counts the larger of the
# two in the totals: a bench may run two simulations at once.
def runs_under(out):
    runs = []
    for cmd in sorted(out.glob("**/command.log.cmd")):
        log = cmd.with_name("command.log")
        if not log.is_file():
            raise SystemExit(f"bench_times: {log} is missing")
        minutes = (log.stat().st_mtime - cmd.stat().st_mtime) / 60
        text = log.read_text(errors="replace")
        cost = dict(re.findall(r"^(sim_points|ms_per_point|core_minutes) = ([-0-9.eE+]+)$",
                               text, re.M))
        group = cmd.relative_to(out).parts[0]
        label = out.name if group == "spec" else f"{out.name}/{group}"
        # a run of two simulations at once takes more core time than wall time: the total
        # counts the larger of the two
        core = max(minutes, float(cost.get("core_minutes", 0.0)))
        runs.append((label, cmd.parent.parent.name, cmd.parent.name, minutes, cost, core))
    return runs


def main():
    outs = [Path(a) for a in sys.argv[1:]] or [Path("build/signoff/tamsel")]
    runs = []
    for out in outs:
        if not out.is_dir():
            raise SystemExit(f"bench_times: {out} is missing")
        runs += runs_under(out)
    if not runs:
        raise SystemExit(f"bench_times: no runs under {', '.join(map(str, outs))}")
    print(f"== bench times (wall a run, from the run folders under {', '.join(map(str, outs))}; "
          "totals in core-minutes, a run's wall or processor time, the larger)")
    for label, bench, point, minutes, cost, _ in runs:
        extra = ("  ".join(f"{k} {v}" for k, v in cost.items()) if "sim_points" in cost else
                 "no cost lines: failed or stopped; the time is to its last output")
        print(f"{label:14s} {bench:12s} {point:16s} {minutes:7.1f} min  {extra}")
    for key in sorted({(r[0], r[1]) for r in runs}):
        mine = [r[3] for r in runs if (r[0], r[1]) == key]
        core = sum(r[5] for r in runs if (r[0], r[1]) == key)
        print(f"{key[0]:14s} {key[1]:12s} {len(mine)} runs, {core:7.1f} core-min in all, "
              f"longest {max(mine):6.1f} min")
    total = sum(r[5] for r in runs)
    longest = max(runs, key=lambda r: r[3])
    held = total <= BUDGET_TOTAL_MIN and longest[3] <= BUDGET_RUN_MIN
    print(f"all runs: {len(runs)}, {total:.1f} core-minutes (budget {BUDGET_TOTAL_MIN}); longest "
          f"{longest[3]:.1f} min, {longest[1]} {longest[2]} (budget {BUDGET_RUN_MIN}): "
          f"{'budget held' if held else 'BUDGET NOT HELD'}")
    # processor time alone, where runs share the cores
    printed = [float(r[4]["core_minutes"]) for r in runs if "core_minutes" in r[4]]
    print(f"processor time: {sum(printed):.1f} core-minutes in the {len(printed)} runs that print "
          f"it; {len(runs) - len(printed)} runs print none")


if __name__ == "__main__":
    main()
