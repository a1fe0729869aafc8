#!/usr/bin/env python3
"""Detector memory table from detector_memory.sp's mem.txt."""
import sys
import numpy as np


def crossings(t, v, level, rising=True):
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level) if rising else (a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def main():
    path, vdd, per = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    data = np.loadtxt(path)
    t = data[:, 0]
    ref, fbi, fb, hold, vth, saclk, gn, sign = (data[:, 2 * i + 1] for i in range(8))
    core = data.shape[1] >= 20
    if core:
        on, op = data[:, 17], data[:, 19]
    half = vdd / 2

    # pair every decision with its ref_in edge and its spine-end edge
    tr = crossings(t, ref, half)
    tf = crossings(t, fb, half)
    ts = crossings(t, saclk, half)
    rows = []
    for td in ts:
        r = tr[tr < td]
        f = tf[tf < td]
        if not len(r) or not len(f) or td + 0.6 * per > t[-1]:
            continue
        k = int(round(r[-1] / per)) - 1
        m = k // 8
        before = td - 2e-12
        hv = np.interp(before, t, hold)
        th = np.interp(before, t, vth)
        sg = int(np.interp(td + 0.6 * per, t, sign) > half)
        # the reset's floor: the hold node's minimum over the period before this hold edge
        w = (t > td - per) & (t < td)
        # SA1's own decision, before the latch: on falls for a decision of 1
        tc = td + 0.35 * per
        cd = int(np.interp(tc, t, on) < np.interp(tc, t, op)) if core else sg
        rows.append((k, m, (f[-1] - r[-1]) * 1e12, hv, th, hold[w].min(), sg, cd))
    rows = np.array(rows)

    # one line an update: skew, the eight decisions, V_hold - vth over the last four
    print("update skew_ps signs sa1_core hold_V vth_V margin_mV floor_mV")
    table = []
    for m in np.unique(rows[:, 1]).astype(int):
        r = rows[rows[:, 1] == m]
        if len(r) < 8:
            continue
        last = r[-4:]
        margin = (last[:, 3] - last[:, 4]).mean() * 1e3
        signs = "".join(str(int(x)) for x in r[:, 6])
        cores = "".join(str(int(x)) for x in r[:, 7])
        table.append((m, r[:, 2].mean(), margin, r[-1, 6], last[:, 3].mean(), last[:, 4].mean()))
        print(f"{m:3d} {r[:, 2].mean():8.2f} {signs} {cores} {last[:, 3].mean():.4f} {last[:, 4].mean():.4f} "
              f"{margin:8.2f} {r[:, 5].max() * 1e3:6.2f}")

    table = np.array(table)

    # where the last decision of an update first changes, on the way up and on the way down
    skews, last_sign = table[:, 1], table[:, 3]
    turn = int(np.argmax(skews))
    for name, part in (("up", range(1, turn + 1)), ("down", range(turn + 1, len(table)))):
        flips = [i for i in part if last_sign[i] != last_sign[i - 1]]
        if flips:
            i = flips[0]
            print(f"flip_{name}_ps between {skews[i - 1]:.2f} and {skews[i]:.2f}")

    # every level reached from below and from above
    print("\nlevel_ps from_below: margin_mV sign  from_above: margin_mV sign  difference_mV")
    levels = {}
    for i in range(1, len(table)):
        d = table[i, 1] - table[i - 1, 1]
        if abs(d) < 0.1:
            continue
        key = round(table[i, 1] * 4) / 4
        levels.setdefault(key, {})["below" if d > 0 else "above"] = table[i]
    for key in sorted(levels):
        e = levels[key]
        if "below" in e and "above" in e:
            b, a = e["below"], e["above"]
            print(f"{key:8.2f} {b[2]:10.2f} {int(b[3])}  {a[2]:10.2f} {int(a[3])}  {b[2] - a[2]:8.2f}")


if __name__ == "__main__":
    main()
