"""Logic bench: tamsel_ctrl in closed loop with the behavioural analog, the reset test, coverage.

    python tb/bench.py [--out DIR]

Works in $SIGNOFF_DIR (or --out). Steps, each of which must run to its end:
1. tb/gen_analog.py's figures from model/params.py are written into the run folder; the committed
   tb/analog_params.svh must equal them (a stale copy counts as a failed check).
2. Verilator lints the RTL (-Wall; each warning a failed check), then builds the bench
   (tb/tamsel_ctrl_tb.sv, tb/tamsel_analog.sv) with line coverage and runs it.
3. Icarus runs tb/reset_tb.sv: every sample with an unknown output is a failed check.
4. verilator_coverage gives the RTL's line coverage.
Prints failures (every failed check of the three), line_coverage_pct and the cost lines. Exits
non-zero when a step could not run.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "tamsel_ctrl.sv"
BUILD_LIMIT_S = 1800
RUN_LIMIT_S = 900

sys.path.insert(0, str(TB))
import gen_analog  # noqa: E402


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The one value printed as 'name = N' in text."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+(?:\.\d+)?)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"'{name} = N' printed {len(found)} times, not once")
    return float(found[0])


def line_coverage(info, source):
    """Percentage of the instrumented lines of source hit at least once, from LCOV text."""
    hit = total = 0
    current = None
    seen = False
    for line in info.splitlines():
        if line.startswith("SF:"):
            current = line[3:].strip()
            if Path(current).name == source:
                seen = True
        elif line.startswith("DA:") and current is not None and Path(current).name == source:
            m = re.fullmatch(r"DA:(\d+),(\d+)(,\S+)?", line.strip())
            if not m:
                raise BenchError(f"coverage: unreadable line {line!r}")
            total += 1
            hit += int(m.group(2)) > 0
    if not seen or total == 0:
        raise BenchError(f"coverage: no lines of {source}")
    return 100.0 * hit / total


def run(cmd, cwd, limit, log):
    start = time.time()
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired as err:
        raise BenchError(f"{cmd[0]} ran past {limit} s") from err
    except OSError as err:
        raise BenchError(f"{cmd[0]} could not start: {err}") from err
    (cwd / log).write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"{' '.join(map(str, cmd[:2]))} exited {p.returncode} (see {cwd / log})")
    return p.stdout + p.stderr, time.time() - start


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args()
    if not args.out:
        raise BenchError("no run folder: set SIGNOFF_DIR or --out")
    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    failures = 0
    seconds = 0.0

    # analog figures
    params = gen_analog.render(gen_analog.sets(gen_analog.load_corners()))
    (work / "analog_params.svh").write_text(params)
    committed = (TB / "analog_params.svh").read_text() if (TB / "analog_params.svh").is_file() else ""
    if committed != params:
        failures += 1
        print("miss: tb/analog_params.svh differs from what tb/gen_analog.py writes from "
              "model/params.py (run make logic-params); the bench uses the new figures")

    # lint
    lint, _ = run(["verilator", "--lint-only", "-Wall", "-Wno-UNUSEDPARAM", "-Wno-UNUSEDSIGNAL",
                   str(RTL)], work, 120, "lint.log")
    warnings = re.findall(r"^%Warning-\S+", lint, re.M)
    for w in warnings:
        print(f"miss: lint: {w}")
    failures += len(warnings)

    # closed-loop bench
    obj = work / "obj_dir"
    shutil.rmtree(obj, ignore_errors=True)
    for stale in ("coverage.dat", "cov.info"):
        (work / stale).unlink(missing_ok=True)
    _, t = run(["verilator", "--binary", "--timing", "-j", "1", "--coverage-line", "-Wno-fatal",
                "-Wno-lint", "-Wno-style", "--timescale", "1ns/1fs",
                "--top-module", "tamsel_ctrl_tb", "-I" + str(work), "-I" + str(TB),
                "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
                str(RTL), str(TB / "tamsel_analog.sv"), str(TB / "tamsel_ctrl_tb.sv")],
               work, BUILD_LIMIT_S, "build.log")
    seconds += t
    out, t = run([str(obj / "Vtamsel_ctrl_tb")], work, RUN_LIMIT_S, "bench.log")
    seconds += t
    if not re.search(r"^bench_end$", out, re.M):
        raise BenchError("the bench did not run to its end")
    for line in out.splitlines():
        if line.startswith(("miss:", "case ", "lock ", "no band", "lock rule", "bench:",
                            "missed cases", "logic bench", "sequence")):
            print(line)
    failures += int(figure(out, "failures"))
    m = re.search(r"(\d+) reference cycles simulated", out)
    if not m:
        raise BenchError("the bench printed no cycle count")
    points = int(m.group(1))

    # reset test
    run(["iverilog", "-g2012", "-o", str(work / "reset.vvp"), str(TB / "reset_tb.sv"), str(RTL)],
        work, 300, "reset_build.log")
    out, t = run(["vvp", "-n", str(work / "reset.vvp")], work, 300, "reset.log")
    seconds += t
    if not re.search(r"^reset_test_end$", out, re.M):
        raise BenchError("the reset test did not run to its end")
    for line in out.splitlines():
        if line.startswith(("unknown output", "outputs in reset", "reset test")):
            print(line)
    unknowns = int(figure(out, "reset_unknowns"))
    print(f"reset test (Icarus): {unknowns} samples with an unknown output")
    failures += unknowns

    # coverage
    run(["verilator_coverage", "--write-info", "cov.info", "coverage.dat"], work, 120, "cov.log")
    pct = line_coverage((work / "cov.info").read_text(), RTL.name)

    print(f"failures = {failures}")
    print(f"line_coverage_pct = {pct:.1f}")
    # cost: reference cycles of the Verilator bench; the time includes its build
    print(f"sim_points = {points}")
    print(f"ms_per_point = {1000.0 * seconds / points:.3f}")
    print("sim_runs = 2")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, gen_analog.GenError, OSError, ValueError) as err:
        print(f"logic bench failed: {err}", file=sys.stderr)
        sys.exit(1)
