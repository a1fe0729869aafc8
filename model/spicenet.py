"""Reading the leaf netlists and ngspice's ASCII raw files, for the model bench.

parse(files)                 the .subckt definitions of the netlists
devices_on_port(...)         the kit transistors whose drain or source is on a
                             cell's port: the devices that drive that node
read_raw(path)               an ASCII raw file (set filetype=ascii) as arrays
"""
import re

import numpy as np


def _lines(files):
    """Logical lines: continuation lines joined, comments dropped."""
    out = []
    for f in files:
        with open(f, errors="replace") as fh:
            for raw in fh:
                l = raw.rstrip("\n")
                if l.startswith("+") and out:
                    out[-1] += " " + l[1:]
                elif l.strip() and not l.lstrip().startswith("*"):
                    out.append(l)
    return out


def parse(files):
    """{cell: {"ports": [...], "elems": [(name, nodes, ref)]}}, names lowercase.
    ref is the model or subcircuit name of an X line (the last word that is not
    a key=value), nodes the words between the name and ref."""
    net, cur = {}, None
    for l in _lines(files):
        w = l.split()
        k = w[0].lower()
        if k == ".subckt":
            cur = w[1].lower()
            net[cur] = {"ports": [p.lower() for p in w[2:] if "=" not in p], "elems": []}
        elif k == ".ends":
            cur = None
        elif cur is not None and k[0] == "r" and len(w) >= 3:
            net[cur]["elems"].append((k, [w[1].lower(), w[2].lower()], "r"))
        elif cur is not None and k[0] == "x":
            words = []
            for x in w[1:]:
                if "=" in x:
                    break
                words.append(x)
            net[cur]["elems"].append((k, [x.lower() for x in words[:-1]], words[-1].lower()))
    return net


def devices_on_port(net, cell, port, inst):
    """Hierarchical names (inst.x1.xmp...) of the kit MOS devices whose drain
    or source is on `port` of `cell`, through any level of subcircuits."""
    out = []

    def walk(c, node, path, through_r):
        for name, nodes, ref in net[c]["elems"]:
            if ref.startswith("sky130_fd_pr__") and "fet" in ref:
                if len(nodes) >= 3 and (nodes[0] == node or nodes[2] == node):
                    out.append("%s.%s" % (path, name))
            elif ref == "r" or (ref.startswith("sky130_fd_pr__res") and len(nodes) >= 2):
                # a series resistor (wire, kit resistor) between the node and
                # its driver: its own noise, and the devices behind it
                if node in nodes[:2]:
                    out.append("%s.%s" % (path, name))
                    if through_r:
                        other = nodes[1] if nodes[0] == node else nodes[0]
                        walk(c, other, path, False)
            elif ref in net:
                ports = net[ref]["ports"]
                for i, n in enumerate(nodes):
                    if n == node and i < len(ports):
                        walk(ref, ports[i], "%s.%s" % (path, name), through_r)
    walk(cell, port.lower(), inst.lower(), True)
    return sorted(set(out))


def read_raw(path):
    """Vectors of an ASCII raw file's last plot: {name: array} (real parts)."""
    with open(path, errors="replace") as fh:
        txt = fh.read()
    plots = txt.split("Title:")
    blk = plots[-1]
    m = re.search(r"No\. Variables:\s*(\d+)", blk)
    nv = int(m.group(1))
    m = re.search(r"No\. Points:\s*(\d+)", blk)
    npnt = int(m.group(1))
    cplx = "complex" in re.search(r"Flags:\s*(.*)", blk).group(1)
    vs = re.split(r"\nVariables:", blk)[1].split("\nValues:")[0].strip().splitlines()
    names = [v.split()[1] for v in vs[:nv]]
    vals = blk.split("\nValues:")[1].split()
    data = np.zeros((npnt, nv))
    i = 0
    for p in range(npnt):
        i += 1                               # point index
        for v in range(nv):
            s = vals[i]
            if cplx:
                s = s.split(",")[0]
            data[p, v] = float(s)
            i += 1
    return {n: data[:, j] for j, n in enumerate(names)}
