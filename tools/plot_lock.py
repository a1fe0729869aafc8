#!/usr/bin/env python3
"""Plot of a lock bench run: skew at each update, fine code and sign.

Usage: plot_lock.py RUN_FOLDER OUT.png
Reads RUN_FOLDER/lock_log.csv (written by benches/lock.tcl).
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(run, out):
    with open(f"{run}/lock_log.csv") as fh:
        rows = list(csv.DictReader(fh))
    n = [int(r["update"]) for r in rows]
    skew = [float(r["skew_ps"]) for r in rows]
    fine = [int(r["fine"]) for r in rows]
    tap = [int(r["tap"]) for r in rows]
    sign = [int(r["sign"]) for r in rows]
    fig, ax = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    ax[0].plot(n, skew, "o-", ms=3)
    ax[0].axhline(0, color="grey", lw=0.5)
    ax[0].set_ylabel("skew (ps)")
    ax[1].step(n, fine, where="post")
    ax[1].set_ylabel(f"fine code\n(tap {tap[-1]})")
    ax[2].step(n, sign, where="post")
    ax[2].set_ylabel("sign (1 = late)")
    ax[2].set_xlabel("update after release")
    fig.suptitle(f"Harnix lock transient ({run.rstrip('/').split('/')[-1]})", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
