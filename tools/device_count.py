#!/usr/bin/env python3
"""Kit devices in each instance of a subcircuit, hierarchy expanded.

    python3 tools/device_count.py TOP FILE.spice [FILE.spice ...]

Prints, for each instance line of TOP, the number of kit devices
(sky130_fd_pr__* subcircuit calls) below it, and the total. Simulation cost
is a design quantity here (architecture, "Budgets"): every kit device costs
ngspice time at every time point whether it switches or not.
"""
import sys


def read(files):
    """Subcircuit name -> list of (instance, subcircuit called, multiplier)."""
    subs, cur, lines = {}, None, []
    for f in files:
        text = open(f).read().replace("\n+", " ")
        lines += text.splitlines()
    for line in lines:
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = w[1]
            subs[cur] = []
        elif w[0].lower() == ".ends":
            cur = None
        elif cur and w[0][0] in "xX":
            subs[cur].append((w[0], w[1:]))
    # The called subcircuit: the first word after the nodes that names a
    # subcircuit read here or a kit device (parameters may hold spaces).
    for name, insts in subs.items():
        subs[name] = [(i, next((t for t in ws if t in subs or t.startswith("sky130_fd_pr__")), "?"))
                      for i, ws in insts]
    return subs


def count(subs, name, memo):
    if name.startswith("sky130_fd_pr__"):
        return 1
    if name not in memo:
        memo[name] = sum(count(subs, c, memo) for _, c in subs.get(name, []))
    return memo[name]


def main():
    top, files = sys.argv[1], sys.argv[2:]
    subs, memo = read(files), {}
    if top not in subs:
        sys.exit(f"no subcircuit {top}")
    total = 0
    for inst, cell in subs[top]:
        n = count(subs, cell, memo)
        total += n
        print(f"{inst:10s} {cell:24s} {n:5d}")
    print(f"{'total':35s} {total:5d}")


if __name__ == "__main__":
    main()
