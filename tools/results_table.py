#!/usr/bin/env python3
"""Writes the README's results table from a sign-off run.

Usage: results_table.py TABLE_MD README_MD [RUN_NAME]

TABLE_MD is signoff's spec/table.md of a run (build/signoff/harnix/spec/
table.md after `make test`). Each row keeps signoff's columns and gains the
run that made it and the view its figure comes from: the model, the
schematic (with the drawn detector core's extraction where the bench holds
the detector) or an extracted layout. A row's bench is read from the
sign-off configuration (its figure BENCH.NAME, matched by the row's text).
The run is named by RUN_NAME, or by the date of the table file. The table
replaces the text between the README's markers.
"""
import datetime
import glob
import os
import re
import sys
import tomllib

BEGIN = "<!-- results table:"
END = "<!-- end of results table -->"
CONFIGS = ["signoff/harnix.limits.toml", "signoff/harnix.toml"]
VIEWS = {
    "line": "schematic",
    "duty": "schematic",
    "carry": "schematic",
    "lock": "schematic, detector core extracted",
    "detector": "schematic, detector core extracted",
    "monitor": "schematic, detector core extracted",
    "ripple": "schematic, detector core extracted",
    "model": "model (fitted to the corner's block benches)",
    "agreement": "model against the schematic loop",
    "logic": "RTL and synthesised netlist",
    "flow": "extracted (routed logic)",
}


def row_views(root):
    """Maps each row's text (its about) to the view of its bench."""
    views = {}
    for name in CONFIGS:
        with open(os.path.join(root, name), "rb") as fh:
            config = tomllib.load(fh)
        for spec in config.get("spec", []):
            bench = spec["figure"].split(".")[0]
            if bench not in VIEWS:
                sys.exit(f"{name}: no view for bench {bench} (row {spec['name']})")
            views[spec["about"]] = VIEWS[bench]
    return views


def main(table_md, readme, run=None):
    if run is None:
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(table_md), datetime.timezone.utc)
        run = f"signoff run {stamp:%Y-%m-%d %H:%M} UTC"
    rows = [l.rstrip("\n") for l in open(table_md) if l.startswith("|")]
    if len(rows) < 3:
        sys.exit(f"{table_md}: no table rows")
    head = rows[0].rstrip("|") + "| Run | View |"
    rule = rows[1].rstrip("|") + "|---|---|"
    views = row_views(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    body = []
    for r in rows[2:]:
        cells = [c.strip() for c in r.strip("|").split("|")]
        if cells[0] not in views:
            sys.exit(f"{table_md}: row '{cells[0]}' is in no sign-off configuration")
        measured = "not measured" not in cells[-1]
        body.append(r.rstrip("|") + f"| {run if measured else '—'} | {views[cells[0]] if measured else '—'} |")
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
            "trim_code_before", "trim_code_after", "code_min", "code_max", "sign_run_max", "window_codes", "sign_setup_t", "sign_hold_t", "seconds_per_update"]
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
            "at every corner, worst over corners; the column View says whether a figure "
            "comes from the model, the schematic with the detector core's extraction, or "
            "an extracted layout). "
            "Rows that are not met are in `signoff/pending` with their reason.\n\n")
    open(readme, "w").write(text[:a] + note + table + "\n" + text[b:])


if __name__ == "__main__":
    main(*sys.argv[1:4])
