#!/usr/bin/env python3
"""Writes the README's results table from a sign-off run.

Usage: results_table.py TABLE_MD README_MD [RUN_NAME]

TABLE_MD is signoff's spec/table.md of a run (build/signoff/harnix/spec/
table.md after `make test`). Each row keeps signoff's columns and gains the
run that made it and the view it was simulated on (since release 3 the
detector core is drawn and every bench simulates its extraction; the other
cells are schematics). The run is named by RUN_NAME, or by the date of the
table file. The table replaces the text between the README's markers.
"""
import datetime
import glob
import os
import re
import sys

BEGIN = "<!-- results table:"
END = "<!-- end of results table -->"
VIEW = "detector core extracted, other cells schematic"


def main(table_md, readme, run=None):
    if run is None:
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(table_md), datetime.timezone.utc)
        run = f"signoff run {stamp:%Y-%m-%d %H:%M} UTC"
    rows = [l.rstrip("\n") for l in open(table_md) if l.startswith("|")]
    if len(rows) < 3:
        sys.exit(f"{table_md}: no table rows")
    head = rows[0].rstrip("|") + "| Run | View |"
    rule = rows[1].rstrip("|") + "|---|---|"
    body = []
    for r in rows[2:]:
        cells = [c.strip() for c in r.strip("|").split("|")]
        measured = "not measured" not in cells[-1]
        body.append(r.rstrip("|") + f"| {run if measured else '—'} | {VIEW if measured else '—'} |")
    table = "\n".join([head, rule] + body)
    # Each bench run's printed figures ("name = number"), read once: the wall
    # time of every run (bench_seconds) and the lock bench's figures run by
    # run (a row that misses one run reads "not measured" in signoff's table,
    # but the other runs' figures stand).
    spec = os.path.dirname(table_md)
    printed = {}
    for log in sorted(glob.glob(os.path.join(spec, "*", "*", "command.log"))):
        bench, where = log.split(os.sep)[-3:-1]
        printed[(bench, where)] = dict(re.findall(r"^(\w+) = (\S+)", open(log).read(), re.M))
    if printed:
        times = [f"| {b} | {w} | {v.get('bench_seconds', '—')} |" for (b, w), v in printed.items()]
        table += ("\n\nTime of each bench run in that run (wall seconds, runs in "
                  "parallel on 8 cores; — where the bench prints no time):\n\n"
                  "| bench | run | seconds |\n|---|---|---|\n" + "\n".join(times))
    keys = ["start_error_ps", "locked", "static_error_ps", "dj_pp_ps", "power_mw", "periods_in_line",
            "trim_code_before", "trim_code_after", "code_min", "code_max", "sign_run_max", "window_codes", "seconds_per_update"]
    runs = [f"| {b} {w} | " + " | ".join(v.get(k, "—") for k in keys) + " |"
            for (b, w), v in printed.items() if b in ("lock", "lock3132")]
    if runs:
        table += ("\n\nLock bench, run by run (— where the run printed no figure, e.g. ended by its time limit):\n\n"
                  "| run | " + " | ".join(keys) + " |\n" + "|---" * (len(keys) + 1) + "|\n"
                  + "\n".join(runs))
    text = open(readme).read()
    a = text.index(BEGIN)
    a = text.index("\n", a) + 1
    b = text.index(END)
    note = (f"Figures from `{run}` (`signoff run signoff/harnix.toml`, every bench "
            "at every corner on the detector core's extracted netlist and the other cells' "
            "schematics; worst over corners). "
            "Rows that are not met are in `signoff/pending` with their reason.\n\n")
    open(readme, "w").write(text[:a] + note + table + "\n" + text[b:])


if __name__ == "__main__":
    main(*sys.argv[1:4])
