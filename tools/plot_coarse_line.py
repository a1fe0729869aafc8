#!/usr/bin/env python3
"""Coarse line tuning curve: rising delay in -> out against tap, per corner.

    python3 tools/plot_coarse_line.py [BLKDIR] [OUT.png]

Reads the line "tap delays rising (ps): ..." that benches/blocks/coarse_line_taps.sp
prints in BLKDIR/CORNER/run.log (default build/blk/coarse_line_taps) and
writes a small PNG (default doc/plots/coarse_line_taps.png).
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

blk = sys.argv[1] if len(sys.argv) > 1 else "build/blk/coarse_line_taps"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/coarse_line_taps.png"
fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
for corner, style in (("ss", "v-"), ("tt", "o-"), ("ff", "^-")):
    log = os.path.join(blk, corner, "run.log")
    if not os.path.exists(log):
        continue
    m = re.search(r'^"?tap delays rising \(ps\): (.*?)"?$', open(log).read(), re.M)
    if not m:
        continue
    d = [float(x) / 1000 for x in m.group(1).split()]
    step = (d[-1] - d[0]) / (len(d) - 1) * 1000
    ax.plot(range(len(d)), d, style, ms=3,
            label=f"{corner}: tap 0 {d[0]*1000:.0f} ps, step {step:.1f} ps")
ax.set_xlabel("tap")
ax.set_ylabel("delay in -> out (ns)")
ax.set_title("coarse_line, 800 MHz, rising edge")
ax.grid(True, alpha=0.3)
ax.legend(fontsize=8)
fig.tight_layout()
fig.savefig(png)
print(png)
