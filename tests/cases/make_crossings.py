"""Writes the crossing table's cases: python3 tests/cases/make_crossings.py

Each case in tests/cases/crossings/ is one run folder as `signoff sim` leaves it (spec/table.md,
spec/values.csv) with the record that benches/crossings.py keeps beside it, for bench demo at
ss_bcs -40 C. Rows demo_low (met) and demo_high (missed) have made-up figures. good is whole;
garbled has values.csv cut inside a line; no_values lacks values.csv; failed exited 1; elsewhere
holds a value at another temperature; lost lacks demo_high in table.md. missed exited 1, as
signoff sim does where a row is missed; failed exited 1 and left no figure; crashed exited 2.
"""

import json
import shutil
from pathlib import Path

OUT = Path(__file__).resolve().parent / "crossings"
POINT = "ss_bcs_-40"
HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n")
LOW = ("| the low demo row | at least 2 | 2.5 | V | ss_bcs temp=-40.0 | 2.5 | 2.5 | "
       "met on the schematic |\n")
HIGH = ("| the high demo row | at most 10 | 12.25 | ps | ss_bcs temp=-40.0 | 12.25 | 12.25 | "
        "missed on the schematic |\n")
NONE = ("| the low demo row | at least 2 |  | V |  |  |  | not measured |\n"
        "| the high demo row | at most 10 |  | ps |  |  |  | not measured |\n")
VALUES = ("row,where,value,unit,netlist\n"
          "demo_low,ss_bcs temp=-40.0,2.5,V,schematic\n"
          "demo_high,ss_bcs temp=-40.0,12.25,ps,schematic\n")


def write(case, table=HEAD + LOW + HIGH, values=VALUES, rc=0, log="done\n"):
    folder = OUT / case / "demo" / POINT
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    rec = {"bench": "demo", "corner": "ss_bcs", "temp": -40, "command": "made up", "rc": rc,
           "started": "2026-12-22T23:00:00+00:00", "ended": "2026-12-22T23:01:00+00:00",
           "minutes": 1.0, "commit": "0000000", "cells_changed": ""}
    Path(f"{folder}.json").write_text(json.dumps(rec, indent=1) + "\n")
    Path(f"{folder}.log").write_text(log)


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    write("good")
    write("garbled", values=VALUES[:VALUES.rindex(",12.25")])
    write("no_values", values=None)
    write("missed", rc=1)
    write("failed", rc=1, table=HEAD + NONE, values=VALUES.splitlines()[0] + "\n",
          log="running\nerror: the bench's simulation stopped\nSIGNOFF FAIL\n")
    write("crashed", rc=2, log="Traceback (most recent call last):\nKeyError: 'corner'\n")
    write("elsewhere", values=VALUES.replace("demo_high,ss_bcs temp=-40.0",
                                             "demo_high,ss_bcs temp=125.0"))
    write("lost", table=HEAD + LOW)


if __name__ == "__main__":
    main()
